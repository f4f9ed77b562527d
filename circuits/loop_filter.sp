.subckt loop_filter_comparator inp inm az azb holdb out vcmp irep vdd vss

* input pair, pmos because both inputs sit low in the supply
NPct ct irep vcmp vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ one irep unit
NNct ct holdb vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ holds the tail node while the rail is off
NPca da inp ct vdd pmos_slvt nfin=2 m=4 delvtrand={dvt(8)} $ slvt keeps the tail in saturation
NPcb db inm ct vdd pmos_slvt nfin=2 m=4 delvtrand={dvt(8)}
NNla da da vss vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ diode loads, so that the pair's offset leaves da near its middle
NNlb db db vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}

* two inverters, each zeroed around itself, and the pair's offset held on cc1. the pair's gain is near
* one, so cc1 is large and a dummy of half the switch takes back its channel charge from g1
Cc1 da g1 {100f*cfactor}
NPi1 o1 g1 vcmp vdd pmos_lvt nfin=1 l=200n delvtrand={dvt(1)} $ 200 nm, gain near 60 at 1 ua
NNi1 o1 g1 vss vss nmos_lvt nfin=1 l=200n delvtrand={dvt(1)}
NNz1 g1 az o1 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNd1 g1 azb g1 vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ dummy, half of nnz1
Cc2 o1 g2 {20f*cfactor}
NPi2 o2 g2 vcmp vdd pmos_lvt nfin=1 l=200n delvtrand={dvt(1)} $ as npi1
NNi2 o2 g2 vss vss nmos_lvt nfin=1 l=200n delvtrand={dvt(1)}
NNz2 g2 az o2 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNd2 g2 azb g2 vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ dummy, half of nnz2

* output low while hold is low, from vdd so that it never floats
NPo1 on o2 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NPo2 out holdb on vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNo1 out o2 vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNo2 out holdb vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}

* wire load
Cct ct vss {cwire*cfactor}
Cda da vss {cwire*cfactor}
Cdb db vss {cwire*cfactor}
Cg1 g1 vss {cwire*cfactor}
Co1 o1 vss {cwire*cfactor}
Cg2 g2 vss {cwire*cfactor}
Co2 o2 vss {cwire*cfactor}
Con on vss {cwire*cfactor}
.ends loop_filter_comparator

.subckt loop_filter upb qi qp ni np hi hp trim3 trim2 trim1 trim0 pti9 pti8 pti7 pti6 pti5 pti4 pti3
+ pti2 pti1 pti0 ptp9 ptp8 ptp7 ptp6 ptp5 ptp4 ptp3 ptp2 ptp1 ptp0 cal kick hold preset irep vbi vbp vlow vhigh
+ calsigni calsignp ptap4 ptap3 ptap2 ptap1 ptap0 vdd vss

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
NNdp dp dp vss vss nmos_lvt nfin=2 m=64 l=2u delvtrand={dvt(128)} $ 16 proportional unit sinks of 8 fins

* integral sink bias, taken from the proportional one, so that the trim scales both pumps alike and ki/kp
* holds at every code. the integral unit sink is a quarter of the proportional one at the same density
* low-pass filters, so that pump pulses do not move the bias within a cycle
Rfp dp vbp {1.5k*rfactor}
Cfp vbp vss {10p*cfactor}
Rfi dp vbi {6k*rfactor}
Cfi vbi vss {2.5p*cfactor}

* up source bias: a replica of the up source at its middle code and of the sinks, both switched on, is
* held at the voltage of the loop node by a pair that sets the source gate, so the up current equals the
* sink current at the node's own voltage over the whole vci window. the pair sees the node through a
* 10 ns filter, to keep the box off the gate. every up-source device is a 625 nm unit of one lsb or
* a multiple of it, so the legs, the main source and the replica keep their ratios over the corners.
* copies of the sinks carry 40% of the diode's current and the pair the rest, so that the pair's own
* mismatch never steers it to a rail
NPrsp ryp gup vdd vdd pmos_lvt nfin=2 m=240 l=625n delvtrand={dvt(480)} $ a quarter of the proportional up source
NNrwp rp vdd ryp vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ a quarter of nnswp, on
NNrkp rxp vbp vss vss nmos_lvt nfin=2 m=32 l=2u delvtrand={dvt(64)} $ 8 proportional unit sinks
NNrsp rp vdd rxp vss nmos_lvt nfin=2 m=32 delvtrand={dvt(64)} $ their pump switches, on
Cholp rp vss {10p*cfactor} $ the loop's dominant pole, under the pole of the large gate on gup
Rfilp np snp {100k*rfactor}
Cfilp snp vss {0.1p*cfactor}
NNtp tbp vbp vss vss nmos_lvt nfin=2 m=8 l=2u delvtrand={dvt(16)} $ tail of 2 units, follows the trim
NPtdp tbp tbp vdd vdd pmos_lvt nfin=2 m=4 l=2u delvtrand={dvt(8)} $ as nptdi
NPtlp tlp tbp vdd vdd pmos_lvt nfin=2 m=4 l=2u delvtrand={dvt(8)}
NPpap dap snp tlp vdd pmos_slvt nfin=2 m=4 l=42n delvtrand={dvt(8)} $ slvt keeps the tail in saturation at the top of vci
NPpbp dbp rp tlp vdd pmos_slvt nfin=2 m=4 l=42n delvtrand={dvt(8)}
NNlap dap dap vss vss nmos_lvt nfin=2 m=16 l=42n delvtrand={dvt(32)} $ 32 fins, so that the mirror into nnup holds 20%
NNlbp dbp dbp vss vss nmos_lvt nfin=2 m=16 l=42n delvtrand={dvt(32)} $ as nnlap
NNup gup dbp vss vss nmos_lvt nfin=2 m=72 l=42n delvtrand={dvt(144)} $ 60% of npup's current at balance
NNfp gup vbp vss vss nmos_lvt nfin=2 m=16 l=2u delvtrand={dvt(32)} $ four proportional unit sinks, the rest
NPup gup gup vdd vdd pmos_lvt nfin=2 m=288 l=625n delvtrand={dvt(576)} $ 0.3 of the up source, the current of nnup at balance
Rup gup vupp {5k*rfactor}
Cup vupp vss {2p*cfactor}

* integral up source bias, a quarter of the proportional one at the same current density, with a full
* replica, since its 64 fins of sink set most of the ratio's spread
NPrsi ryi gui vdd vdd pmos_lvt nfin=2 m=240 l=625n delvtrand={dvt(480)} $ the whole integral up source
NNrwi ri vdd ryi vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ as nnswi, on
NNrki rxi vbi vss vss nmos_lvt nfin=2 m=32 l=2u delvtrand={dvt(64)} $ 32 integral unit sinks
NNrsi ri vdd rxi vss nmos_lvt nfin=2 m=32 delvtrand={dvt(64)} $ their pump switches, on
Choli ri vss {10p*cfactor} $ as cholp
Rfili ni sni {100k*rfactor}
Cfili sni vss {0.1p*cfactor}
NNti tbi vbi vss vss nmos_lvt nfin=2 m=2 l=2u delvtrand={dvt(4)}
NPtdi tbi tbi vdd vdd pmos_lvt nfin=2 m=4 l=2u delvtrand={dvt(8)} $ long, so that the tail holds its share
NPtli tli tbi vdd vdd pmos_lvt nfin=2 m=4 l=2u delvtrand={dvt(8)}
NPpai dai sni tli vdd pmos_slvt nfin=2 m=4 l=42n delvtrand={dvt(8)} $ as nppap
NPpbi dbi ri tli vdd pmos_slvt nfin=2 m=4 l=42n delvtrand={dvt(8)}
NNlai dai dai vss vss nmos_lvt nfin=2 m=16 l=42n delvtrand={dvt(32)} $ as nnlap
NNlbi dbi dbi vss vss nmos_lvt nfin=2 m=16 l=42n delvtrand={dvt(32)}
NNui gui dbi vss vss nmos_lvt nfin=2 m=72 l=42n delvtrand={dvt(144)} $ 60% of npui's current at balance
NNfi gui vbi vss vss nmos_lvt nfin=2 m=4 l=2u delvtrand={dvt(8)} $ four integral unit sinks, the rest
NPui gui gui vdd vdd pmos_lvt nfin=2 m=72 l=625n delvtrand={dvt(144)} $ 0.3 of the up source, the current of nnui at balance
Rui gui vupi {20k*rfactor}
Cui vupi vss {0.5p*cfactor}

* up sources, always on, their drains steered between the pump node and its hold node as the unit
* sinks are. nmos switches, because both ends sit near 0.25 v where a pmos would have little drive
* the proportional pump is four integral pumps at the same current density, so the charge that the
* switches and the drain nodes move scales with the pump current in both paths
NPsrp yp vupp vdd vdd pmos_lvt nfin=2 m=604 l=625n delvtrand={dvt(1208)} $ 151 lsb at code 0
NNswp qp up yp vss nmos_lvt nfin=2 m=4 delvtrand={dvt(8)} $ four integral switches
NNdwp hp upd yp vss nmos_lvt nfin=2 m=4 delvtrand={dvt(8)} $ as nnswp
NNqwp qp upd qp vss nmos_lvt nfin=1 m=4 delvtrand={dvt(4)} $ dummy, half of nnswp
NPsri yi vupi vdd vdd pmos_lvt nfin=2 m=151 l=625n delvtrand={dvt(302)} $ 151 lsb at code 0
NNswi qi up yi vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ small drop at 32 units
NNdwi hi upd yi vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ as nnswi
NNqwi qi upd qi vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ dummy, half of nnswi

* pump trims: leg k adds F(k) lsb (1 2 3 5 8 13 21 34 55 89), 0.42% of the up current at the middle
* code, switched below the leg and bit active high. the four smallest legs take eight times the fins
* and the length for their offset, since the search ends within one lsb only while each leg stays
* under the smaller legs plus one. the half-lsb leg is on outside cal, so that the code that the
* search leaves, whose up current lies up to one lsb under the sinks', is centred on them
NPfi0 fi0 vupi vdd vdd pmos_lvt nfin=2 m=8 l=5u delvtrand={dvt(16)}
NNfi0 fi0 pti0 yi vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPfi1 fi1 vupi vdd vdd pmos_lvt nfin=2 m=16 l=5u delvtrand={dvt(32)}
NNfi1 fi1 pti1 yi vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPfi2 fi2 vupi vdd vdd pmos_lvt nfin=2 m=24 l=5u delvtrand={dvt(48)}
NNfi2 fi2 pti2 yi vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPfi3 fi3 vupi vdd vdd pmos_lvt nfin=2 m=40 l=5u delvtrand={dvt(80)}
NNfi3 fi3 pti3 yi vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPfi4 fi4 vupi vdd vdd pmos_lvt nfin=2 m=8 l=625n delvtrand={dvt(16)}
NNfi4 fi4 pti4 yi vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPfi5 fi5 vupi vdd vdd pmos_lvt nfin=2 m=13 l=625n delvtrand={dvt(26)}
NNfi5 fi5 pti5 yi vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPfi6 fi6 vupi vdd vdd pmos_lvt nfin=2 m=21 l=625n delvtrand={dvt(42)}
NNfi6 fi6 pti6 yi vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPfi7 fi7 vupi vdd vdd pmos_lvt nfin=2 m=34 l=625n delvtrand={dvt(68)}
NNfi7 fi7 pti7 yi vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPfi8 fi8 vupi vdd vdd pmos_lvt nfin=2 m=55 l=625n delvtrand={dvt(110)}
NNfi8 fi8 pti8 yi vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPfi9 fi9 vupi vdd vdd pmos_lvt nfin=2 m=89 l=625n delvtrand={dvt(178)}
NNfi9 fi9 pti9 yi vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPhfi hfi vupi vdd vdd pmos_lvt nfin=2 m=4 l=5u delvtrand={dvt(8)} $ half lsb
NNhfi hfi calb yi vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPfp0 fp0 vupp vdd vdd pmos_lvt nfin=2 m=32 l=5u delvtrand={dvt(64)}
NNfp0 fp0 ptp0 yp vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPfp1 fp1 vupp vdd vdd pmos_lvt nfin=2 m=64 l=5u delvtrand={dvt(128)}
NNfp1 fp1 ptp1 yp vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPfp2 fp2 vupp vdd vdd pmos_lvt nfin=2 m=96 l=5u delvtrand={dvt(192)}
NNfp2 fp2 ptp2 yp vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPfp3 fp3 vupp vdd vdd pmos_lvt nfin=2 m=160 l=5u delvtrand={dvt(320)}
NNfp3 fp3 ptp3 yp vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPfp4 fp4 vupp vdd vdd pmos_lvt nfin=2 m=32 l=625n delvtrand={dvt(64)}
NNfp4 fp4 ptp4 yp vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPfp5 fp5 vupp vdd vdd pmos_lvt nfin=2 m=52 l=625n delvtrand={dvt(104)}
NNfp5 fp5 ptp5 yp vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPfp6 fp6 vupp vdd vdd pmos_lvt nfin=2 m=84 l=625n delvtrand={dvt(168)}
NNfp6 fp6 ptp6 yp vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPfp7 fp7 vupp vdd vdd pmos_lvt nfin=2 m=136 l=625n delvtrand={dvt(272)}
NNfp7 fp7 ptp7 yp vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPfp8 fp8 vupp vdd vdd pmos_lvt nfin=2 m=220 l=625n delvtrand={dvt(440)}
NNfp8 fp8 ptp8 yp vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPfp9 fp9 vupp vdd vdd pmos_lvt nfin=2 m=356 l=625n delvtrand={dvt(712)}
NNfp9 fp9 ptp9 yp vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPhfp hfp vupp vdd vdd pmos_lvt nfin=2 m=16 l=5u delvtrand={dvt(32)} $ half lsb
NNhfp hfp calb yp vss nmos_lvt nfin=2 delvtrand={dvt(2)}

* steering drivers, one gate each way, so that both switch gates see the same delay. kick holds both
* up sources on their pump nodes
NPu1 up upb vdd vdd pmos_lvt nfin=2 m=2 delvtrand={dvt(4)} $ drives ten fins of pump switch gate and the next inverter
NPk1 up kickb vdd vdd pmos_lvt nfin=2 m=2 delvtrand={dvt(4)}
NNu1 up upb nu vss nmos_lvt nfin=2 m=4 delvtrand={dvt(8)} $ twice, as a stack of two
NNk1 nu kickb vss vss nmos_lvt nfin=2 m=4 delvtrand={dvt(8)} $ twice, as a stack of two
NPu2 upd up vdd vdd pmos_lvt nfin=2 m=2 delvtrand={dvt(4)} $ drives the idle switches and the dummies, eleven fins of gate
NNu2 upd up vss vss nmos_lvt nfin=2 m=2 delvtrand={dvt(4)}

* pump nodes onto the loop nodes. each switch is wide for a few mv at the pump's current, and it opens
* only for the calibration and the bandwidth count, when a dummy of half its width takes back the
* channel charge that it leaves on the pump node
NNsi ni cuti qi vss nmos_lvt nfin=2 m=8 delvtrand={dvt(16)} $ 0.5 k at 0.28 v
NNqsi qi cutbi qi vss nmos_lvt nfin=1 m=8 delvtrand={dvt(8)} $ dummy, half of nnsi
NNsp np calb qp vss nmos_lvt nfin=2 m=32 delvtrand={dvt(64)} $ 0.12 k, for four times the current
NNqsp qp calbb qp vss nmos_lvt nfin=1 m=32 delvtrand={dvt(32)} $ dummy, half of nnsp

* calibration and bandwidth count controls
NPhb holdb hold vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNhb holdb hold vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPkb kickb kick vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNkb kickb kick vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPcb calb cal vdd vdd pmos_lvt nfin=2 m=2 delvtrand={dvt(4)} $ drives 64 fins of nnsp
NNcb calb cal vss vss nmos_lvt nfin=2 m=2 delvtrand={dvt(4)}
NPcc calbb calb vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ also drives the comparators' dummies
NNcc calbb calb vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPg1 cx cal vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NPg2 cuti kick cx vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNg1 cuti cal vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNg2 cuti kick vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPgb cutbi cuti vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNgb cutbi cuti vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}

* calibration comparators, zeroed while cal is low, on a rail that hold switches. the rail is pulled
* to vss while hold is low, so that none of their nodes floats
NPhd vcmp holdb vdd vdd pmos_lvt nfin=2 m=4 delvtrand={dvt(8)} $ a few mv at both comparators' current
NNhd vcmp holdb vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
xci qi ni calb calbb holdb calsigni vcmp irep vdd vss loop_filter_comparator
xcp qp np calb calbb holdb calsignp vcmp irep vdd vss loop_filter_comparator

* hold nodes: followers of qi and qp that take the idle current of the sinks and up sources
* the idle current is the mismatch of up source and sinks, plus the sinks' current during the box, so
* the follower only has to hold its node within about 20 mV, since an off switch conducts nothing
* whatever its drain-source voltage. pmos pair, because ni and np sit low in the supply
NPhti thi irep vdd vdd pmos_lvt nfin=2 m=8 delvtrand={dvt(16)} $ eight irep units, four times the integral pump at full box
NPhai hai qi thi vdd pmos_slvt nfin=2 m=4 delvtrand={dvt(8)} $ slvt keeps the tail in saturation at the top of vci
NPhbi hi hi thi vdd pmos_slvt nfin=2 m=4 delvtrand={dvt(8)} $ follower input on its own output
NNhai hai hai vss vss nmos_lvt nfin=2 m=2 l=42n delvtrand={dvt(4)} $ mirror load
NNhbi hi hai vss vss nmos_lvt nfin=2 m=2 l=42n delvtrand={dvt(4)} $ mirror load, output
Chi hi vss {1p*cfactor} $ takes the box's sink current, about 4 fC, for 4 mV
NPhtp thp irep vdd vdd pmos_lvt nfin=2 m=32 delvtrand={dvt(64)} $ four times the integral follower
NPhap hap qp thp vdd pmos_slvt nfin=2 m=16 delvtrand={dvt(32)}
NPhbp hp hp thp vdd pmos_slvt nfin=2 m=16 delvtrand={dvt(32)}
NNhap hap hap vss vss nmos_lvt nfin=2 m=8 l=42n delvtrand={dvt(16)}
NNhbp hp hap vss vss nmos_lvt nfin=2 m=8 l=42n delvtrand={dvt(16)}
Chp hp vss {4p*cfactor} $ four times chi

* integral capacitor
Ci ni vss {1.7p*cfactor}

* preset: five taps of a divider on vdd, on only while preset is asserted, one of them through a t switch
* whose middle node is held from hi while off, so that the switch next to ni stays in deep cut-off. the
* logic raises one tap line, and only under preset. 9.194k above the string and 5.394k below it with the
* bottom switch put the middle tap at 0.392 vdd with 4 k thevenin, which the op puts 0.2 to 1 mv under the
* middle of the comparators' window at every corner from 0 to 105 c. the taps lie 0.03 vdd apart, about
* 1/24 of f at mid-window at tt. the bottom switch is wide, so that its resistance moves the taps by less
* than 2 mv over the corners
Rpt vdd vtap4 {9.194k*rfactor}
Rps3 vtap4 vtap3 {503*rfactor}
Rps2 vtap3 vtap2 {503*rfactor}
Rps1 vtap2 vtap1 {503*rfactor}
Rps0 vtap1 vtap0 {503*rfactor}
Rpb vtap0 pb {5.394k*rfactor}
NNpb pb preset vss vss nmos_lvt nfin=2 m=16 delvtrand={dvt(32)} $ 170 ohm at tt
NNq4 pm ptap4 vtap4 vss nmos_lvt nfin=2 m=4 delvtrand={dvt(8)} $ 1.1 k each at tt, so ci settles in 10 ns
NNq3 pm ptap3 vtap3 vss nmos_lvt nfin=2 m=4 delvtrand={dvt(8)}
NNq2 pm ptap2 vtap2 vss nmos_lvt nfin=2 m=4 delvtrand={dvt(8)}
NNq1 pm ptap1 vtap1 vss nmos_lvt nfin=2 m=4 delvtrand={dvt(8)}
NNq0 pm ptap0 vtap0 vss nmos_lvt nfin=2 m=4 delvtrand={dvt(8)}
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
NNht th vbi vss vss nmos_lvt nfin=2 m=4 l=2u delvtrand={dvt(8)} $ four integral units tail
NNh1 h1 ni th vss nmos_lvt nfin=2 m=2 delvtrand={dvt(4)} $ pair, offset
NNh2 h2 rhi th vss nmos_lvt nfin=2 m=2 delvtrand={dvt(4)} $ pair, offset
NPh1 h1 h1 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ mirror load
NPh2 h2 h1 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ mirror load
NPhc hg h2 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ gain stage
NNhc hg vbi vss vss nmos_lvt nfin=2 m=4 l=2u delvtrand={dvt(8)} $ four integral units load
NPho vhigh hg vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ output inverter
NNho vhigh hg vss vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ output inverter

* wire load
Cdp dp vss {cwire*cfactor}
Ct0 t0 vss {cwire*cfactor}
Ct1 t1 vss {cwire*cfactor}
Ct2 t2 vss {cwire*cfactor}
Ct3 t3 vss {cwire*cfactor}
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
Cvtap4 vtap4 vss {cwire*cfactor}
Cvtap3 vtap3 vss {cwire*cfactor}
Cvtap2 vtap2 vss {cwire*cfactor}
Cvtap1 vtap1 vss {cwire*cfactor}
Cvtap0 vtap0 vss {cwire*cfactor}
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
Cfi0 fi0 vss {cwire*cfactor}
Cfi1 fi1 vss {cwire*cfactor}
Cfi2 fi2 vss {cwire*cfactor}
Cfi3 fi3 vss {cwire*cfactor}
Cfi4 fi4 vss {cwire*cfactor}
Cfi5 fi5 vss {cwire*cfactor}
Cfi6 fi6 vss {cwire*cfactor}
Cfi7 fi7 vss {cwire*cfactor}
Cfi8 fi8 vss {cwire*cfactor}
Cfi9 fi9 vss {cwire*cfactor}
Chfi hfi vss {cwire*cfactor}
Cfp0 fp0 vss {cwire*cfactor}
Cfp1 fp1 vss {cwire*cfactor}
Cfp2 fp2 vss {cwire*cfactor}
Cfp3 fp3 vss {cwire*cfactor}
Cfp4 fp4 vss {cwire*cfactor}
Cfp5 fp5 vss {cwire*cfactor}
Cfp6 fp6 vss {cwire*cfactor}
Cfp7 fp7 vss {cwire*cfactor}
Cfp8 fp8 vss {cwire*cfactor}
Cfp9 fp9 vss {cwire*cfactor}
Chfp hfp vss {cwire*cfactor}
Cnu nu vss {cwire*cfactor}
Choldb holdb vss {cwire*cfactor}
Ckickb kickb vss {cwire*cfactor}
Ccalb calb vss {cwire*cfactor}
Ccalbb calbb vss {cwire*cfactor}
Ccx cx vss {cwire*cfactor}
Ccuti cuti vss {cwire*cfactor}
Ccutbi cutbi vss {cwire*cfactor}
Cvcmp vcmp vss {cwire*cfactor}
.ends loop_filter
