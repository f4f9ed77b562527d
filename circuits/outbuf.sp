* phase buffer, ac-coupled into a self-biased inverter, with the tap load
.subckt outbuf in out vdd vss
Ccouple in a {10f*cfactor}
Rbias a mid {400k*rfactor} $ self bias holds the input at its trip point, so the ring swing needs no level match
Nin mid a vss vss nmos_lvt nfin=4 m=2 delvtrand={dvt(8)}
Nip mid a vdd vdd pmos_lvt nfin=4 m=2 delvtrand={dvt(8)}
Non out mid vss vss nmos_lvt nfin=4 m=4 delvtrand={dvt(16)}
Nop out mid vdd vdd pmos_lvt nfin=4 m=4 delvtrand={dvt(16)}
Cload out vss {4f*cfactor}
Ca a vss {cwire*cfactor}
Cmid mid vss {cwire*cfactor}
.ends outbuf
