* beta multiplier with start-up, enable and band bias output
.subckt bias en ibr vpre vdd vss

* core
Nb1 vbn vbn vss vss nmos_lvt nfin=2 m=2 l=42n delvtrand={dvt(4)}
Nb2 vbp vbn rs vss nmos_lvt nfin=2 m=16 l=42n delvtrand={dvt(32)} $ k = 8, weak inversion
Rb rs vss {8.5k*rfactor}
Nb3 vbn vbp vdd vdd pmos_lvt nfin=2 m=2 l=42n delvtrand={dvt(4)}
Nb4 vbp vbp vdd vdd pmos_lvt nfin=2 m=2 l=42n delvtrand={dvt(4)}

* start-up and enable
Nsp su vbn vdd vdd pmos_rvt nfin=1 l=84n delvtrand={dvt(1)} $ weak pull-up, little current once started
Nsn su vbn vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
Nsk vbp su sk vss nmos_lvt nfin=1 delvtrand={dvt(1)}
Nse sk en vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
Nen vbp en vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ holds the mirror off while en is low

* outputs
Nout ibr vbn vss vss nmos_lvt nfin=2 m=2 l=42n delvtrand={dvt(4)}
Npre vpre vbp vdd vdd pmos_lvt nfin=2 m=2 l=42n delvtrand={dvt(4)}
Rpre vpre vss {17k*rfactor}

* wire load
Cvbn vbn vss {cwire*cfactor}
Cvbp vbp vss {cwire*cfactor}
Crs rs vss {cwire*cfactor}
Csu su vss {cwire*cfactor}
Csk sk vss {cwire*cfactor}
.ends bias
