* four-stage pseudo-differential current-controlled ring with band legs and vci transconductor
.subckt ring vci np band2 band1 band0 ibr irep ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss

* main chain ph0 ph5 ph2 ph7 ph4 ph1 ph6 ph3, sources on the shared rail vsr
Nm0n ph5 ph0 vsr vss nmos_slvt nfin=4 m=8 l=63n delvtrand={dvt(32)} $ long channel keeps the ring lightly starved
Nm0p ph5 ph0 vdd vdd pmos_slvt nfin=4 m=8 l=63n delvtrand={dvt(32)} $ fins for stage delay matching
Nm1n ph2 ph5 vsr vss nmos_slvt nfin=4 m=8 l=63n delvtrand={dvt(32)}
Nm1p ph2 ph5 vdd vdd pmos_slvt nfin=4 m=8 l=63n delvtrand={dvt(32)}
Nm2n ph7 ph2 vsr vss nmos_slvt nfin=4 m=8 l=63n delvtrand={dvt(32)}
Nm2p ph7 ph2 vdd vdd pmos_slvt nfin=4 m=8 l=63n delvtrand={dvt(32)}
Nm3n ph4 ph7 vsr vss nmos_slvt nfin=4 m=8 l=63n delvtrand={dvt(32)}
Nm3p ph4 ph7 vdd vdd pmos_slvt nfin=4 m=8 l=63n delvtrand={dvt(32)}
Nm4n ph1 ph4 vsr vss nmos_slvt nfin=4 m=8 l=63n delvtrand={dvt(32)}
Nm4p ph1 ph4 vdd vdd pmos_slvt nfin=4 m=8 l=63n delvtrand={dvt(32)}
Nm5n ph6 ph1 vsr vss nmos_slvt nfin=4 m=8 l=63n delvtrand={dvt(32)}
Nm5p ph6 ph1 vdd vdd pmos_slvt nfin=4 m=8 l=63n delvtrand={dvt(32)}
Nm6n ph3 ph6 vsr vss nmos_slvt nfin=4 m=8 l=63n delvtrand={dvt(32)}
Nm6p ph3 ph6 vdd vdd pmos_slvt nfin=4 m=8 l=63n delvtrand={dvt(32)}
Nm7n ph0 ph3 vsr vss nmos_slvt nfin=4 m=8 l=63n delvtrand={dvt(32)}
Nm7p ph0 ph3 vdd vdd pmos_slvt nfin=4 m=8 l=63n delvtrand={dvt(32)}

* cross-coupled pairs hold each phase opposite its complement
Nl0n ph4 ph0 vsr vss nmos_slvt nfin=4 m=4 l=63n delvtrand={dvt(16)} $ half the main drive
Nl0p ph4 ph0 vdd vdd pmos_slvt nfin=4 m=4 l=63n delvtrand={dvt(16)}
Nl4n ph0 ph4 vsr vss nmos_slvt nfin=4 m=4 l=63n delvtrand={dvt(16)}
Nl4p ph0 ph4 vdd vdd pmos_slvt nfin=4 m=4 l=63n delvtrand={dvt(16)}
Nl1n ph5 ph1 vsr vss nmos_slvt nfin=4 m=4 l=63n delvtrand={dvt(16)}
Nl1p ph5 ph1 vdd vdd pmos_slvt nfin=4 m=4 l=63n delvtrand={dvt(16)}
Nl5n ph1 ph5 vsr vss nmos_slvt nfin=4 m=4 l=63n delvtrand={dvt(16)}
Nl5p ph1 ph5 vdd vdd pmos_slvt nfin=4 m=4 l=63n delvtrand={dvt(16)}
Nl2n ph6 ph2 vsr vss nmos_slvt nfin=4 m=4 l=63n delvtrand={dvt(16)}
Nl2p ph6 ph2 vdd vdd pmos_slvt nfin=4 m=4 l=63n delvtrand={dvt(16)}
Nl6n ph2 ph6 vsr vss nmos_slvt nfin=4 m=4 l=63n delvtrand={dvt(16)}
Nl6p ph2 ph6 vdd vdd pmos_slvt nfin=4 m=4 l=63n delvtrand={dvt(16)}
Nl3n ph3 ph7 vsr vss nmos_slvt nfin=4 m=4 l=63n delvtrand={dvt(16)}
Nl3p ph3 ph7 vdd vdd pmos_slvt nfin=4 m=4 l=63n delvtrand={dvt(16)}
Nl7n ph7 ph3 vsr vss nmos_slvt nfin=4 m=4 l=63n delvtrand={dvt(16)}
Nl7p ph7 ph3 vdd vdd pmos_slvt nfin=4 m=4 l=63n delvtrand={dvt(16)}

* summing node, ring tail and replica
Ndiode np np vss vss nmos_lvt nfin=4 m=16 l=42n delvtrand={dvt(64)} $ keeps vnp low for the pump sources
Ntail vsr np vss vss nmos_lvt nfin=4 m=128 l=42n delvtrand={dvt(512)} $ ring current 8 x isum
Nrep irep np vss vss nmos_lvt nfin=4 m=4 l=42n delvtrand={dvt(16)} $ replica isum/4
Cp np vss {1.2p*cfactor}

* bias mirror, base and band legs
Nbias ibr ibr vdd vdd pmos_lvt nfin=2 m=4 l=42n delvtrand={dvt(8)}
Nbase np ibr vdd vdd pmos_lvt nfin=2 m=6 l=42n delvtrand={dvt(12)} $ band 0 floor
Nleg0 leg0 ibr vdd vdd pmos_lvt nfin=2 m=8 l=42n delvtrand={dvt(16)} $ band step
Nleg1 leg1 ibr vdd vdd pmos_lvt nfin=2 m=16 l=42n delvtrand={dvt(32)}
Nleg2 leg2 ibr vdd vdd pmos_lvt nfin=2 m=32 l=42n delvtrand={dvt(64)}
Nsw0 leg0 band0 np vss nmos_slvt nfin=2 m=4 delvtrand={dvt(8)} $ low drop at the top of vnp
Nsw1 leg1 band1 np vss nmos_slvt nfin=2 m=8 delvtrand={dvt(16)}
Nsw2 leg2 band2 np vss nmos_slvt nfin=2 m=16 delvtrand={dvt(32)}

* vci transconductor, tail from the band bias
Ngmt gmt ibr vdd vdd pmos_lvt nfin=2 m=22 l=42n delvtrand={dvt(44)} $ fine span 1.5 band steps
Ngma vss vci gmt vdd pmos_slvt nfin=4 m=3 delvtrand={dvt(12)} $ moderate inversion spreads the span over the window
Ngmb np vref gmt vdd pmos_slvt nfin=4 m=3 delvtrand={dvt(12)}
Nref vref ibr vdd vdd pmos_lvt nfin=2 m=4 l=42n delvtrand={dvt(8)}
Rref vref vrd {3.5k*rfactor}
Nrd vrd vrd vss vss nmos_lvt nfin=2 m=12 l=42n delvtrand={dvt(24)} $ diode drop cancels the ptat ir drop

* wire load
Cvsr vsr vss {cwire*cfactor}
Cleg0 leg0 vss {cwire*cfactor}
Cleg1 leg1 vss {cwire*cfactor}
Cleg2 leg2 vss {cwire*cfactor}
Cgmt gmt vss {cwire*cfactor}
Cvref vref vss {cwire*cfactor}
Cvrd vrd vss {cwire*cfactor}
.ends ring
