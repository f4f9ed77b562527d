.subckt loop_filter upb ni np trim3 trim2 trim1 trim0 preset vpre irep vbi vbp vlow vhigh vdd vss

* replica diode, irep carries isum/4 from the ring
NPd irep irep vdd vdd pmos_lvt nfin=2 m=24 delvtrand={dvt(48)} $ 24 units, one unit is irep/24

* proportional sink bias, (12 + trim) units into the diode, 20 at trim 8
* at trim 15 in band 0 at tt the loop removes kp = 0.17 of a phase error per reference cycle (fit to the
* closed-loop run), so fc = 7.0 MHz with the 2 ns loop delay and the summing node's pole near 66 MHz
NPtb dp irep vdd vdd pmos_lvt nfin=2 m=12 delvtrand={dvt(24)} $ fixed 0.6 of nominal
NPt0 t0 irep vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ trim lsb, 0.05 of nominal
NNs0 t0 trim0 dp vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ switch below the leg, bit active high
NPt1 t1 irep vdd vdd pmos_lvt nfin=2 m=2 delvtrand={dvt(4)} $ binary leg
NNs1 t1 trim1 dp vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ switch
NPt2 t2 irep vdd vdd pmos_lvt nfin=2 m=4 delvtrand={dvt(8)} $ binary leg
NNs2 t2 trim2 dp vss nmos_lvt nfin=2 m=2 delvtrand={dvt(4)} $ switch
NPt3 t3 irep vdd vdd pmos_lvt nfin=2 m=8 delvtrand={dvt(16)} $ binary leg
NNs3 t3 trim3 dp vss nmos_lvt nfin=2 m=4 delvtrand={dvt(8)} $ switch
NNdp dp dp vss vss nmos_lvt nfin=2 m=20 delvtrand={dvt(40)} $ 20 proportional unit sinks, beta 0.30 at trim 8

* integral sink bias, 6 units into 20 integral unit sinks
* with Ci below, ki = 0.009 per cycle, so fz = ki fref / (2 pi kp) = 2.1 MHz, fc / fz = 3.3 and the phase
* margin is 62 degrees (cpll.linear.margins). 2.8 pF gave fz = fc / 5 and a 65 ns slow mode
NPi di irep vdd vdd pmos_lvt nfin=2 m=6 delvtrand={dvt(12)} $ fixed ratio to isum
NNdi di di vss vss nmos_lvt nfin=2 m=20 delvtrand={dvt(40)} $ 20 integral unit sinks

* low-pass filters, so that pump pulses on np do not move the bias within a cycle
Rfp dp vbp {1.5k*rfactor}
Cfp vbp vss {10p*cfactor}
Rfi di vbi {1.5k*rfactor}
Cfi vbi vss {10p*cfactor}

* up source bias, mirrored back from the sink bias so that trim scales both
NNup gup vbp vss vss nmos_lvt nfin=2 m=8 delvtrand={dvt(16)} $ 8 proportional units
NPup gup gup vdd vdd pmos_lvt nfin=2 m=2 delvtrand={dvt(4)} $ quarter of the up source
Rup gup vupp {5k*rfactor}
Cup vupp vss {2p*cfactor}
NNui gui vbi vss vss nmos_lvt nfin=2 m=8 delvtrand={dvt(16)} $ 8 integral units
NPui gui gui vdd vdd pmos_lvt nfin=2 m=2 delvtrand={dvt(4)} $ quarter of the up source
Rui gui vupi {5k*rfactor}
Cui vupi vss {2p*cfactor}

* up sources, switch on the drain side so that it does not take the source's gate drive
NPsrp yp vupp vdd vdd pmos_lvt nfin=2 m=8 delvtrand={dvt(16)} $ 32 proportional units
NPswp np upb yp vdd pmos_lvt nfin=2 m=2 delvtrand={dvt(4)} $ small drop at 32 units
NPsri yi vupi vdd vdd pmos_lvt nfin=2 m=8 delvtrand={dvt(16)} $ 32 integral units
NPswi ni upb yi vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ small drop at 32 units

* integral capacitor and preset
Ci ni vss {1.8p*cfactor}
NNpre ni preset vpre vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ vpre sits low, an nmos passes it

* window thresholds from a divider, 0.15 and 0.40 at 0.7 v
Rv1 vdd rhi {600k*rfactor}
Rv2 rhi rlo {500k*rfactor}
Rv3 rlo vss {300k*rfactor}

* vlow: pmos pair, vci near the bottom rail
NPlt tl irep vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ one unit tail
NPl1 l1 rlo tl vdd pmos_lvt nfin=2 m=2 delvtrand={dvt(4)} $ pair, offset
NPl2 l2 ni tl vdd pmos_lvt nfin=2 m=2 delvtrand={dvt(4)} $ pair, offset
NNl1 l1 l1 vss vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ mirror load
NNl2 l2 l1 vss vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ mirror load
NNlc lg l2 vss vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ gain stage
NPlc lg irep vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ one unit load
NPlo vlow lg vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ output inverter
NNlo vlow lg vss vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ output inverter

* vhigh: nmos pair, vci near the top rail
NNht th vbi vss vss nmos_lvt nfin=2 m=4 delvtrand={dvt(8)} $ four integral units tail
NNh1 h1 ni th vss nmos_lvt nfin=2 m=2 delvtrand={dvt(4)} $ pair, offset
NNh2 h2 rhi th vss nmos_lvt nfin=2 m=2 delvtrand={dvt(4)} $ pair, offset
NPh1 h1 h1 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ mirror load
NPh2 h2 h1 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ mirror load
NPhc hg h2 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ gain stage
NNhc hg vbi vss vss nmos_lvt nfin=2 m=4 delvtrand={dvt(8)} $ four integral units load
NPho vhigh hg vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ output inverter
NNho vhigh hg vss vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ output inverter

* wire load
Cdp dp vss {cwire*cfactor}
Ct0 t0 vss {cwire*cfactor}
Ct1 t1 vss {cwire*cfactor}
Ct2 t2 vss {cwire*cfactor}
Ct3 t3 vss {cwire*cfactor}
Cdi di vss {cwire*cfactor}
Cgup gup vss {cwire*cfactor}
Cvupp vupp vss {cwire*cfactor}
Cgui gui vss {cwire*cfactor}
Cvupi vupi vss {cwire*cfactor}
Cyp yp vss {cwire*cfactor}
Cyi yi vss {cwire*cfactor}
Crhi rhi vss {cwire*cfactor}
Crlo rlo vss {cwire*cfactor}
Ctl tl vss {cwire*cfactor}
Cl1 l1 vss {cwire*cfactor}
Cl2 l2 vss {cwire*cfactor}
Clg lg vss {cwire*cfactor}
Cth th vss {cwire*cfactor}
Ch1 h1 vss {cwire*cfactor}
Ch2 h2 vss {cwire*cfactor}
Chg hg vss {cwire*cfactor}
.ends loop_filter
