.subckt pfd_dac ref divout ckr sel31 sel30 sel29 sel28 sel27 sel26 sel25 sel24 sel23 sel22 sel21 sel20 sel19 sel18 sel17 sel16 sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 swap hold rstb upb ni np vbi vbp div1 vdd vss

* retiming flops and swap multiplexers
NPswb swapb swap vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNswb swapb swap vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPfa1 fa_p1 fa_d vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ min size, runs at the vco rate
NPfa2 fa_s1 ckr fa_p1 vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNfa1 fa_s1 fa_d vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPfa3 fa_s2 ckr vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNfa2 fa_s2 fa_s1 fa_n2 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNfa3 fa_n2 ckr vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPfa4 fa_qb fa_s2 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNfa4 fa_qb ckr fa_n4 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNfa5 fa_n4 fa_s2 vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPfak fa_qb fa_q vdd vdd pmos_rvt nfin=1 delvtrand={dvt(1)} $ weak keeper, defines qb while the clock is low
NPfaq fa_q fa_qb vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNfaq fa_q fa_qb vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPfb1 fb_p1 fb_d vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ min size, runs at the vco rate
NPfb2 fb_s1 ckr fb_p1 vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNfb1 fb_s1 fb_d vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPfb3 fb_s2 ckr vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNfb2 fb_s2 fb_s1 fb_n2 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNfb3 fb_n2 ckr vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPfb4 fb_qb fb_s2 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNfb4 fb_qb ckr fb_n4 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNfb5 fb_n4 fb_s2 vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPfbk fb_qb fb_q vdd vdd pmos_rvt nfin=1 delvtrand={dvt(1)} $ weak keeper, defines qb while the clock is low
NPfbq fb_q fb_qb vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNfbq fb_q fb_qb vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNda0 fa_d swapb divout vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ d inputs: swap=1 makes flop b the div0 flop
NPda0 fa_d swap divout vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNda1 fa_d swap fb_q vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPda1 fa_d swapb fb_q vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNdb0 fb_d swapb fa_q vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPdb0 fb_d swap fa_q vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNdb1 fb_d swap divout vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPdb1 fb_d swapb divout vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNoa0 div0 swapb fa_q vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ outputs follow the same swap
NPoa0 div0 swap fa_q vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNoa1 div0 swap fb_q vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPoa1 div0 swapb fb_q vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNob0 dv1 swapb fb_q vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPob0 dv1 swap fb_q vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNob1 dv1 swap fa_q vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPob1 dv1 swapb fa_q vdd pmos_lvt nfin=2 delvtrand={dvt(2)}

* logic clock, with a matching load on div0
NPdo1 dvb dv1 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNdo1 dvb dv1 vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPdo2 div1 dvb vdd vdd pmos_lvt nfin=2 m=2 delvtrand={dvt(4)}
NNdo2 div1 dvb vss vss nmos_lvt nfin=2 m=2 delvtrand={dvt(4)}
NPdd1 dummy0 div0 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ dummy, equal load on div0
NNdd1 dummy0 div0 vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}

* up and start states
NPcu1 cu_p1 ref vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ edge-set state, reset by rst
NPcu2 cu_x rst cu_p1 vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNcu1 cu_x rst vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPcu3 ubu cu_x vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNcu2 ubu ref cu_n2 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNcu3 cu_n2 cu_x vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPcuk ubu up vdd vdd pmos_rvt nfin=1 delvtrand={dvt(1)} $ weak keeper, holds the idle state
NPcuq up ubu vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNcuq up ubu vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPc01 c0_p1 div0 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ edge-set state, reset by rst
NPc02 c0_x rst c0_p1 vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNc01 c0_x rst vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPc03 ub0 c0_x vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNc02 ub0 div0 c0_n2 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNc03 c0_n2 c0_x vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPc0k ub0 q0 vdd vdd pmos_rvt nfin=1 delvtrand={dvt(1)} $ weak keeper, holds the idle state
NPc0q q0 ub0 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNc0q q0 ub0 vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPc11 c1_p1 dv1 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ edge-set state, reset by rst
NPc12 c1_x rst c1_p1 vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNc11 c1_x rst vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPc13 ub1 c1_x vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNc12 ub1 dv1 c1_n2 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNc13 c1_n2 c1_x vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPc1k ub1 q1 vdd vdd pmos_rvt nfin=1 delvtrand={dvt(1)} $ weak keeper, holds the idle state
NPc1q q1 ub1 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNc1q q1 ub1 vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}

* start drivers, paths a and b must stay identical
NPa2 a2 q0 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNa2 a2 q0 vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPa3 a3 a2 vdd vdd pmos_lvt nfin=2 m=2 delvtrand={dvt(4)}
NNa3 a3 a2 vss vss nmos_lvt nfin=2 m=2 delvtrand={dvt(4)}
NPb2 b2 q1 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNb2 b2 q1 vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPb3 b3 b2 vdd vdd pmos_lvt nfin=2 m=2 delvtrand={dvt(4)}
NNb3 b3 b2 vss vss nmos_lvt nfin=2 m=2 delvtrand={dvt(4)}
NPna1 boxb a3 vdd vdd pmos_lvt nfin=2 m=4 delvtrand={dvt(8)} $ drives 32 unit gates
NPna2 boxb dn1e vdd vdd pmos_lvt nfin=2 m=4 delvtrand={dvt(8)}
NNna1 boxb dn1e na vss nmos_lvt nfin=2 m=4 delvtrand={dvt(8)}
NNna2 na a3 vss vss nmos_lvt nfin=2 m=4 delvtrand={dvt(8)}
NPnb1 dn1b b3 vdd vdd pmos_lvt nfin=2 m=4 delvtrand={dvt(8)} $ same gate as boxb, one input tied high
NPnb2 dn1b vdd vdd vdd pmos_lvt nfin=2 m=4 delvtrand={dvt(8)}
NNnb1 dn1b vdd nb vss nmos_lvt nfin=2 m=4 delvtrand={dvt(8)}
NNnb2 nb b3 vss vss nmos_lvt nfin=2 m=4 delvtrand={dvt(8)}
NPn0 dn0b q0 vdd vdd pmos_lvt nfin=2 m=2 delvtrand={dvt(4)} $ releases the unit pull-downs two stages early
NNn0 dn0b q0 vss vss nmos_lvt nfin=2 m=2 delvtrand={dvt(4)}
NPn1 dn1e q1 vdd vdd pmos_lvt nfin=2 m=2 delvtrand={dvt(4)} $ equal load on q1
NNn1 dn1e q1 vss vss nmos_lvt nfin=2 m=2 delvtrand={dvt(4)}

* box width w: the reset waits for the up state through an rc delay
Rw up rw {180k*rfactor}
Cw rw vss {5f*cfactor}
NPw1 w1 rw vdd vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ slow input, keep the crowbar current small
NNw1 w1 rw vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NPw2 w2 w1 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNw2 w2 w1 vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPw3 updb w2 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNw3 updb w2 vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}

* reset
NPe1 e1 updb vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NPe2 e dn1e e1 vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNe1 e updb vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNe2 e dn1e vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPrb rstbb rstb vdd vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NNrb rstbb rstb vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NPr1 r1 rstbb vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NPr2 r2 hold r1 vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NPr3 rstn e r2 vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNr1 rstn rstbb vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNr2 rstn hold vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNr3 rstn e vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NPrs rst rstn vdd vdd pmos_lvt nfin=2 m=2 delvtrand={dvt(4)}
NNrs rst rstn vss vss nmos_lvt nfin=2 m=2 delvtrand={dvt(4)}
NPub upb up vdd vdd pmos_lvt nfin=2 m=2 delvtrand={dvt(4)} $ drives both up switches
NNub upb up vss vss nmos_lvt nfin=2 m=2 delvtrand={dvt(4)}

* unit cells: sel=1 starts at div0 from the sel rail, sel=0 at div1 from vdd
NPua0 pulse0 boxb sel0 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div0
NPus0 m0 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)} $ same as the sel buffer pull-up
NPub0 pulse0 dn1b m0 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ start at div1
NNuo0 pulse0 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ stop at the reset
NNmi0 ni vbi xi0 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ integral sink
NNsi0 xi0 pulse0 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ switch in the source, full gate drive
NNmp0 np vbp xp0 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ proportional sink
NNsp0 xp0 pulse0 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NPua1 pulse1 boxb sel1 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NPus1 m1 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)}
NPub1 pulse1 dn1b m1 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NNuo1 pulse1 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmi1 ni vbi xi1 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsi1 xi1 pulse1 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmp1 np vbp xp1 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsp1 xp1 pulse1 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NPua2 pulse2 boxb sel2 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NPus2 m2 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)}
NPub2 pulse2 dn1b m2 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NNuo2 pulse2 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmi2 ni vbi xi2 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsi2 xi2 pulse2 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmp2 np vbp xp2 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsp2 xp2 pulse2 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NPua3 pulse3 boxb sel3 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NPus3 m3 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)}
NPub3 pulse3 dn1b m3 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NNuo3 pulse3 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmi3 ni vbi xi3 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsi3 xi3 pulse3 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmp3 np vbp xp3 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsp3 xp3 pulse3 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NPua4 pulse4 boxb sel4 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NPus4 m4 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)}
NPub4 pulse4 dn1b m4 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NNuo4 pulse4 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmi4 ni vbi xi4 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsi4 xi4 pulse4 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmp4 np vbp xp4 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsp4 xp4 pulse4 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NPua5 pulse5 boxb sel5 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NPus5 m5 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)}
NPub5 pulse5 dn1b m5 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NNuo5 pulse5 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmi5 ni vbi xi5 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsi5 xi5 pulse5 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmp5 np vbp xp5 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsp5 xp5 pulse5 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NPua6 pulse6 boxb sel6 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NPus6 m6 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)}
NPub6 pulse6 dn1b m6 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NNuo6 pulse6 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmi6 ni vbi xi6 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsi6 xi6 pulse6 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmp6 np vbp xp6 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsp6 xp6 pulse6 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NPua7 pulse7 boxb sel7 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NPus7 m7 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)}
NPub7 pulse7 dn1b m7 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NNuo7 pulse7 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmi7 ni vbi xi7 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsi7 xi7 pulse7 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmp7 np vbp xp7 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsp7 xp7 pulse7 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NPua8 pulse8 boxb sel8 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NPus8 m8 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)}
NPub8 pulse8 dn1b m8 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NNuo8 pulse8 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmi8 ni vbi xi8 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsi8 xi8 pulse8 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmp8 np vbp xp8 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsp8 xp8 pulse8 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NPua9 pulse9 boxb sel9 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NPus9 m9 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)}
NPub9 pulse9 dn1b m9 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NNuo9 pulse9 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmi9 ni vbi xi9 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsi9 xi9 pulse9 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmp9 np vbp xp9 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsp9 xp9 pulse9 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NPua10 pulse10 boxb sel10 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NPus10 m10 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)}
NPub10 pulse10 dn1b m10 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NNuo10 pulse10 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmi10 ni vbi xi10 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsi10 xi10 pulse10 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmp10 np vbp xp10 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsp10 xp10 pulse10 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NPua11 pulse11 boxb sel11 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NPus11 m11 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)}
NPub11 pulse11 dn1b m11 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NNuo11 pulse11 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmi11 ni vbi xi11 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsi11 xi11 pulse11 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmp11 np vbp xp11 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsp11 xp11 pulse11 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NPua12 pulse12 boxb sel12 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NPus12 m12 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)}
NPub12 pulse12 dn1b m12 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NNuo12 pulse12 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmi12 ni vbi xi12 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsi12 xi12 pulse12 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmp12 np vbp xp12 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsp12 xp12 pulse12 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NPua13 pulse13 boxb sel13 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NPus13 m13 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)}
NPub13 pulse13 dn1b m13 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NNuo13 pulse13 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmi13 ni vbi xi13 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsi13 xi13 pulse13 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmp13 np vbp xp13 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsp13 xp13 pulse13 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NPua14 pulse14 boxb sel14 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NPus14 m14 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)}
NPub14 pulse14 dn1b m14 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NNuo14 pulse14 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmi14 ni vbi xi14 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsi14 xi14 pulse14 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmp14 np vbp xp14 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsp14 xp14 pulse14 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NPua15 pulse15 boxb sel15 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NPus15 m15 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)}
NPub15 pulse15 dn1b m15 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NNuo15 pulse15 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmi15 ni vbi xi15 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsi15 xi15 pulse15 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmp15 np vbp xp15 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsp15 xp15 pulse15 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NPua16 pulse16 boxb sel16 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NPus16 m16 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)}
NPub16 pulse16 dn1b m16 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NNuo16 pulse16 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmi16 ni vbi xi16 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsi16 xi16 pulse16 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmp16 np vbp xp16 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsp16 xp16 pulse16 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NPua17 pulse17 boxb sel17 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NPus17 m17 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)}
NPub17 pulse17 dn1b m17 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NNuo17 pulse17 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmi17 ni vbi xi17 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsi17 xi17 pulse17 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmp17 np vbp xp17 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsp17 xp17 pulse17 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NPua18 pulse18 boxb sel18 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NPus18 m18 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)}
NPub18 pulse18 dn1b m18 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NNuo18 pulse18 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmi18 ni vbi xi18 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsi18 xi18 pulse18 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmp18 np vbp xp18 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsp18 xp18 pulse18 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NPua19 pulse19 boxb sel19 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NPus19 m19 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)}
NPub19 pulse19 dn1b m19 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NNuo19 pulse19 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmi19 ni vbi xi19 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsi19 xi19 pulse19 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmp19 np vbp xp19 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsp19 xp19 pulse19 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NPua20 pulse20 boxb sel20 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NPus20 m20 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)}
NPub20 pulse20 dn1b m20 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NNuo20 pulse20 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmi20 ni vbi xi20 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsi20 xi20 pulse20 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmp20 np vbp xp20 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsp20 xp20 pulse20 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NPua21 pulse21 boxb sel21 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NPus21 m21 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)}
NPub21 pulse21 dn1b m21 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NNuo21 pulse21 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmi21 ni vbi xi21 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsi21 xi21 pulse21 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmp21 np vbp xp21 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsp21 xp21 pulse21 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NPua22 pulse22 boxb sel22 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NPus22 m22 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)}
NPub22 pulse22 dn1b m22 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NNuo22 pulse22 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmi22 ni vbi xi22 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsi22 xi22 pulse22 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmp22 np vbp xp22 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsp22 xp22 pulse22 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NPua23 pulse23 boxb sel23 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NPus23 m23 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)}
NPub23 pulse23 dn1b m23 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NNuo23 pulse23 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmi23 ni vbi xi23 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsi23 xi23 pulse23 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmp23 np vbp xp23 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsp23 xp23 pulse23 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NPua24 pulse24 boxb sel24 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NPus24 m24 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)}
NPub24 pulse24 dn1b m24 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NNuo24 pulse24 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmi24 ni vbi xi24 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsi24 xi24 pulse24 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmp24 np vbp xp24 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsp24 xp24 pulse24 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NPua25 pulse25 boxb sel25 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NPus25 m25 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)}
NPub25 pulse25 dn1b m25 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NNuo25 pulse25 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmi25 ni vbi xi25 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsi25 xi25 pulse25 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmp25 np vbp xp25 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsp25 xp25 pulse25 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NPua26 pulse26 boxb sel26 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NPus26 m26 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)}
NPub26 pulse26 dn1b m26 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NNuo26 pulse26 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmi26 ni vbi xi26 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsi26 xi26 pulse26 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmp26 np vbp xp26 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsp26 xp26 pulse26 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NPua27 pulse27 boxb sel27 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NPus27 m27 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)}
NPub27 pulse27 dn1b m27 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NNuo27 pulse27 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmi27 ni vbi xi27 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsi27 xi27 pulse27 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmp27 np vbp xp27 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsp27 xp27 pulse27 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NPua28 pulse28 boxb sel28 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NPus28 m28 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)}
NPub28 pulse28 dn1b m28 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NNuo28 pulse28 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmi28 ni vbi xi28 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsi28 xi28 pulse28 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmp28 np vbp xp28 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsp28 xp28 pulse28 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NPua29 pulse29 boxb sel29 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NPus29 m29 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)}
NPub29 pulse29 dn1b m29 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NNuo29 pulse29 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmi29 ni vbi xi29 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsi29 xi29 pulse29 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmp29 np vbp xp29 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsp29 xp29 pulse29 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NPua30 pulse30 boxb sel30 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NPus30 m30 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)}
NPub30 pulse30 dn1b m30 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NNuo30 pulse30 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmi30 ni vbi xi30 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsi30 xi30 pulse30 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmp30 np vbp xp30 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsp30 xp30 pulse30 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NPua31 pulse31 boxb sel31 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NPus31 m31 vss vdd vdd pmos_rvt nfin=3 m=2 delvtrand={dvt(6)}
NPub31 pulse31 dn1b m31 vdd pmos_lvt nfin=1 delvtrand={dvt(1)}
NNuo31 pulse31 dn0b vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmi31 ni vbi xi31 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsi31 xi31 pulse31 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}
NNmp31 np vbp xp31 vss nmos_lvt nfin=2 delvtrand={dvt(2)}
NNsp31 xp31 pulse31 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)}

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
