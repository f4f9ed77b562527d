.subckt loop_filter upb ni np hi hp trim3 trim2 trim1 trim0 preset irep vbi vbp vlow vhigh vdd vss

* trim: fixed leg and lsb in one-fin legs of the replica mirror, so the middle code sits at gamma 0.58
* and the codes span 1.9 to 1 in proportional current (gamma 0.84 to 0.44 at tt)
.param fixed=30 lsb=2

* replica diode, irep carries isum/4 from the ring
NPd irep irep vdd vdd pmos_lvt nfin=2 m=24 delvtrand={dvt(48)} $ 24 units, one unit is irep/24

* proportional sink bias, (fixed + trim lsb) / 2 units
* in band 2 at tt, where 3.575 ghz locks, the logic's trim 5 gives kp = 0.30 a reference cycle, so the
* closed loop is 19.8 mhz wide with a 61 degree phase margin, the 2 ns loop delay and the summing node's
* pole included (model bench, linear part)
NPtb dp irep vdd vdd pmos_lvt nfin=1 m={fixed} delvtrand={dvt(fixed)} $ 15 units
NPt0 t0 irep vdd vdd pmos_lvt nfin=1 m={lsb} delvtrand={dvt(lsb)} $ trim lsb, one unit
NNs0 t0 trim0 dp vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ switch below the leg, bit active high
NPt1 t1 irep vdd vdd pmos_lvt nfin=1 m={2*lsb} delvtrand={dvt(2*lsb)}
NNs1 t1 trim1 dp vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPt2 t2 irep vdd vdd pmos_lvt nfin=1 m={4*lsb} delvtrand={dvt(4*lsb)}
NNs2 t2 trim2 dp vss nmos_lvt nfin=2 m=2 delvtrand={dvt(4)}
NPt3 t3 irep vdd vdd pmos_lvt nfin=1 m={8*lsb} delvtrand={dvt(8*lsb)}
NNs3 t3 trim3 dp vss nmos_lvt nfin=2 m=4 delvtrand={dvt(8)}
NNdp dp dp vss vss nmos_lvt nfin=2 m=80 l=42n delvtrand={dvt(160)} $ 20 proportional unit sinks of 8 fins

* integral sink bias, 6 units into 20 integral unit sinks, a quarter of the proportional middle
* 0.188 ua a unit on Ci below gave ki = 0.009 a cycle in band 0 of the first ring. the model bench takes
* ki from the measured transconductor of each band, and its least margin over every band and ratio is
* 56.6, 61.5 and 50.9 degrees at tt, ss and ff. 2.8 pF gave fz = fc / 5 and a 65 ns slow mode
NPi di irep vdd vdd pmos_lvt nfin=2 m=6 delvtrand={dvt(12)} $ fixed ratio to isum
NNdi di di vss vss nmos_lvt nfin=2 m=20 l=42n delvtrand={dvt(40)} $ 20 integral unit sinks

* low-pass filters, so that pump pulses do not move the bias within a cycle
Rfp dp vbp {1.5k*rfactor}
Cfp vbp vss {10p*cfactor}
Rfi di vbi {6k*rfactor}
Cfi vbi vss {2.5p*cfactor}

* up source bias: a replica of 4 units of source and sink, both switched on, is held at the voltage of
* np by a pair that sets the source gate, so the up current equals the sink current at the node's own
* voltage over the whole vci window. the pair sees np through a 10 ns filter, to keep the box off gup
NPrsp ryp gup vdd vdd pmos_lvt nfin=2 m=4 l=42n delvtrand={dvt(8)} $ 4 units of npsrp
NNrwp rp vdd ryp vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ 4 units of nnswp, on
NNrkp rxp vbp vss vss nmos_lvt nfin=2 m=16 l=42n delvtrand={dvt(32)} $ 4 proportional unit sinks
NNrsp rp vdd rxp vss nmos_lvt nfin=1 m=16 delvtrand={dvt(16)} $ their pump switches, on
Cholp rp vss {0.2p*cfactor}
Rfilp np snp {100k*rfactor}
Cfilp snp vss {0.1p*cfactor}
NNtp tbp vbp vss vss nmos_lvt nfin=2 m=8 l=42n delvtrand={dvt(16)} $ tail of 2 units, follows the trim
NPtdp tbp tbp vdd vdd pmos_lvt nfin=2 m=4 l=42n delvtrand={dvt(8)}
NPtlp tlp tbp vdd vdd pmos_lvt nfin=2 m=4 l=42n delvtrand={dvt(8)}
NPpap dap snp tlp vdd pmos_slvt nfin=2 m=4 l=42n delvtrand={dvt(8)} $ slvt keeps the tail in saturation at the top of vci
NPpbp dbp rp tlp vdd pmos_slvt nfin=2 m=4 l=42n delvtrand={dvt(8)}
NNlap dap dap vss vss nmos_lvt nfin=2 m=4 l=42n delvtrand={dvt(8)} $ same load on both sides
NNlbp dbp dbp vss vss nmos_lvt nfin=2 m=4 l=42n delvtrand={dvt(8)} $ one unit at balance
NNup gup dbp vss vss nmos_lvt nfin=2 m=32 l=42n delvtrand={dvt(64)} $ 8 units
NPup gup gup vdd vdd pmos_lvt nfin=2 m=8 l=42n delvtrand={dvt(16)} $ quarter of the up source
Rup gup vupp {5k*rfactor}
Cup vupp vss {2p*cfactor}

* integral up source bias, a quarter of the proportional one at the same current density, with the same
* replica, and r and c scaled by 4 and 1/4
NPrsi ryi gui vdd vdd pmos_lvt nfin=2 m=4 l=42n delvtrand={dvt(8)} $ 16 units of npsri
NNrwi ri vdd ryi vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ 16 units of nnswi, on
NNrki rxi vbi vss vss nmos_lvt nfin=2 m=16 l=42n delvtrand={dvt(32)} $ 16 integral unit sinks
NNrsi ri vdd rxi vss nmos_lvt nfin=1 m=16 delvtrand={dvt(16)} $ their pump switches, on
Choli ri vss {0.2p*cfactor}
Rfili ni sni {100k*rfactor}
Cfili sni vss {0.1p*cfactor}
NNti tbi vbi vss vss nmos_lvt nfin=2 m=2 l=42n delvtrand={dvt(4)}
NPtdi tbi tbi vdd vdd pmos_lvt nfin=2 l=42n delvtrand={dvt(2)}
NPtli tli tbi vdd vdd pmos_lvt nfin=2 l=42n delvtrand={dvt(2)}
NPpai dai sni tli vdd pmos_slvt nfin=2 l=42n delvtrand={dvt(2)}
NPpbi dbi ri tli vdd pmos_slvt nfin=2 l=42n delvtrand={dvt(2)}
NNlai dai dai vss vss nmos_lvt nfin=2 l=42n delvtrand={dvt(2)}
NNlbi dbi dbi vss vss nmos_lvt nfin=2 l=42n delvtrand={dvt(2)}
NNui gui dbi vss vss nmos_lvt nfin=2 m=8 l=42n delvtrand={dvt(16)} $ 8 units
NPui gui gui vdd vdd pmos_lvt nfin=2 m=2 l=42n delvtrand={dvt(4)} $ quarter of the up source
Rui gui vupi {20k*rfactor}
Cui vupi vss {0.5p*cfactor}

* up sources, always on, their drains steered between the pump node and its hold node as the unit
* sinks are. nmos switches, because both ends sit near 0.25 v where a pmos would have little drive
* the proportional pump is four integral pumps at the same current density, so the charge that the
* switches and the drain nodes move scales with the pump current in both paths
NPsrp yp vupp vdd vdd pmos_lvt nfin=2 m=32 l=42n delvtrand={dvt(64)} $ 32 proportional units
NNswp np up yp vss nmos_lvt nfin=2 m=4 delvtrand={dvt(8)} $ four integral switches
NNdwp hp upd yp vss nmos_lvt nfin=2 m=4 delvtrand={dvt(8)} $ as nnswp
NNqwp np upd np vss nmos_lvt nfin=1 m=4 delvtrand={dvt(4)} $ dummy, half of nnswp
NPsri yi vupi vdd vdd pmos_lvt nfin=2 m=8 l=42n delvtrand={dvt(16)} $ 32 integral units
NNswi ni up yi vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ small drop at 32 units
NNdwi hi upd yi vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ as nnswi
NNqwi ni upd ni vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ dummy, half of nnswi

* steering drivers, one inverter each way, so that both switch gates see the same delay
NPu1 up upb vdd vdd pmos_lvt nfin=2 m=2 delvtrand={dvt(4)} $ drives ten fins of pump switch gate and the next inverter
NNu1 up upb vss vss nmos_lvt nfin=2 m=2 delvtrand={dvt(4)}
NPu2 upd up vdd vdd pmos_lvt nfin=2 m=2 delvtrand={dvt(4)} $ drives the idle switches and the dummies, eleven fins of gate
NNu2 upd up vss vss nmos_lvt nfin=2 m=2 delvtrand={dvt(4)}

* hold nodes: followers of ni and np that take the idle current of the sinks and up sources
* the idle current is the mismatch of up source and sinks, plus the sinks' current during the box, so
* the follower only has to hold its node within about 20 mV, since an off switch conducts nothing
* whatever its drain-source voltage. pmos pair, because ni and np sit low in the supply
NPhti thi irep vdd vdd pmos_lvt nfin=2 m=8 delvtrand={dvt(16)} $ eight irep units, four times the integral pump at full box
NPhai hai ni thi vdd pmos_slvt nfin=2 m=4 delvtrand={dvt(8)} $ slvt keeps the tail in saturation at the top of vci
NPhbi hi hi thi vdd pmos_slvt nfin=2 m=4 delvtrand={dvt(8)} $ follower input on its own output
NNhai hai hai vss vss nmos_lvt nfin=2 m=2 l=42n delvtrand={dvt(4)} $ mirror load
NNhbi hi hai vss vss nmos_lvt nfin=2 m=2 l=42n delvtrand={dvt(4)} $ mirror load, output
Chi hi vss {1p*cfactor} $ takes the box's sink current, about 4 fC, for 4 mV
NPhtp thp irep vdd vdd pmos_lvt nfin=2 m=32 delvtrand={dvt(64)} $ four times the integral follower
NPhap hap np thp vdd pmos_slvt nfin=2 m=16 delvtrand={dvt(32)}
NPhbp hp hp thp vdd pmos_slvt nfin=2 m=16 delvtrand={dvt(32)}
NNhap hap hap vss vss nmos_lvt nfin=2 m=8 l=42n delvtrand={dvt(16)}
NNhbp hp hap vss vss nmos_lvt nfin=2 m=8 l=42n delvtrand={dvt(16)}
Chp hp vss {4p*cfactor} $ four times chi

* integral capacitor
Ci ni vss {1.7p*cfactor}

* preset: a mid-window tap of a divider on vdd, on only while preset is asserted, through a t switch
* whose middle node is held from hi while off, so that the switch next to ni stays in deep cut-off
* 10.2k above 6.4k and the bottom switch give 4 k thevenin and 0.392 vdd, which the op puts 0.2 to 1 mv
* under the middle of the comparators' window at every corner from 0 to 105 c. the bottom switch is wide,
* so that its resistance moves the tap by less than 2 mv over the corners
Rpt vdd vtap {10.2k*rfactor}
Rpb vtap pb {6.4k*rfactor}
NNpb pb preset vss vss nmos_lvt nfin=2 m=16 delvtrand={dvt(32)} $ 170 ohm at tt
NNp1 pm preset vtap vss nmos_lvt nfin=2 m=4 delvtrand={dvt(8)} $ 1.1 k each at tt, so ci settles in 10 ns
NNp2 ni preset pm vss nmos_lvt nfin=2 m=4 delvtrand={dvt(8)}
NNph pm presetb hi vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ holds the middle node while off
NPpi presetb preset vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNpi presetb preset vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}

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
NNht th vbi vss vss nmos_lvt nfin=2 m=4 l=42n delvtrand={dvt(8)} $ four integral units tail
NNh1 h1 ni th vss nmos_lvt nfin=2 m=2 delvtrand={dvt(4)} $ pair, offset
NNh2 h2 rhi th vss nmos_lvt nfin=2 m=2 delvtrand={dvt(4)} $ pair, offset
NPh1 h1 h1 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ mirror load
NPh2 h2 h1 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ mirror load
NPhc hg h2 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ gain stage
NNhc hg vbi vss vss nmos_lvt nfin=2 m=4 l=42n delvtrand={dvt(8)} $ four integral units load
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
Cyp yp vss {4*cwire*cfactor} $ four integral source arrays
Cyi yi vss {cwire*cfactor}
Cwup up vss {cwire*cfactor}
Cupd upd vss {cwire*cfactor}
Cthi thi vss {cwire*cfactor}
Chai hai vss {cwire*cfactor}
Cthp thp vss {cwire*cfactor}
Chap hap vss {cwire*cfactor}
Cvtap vtap vss {cwire*cfactor}
Cpb pb vss {cwire*cfactor}
Cpm pm vss {cwire*cfactor}
Cpresetb presetb vss {cwire*cfactor}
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
Cryp ryp vss {cwire*cfactor}
Crxp rxp vss {cwire*cfactor}
Ctbp tbp vss {cwire*cfactor}
Ctlp tlp vss {cwire*cfactor}
Cdap dap vss {cwire*cfactor}
Cdbp dbp vss {cwire*cfactor}
Cryi ryi vss {cwire*cfactor}
Crxi rxi vss {cwire*cfactor}
Ctbi tbi vss {cwire*cfactor}
Ctli tli vss {cwire*cfactor}
Cdai dai vss {cwire*cfactor}
Cdbi dbi vss {cwire*cfactor}
Crp rp vss {cwire*cfactor}
Csnp snp vss {cwire*cfactor}
Cri ri vss {cwire*cfactor}
Csni sni vss {cwire*cfactor}
.ends loop_filter
