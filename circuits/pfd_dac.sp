.subckt pfd_dac ref divout ckr sel31 sel30 sel29 sel28 sel27 sel26 sel25 sel24 sel23 sel22 sel21 sel20 sel19 sel18 sel17 sel16 sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 swap hold rstb upb ni np vbi vbp div1 vdd vss

* retiming flops and swap multiplexers
NPswb swapb swap vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NNswb swapb swap vss vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NPfa1 fa_p1 fa_d vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ min size, runs at the vco rate
NPfa2 fa_s1 ckr fa_p1 vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NNfa1 fa_s1 fa_d vss vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NPfa3 fa_s2 ckr vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NNfa2 fa_s2 fa_s1 fa_n2 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NNfa3 fa_n2 ckr vss vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NPfa4 fa_qb fa_s2 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NNfa4 fa_qb ckr fa_n4 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NNfa5 fa_n4 fa_s2 vss vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NPfak fa_qb fa_q vdd vdd pmos_rvt nfin=1 delvtrand={dvt(1)} $ weak keeper, defines qb while the clock is low
NPfaq fa_q fa_qb vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NNfaq fa_q fa_qb vss vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NPfb1 fb_p1 fb_d vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ min size, runs at the vco rate
NPfb2 fb_s1 ckr fb_p1 vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NNfb1 fb_s1 fb_d vss vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NPfb3 fb_s2 ckr vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NNfb2 fb_s2 fb_s1 fb_n2 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NNfb3 fb_n2 ckr vss vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NPfb4 fb_qb fb_s2 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NNfb4 fb_qb ckr fb_n4 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NNfb5 fb_n4 fb_s2 vss vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NPfbk fb_qb fb_q vdd vdd pmos_rvt nfin=1 delvtrand={dvt(1)} $ weak keeper, defines qb while the clock is low
NPfbq fb_q fb_qb vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NNfbq fb_q fb_qb vss vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NNda0 fa_d swapb divout vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ d inputs: swap=1 makes flop b the div0 flop
NPda0 fa_d swap divout vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ d inputs: swap=1 makes flop b the div0 flop
NNda1 fa_d swap fb_q vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum pass gate
NPda1 fa_d swapb fb_q vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum pass gate
NNdb0 fb_d swapb fa_q vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum pass gate
NPdb0 fb_d swap fa_q vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum pass gate
NNdb1 fb_d swap divout vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum pass gate
NPdb1 fb_d swapb divout vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum pass gate
NNoa0 div0 swapb fa_q vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ outputs follow the same swap
NPoa0 div0 swap fa_q vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ outputs follow the same swap
NNoa1 div0 swap fb_q vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum pass gate
NPoa1 div0 swapb fb_q vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum pass gate
NNob0 dv1 swapb fb_q vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum pass gate
NPob0 dv1 swap fb_q vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum pass gate
NNob1 dv1 swap fa_q vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum pass gate
NPob1 dv1 swapb fa_q vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum pass gate

* logic clock, with a matching load on div0
NPdo1 dvb dv1 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NNdo1 dvb dv1 vss vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NPdo2 div1 dvb vdd vdd pmos_lvt nfin=2 m=2 delvtrand={dvt(4)} $ drives the logic clock
NNdo2 div1 dvb vss vss nmos_lvt nfin=2 m=2 delvtrand={dvt(4)} $ drives the logic clock
NPdd1 dummy0 div0 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ dummy, equal load on div0
NNdd1 dummy0 div0 vss vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ dummy, equal load on div0

* up and start states
NPcu1 cu_p1 ref vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ edge-set state, reset by rst
NPcu2 cu_x rst cu_p1 vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NNcu1 cu_x rst vss vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NPcu3 ubu cu_x vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NNcu2 ubu ref cu_n2 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NNcu3 cu_n2 cu_x vss vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NPcuk ubu up vdd vdd pmos_rvt nfin=1 delvtrand={dvt(1)} $ weak keeper, holds the idle state
NPcuq up ubu vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NNcuq up ubu vss vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NPc01 c0_p1 div0 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ edge-set state, reset by rst
NPc02 c0_x rst c0_p1 vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NNc01 c0_x rst vss vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NPc03 ub0 c0_x vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NNc02 ub0 div0 c0_n2 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NNc03 c0_n2 c0_x vss vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NPc0k ub0 q0 vdd vdd pmos_rvt nfin=1 delvtrand={dvt(1)} $ weak keeper, holds the idle state
NPc0q q0 ub0 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NNc0q q0 ub0 vss vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NPc11 c1_p1 dv1 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ edge-set state, reset by rst
NPc12 c1_x rst c1_p1 vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NNc11 c1_x rst vss vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NPc13 ub1 c1_x vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NNc12 ub1 dv1 c1_n2 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NNc13 c1_n2 c1_x vss vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NPc1k ub1 q1 vdd vdd pmos_rvt nfin=1 delvtrand={dvt(1)} $ weak keeper, holds the idle state
NPc1q q1 ub1 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NNc1q q1 ub1 vss vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size

* start drivers, paths a and b must stay identical
NPa2 a2 q0 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NNa2 a2 q0 vss vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NPa3 a3 a2 vdd vdd pmos_lvt nfin=2 m=2 delvtrand={dvt(4)} $ predriver of a 32-gate line
NNa3 a3 a2 vss vss nmos_lvt nfin=2 m=2 delvtrand={dvt(4)} $ predriver of a 32-gate line
NPb2 b2 q1 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NNb2 b2 q1 vss vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NPb3 b3 b2 vdd vdd pmos_lvt nfin=2 m=2 delvtrand={dvt(4)} $ predriver of a 32-gate line
NNb3 b3 b2 vss vss nmos_lvt nfin=2 m=2 delvtrand={dvt(4)} $ predriver of a 32-gate line
NPna1 boxb a3 vdd vdd pmos_lvt nfin=2 m=4 delvtrand={dvt(8)} $ drives 32 unit gates
NPna2 boxb dn1e vdd vdd pmos_lvt nfin=2 m=4 delvtrand={dvt(8)} $ drives 32 unit gates
NNna1 boxb dn1e na vss nmos_lvt nfin=2 m=4 delvtrand={dvt(8)} $ drives 32 unit gates
NNna2 na a3 vss vss nmos_lvt nfin=2 m=4 delvtrand={dvt(8)} $ drives 32 unit gates
NPnb1 dn1b b3 vdd vdd pmos_lvt nfin=2 m=4 delvtrand={dvt(8)} $ same gate as boxb, one input tied high
NPnb2 dn1b vdd vdd vdd pmos_lvt nfin=2 m=4 delvtrand={dvt(8)} $ same as the boxb gate
NNnb1 dn1b vdd nb vss nmos_lvt nfin=2 m=4 delvtrand={dvt(8)} $ same as the boxb gate
NNnb2 nb b3 vss vss nmos_lvt nfin=2 m=4 delvtrand={dvt(8)} $ same as the boxb gate
NPn0 dn0b q0 vdd vdd pmos_lvt nfin=2 m=2 delvtrand={dvt(4)} $ releases the unit pull-downs two stages early
NNn0 dn0b q0 vss vss nmos_lvt nfin=2 m=2 delvtrand={dvt(4)} $ releases the unit pull-downs two stages early
NPn1 dn1e q1 vdd vdd pmos_lvt nfin=2 m=2 delvtrand={dvt(4)} $ equal load on q1
NNn1 dn1e q1 vss vss nmos_lvt nfin=2 m=2 delvtrand={dvt(4)} $ equal load on q1

* box width w: the reset waits for the up state through an rc delay
Rw up rw {180k*rfactor}
Cw rw vss {5f*cfactor}
NPw1 w1 rw vdd vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ slow input, keep the crowbar current small
NNw1 w1 rw vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ slow input, keep the crowbar current small
NPw2 w2 w1 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NNw2 w2 w1 vss vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NPw3 updb w2 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NNw3 updb w2 vss vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size

* reset
NPe1 e1 updb vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NPe2 e dn1e e1 vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NNe1 e updb vss vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NNe2 e dn1e vss vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NPrb rstbb rstb vdd vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ light load, one fin
NNrb rstbb rstb vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ light load, one fin
NPr1 r1 rstbb vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NPr2 r2 hold r1 vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NPr3 rstn e r2 vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NNr1 rstn rstbb vss vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NNr2 rstn hold vss vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NNr3 rstn e vss vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ minimum logic size
NPrs rst rstn vdd vdd pmos_lvt nfin=2 m=2 delvtrand={dvt(4)} $ drives six reset gates
NNrs rst rstn vss vss nmos_lvt nfin=2 m=2 delvtrand={dvt(4)} $ drives six reset gates
NPub upb up vdd vdd pmos_lvt nfin=2 m=2 delvtrand={dvt(4)} $ drives both up switches
NNub upb up vss vss nmos_lvt nfin=2 m=2 delvtrand={dvt(4)} $ drives both up switches

* unit cells: sel=1 starts at div0 from the sel rail, sel=0 at div1 from vdd
NPua0 pulse0 boxb sel0 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div0, one fin
NPus0 m0 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)} $ same as the sel buffer pull-up
NPub0 pulse0 dn1b m0 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div1, one fin
NNuo0 pulse0 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ stop at the reset, one fin
NNmi0 ni vbi xi0 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ integral unit sink, 2 fins
NNsi0 xi0 pulse0 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NNmp0 np vbp xp0 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ proportional unit sink, 2 fins
NNsp0 xp0 pulse0 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NPua1 pulse1 boxb sel1 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div0, one fin
NPus1 m1 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)} $ same as the sel buffer pull-up
NPub1 pulse1 dn1b m1 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div1, one fin
NNuo1 pulse1 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ stop at the reset, one fin
NNmi1 ni vbi xi1 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ integral unit sink, 2 fins
NNsi1 xi1 pulse1 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NNmp1 np vbp xp1 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ proportional unit sink, 2 fins
NNsp1 xp1 pulse1 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NPua2 pulse2 boxb sel2 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div0, one fin
NPus2 m2 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)} $ same as the sel buffer pull-up
NPub2 pulse2 dn1b m2 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div1, one fin
NNuo2 pulse2 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ stop at the reset, one fin
NNmi2 ni vbi xi2 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ integral unit sink, 2 fins
NNsi2 xi2 pulse2 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NNmp2 np vbp xp2 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ proportional unit sink, 2 fins
NNsp2 xp2 pulse2 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NPua3 pulse3 boxb sel3 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div0, one fin
NPus3 m3 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)} $ same as the sel buffer pull-up
NPub3 pulse3 dn1b m3 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div1, one fin
NNuo3 pulse3 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ stop at the reset, one fin
NNmi3 ni vbi xi3 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ integral unit sink, 2 fins
NNsi3 xi3 pulse3 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NNmp3 np vbp xp3 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ proportional unit sink, 2 fins
NNsp3 xp3 pulse3 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NPua4 pulse4 boxb sel4 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div0, one fin
NPus4 m4 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)} $ same as the sel buffer pull-up
NPub4 pulse4 dn1b m4 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div1, one fin
NNuo4 pulse4 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ stop at the reset, one fin
NNmi4 ni vbi xi4 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ integral unit sink, 2 fins
NNsi4 xi4 pulse4 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NNmp4 np vbp xp4 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ proportional unit sink, 2 fins
NNsp4 xp4 pulse4 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NPua5 pulse5 boxb sel5 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div0, one fin
NPus5 m5 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)} $ same as the sel buffer pull-up
NPub5 pulse5 dn1b m5 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div1, one fin
NNuo5 pulse5 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ stop at the reset, one fin
NNmi5 ni vbi xi5 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ integral unit sink, 2 fins
NNsi5 xi5 pulse5 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NNmp5 np vbp xp5 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ proportional unit sink, 2 fins
NNsp5 xp5 pulse5 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NPua6 pulse6 boxb sel6 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div0, one fin
NPus6 m6 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)} $ same as the sel buffer pull-up
NPub6 pulse6 dn1b m6 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div1, one fin
NNuo6 pulse6 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ stop at the reset, one fin
NNmi6 ni vbi xi6 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ integral unit sink, 2 fins
NNsi6 xi6 pulse6 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NNmp6 np vbp xp6 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ proportional unit sink, 2 fins
NNsp6 xp6 pulse6 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NPua7 pulse7 boxb sel7 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div0, one fin
NPus7 m7 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)} $ same as the sel buffer pull-up
NPub7 pulse7 dn1b m7 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div1, one fin
NNuo7 pulse7 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ stop at the reset, one fin
NNmi7 ni vbi xi7 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ integral unit sink, 2 fins
NNsi7 xi7 pulse7 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NNmp7 np vbp xp7 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ proportional unit sink, 2 fins
NNsp7 xp7 pulse7 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NPua8 pulse8 boxb sel8 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div0, one fin
NPus8 m8 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)} $ same as the sel buffer pull-up
NPub8 pulse8 dn1b m8 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div1, one fin
NNuo8 pulse8 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ stop at the reset, one fin
NNmi8 ni vbi xi8 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ integral unit sink, 2 fins
NNsi8 xi8 pulse8 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NNmp8 np vbp xp8 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ proportional unit sink, 2 fins
NNsp8 xp8 pulse8 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NPua9 pulse9 boxb sel9 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div0, one fin
NPus9 m9 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)} $ same as the sel buffer pull-up
NPub9 pulse9 dn1b m9 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div1, one fin
NNuo9 pulse9 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ stop at the reset, one fin
NNmi9 ni vbi xi9 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ integral unit sink, 2 fins
NNsi9 xi9 pulse9 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NNmp9 np vbp xp9 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ proportional unit sink, 2 fins
NNsp9 xp9 pulse9 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NPua10 pulse10 boxb sel10 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div0, one fin
NPus10 m10 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)} $ same as the sel buffer pull-up
NPub10 pulse10 dn1b m10 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div1, one fin
NNuo10 pulse10 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ stop at the reset, one fin
NNmi10 ni vbi xi10 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ integral unit sink, 2 fins
NNsi10 xi10 pulse10 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NNmp10 np vbp xp10 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ proportional unit sink, 2 fins
NNsp10 xp10 pulse10 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NPua11 pulse11 boxb sel11 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div0, one fin
NPus11 m11 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)} $ same as the sel buffer pull-up
NPub11 pulse11 dn1b m11 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div1, one fin
NNuo11 pulse11 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ stop at the reset, one fin
NNmi11 ni vbi xi11 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ integral unit sink, 2 fins
NNsi11 xi11 pulse11 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NNmp11 np vbp xp11 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ proportional unit sink, 2 fins
NNsp11 xp11 pulse11 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NPua12 pulse12 boxb sel12 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div0, one fin
NPus12 m12 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)} $ same as the sel buffer pull-up
NPub12 pulse12 dn1b m12 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div1, one fin
NNuo12 pulse12 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ stop at the reset, one fin
NNmi12 ni vbi xi12 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ integral unit sink, 2 fins
NNsi12 xi12 pulse12 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NNmp12 np vbp xp12 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ proportional unit sink, 2 fins
NNsp12 xp12 pulse12 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NPua13 pulse13 boxb sel13 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div0, one fin
NPus13 m13 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)} $ same as the sel buffer pull-up
NPub13 pulse13 dn1b m13 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div1, one fin
NNuo13 pulse13 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ stop at the reset, one fin
NNmi13 ni vbi xi13 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ integral unit sink, 2 fins
NNsi13 xi13 pulse13 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NNmp13 np vbp xp13 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ proportional unit sink, 2 fins
NNsp13 xp13 pulse13 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NPua14 pulse14 boxb sel14 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div0, one fin
NPus14 m14 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)} $ same as the sel buffer pull-up
NPub14 pulse14 dn1b m14 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div1, one fin
NNuo14 pulse14 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ stop at the reset, one fin
NNmi14 ni vbi xi14 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ integral unit sink, 2 fins
NNsi14 xi14 pulse14 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NNmp14 np vbp xp14 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ proportional unit sink, 2 fins
NNsp14 xp14 pulse14 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NPua15 pulse15 boxb sel15 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div0, one fin
NPus15 m15 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)} $ same as the sel buffer pull-up
NPub15 pulse15 dn1b m15 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div1, one fin
NNuo15 pulse15 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ stop at the reset, one fin
NNmi15 ni vbi xi15 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ integral unit sink, 2 fins
NNsi15 xi15 pulse15 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NNmp15 np vbp xp15 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ proportional unit sink, 2 fins
NNsp15 xp15 pulse15 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NPua16 pulse16 boxb sel16 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div0, one fin
NPus16 m16 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)} $ same as the sel buffer pull-up
NPub16 pulse16 dn1b m16 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div1, one fin
NNuo16 pulse16 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ stop at the reset, one fin
NNmi16 ni vbi xi16 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ integral unit sink, 2 fins
NNsi16 xi16 pulse16 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NNmp16 np vbp xp16 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ proportional unit sink, 2 fins
NNsp16 xp16 pulse16 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NPua17 pulse17 boxb sel17 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div0, one fin
NPus17 m17 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)} $ same as the sel buffer pull-up
NPub17 pulse17 dn1b m17 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div1, one fin
NNuo17 pulse17 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ stop at the reset, one fin
NNmi17 ni vbi xi17 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ integral unit sink, 2 fins
NNsi17 xi17 pulse17 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NNmp17 np vbp xp17 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ proportional unit sink, 2 fins
NNsp17 xp17 pulse17 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NPua18 pulse18 boxb sel18 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div0, one fin
NPus18 m18 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)} $ same as the sel buffer pull-up
NPub18 pulse18 dn1b m18 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div1, one fin
NNuo18 pulse18 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ stop at the reset, one fin
NNmi18 ni vbi xi18 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ integral unit sink, 2 fins
NNsi18 xi18 pulse18 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NNmp18 np vbp xp18 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ proportional unit sink, 2 fins
NNsp18 xp18 pulse18 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NPua19 pulse19 boxb sel19 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div0, one fin
NPus19 m19 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)} $ same as the sel buffer pull-up
NPub19 pulse19 dn1b m19 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div1, one fin
NNuo19 pulse19 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ stop at the reset, one fin
NNmi19 ni vbi xi19 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ integral unit sink, 2 fins
NNsi19 xi19 pulse19 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NNmp19 np vbp xp19 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ proportional unit sink, 2 fins
NNsp19 xp19 pulse19 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NPua20 pulse20 boxb sel20 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div0, one fin
NPus20 m20 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)} $ same as the sel buffer pull-up
NPub20 pulse20 dn1b m20 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div1, one fin
NNuo20 pulse20 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ stop at the reset, one fin
NNmi20 ni vbi xi20 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ integral unit sink, 2 fins
NNsi20 xi20 pulse20 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NNmp20 np vbp xp20 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ proportional unit sink, 2 fins
NNsp20 xp20 pulse20 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NPua21 pulse21 boxb sel21 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div0, one fin
NPus21 m21 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)} $ same as the sel buffer pull-up
NPub21 pulse21 dn1b m21 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div1, one fin
NNuo21 pulse21 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ stop at the reset, one fin
NNmi21 ni vbi xi21 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ integral unit sink, 2 fins
NNsi21 xi21 pulse21 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NNmp21 np vbp xp21 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ proportional unit sink, 2 fins
NNsp21 xp21 pulse21 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NPua22 pulse22 boxb sel22 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div0, one fin
NPus22 m22 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)} $ same as the sel buffer pull-up
NPub22 pulse22 dn1b m22 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div1, one fin
NNuo22 pulse22 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ stop at the reset, one fin
NNmi22 ni vbi xi22 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ integral unit sink, 2 fins
NNsi22 xi22 pulse22 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NNmp22 np vbp xp22 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ proportional unit sink, 2 fins
NNsp22 xp22 pulse22 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NPua23 pulse23 boxb sel23 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div0, one fin
NPus23 m23 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)} $ same as the sel buffer pull-up
NPub23 pulse23 dn1b m23 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div1, one fin
NNuo23 pulse23 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ stop at the reset, one fin
NNmi23 ni vbi xi23 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ integral unit sink, 2 fins
NNsi23 xi23 pulse23 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NNmp23 np vbp xp23 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ proportional unit sink, 2 fins
NNsp23 xp23 pulse23 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NPua24 pulse24 boxb sel24 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div0, one fin
NPus24 m24 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)} $ same as the sel buffer pull-up
NPub24 pulse24 dn1b m24 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div1, one fin
NNuo24 pulse24 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ stop at the reset, one fin
NNmi24 ni vbi xi24 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ integral unit sink, 2 fins
NNsi24 xi24 pulse24 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NNmp24 np vbp xp24 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ proportional unit sink, 2 fins
NNsp24 xp24 pulse24 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NPua25 pulse25 boxb sel25 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div0, one fin
NPus25 m25 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)} $ same as the sel buffer pull-up
NPub25 pulse25 dn1b m25 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div1, one fin
NNuo25 pulse25 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ stop at the reset, one fin
NNmi25 ni vbi xi25 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ integral unit sink, 2 fins
NNsi25 xi25 pulse25 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NNmp25 np vbp xp25 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ proportional unit sink, 2 fins
NNsp25 xp25 pulse25 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NPua26 pulse26 boxb sel26 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div0, one fin
NPus26 m26 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)} $ same as the sel buffer pull-up
NPub26 pulse26 dn1b m26 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div1, one fin
NNuo26 pulse26 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ stop at the reset, one fin
NNmi26 ni vbi xi26 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ integral unit sink, 2 fins
NNsi26 xi26 pulse26 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NNmp26 np vbp xp26 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ proportional unit sink, 2 fins
NNsp26 xp26 pulse26 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NPua27 pulse27 boxb sel27 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div0, one fin
NPus27 m27 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)} $ same as the sel buffer pull-up
NPub27 pulse27 dn1b m27 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div1, one fin
NNuo27 pulse27 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ stop at the reset, one fin
NNmi27 ni vbi xi27 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ integral unit sink, 2 fins
NNsi27 xi27 pulse27 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NNmp27 np vbp xp27 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ proportional unit sink, 2 fins
NNsp27 xp27 pulse27 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NPua28 pulse28 boxb sel28 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div0, one fin
NPus28 m28 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)} $ same as the sel buffer pull-up
NPub28 pulse28 dn1b m28 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div1, one fin
NNuo28 pulse28 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ stop at the reset, one fin
NNmi28 ni vbi xi28 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ integral unit sink, 2 fins
NNsi28 xi28 pulse28 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NNmp28 np vbp xp28 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ proportional unit sink, 2 fins
NNsp28 xp28 pulse28 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NPua29 pulse29 boxb sel29 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div0, one fin
NPus29 m29 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)} $ same as the sel buffer pull-up
NPub29 pulse29 dn1b m29 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div1, one fin
NNuo29 pulse29 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ stop at the reset, one fin
NNmi29 ni vbi xi29 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ integral unit sink, 2 fins
NNsi29 xi29 pulse29 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NNmp29 np vbp xp29 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ proportional unit sink, 2 fins
NNsp29 xp29 pulse29 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NPua30 pulse30 boxb sel30 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div0, one fin
NPus30 m30 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)} $ same as the sel buffer pull-up
NPub30 pulse30 dn1b m30 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div1, one fin
NNuo30 pulse30 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ stop at the reset, one fin
NNmi30 ni vbi xi30 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ integral unit sink, 2 fins
NNsi30 xi30 pulse30 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NNmp30 np vbp xp30 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ proportional unit sink, 2 fins
NNsp30 xp30 pulse30 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NPua31 pulse31 boxb sel31 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div0, one fin
NPus31 m31 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)} $ same as the sel buffer pull-up
NPub31 pulse31 dn1b m31 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div1, one fin
NNuo31 pulse31 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ stop at the reset, one fin
NNmi31 ni vbi xi31 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ integral unit sink, 2 fins
NNsi31 xi31 pulse31 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NNmp31 np vbp xp31 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ proportional unit sink, 2 fins
NNsp31 xp31 pulse31 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive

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
Crw rw vss {cwire*cfactor}
Cw1 w1 vss {cwire*cfactor}
Cw2 w2 vss {cwire*cfactor}
Cupdb updb vss {cwire*cfactor}
Ce1 e1 vss {cwire*cfactor}
Ce e vss {cwire*cfactor}
Crstbb rstbb vss {cwire*cfactor}
Cr1 r1 vss {cwire*cfactor}
Cr2 r2 vss {cwire*cfactor}
Crstn rstn vss {cwire*cfactor}
Crst rst vss {cwire*cfactor}
Cpulse0 pulse0 vss {cwire*cfactor}
Cm0 m0 vss {cwire*cfactor}
Cxi0 xi0 vss {cwire*cfactor}
Cxp0 xp0 vss {cwire*cfactor}
Cpulse1 pulse1 vss {cwire*cfactor}
Cm1 m1 vss {cwire*cfactor}
Cxi1 xi1 vss {cwire*cfactor}
Cxp1 xp1 vss {cwire*cfactor}
Cpulse2 pulse2 vss {cwire*cfactor}
Cm2 m2 vss {cwire*cfactor}
Cxi2 xi2 vss {cwire*cfactor}
Cxp2 xp2 vss {cwire*cfactor}
Cpulse3 pulse3 vss {cwire*cfactor}
Cm3 m3 vss {cwire*cfactor}
Cxi3 xi3 vss {cwire*cfactor}
Cxp3 xp3 vss {cwire*cfactor}
Cpulse4 pulse4 vss {cwire*cfactor}
Cm4 m4 vss {cwire*cfactor}
Cxi4 xi4 vss {cwire*cfactor}
Cxp4 xp4 vss {cwire*cfactor}
Cpulse5 pulse5 vss {cwire*cfactor}
Cm5 m5 vss {cwire*cfactor}
Cxi5 xi5 vss {cwire*cfactor}
Cxp5 xp5 vss {cwire*cfactor}
Cpulse6 pulse6 vss {cwire*cfactor}
Cm6 m6 vss {cwire*cfactor}
Cxi6 xi6 vss {cwire*cfactor}
Cxp6 xp6 vss {cwire*cfactor}
Cpulse7 pulse7 vss {cwire*cfactor}
Cm7 m7 vss {cwire*cfactor}
Cxi7 xi7 vss {cwire*cfactor}
Cxp7 xp7 vss {cwire*cfactor}
Cpulse8 pulse8 vss {cwire*cfactor}
Cm8 m8 vss {cwire*cfactor}
Cxi8 xi8 vss {cwire*cfactor}
Cxp8 xp8 vss {cwire*cfactor}
Cpulse9 pulse9 vss {cwire*cfactor}
Cm9 m9 vss {cwire*cfactor}
Cxi9 xi9 vss {cwire*cfactor}
Cxp9 xp9 vss {cwire*cfactor}
Cpulse10 pulse10 vss {cwire*cfactor}
Cm10 m10 vss {cwire*cfactor}
Cxi10 xi10 vss {cwire*cfactor}
Cxp10 xp10 vss {cwire*cfactor}
Cpulse11 pulse11 vss {cwire*cfactor}
Cm11 m11 vss {cwire*cfactor}
Cxi11 xi11 vss {cwire*cfactor}
Cxp11 xp11 vss {cwire*cfactor}
Cpulse12 pulse12 vss {cwire*cfactor}
Cm12 m12 vss {cwire*cfactor}
Cxi12 xi12 vss {cwire*cfactor}
Cxp12 xp12 vss {cwire*cfactor}
Cpulse13 pulse13 vss {cwire*cfactor}
Cm13 m13 vss {cwire*cfactor}
Cxi13 xi13 vss {cwire*cfactor}
Cxp13 xp13 vss {cwire*cfactor}
Cpulse14 pulse14 vss {cwire*cfactor}
Cm14 m14 vss {cwire*cfactor}
Cxi14 xi14 vss {cwire*cfactor}
Cxp14 xp14 vss {cwire*cfactor}
Cpulse15 pulse15 vss {cwire*cfactor}
Cm15 m15 vss {cwire*cfactor}
Cxi15 xi15 vss {cwire*cfactor}
Cxp15 xp15 vss {cwire*cfactor}
Cpulse16 pulse16 vss {cwire*cfactor}
Cm16 m16 vss {cwire*cfactor}
Cxi16 xi16 vss {cwire*cfactor}
Cxp16 xp16 vss {cwire*cfactor}
Cpulse17 pulse17 vss {cwire*cfactor}
Cm17 m17 vss {cwire*cfactor}
Cxi17 xi17 vss {cwire*cfactor}
Cxp17 xp17 vss {cwire*cfactor}
Cpulse18 pulse18 vss {cwire*cfactor}
Cm18 m18 vss {cwire*cfactor}
Cxi18 xi18 vss {cwire*cfactor}
Cxp18 xp18 vss {cwire*cfactor}
Cpulse19 pulse19 vss {cwire*cfactor}
Cm19 m19 vss {cwire*cfactor}
Cxi19 xi19 vss {cwire*cfactor}
Cxp19 xp19 vss {cwire*cfactor}
Cpulse20 pulse20 vss {cwire*cfactor}
Cm20 m20 vss {cwire*cfactor}
Cxi20 xi20 vss {cwire*cfactor}
Cxp20 xp20 vss {cwire*cfactor}
Cpulse21 pulse21 vss {cwire*cfactor}
Cm21 m21 vss {cwire*cfactor}
Cxi21 xi21 vss {cwire*cfactor}
Cxp21 xp21 vss {cwire*cfactor}
Cpulse22 pulse22 vss {cwire*cfactor}
Cm22 m22 vss {cwire*cfactor}
Cxi22 xi22 vss {cwire*cfactor}
Cxp22 xp22 vss {cwire*cfactor}
Cpulse23 pulse23 vss {cwire*cfactor}
Cm23 m23 vss {cwire*cfactor}
Cxi23 xi23 vss {cwire*cfactor}
Cxp23 xp23 vss {cwire*cfactor}
Cpulse24 pulse24 vss {cwire*cfactor}
Cm24 m24 vss {cwire*cfactor}
Cxi24 xi24 vss {cwire*cfactor}
Cxp24 xp24 vss {cwire*cfactor}
Cpulse25 pulse25 vss {cwire*cfactor}
Cm25 m25 vss {cwire*cfactor}
Cxi25 xi25 vss {cwire*cfactor}
Cxp25 xp25 vss {cwire*cfactor}
Cpulse26 pulse26 vss {cwire*cfactor}
Cm26 m26 vss {cwire*cfactor}
Cxi26 xi26 vss {cwire*cfactor}
Cxp26 xp26 vss {cwire*cfactor}
Cpulse27 pulse27 vss {cwire*cfactor}
Cm27 m27 vss {cwire*cfactor}
Cxi27 xi27 vss {cwire*cfactor}
Cxp27 xp27 vss {cwire*cfactor}
Cpulse28 pulse28 vss {cwire*cfactor}
Cm28 m28 vss {cwire*cfactor}
Cxi28 xi28 vss {cwire*cfactor}
Cxp28 xp28 vss {cwire*cfactor}
Cpulse29 pulse29 vss {cwire*cfactor}
Cm29 m29 vss {cwire*cfactor}
Cxi29 xi29 vss {cwire*cfactor}
Cxp29 xp29 vss {cwire*cfactor}
Cpulse30 pulse30 vss {cwire*cfactor}
Cm30 m30 vss {cwire*cfactor}
Cxi30 xi30 vss {cwire*cfactor}
Cxp30 xp30 vss {cwire*cfactor}
Cpulse31 pulse31 vss {cwire*cfactor}
Cm31 m31 vss {cwire*cfactor}
Cxi31 xi31 vss {cwire*cfactor}
Cxp31 xp31 vss {cwire*cfactor}
.ends pfd_dac
