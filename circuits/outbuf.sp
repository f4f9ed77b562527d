* phase buffer, two inverters with the tap load
.subckt outbuf in out vdd vss
Nin mid in vss vss nmos_rvt nfin=4 m=6 l=42n delvtrand={dvt(24)} $ weak pull-down lifts the trip above the ring low level
Nip mid in vdd vdd pmos_slvt nfin=4 m=6 delvtrand={dvt(24)} $ fins for trip point matching
Non out mid vss vss nmos_lvt nfin=4 m=8 delvtrand={dvt(32)}
Nop out mid vdd vdd pmos_lvt nfin=4 m=8 delvtrand={dvt(32)}
Cload out vss {4f*cfactor}
Cmid mid vss {cwire*cfactor}
.ends outbuf
