* four-stage pseudo-differential current-controlled ring with band legs and vci transconductor
.subckt ring vci np band2 band1 band0 ibr irep ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss

* main chain ph0 ph5 ph2 ph7 ph4 ph1 ph6 ph3, sources on the shared rail vsr
Nm0n ph5 ph0 vsr vss nmos_lvt nfin=4 m=16 l=42n delvtrand={dvt(64)} $ lvt keeps the low level under the buffer trip in band 0
Nm0p ph5 ph0 vdd vdd pmos_slvt nfin=4 m=16 l=42n delvtrand={dvt(64)} $ twice minimum length for flicker, fins for delay matching
Nm1n ph2 ph5 vsr vss nmos_lvt nfin=4 m=16 l=42n delvtrand={dvt(64)}
Nm1p ph2 ph5 vdd vdd pmos_slvt nfin=4 m=16 l=42n delvtrand={dvt(64)}
Nm2n ph7 ph2 vsr vss nmos_lvt nfin=4 m=16 l=42n delvtrand={dvt(64)}
Nm2p ph7 ph2 vdd vdd pmos_slvt nfin=4 m=16 l=42n delvtrand={dvt(64)}
Nm3n ph4 ph7 vsr vss nmos_lvt nfin=4 m=16 l=42n delvtrand={dvt(64)}
Nm3p ph4 ph7 vdd vdd pmos_slvt nfin=4 m=16 l=42n delvtrand={dvt(64)}
Nm4n ph1 ph4 vsr vss nmos_lvt nfin=4 m=16 l=42n delvtrand={dvt(64)}
Nm4p ph1 ph4 vdd vdd pmos_slvt nfin=4 m=16 l=42n delvtrand={dvt(64)}
Nm5n ph6 ph1 vsr vss nmos_lvt nfin=4 m=16 l=42n delvtrand={dvt(64)}
Nm5p ph6 ph1 vdd vdd pmos_slvt nfin=4 m=16 l=42n delvtrand={dvt(64)}
Nm6n ph3 ph6 vsr vss nmos_lvt nfin=4 m=16 l=42n delvtrand={dvt(64)}
Nm6p ph3 ph6 vdd vdd pmos_slvt nfin=4 m=16 l=42n delvtrand={dvt(64)}
Nm7n ph0 ph3 vsr vss nmos_lvt nfin=4 m=16 l=42n delvtrand={dvt(64)}
Nm7p ph0 ph3 vdd vdd pmos_slvt nfin=4 m=16 l=42n delvtrand={dvt(64)}

* cross-coupled pairs hold each phase opposite its complement
Nl0n ph4 ph0 vsr vss nmos_lvt nfin=4 m=8 l=42n delvtrand={dvt(32)} $ half the main drive
Nl0p ph4 ph0 vdd vdd pmos_slvt nfin=4 m=8 l=42n delvtrand={dvt(32)}
Nl4n ph0 ph4 vsr vss nmos_lvt nfin=4 m=8 l=42n delvtrand={dvt(32)}
Nl4p ph0 ph4 vdd vdd pmos_slvt nfin=4 m=8 l=42n delvtrand={dvt(32)}
Nl1n ph5 ph1 vsr vss nmos_lvt nfin=4 m=8 l=42n delvtrand={dvt(32)}
Nl1p ph5 ph1 vdd vdd pmos_slvt nfin=4 m=8 l=42n delvtrand={dvt(32)}
Nl5n ph1 ph5 vsr vss nmos_lvt nfin=4 m=8 l=42n delvtrand={dvt(32)}
Nl5p ph1 ph5 vdd vdd pmos_slvt nfin=4 m=8 l=42n delvtrand={dvt(32)}
Nl2n ph6 ph2 vsr vss nmos_lvt nfin=4 m=8 l=42n delvtrand={dvt(32)}
Nl2p ph6 ph2 vdd vdd pmos_slvt nfin=4 m=8 l=42n delvtrand={dvt(32)}
Nl6n ph2 ph6 vsr vss nmos_lvt nfin=4 m=8 l=42n delvtrand={dvt(32)}
Nl6p ph2 ph6 vdd vdd pmos_slvt nfin=4 m=8 l=42n delvtrand={dvt(32)}
Nl3n ph3 ph7 vsr vss nmos_lvt nfin=4 m=8 l=42n delvtrand={dvt(32)}
Nl3p ph3 ph7 vdd vdd pmos_slvt nfin=4 m=8 l=42n delvtrand={dvt(32)}
Nl7n ph7 ph3 vsr vss nmos_lvt nfin=4 m=8 l=42n delvtrand={dvt(32)}
Nl7p ph7 ph3 vdd vdd pmos_slvt nfin=4 m=8 l=42n delvtrand={dvt(32)}

* summing node, ring tail and replica
Ndiode np np vss vss nmos_lvt nfin=4 m=16 l=42n delvtrand={dvt(64)} $ keeps vnp low for the pump sources
Ntail vsr np vss vss nmos_lvt nfin=4 m=256 l=42n delvtrand={dvt(1024)} $ ring current 16 x isum
Nrep irep np vss vss nmos_lvt nfin=4 m=4 l=42n delvtrand={dvt(16)} $ replica isum/4
Cp np vss {1.2p*cfactor}

* bias mirror, base and band legs of 16, 10, 20 and 40 units of ibr / 80
Nbias ibr ibr vdd vdd pmos_lvt nfin=2 m=80 l=84n delvtrand={dvt(160)} $ long mirrors so that the legs do not follow vnp
Nbase np ibr vdd vdd pmos_lvt nfin=2 m=16 l=84n delvtrand={dvt(32)} $ band 0 floor with the pair's share at the bottom of the window
Nleg0 leg0 ibr vdd vdd pmos_lvt nfin=2 m=10 l=84n delvtrand={dvt(20)} $ band step
Nleg1 leg1 ibr vdd vdd pmos_lvt nfin=2 m=20 l=84n delvtrand={dvt(40)}
Nleg2 leg2 ibr vdd vdd pmos_lvt nfin=2 m=40 l=84n delvtrand={dvt(80)}
Nsw0 leg0 band0 np vss nmos_slvt nfin=2 m=4 delvtrand={dvt(8)} $ low drop at the top of vnp
Nsw1 leg1 band1 np vss nmos_slvt nfin=2 m=8 delvtrand={dvt(16)}
Nsw2 leg2 band2 np vss nmos_slvt nfin=2 m=16 delvtrand={dvt(32)}

* vci transconductor, one pair on a split tail with a resistor between its sources
* the tail does not follow the band, so ki/kp is the same in every band, and the resistor spreads the
* steering evenly over the vci window instead of bunching it near vref. the other drain sits on a
* diode like the summing node's, so the pair balances near vref
Ngta gsa ibr vdd vdd pmos_lvt nfin=2 m=50 l=84n delvtrand={dvt(100)}
Ngtb gsb ibr vdd vdd pmos_lvt nfin=2 m=50 l=84n delvtrand={dvt(100)}
Rgm gsa gsb {3k*rfactor}
Ngma gd vci gsa vdd pmos_slvt nfin=2 m=8 l=84n delvtrand={dvt(16)}
Ngmb np vref gsb vdd pmos_slvt nfin=2 m=8 l=84n delvtrand={dvt(16)}
Ngmd gd gd vss vss nmos_lvt nfin=4 m=8 l=42n delvtrand={dvt(32)}

* pair reference at the same share of vdd as the window comparators' thresholds
* a diode and resistor reference fell 28 mV from 0 to 105 C, which moved band 0 by 10%
Rr1 vdd vref {103.75k*rfactor}
Rr2 vref vss {71.25k*rfactor}
Cref vref vss {1p*cfactor} $ filters the divider's noise above 4 MHz, 42 ns to settle

* wire load
Cvsr vsr vss {cwire*cfactor}
Cleg0 leg0 vss {cwire*cfactor}
Cleg1 leg1 vss {cwire*cfactor}
Cleg2 leg2 vss {cwire*cfactor}
Cgsa gsa vss {cwire*cfactor}
Cgsb gsb vss {cwire*cfactor}
Cgd gd vss {cwire*cfactor}
Cvref vref vss {cwire*cfactor}
.ends ring
