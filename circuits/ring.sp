* four-stage pseudo-differential current-controlled ring with band legs and vci transconductor
.subckt ring vci np band2 band1 band0 ibr irep ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss

* main chain ph0 ph5 ph2 ph7 ph4 ph1 ph6 ph3, sources on the shared rail vsr
Nm0n ph5 ph0 vsr vss nmos_lvt nfin=4 m=8 l=42n delvtrand={dvt(32)} $ lvt keeps the low level under the buffer trip in band 0
Nm0p ph5 ph0 vdd vdd pmos_slvt nfin=4 m=8 l=42n delvtrand={dvt(32)} $ twice minimum length for flicker, fins for delay matching
Nm1n ph2 ph5 vsr vss nmos_lvt nfin=4 m=8 l=42n delvtrand={dvt(32)}
Nm1p ph2 ph5 vdd vdd pmos_slvt nfin=4 m=8 l=42n delvtrand={dvt(32)}
Nm2n ph7 ph2 vsr vss nmos_lvt nfin=4 m=8 l=42n delvtrand={dvt(32)}
Nm2p ph7 ph2 vdd vdd pmos_slvt nfin=4 m=8 l=42n delvtrand={dvt(32)}
Nm3n ph4 ph7 vsr vss nmos_lvt nfin=4 m=8 l=42n delvtrand={dvt(32)}
Nm3p ph4 ph7 vdd vdd pmos_slvt nfin=4 m=8 l=42n delvtrand={dvt(32)}
Nm4n ph1 ph4 vsr vss nmos_lvt nfin=4 m=8 l=42n delvtrand={dvt(32)}
Nm4p ph1 ph4 vdd vdd pmos_slvt nfin=4 m=8 l=42n delvtrand={dvt(32)}
Nm5n ph6 ph1 vsr vss nmos_lvt nfin=4 m=8 l=42n delvtrand={dvt(32)}
Nm5p ph6 ph1 vdd vdd pmos_slvt nfin=4 m=8 l=42n delvtrand={dvt(32)}
Nm6n ph3 ph6 vsr vss nmos_lvt nfin=4 m=8 l=42n delvtrand={dvt(32)}
Nm6p ph3 ph6 vdd vdd pmos_slvt nfin=4 m=8 l=42n delvtrand={dvt(32)}
Nm7n ph0 ph3 vsr vss nmos_lvt nfin=4 m=8 l=42n delvtrand={dvt(32)}
Nm7p ph0 ph3 vdd vdd pmos_slvt nfin=4 m=8 l=42n delvtrand={dvt(32)}

* cross-coupled pairs hold each phase opposite its complement
Nl0n ph4 ph0 vsr vss nmos_lvt nfin=4 m=4 l=42n delvtrand={dvt(16)} $ half the main drive
Nl0p ph4 ph0 vdd vdd pmos_slvt nfin=4 m=4 l=42n delvtrand={dvt(16)}
Nl4n ph0 ph4 vsr vss nmos_lvt nfin=4 m=4 l=42n delvtrand={dvt(16)}
Nl4p ph0 ph4 vdd vdd pmos_slvt nfin=4 m=4 l=42n delvtrand={dvt(16)}
Nl1n ph5 ph1 vsr vss nmos_lvt nfin=4 m=4 l=42n delvtrand={dvt(16)}
Nl1p ph5 ph1 vdd vdd pmos_slvt nfin=4 m=4 l=42n delvtrand={dvt(16)}
Nl5n ph1 ph5 vsr vss nmos_lvt nfin=4 m=4 l=42n delvtrand={dvt(16)}
Nl5p ph1 ph5 vdd vdd pmos_slvt nfin=4 m=4 l=42n delvtrand={dvt(16)}
Nl2n ph6 ph2 vsr vss nmos_lvt nfin=4 m=4 l=42n delvtrand={dvt(16)}
Nl2p ph6 ph2 vdd vdd pmos_slvt nfin=4 m=4 l=42n delvtrand={dvt(16)}
Nl6n ph2 ph6 vsr vss nmos_lvt nfin=4 m=4 l=42n delvtrand={dvt(16)}
Nl6p ph2 ph6 vdd vdd pmos_slvt nfin=4 m=4 l=42n delvtrand={dvt(16)}
Nl3n ph3 ph7 vsr vss nmos_lvt nfin=4 m=4 l=42n delvtrand={dvt(16)}
Nl3p ph3 ph7 vdd vdd pmos_slvt nfin=4 m=4 l=42n delvtrand={dvt(16)}
Nl7n ph7 ph3 vsr vss nmos_lvt nfin=4 m=4 l=42n delvtrand={dvt(16)}
Nl7p ph7 ph3 vdd vdd pmos_slvt nfin=4 m=4 l=42n delvtrand={dvt(16)}

* summing node, ring tail and replica
Ndiode np np vss vss nmos_lvt nfin=4 m=16 l=42n delvtrand={dvt(64)} $ keeps vnp low for the pump sources
Ntail vsr np vss vss nmos_lvt nfin=4 m=128 l=42n delvtrand={dvt(512)} $ ring current 8 x isum
Nrep irep np vss vss nmos_lvt nfin=4 m=4 l=42n delvtrand={dvt(16)} $ replica isum/4
Cp np vss {1.2p*cfactor}

* bias mirror, base and band legs, 1 : 0.25 : 0.5 : 1 of the base
Nbias ibr ibr vdd vdd pmos_lvt nfin=2 m=80 l=84n delvtrand={dvt(160)} $ long mirrors so that the legs do not follow vnp
Nbase np ibr vdd vdd pmos_lvt nfin=2 m=32 l=84n delvtrand={dvt(64)} $ band 0 floor, 0.4 x ibr
Nleg0 leg0 ibr vdd vdd pmos_lvt nfin=2 m=8 l=84n delvtrand={dvt(16)} $ band step, a quarter of the floor
Nleg1 leg1 ibr vdd vdd pmos_lvt nfin=2 m=16 l=84n delvtrand={dvt(32)}
Nleg2 leg2 ibr vdd vdd pmos_lvt nfin=2 m=32 l=84n delvtrand={dvt(64)}
Nsw0 leg0 band0 np vss nmos_slvt nfin=2 m=4 delvtrand={dvt(8)} $ low drop at the top of vnp
Nsw1 leg1 band1 np vss nmos_slvt nfin=2 m=8 delvtrand={dvt(16)}
Nsw2 leg2 band2 np vss nmos_slvt nfin=2 m=16 delvtrand={dvt(32)}

* band code inverted for the transconductor switches
Ni0n bandb0 band0 vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
Ni0p bandb0 band0 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
Ni1n bandb1 band1 vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
Ni1p bandb1 band1 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
Ni2n bandb2 band2 vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
Ni2p bandb2 band2 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}

* vci transconductor, one segment for the floor and one for each band leg
* every segment has the floor's current density, so the fine span stays the same share of isum in every band
Ngmt gmt ibr vdd vdd pmos_lvt nfin=2 m=40 l=84n delvtrand={dvt(80)} $ tail 1.25 x the floor, fine span near 1.6 x
Ngma vss vci gmt vdd pmos_slvt nfin=2 m=8 l=84n delvtrand={dvt(16)} $ long pair spreads the steering over the window
Ngmb np vref gmt vdd pmos_slvt nfin=2 m=8 l=84n delvtrand={dvt(16)}
Ngt0 gt0 ibr vdd vdd pmos_lvt nfin=2 m=10 l=84n delvtrand={dvt(20)}
Nts0 gs0 bandb0 gt0 vdd pmos_slvt nfin=2 delvtrand={dvt(2)}
Nga0 vss vci gs0 vdd pmos_slvt nfin=2 m=2 l=84n delvtrand={dvt(4)}
Ngb0 np vref gs0 vdd pmos_slvt nfin=2 m=2 l=84n delvtrand={dvt(4)}
Ngt1 gt1 ibr vdd vdd pmos_lvt nfin=2 m=20 l=84n delvtrand={dvt(40)}
Nts1 gs1 bandb1 gt1 vdd pmos_slvt nfin=2 m=2 delvtrand={dvt(4)}
Nga1 vss vci gs1 vdd pmos_slvt nfin=2 m=4 l=84n delvtrand={dvt(8)}
Ngb1 np vref gs1 vdd pmos_slvt nfin=2 m=4 l=84n delvtrand={dvt(8)}
Ngt2 gt2 ibr vdd vdd pmos_lvt nfin=2 m=40 l=84n delvtrand={dvt(80)}
Nts2 gs2 bandb2 gt2 vdd pmos_slvt nfin=2 m=4 delvtrand={dvt(8)}
Nga2 vss vci gs2 vdd pmos_slvt nfin=2 m=8 l=84n delvtrand={dvt(16)}
Ngb2 np vref gs2 vdd pmos_slvt nfin=2 m=8 l=84n delvtrand={dvt(16)}

* pair reference at the same share of vdd as the window comparators' thresholds
* a diode and resistor reference fell 28 mV from 0 to 105 C, which moved band 0 by 10%
Rr1 vdd vref {415k*rfactor}
Rr2 vref vss {285k*rfactor}
Cref vref vss {1p*cfactor} $ filters the divider's noise above 1 MHz

* wire load
Cvsr vsr vss {cwire*cfactor}
Cleg0 leg0 vss {cwire*cfactor}
Cleg1 leg1 vss {cwire*cfactor}
Cleg2 leg2 vss {cwire*cfactor}
Cbandb0 bandb0 vss {cwire*cfactor}
Cbandb1 bandb1 vss {cwire*cfactor}
Cbandb2 bandb2 vss {cwire*cfactor}
Cgmt gmt vss {cwire*cfactor}
Cgt0 gt0 vss {cwire*cfactor}
Cgt1 gt1 vss {cwire*cfactor}
Cgt2 gt2 vss {cwire*cfactor}
Cgs0 gs0 vss {cwire*cfactor}
Cgs1 gs1 vss {cwire*cfactor}
Cgs2 gs2 vss {cwire*cfactor}
Cvref vref vss {cwire*cfactor}
.ends ring
