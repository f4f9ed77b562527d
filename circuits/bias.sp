* beta multiplier with start-up, enable and band bias output
.subckt bias en ibr vdd vss

* core
Nb1 vbn vbn vss vss nmos_lvt nfin=2 m=8 l=42n delvtrand={dvt(16)} $ weak inversion mirrors, fins for their offsets
Nb2 vbp vbn rs vss nmos_lvt nfin=2 m=64 l=42n delvtrand={dvt(128)} $ k = 8, weak inversion
* the core resistance is half Rb and half the triode Nr, so ibr follows R by about a quarter of 1/R, and Nr's falling
* mobility holds the rise of ibr to about 5% from 0 to 105 C, which the ring's slowing at a fixed current takes up
Rb rs rm {500*rfactor}
Nr rm vg vss vss nmos_lvt nfin=2 m=4 l=126n delvtrand={dvt(8)} $ long for its resistance, deep in triode
Nb3 vbn vbp vdd vdd pmos_lvt nfin=2 m=8 l=42n delvtrand={dvt(16)}
Nb4 vbp vbp vdd vdd pmos_lvt nfin=2 m=8 l=42n delvtrand={dvt(16)}

* triode gate, two diode drops above vss
Ng vg vbp vdd vdd pmos_lvt nfin=2 m=8 l=84n delvtrand={dvt(16)}
Ng1 vg vg gm vss nmos_lvt nfin=2 m=4 l=84n delvtrand={dvt(8)}
Ng2 gm gm vss vss nmos_lvt nfin=2 m=4 l=84n delvtrand={dvt(8)}

* start-up and enable
Nsp su vbn vdd vdd pmos_rvt nfin=1 l=84n delvtrand={dvt(1)} $ weak pull-up, little current once started
Nsn su vbn vss vss nmos_lvt nfin=2 m=4 delvtrand={dvt(8)}
Nsk vbp su sk vss nmos_lvt nfin=1 delvtrand={dvt(1)}
Nse sk en vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
Nen vbp en vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ holds the mirror off while en is low

* outputs
Nout ibr vbn vss vss nmos_lvt nfin=2 m=8 l=42n delvtrand={dvt(16)} $ matches Nb1, the largest share of ibr's spread

* wire load
Cvbn vbn vss {cwire*cfactor}
Cvbp vbp vss {cwire*cfactor}
Crs rs vss {cwire*cfactor}
Crm rm vss {cwire*cfactor}
Cvg vg vss {cwire*cfactor}
Cgm gm vss {cwire*cfactor}
Csu su vss {cwire*cfactor}
Csk sk vss {cwire*cfactor}
.ends bias
