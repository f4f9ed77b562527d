.subckt cpll ref en rstb hold preset band2 band1 band0 trim3 trim2 trim1 trim0 swap ratio4 ratio3
+ ratio2 ratio1 ratio0 sel31 sel30 sel29 sel28 sel27 sel26 sel25 sel24 sel23 sel22 sel21 sel20 sel19
+ sel18 sel17 sel16 sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1
+ sel0 clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 div1 vlow vhigh cal kick pti9 pti8 pti7 pti6 pti5 pti4 pti3 pti2 pti1 pti0
+ ptp9 ptp8 ptp7 ptp6 ptp5 ptp4 ptp3 ptp2 ptp1 ptp0 calsigni calsignp ptap4 ptap3 ptap2 ptap1 ptap0 vdd vss

* bias and oscillator
xbias en ibr vdd vss bias
xring ni np band2 band1 band0 ibr irep ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss ring

* one output buffer and two taps a phase, so every ring node sees the same load
xout0 ph0 clk0 vdd vss outbuf
xout1 ph1 clk1 vdd vss outbuf
xout2 ph2 clk2 vdd vss outbuf
xout3 ph3 clk3 vdd vss outbuf
xout4 ph4 clk4 vdd vss outbuf
xout5 ph5 clk5 vdd vss outbuf
xout6 ph6 clk6 vdd vss outbuf
xout7 ph7 clk7 vdd vss outbuf
xtapd0 ph0 ckd vdd vss outbuf
xtapr0 ph0 tapr0 vdd vss outbuf
xtapd1 ph1 tapd1 vdd vss outbuf
xtapr1 ph1 tapr1 vdd vss outbuf
xtapd2 ph2 tapd2 vdd vss outbuf
xtapr2 ph2 tapr2 vdd vss outbuf
xtapd3 ph3 tapd3 vdd vss outbuf
xtapr3 ph3 tapr3 vdd vss outbuf
xtapd4 ph4 tapd4 vdd vss outbuf
xtapr4 ph4 ckr vdd vss outbuf
xtapd5 ph5 tapd5 vdd vss outbuf
xtapr5 ph5 tapr5 vdd vss outbuf
xtapd6 ph6 tapd6 vdd vss outbuf
xtapr6 ph6 tapr6 vdd vss outbuf
xtapd7 ph7 tapd7 vdd vss outbuf
xtapr7 ph7 tapr7 vdd vss outbuf

* divider, pfd/dac and filter
xdiv ckd ratio4 ratio3 ratio2 ratio1 ratio0 rstb divout vdd vss divider
xpfd ref divout ckr sel31 sel30 sel29 sel28 sel27 sel26 sel25 sel24 sel23 sel22 sel21 sel20 sel19
+ sel18 sel17 sel16 sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1
+ sel0 swap hold cal rstb upb qi qp hi hp vbi vbp div1 vdd vss pfd_dac
xfilter upb qi qp ni np hi hp trim3 trim2 trim1 trim0 pti9 pti8 pti7 pti6 pti5 pti4 pti3 pti2 pti1 pti0
+ ptp9 ptp8 ptp7 ptp6 ptp5 ptp4 ptp3 ptp2 ptp1 ptp0 cal kick hold preset irep vbi vbp vlow vhigh
+ calsigni calsignp ptap4 ptap3 ptap2 ptap1 ptap0 vdd vss loop_filter

* wire load of the top-level nets
cw_ni ni vss {cwire*cfactor}
cw_np np vss {cwire*cfactor}
cw_qi qi vss {cwire*cfactor}
cw_qp qp vss {cwire*cfactor}
cw_ibr ibr vss {cwire*cfactor}
cw_irep irep vss {cwire*cfactor}
cw_hi hi vss {cwire*cfactor}
cw_hp hp vss {cwire*cfactor}
cw_vbi vbi vss {cwire*cfactor}
cw_vbp vbp vss {cwire*cfactor}
cw_upb upb vss {cwire*cfactor}
cw_divout divout vss {cwire*cfactor}
cw_ckd ckd vss {cwire*cfactor}
cw_ckr ckr vss {cwire*cfactor}
cw_ph0 ph0 vss {cwire*cfactor}
cw_ph1 ph1 vss {cwire*cfactor}
cw_ph2 ph2 vss {cwire*cfactor}
cw_ph3 ph3 vss {cwire*cfactor}
cw_ph4 ph4 vss {cwire*cfactor}
cw_ph5 ph5 vss {cwire*cfactor}
cw_ph6 ph6 vss {cwire*cfactor}
cw_ph7 ph7 vss {cwire*cfactor}
cw_tapd1 tapd1 vss {cwire*cfactor}
cw_tapd2 tapd2 vss {cwire*cfactor}
cw_tapd3 tapd3 vss {cwire*cfactor}
cw_tapd4 tapd4 vss {cwire*cfactor}
cw_tapd5 tapd5 vss {cwire*cfactor}
cw_tapd6 tapd6 vss {cwire*cfactor}
cw_tapd7 tapd7 vss {cwire*cfactor}
cw_tapr0 tapr0 vss {cwire*cfactor}
cw_tapr1 tapr1 vss {cwire*cfactor}
cw_tapr2 tapr2 vss {cwire*cfactor}
cw_tapr3 tapr3 vss {cwire*cfactor}
cw_tapr5 tapr5 vss {cwire*cfactor}
cw_tapr6 tapr6 vss {cwire*cfactor}
cw_tapr7 tapr7 vss {cwire*cfactor}
.ends cpll
