bandwidth count on the whole top cell: hold and preset at the middle tap, divider at ratio 10, kick held
.param kick=0 b2=0 b1=0 b0=0 t3=1 t2=0 t1=0 t0=0

* the logic's outputs during the count, held as it holds them: enable and reset released, hold and preset
* asserted with the middle tap, both pump codes 512 (leg 9 alone), cal and swap low, no unit selected, and
* kick low or high for the whole run
vdd vdd 0 {vdd}
ven en 0 {vdd}
vrstb rstb 0 {vdd}
vhold hold 0 {vdd}
vpreset preset 0 {vdd}
vtap ptap2 0 {vdd}
vcal cal 0 0
vswap swap 0 0
vsel sel 0 0
vpti9 pti9 0 {vdd}
vptp9 ptp9 0 {vdd}
vkick kick 0 {kick*vdd}

* band, trim and ratio 10 (01010)
vb2 band2 0 {b2*vdd}
vb1 band1 0 {b1*vdd}
vb0 band0 0 {b0*vdd}
vt3 trim3 0 {t3*vdd}
vt2 trim2 0 {t2*vdd}
vt1 trim1 0 {t1*vdd}
vt0 trim0 0 {t0*vdd}
vr4 ratio4 0 0
vr3 ratio3 0 {vdd}
vr2 ratio2 0 0
vr1 ratio1 0 {vdd}
vr0 ratio0 0 0

* reference with 20 ps edges through its source impedance
vrefsrc refsrc 0 pulse(0 {vdd} 1.99n 20p 20p 1.98n 4n)
rref refsrc ref 100

xpll ref en rstb hold preset band2 band1 band0 trim3 trim2 trim1 trim0 swap ratio4 ratio3 ratio2
+ ratio1 ratio0 sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel
+ sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel
+ clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 div1 vlow vhigh cal kick pti9 0 0 0 0 0 0 0 0 0
+ ptp9 0 0 0 0 0 0 0 0 0 calsigni calsignp 0 0 ptap2 0 0 vdd 0 cpll

* wire load of the outputs
cw_clk0 clk0 0 {cwire*cfactor}
cw_clk1 clk1 0 {cwire*cfactor}
cw_clk2 clk2 0 {cwire*cfactor}
cw_clk3 clk3 0 {cwire*cfactor}
cw_clk4 clk4 0 {cwire*cfactor}
cw_clk5 clk5 0 {cwire*cfactor}
cw_clk6 clk6 0 {cwire*cfactor}
cw_clk7 clk7 0 {cwire*cfactor}
cw_div1 div1 0 {cwire*cfactor}
cw_vlow vlow 0 {cwire*cfactor}
cw_vhigh vhigh 0 {cwire*cfactor}
cw_calsigni calsigni 0 {cwire*cfactor}
cw_calsignp calsignp 0 {cwire*cfactor}
