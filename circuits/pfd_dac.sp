.subckt pfd_dac_unit sel boxb dn1b dn0b ni np hi hp vbi vbp vdd vss

* local copy of sel, so that the div0 start draws from the same source as the div1 start
Nin selb sel vss vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum, sel changes only between boxes
Nip selb sel vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum, sel changes only between boxes
Nga ma selb vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ source of the div0 start, as ngb
Nha ma selb vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ holds ma low while unselected, one fin
Ngb mb vss vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ source of the div1 start, twice nub so that nub sets the edge
Nhb mb vss vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ off, the same drain load on mb as nha on ma

* start and stop
Nua pulse boxb ma vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ one fin, drives the pump switches and the steering inverter
Nub pulse dn1b mb vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ as nua
Nuo pulse dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ one fin, the reset has the whole box to pull down
Nsa idle pulse vdd vdd pmos_lvt nfin=2 m=2 delvtrand={dvt(4)} $ steering inverter, the idle switches and dummies follow the pump switches
Nsb idle pulse vss vss nmos_lvt nfin=2 m=2 delvtrand={dvt(4)}

* sinks, always on, their drains steered between the pump node and its hold node
* the hold node follows the pump node, so the drain stays put and no charge moves on ni or np between
* boxes. an off switch has its gate at vss and both ends near 0.25 v, deep in cut-off
* the proportional sink is four integral sinks at the same current density, so that the steering charge
* scales with the pump current as on the integral side
* a pump switch that turns off puts about half its channel charge on the pump node, and the dummy of half
* its width on the other phase takes it back, so the box does not leave a doublet on np
Nmi xi vbi vss vss nmos_lvt nfin=2 l=2u delvtrand={dvt(2)} $ one of 32 integral units, 2 um so that gm/id is near 17 and the sum of 32 spreads less
Nci ni pulse xi vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ two fins, so that a one-fin dummy takes back half its channel
Ndi hi idle xi vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ as nci, so that xi sees the same switch either way
Nqi ni idle ni vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ dummy, half of nci
Nmp xp vbp vss vss nmos_lvt nfin=2 m=4 l=2u delvtrand={dvt(8)} $ one of 32 proportional units, four nmi
Ncp np pulse xp vss nmos_lvt nfin=2 m=4 delvtrand={dvt(8)} $ four nci
Ndp hp idle xp vss nmos_lvt nfin=2 m=4 delvtrand={dvt(8)} $ four ndi
Nqp np idle np vss nmos_lvt nfin=1 m=4 delvtrand={dvt(4)} $ four nqi

* wire load
Cselb selb vss {cwire*cfactor}
Cma ma vss {cwire*cfactor}
Cmb mb vss {cwire*cfactor}
Cpulse pulse vss {cwire*cfactor}
Cidle idle vss {cwire*cfactor}
Cxi xi vss {cwire*cfactor}
Cxp xp vss {4*cwire*cfactor} $ four integral sinks
.ends pfd_dac_unit

.subckt pfd_dac ref divout ckr sel31 sel30 sel29 sel28 sel27 sel26 sel25 sel24 sel23 sel22 sel21 sel20 sel19 sel18 sel17 sel16 sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 swap hold cal rstb upb ni np hi hp vbi vbp div1 vdd vss

* retiming flop a
NPfa1 fa_p1 fa_d vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NPfa2 fa_s1 ckr fa_p1 vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNfa1 fa_s1 fa_d vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPfa3 fa_s2 ckr vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNfa2 fa_s2 fa_s1 fa_n2 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNfa3 fa_n2 ckr vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPfa4 fa_qb fa_s2 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNfa4 fa_qb ckr fa_n4 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNfa5 fa_n4 fa_s2 vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPfak fa_qb fa_q vdd vdd pmos_rvt nfin=1 delvtrand={dvt(1)} $ weak keeper, defines qb while ckr is low
NPfaq fa_q fa_qb vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNfaq fa_q fa_qb vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}

* retiming flop b, a copy of flop a
NPfb1 fb_p1 fb_d vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NPfb2 fb_s1 ckr fb_p1 vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNfb1 fb_s1 fb_d vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPfb3 fb_s2 ckr vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNfb2 fb_s2 fb_s1 fb_n2 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNfb3 fb_n2 ckr vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPfb4 fb_qb fb_s2 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNfb4 fb_qb ckr fb_n4 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNfb5 fb_n4 fb_s2 vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPfbk fb_qb fb_q vdd vdd pmos_rvt nfin=1 delvtrand={dvt(1)} $ weak keeper, as in flop a
NPfbq fb_q fb_qb vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNfbq fb_q fb_qb vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}

* swap multiplexers: swap=1 makes flop b the div0 flop
NPswb swapb swap vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNswb swapb swap vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNda0 fa_d swapb divout vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPda0 fa_d swap divout vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNda1 fa_d swap fb_q vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPda1 fa_d swapb fb_q vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNdb0 fb_d swapb fa_q vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPdb0 fb_d swap fa_q vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNdb1 fb_d swap divout vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPdb1 fb_d swapb divout vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNoa0 div0 swapb fa_q vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPoa0 div0 swap fa_q vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNoa1 div0 swap fb_q vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPoa1 div0 swapb fb_q vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNob0 dv1 swapb fb_q vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPob0 dv1 swap fb_q vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNob1 dv1 swap fa_q vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPob1 dv1 swapb fa_q vdd pmos_lvt nfin=2 delvtrand={dvt(2)}

* dummy flop input on each flop output, switched in while that flop is the div1 flop, so that the
* div0 flop, which also drives the div1 flop's input, is not the more heavily loaded one
NNxa fa_e swap fa_q vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPxa fa_e swapb fa_q vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNya fa_e vss vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPya fa_e vdd vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NPza fa_z fa_e vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ an inverter as the flop's input stage, whose drains have a dc path
NNza fa_z fa_e vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNxb fb_e swapb fb_q vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPxb fb_e swap fb_q vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNyb fb_e vss vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPyb fb_e vdd vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NPzb fb_z fb_e vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ as npza
NNzb fb_z fb_e vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}

* logic clock, with a dummy of its first stage on div0
NPdo1 dvb dv1 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNdo1 dvb dv1 vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPdo2 div1 dvb vdd vdd pmos_lvt nfin=2 m=2 delvtrand={dvt(4)} $ drives the logic's clock tree
NNdo2 div1 dvb vss vss nmos_lvt nfin=2 m=2 delvtrand={dvt(4)} $ drives the logic's clock tree
NPdd1 dummy0 div0 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNdd1 dummy0 div0 vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}

* up state, set by ref
NPcu1 cu_p1 ref vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NPcu2 cu_x rst cu_p1 vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNcu1 cu_x rst vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPcu3 ubu cu_x vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNcu2 ubu ref cu_n2 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNcu3 cu_n2 cu_x vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPcuk ubu up vdd vdd pmos_rvt nfin=1 delvtrand={dvt(1)} $ weak keeper, holds the idle state
NPcuq up ubu vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNcuq up ubu vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}

* start-state clocks: ref while cal is high, so that the calibration box opens the up pulse and every
* sink on one reference edge. div0 and div1 pass the same gates, so their skew is kept
NPcl calb cal vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNcl calb cal vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNk0a ck0 calb div0 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPk0a ck0 cal div0 vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNk0b ck0 cal ref vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPk0b ck0 calb ref vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNk1a ck1 calb dv1 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPk1a ck1 cal dv1 vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNk1b ck1 cal ref vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPk1b ck1 calb ref vdd pmos_lvt nfin=2 delvtrand={dvt(2)}

* div0 start state
NPc01 c0_p1 ck0 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NPc02 c0_x rst c0_p1 vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNc01 c0_x rst vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPc03 ub0 c0_x vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNc02 ub0 ck0 c0_n2 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNc03 c0_n2 c0_x vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPc0k ub0 q0 vdd vdd pmos_rvt nfin=1 delvtrand={dvt(1)} $ weak keeper, holds the idle state
NPc0q q0 ub0 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNc0q q0 ub0 vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}

* div1 start state, a copy of the div0 one
NPc11 c1_p1 ck1 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NPc12 c1_x rst c1_p1 vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNc11 c1_x rst vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPc13 ub1 c1_x vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNc12 ub1 ck1 c1_n2 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNc13 c1_n2 c1_x vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPc1k ub1 q1 vdd vdd pmos_rvt nfin=1 delvtrand={dvt(1)} $ weak keeper, holds the idle state
NPc1q q1 ub1 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNc1q q1 ub1 vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}

* div0 start driver
NPa2 a2 q0 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNa2 a2 q0 vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPa3 a3 a2 vdd vdd pmos_lvt nfin=2 m=4 delvtrand={dvt(8)} $ predriver of the boxb gate
NNa3 a3 a2 vss vss nmos_lvt nfin=2 m=4 delvtrand={dvt(8)} $ predriver of the boxb gate
NPna1 boxb a3 vdd vdd pmos_lvt nfin=2 m=8 delvtrand={dvt(16)} $ boxb drives 32 unit gates
NPna2 boxb dn1e vdd vdd pmos_lvt nfin=2 m=8 delvtrand={dvt(16)} $ boxb drives 32 unit gates
NNna1 boxb dn1e na vss nmos_lvt nfin=2 m=8 delvtrand={dvt(16)} $ boxb drives 32 unit gates
NNna2 na a3 vss vss nmos_lvt nfin=2 m=8 delvtrand={dvt(16)} $ boxb drives 32 unit gates

* div1 start driver, the same gate and load as the div0 one, with one input tied high
NPb2 b2 q1 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNb2 b2 q1 vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPb3 b3 b2 vdd vdd pmos_lvt nfin=2 m=4 delvtrand={dvt(8)} $ as npa3
NNb3 b3 b2 vss vss nmos_lvt nfin=2 m=4 delvtrand={dvt(8)} $ as nna3
NPnb1 dn1b b3 vdd vdd pmos_lvt nfin=2 m=8 delvtrand={dvt(16)} $ as npna1
NPnb2 dn1b vdd vdd vdd pmos_lvt nfin=2 m=8 delvtrand={dvt(16)} $ as npna2
NNnb1 dn1b vdd nb vss nmos_lvt nfin=2 m=8 delvtrand={dvt(16)} $ as nnna1
NNnb2 nb b3 vss vss nmos_lvt nfin=2 m=8 delvtrand={dvt(16)} $ as nnna2

* stop line and the div1 end of the box
NPn0 dn0b q0 vdd vdd pmos_lvt nfin=2 m=2 delvtrand={dvt(4)} $ drives 32 unit pull-downs
NNn0 dn0b q0 vss vss nmos_lvt nfin=2 m=2 delvtrand={dvt(4)} $ drives 32 unit pull-downs
NPn1 dn1e q1 vdd vdd pmos_lvt nfin=2 m=2 delvtrand={dvt(4)} $ same load on q1 as on q0
NNn1 dn1e q1 vss vss nmos_lvt nfin=2 m=2 delvtrand={dvt(4)} $ same load on q1 as on q0

* box width w, near 1.5 vco periods. three stages starved by copies of the ring's tail on np follow the
* ring's current, and a long-channel stage adds a share that does not. the ring's frequency rises slower
* than its current, and the fixed share holds w/tvco within 1.32 to 1.56 from 2.5 to 4.5 ghz at tt, ss and ff
NPw1 w1 up vdd vdd pmos_lvt nfin=4 m=2 delvtrand={dvt(8)}
NNw1 w1 up tw1 vss nmos_lvt nfin=4 m=2 delvtrand={dvt(8)}
NNtw1 tw1 np vss vss nmos_lvt nfin=4 m=4 l=42n delvtrand={dvt(16)} $ as the ring's tail, sixteen fins for its offset
NPw2 w2 w1 vdd vdd pmos_lvt nfin=2 m=8 delvtrand={dvt(16)} $ load of the starved node
NNw2 w2 w1 vss vss nmos_lvt nfin=2 m=8 delvtrand={dvt(16)}
NPw3 w3 w2 vdd vdd pmos_lvt nfin=4 m=2 delvtrand={dvt(8)}
NNw3 w3 w2 tw2 vss nmos_lvt nfin=4 m=2 delvtrand={dvt(8)}
NNtw2 tw2 np vss vss nmos_lvt nfin=4 m=4 l=42n delvtrand={dvt(16)}
NPw4 w4 w3 vdd vdd pmos_lvt nfin=2 m=8 delvtrand={dvt(16)}
NNw4 w4 w3 vss vss nmos_lvt nfin=2 m=8 delvtrand={dvt(16)}
NPw5 w5 w4 vdd vdd pmos_lvt nfin=4 m=2 delvtrand={dvt(8)}
NNw5 w5 w4 tw3 vss nmos_lvt nfin=4 m=2 delvtrand={dvt(8)}
NNtw3 tw3 np vss vss nmos_lvt nfin=4 m=4 l=42n delvtrand={dvt(16)}
NPw6 w6 w5 vdd vdd pmos_lvt nfin=2 m=8 delvtrand={dvt(16)}
NNw6 w6 w5 vss vss nmos_lvt nfin=2 m=8 delvtrand={dvt(16)}
NPw7 w7 w6 vdd vdd pmos_lvt nfin=4 m=2 delvtrand={dvt(8)}
NNw7 w7 w6 vss vss nmos_lvt nfin=4 m=2 l=840n delvtrand={dvt(8)} $ long, the fixed share of w
NPw8 w8 w7 vdd vdd pmos_lvt nfin=2 m=8 delvtrand={dvt(16)}
NNw8 w8 w7 vss vss nmos_lvt nfin=2 m=8 delvtrand={dvt(16)}
NPw9 updb w8 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNw9 updb w8 vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}

* reset after both w and div1, or from rstb and hold. while cal is high neither hold nor w resets, so the
* calibration box stays open until cal falls
NPe1 e1 updb vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NPe2 e dn1e e1 vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNe1 e updb vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNe2 e dn1e vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPrb rstbb rstb vdd vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ one fin, static input
NNrb rstbb rstb vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ one fin, static input
NPr1 r1 rstbb vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NPr2 r2 hold r1 vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NPr3 rstn e r2 vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NPr4 rstn calb r1 vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNr1 rstn rstbb vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNr2 rg hold vss vss nmos_lvt nfin=2 m=2 delvtrand={dvt(4)} $ twice, as a stack of two
NNr3 rg e vss vss nmos_lvt nfin=2 m=2 delvtrand={dvt(4)} $ twice, as a stack of two
NNr4 rstn calb rg vss nmos_lvt nfin=2 m=2 delvtrand={dvt(4)} $ twice, as a stack of two
NPrs rst rstn vdd vdd pmos_lvt nfin=2 m=2 delvtrand={dvt(4)} $ drives the six reset gates of the three states
NNrs rst rstn vss vss nmos_lvt nfin=2 m=2 delvtrand={dvt(4)} $ drives the six reset gates of the three states

* up switch driver
NPub upb up vdd vdd pmos_lvt nfin=2 m=2 delvtrand={dvt(4)} $ drives both up switches, three fins of gate
NNub upb up vss vss nmos_lvt nfin=2 m=2 delvtrand={dvt(4)} $ drives both up switches, three fins of gate

* unit cells
xu0 sel0 boxb dn1b dn0b ni np hi hp vbi vbp vdd vss pfd_dac_unit
xu1 sel1 boxb dn1b dn0b ni np hi hp vbi vbp vdd vss pfd_dac_unit
xu2 sel2 boxb dn1b dn0b ni np hi hp vbi vbp vdd vss pfd_dac_unit
xu3 sel3 boxb dn1b dn0b ni np hi hp vbi vbp vdd vss pfd_dac_unit
xu4 sel4 boxb dn1b dn0b ni np hi hp vbi vbp vdd vss pfd_dac_unit
xu5 sel5 boxb dn1b dn0b ni np hi hp vbi vbp vdd vss pfd_dac_unit
xu6 sel6 boxb dn1b dn0b ni np hi hp vbi vbp vdd vss pfd_dac_unit
xu7 sel7 boxb dn1b dn0b ni np hi hp vbi vbp vdd vss pfd_dac_unit
xu8 sel8 boxb dn1b dn0b ni np hi hp vbi vbp vdd vss pfd_dac_unit
xu9 sel9 boxb dn1b dn0b ni np hi hp vbi vbp vdd vss pfd_dac_unit
xu10 sel10 boxb dn1b dn0b ni np hi hp vbi vbp vdd vss pfd_dac_unit
xu11 sel11 boxb dn1b dn0b ni np hi hp vbi vbp vdd vss pfd_dac_unit
xu12 sel12 boxb dn1b dn0b ni np hi hp vbi vbp vdd vss pfd_dac_unit
xu13 sel13 boxb dn1b dn0b ni np hi hp vbi vbp vdd vss pfd_dac_unit
xu14 sel14 boxb dn1b dn0b ni np hi hp vbi vbp vdd vss pfd_dac_unit
xu15 sel15 boxb dn1b dn0b ni np hi hp vbi vbp vdd vss pfd_dac_unit
xu16 sel16 boxb dn1b dn0b ni np hi hp vbi vbp vdd vss pfd_dac_unit
xu17 sel17 boxb dn1b dn0b ni np hi hp vbi vbp vdd vss pfd_dac_unit
xu18 sel18 boxb dn1b dn0b ni np hi hp vbi vbp vdd vss pfd_dac_unit
xu19 sel19 boxb dn1b dn0b ni np hi hp vbi vbp vdd vss pfd_dac_unit
xu20 sel20 boxb dn1b dn0b ni np hi hp vbi vbp vdd vss pfd_dac_unit
xu21 sel21 boxb dn1b dn0b ni np hi hp vbi vbp vdd vss pfd_dac_unit
xu22 sel22 boxb dn1b dn0b ni np hi hp vbi vbp vdd vss pfd_dac_unit
xu23 sel23 boxb dn1b dn0b ni np hi hp vbi vbp vdd vss pfd_dac_unit
xu24 sel24 boxb dn1b dn0b ni np hi hp vbi vbp vdd vss pfd_dac_unit
xu25 sel25 boxb dn1b dn0b ni np hi hp vbi vbp vdd vss pfd_dac_unit
xu26 sel26 boxb dn1b dn0b ni np hi hp vbi vbp vdd vss pfd_dac_unit
xu27 sel27 boxb dn1b dn0b ni np hi hp vbi vbp vdd vss pfd_dac_unit
xu28 sel28 boxb dn1b dn0b ni np hi hp vbi vbp vdd vss pfd_dac_unit
xu29 sel29 boxb dn1b dn0b ni np hi hp vbi vbp vdd vss pfd_dac_unit
xu30 sel30 boxb dn1b dn0b ni np hi hp vbi vbp vdd vss pfd_dac_unit
xu31 sel31 boxb dn1b dn0b ni np hi hp vbi vbp vdd vss pfd_dac_unit

* wire load
Cswapb swapb vss {cwire*cfactor}
Cfa_p1 fa_p1 vss {cwire*cfactor}
Cfa_s1 fa_s1 vss {cwire*cfactor}
Cfa_s2 fa_s2 vss {cwire*cfactor}
Cfa_n2 fa_n2 vss {cwire*cfactor}
Cfa_qb fa_qb vss {cwire*cfactor}
Cfa_n4 fa_n4 vss {cwire*cfactor}
Cfa_q fa_q vss {cwire*cfactor}
Cfb_p1 fb_p1 vss {cwire*cfactor}
Cfb_s1 fb_s1 vss {cwire*cfactor}
Cfb_s2 fb_s2 vss {cwire*cfactor}
Cfb_n2 fb_n2 vss {cwire*cfactor}
Cfb_qb fb_qb vss {cwire*cfactor}
Cfb_n4 fb_n4 vss {cwire*cfactor}
Cfb_q fb_q vss {cwire*cfactor}
Cfa_d fa_d vss {cwire*cfactor}
Cfb_d fb_d vss {cwire*cfactor}
Cfa_e fa_e vss {cwire*cfactor}
Cfb_e fb_e vss {cwire*cfactor}
Cfa_z fa_z vss {cwire*cfactor}
Cfb_z fb_z vss {cwire*cfactor}
Cdiv0 div0 vss {cwire*cfactor}
Cdv1 dv1 vss {cwire*cfactor}
Cdvb dvb vss {cwire*cfactor}
Cdummy0 dummy0 vss {cwire*cfactor}
Ccu_p1 cu_p1 vss {cwire*cfactor}
Ccu_x cu_x vss {cwire*cfactor}
Cubu ubu vss {cwire*cfactor}
Ccu_n2 cu_n2 vss {cwire*cfactor}
Cup up vss {cwire*cfactor}
Cc0_p1 c0_p1 vss {cwire*cfactor}
Cc0_x c0_x vss {cwire*cfactor}
Cub0 ub0 vss {cwire*cfactor}
Cc0_n2 c0_n2 vss {cwire*cfactor}
Cq0 q0 vss {cwire*cfactor}
Cc1_p1 c1_p1 vss {cwire*cfactor}
Cc1_x c1_x vss {cwire*cfactor}
Cub1 ub1 vss {cwire*cfactor}
Cc1_n2 c1_n2 vss {cwire*cfactor}
Cq1 q1 vss {cwire*cfactor}
Ca2 a2 vss {cwire*cfactor}
Ca3 a3 vss {cwire*cfactor}
Cb2 b2 vss {cwire*cfactor}
Cb3 b3 vss {cwire*cfactor}
Cboxb boxb vss {cwire*cfactor}
Cdn1b dn1b vss {cwire*cfactor}
Cna na vss {cwire*cfactor}
Cnb nb vss {cwire*cfactor}
Cdn0b dn0b vss {cwire*cfactor}
Cdn1e dn1e vss {cwire*cfactor}
Cw1 w1 vss {cwire*cfactor}
Cw2 w2 vss {cwire*cfactor}
Cw3 w3 vss {cwire*cfactor}
Cw4 w4 vss {cwire*cfactor}
Cw5 w5 vss {cwire*cfactor}
Cw6 w6 vss {cwire*cfactor}
Cw7 w7 vss {cwire*cfactor}
Cw8 w8 vss {cwire*cfactor}
Ctw1 tw1 vss {cwire*cfactor}
Ctw2 tw2 vss {cwire*cfactor}
Ctw3 tw3 vss {cwire*cfactor}
Cupdb updb vss {cwire*cfactor}
Ce1 e1 vss {cwire*cfactor}
Ce e vss {cwire*cfactor}
Crstbb rstbb vss {cwire*cfactor}
Cr1 r1 vss {cwire*cfactor}
Cr2 r2 vss {cwire*cfactor}
Crstn rstn vss {cwire*cfactor}
Crst rst vss {cwire*cfactor}
Ccalb calb vss {cwire*cfactor}
Cck0 ck0 vss {cwire*cfactor}
Cck1 ck1 vss {cwire*cfactor}
Crg rg vss {cwire*cfactor}
.ends pfd_dac
