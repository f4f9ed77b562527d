closed loop on transistors with the div-domain logic co-simulated
.param release=0.67n firstref=2n

* supplies, the logic's apart so that its bridges do not load the pll supply
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}

* reference with 20 ps edges through its source impedance
vrefsrc refsrc 0 pulse(0 {vdd} {firstref-10p} 20p 20p 1.98n 4n)
rref refsrc ref 100

* reset: a falling edge first, so that the co-simulated registers take their reset, then the release
vrst rstsrc 0 pwl(0 {vdd} 50p {vdd} 70p 0 {release} 0 {release+20p} {vdd})
xrst 0 vdl rstsrc rstb BUFx2_ASAP7_75t_R
xen 0 vdl vdl en BUFx2_ASAP7_75t_R

xpll ref en rstb hold preset band2 band1 band0 trim3 trim2 trim1 trim0 swap ratio4 ratio3 ratio2
+ ratio1 ratio0 sel31 sel30 sel29 sel28 sel27 sel26 sel25 sel24 sel23 sel22 sel21 sel20 sel19 sel18
+ sel17 sel16 sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 div1 vlow vhigh cal kick pti9 pti8 pti7 pti6 pti5 pti4 pti3 pti2 pti1 pti0
+ ptp9 ptp8 ptp7 ptp6 ptp5 ptp4 ptp3 ptp2 ptp1 ptp0 calsigni calsignp 0 0 preset 0 0 vdd 0 cpll

* calibration comparators' outputs into the logic's bridges
xcalloadi 0 vdl calsigni calsigni_sync INVx1_ASAP7_75t_R
xcalloadp 0 vdl calsignp calsignp_sync INVx1_ASAP7_75t_R

* div1 clocks the logic, vlow and vhigh feed its synchronisers
xdivload 0 vdl div1 div1_tree BUFx2_ASAP7_75t_R
xlowload 0 vdl vlow vlow_sync INVx1_ASAP7_75t_R
xhighload 0 vdl vhigh vhigh_sync INVx1_ASAP7_75t_R

* wire load of the nets between the pll, the logic and the sources
cw_ref ref 0 {cwire*cfactor}
cw_rstb rstb 0 {cwire*cfactor}
cw_en en 0 {cwire*cfactor}
cw_div1 div1 0 {cwire*cfactor}
cw_div1_tree div1_tree 0 {cwire*cfactor}
cw_vlow vlow 0 {cwire*cfactor}
cw_vlow_sync vlow_sync 0 {cwire*cfactor}
cw_vhigh vhigh 0 {cwire*cfactor}
cw_vhigh_sync vhigh_sync 0 {cwire*cfactor}
cw_hold hold 0 {cwire*cfactor}
cw_cal cal 0 {cwire*cfactor}
cw_kick kick 0 {cwire*cfactor}
cw_calsigni calsigni 0 {cwire*cfactor}
cw_calsigni_sync calsigni_sync 0 {cwire*cfactor}
cw_calsignp calsignp 0 {cwire*cfactor}
cw_calsignp_sync calsignp_sync 0 {cwire*cfactor}
cw_pti9 pti9 0 {cwire*cfactor}
cw_pti8 pti8 0 {cwire*cfactor}
cw_pti7 pti7 0 {cwire*cfactor}
cw_pti6 pti6 0 {cwire*cfactor}
cw_pti5 pti5 0 {cwire*cfactor}
cw_pti4 pti4 0 {cwire*cfactor}
cw_pti3 pti3 0 {cwire*cfactor}
cw_pti2 pti2 0 {cwire*cfactor}
cw_pti1 pti1 0 {cwire*cfactor}
cw_pti0 pti0 0 {cwire*cfactor}
cw_ptp9 ptp9 0 {cwire*cfactor}
cw_ptp8 ptp8 0 {cwire*cfactor}
cw_ptp7 ptp7 0 {cwire*cfactor}
cw_ptp6 ptp6 0 {cwire*cfactor}
cw_ptp5 ptp5 0 {cwire*cfactor}
cw_ptp4 ptp4 0 {cwire*cfactor}
cw_ptp3 ptp3 0 {cwire*cfactor}
cw_ptp2 ptp2 0 {cwire*cfactor}
cw_ptp1 ptp1 0 {cwire*cfactor}
cw_ptp0 ptp0 0 {cwire*cfactor}
cw_preset preset 0 {cwire*cfactor}
cw_band2 band2 0 {cwire*cfactor}
cw_band1 band1 0 {cwire*cfactor}
cw_band0 band0 0 {cwire*cfactor}
cw_trim3 trim3 0 {cwire*cfactor}
cw_trim2 trim2 0 {cwire*cfactor}
cw_trim1 trim1 0 {cwire*cfactor}
cw_trim0 trim0 0 {cwire*cfactor}
cw_swap swap 0 {cwire*cfactor}
cw_ratio4 ratio4 0 {cwire*cfactor}
cw_ratio3 ratio3 0 {cwire*cfactor}
cw_ratio2 ratio2 0 {cwire*cfactor}
cw_ratio1 ratio1 0 {cwire*cfactor}
cw_ratio0 ratio0 0 {cwire*cfactor}
cw_sel31 sel31 0 {cwire*cfactor}
cw_sel30 sel30 0 {cwire*cfactor}
cw_sel29 sel29 0 {cwire*cfactor}
cw_sel28 sel28 0 {cwire*cfactor}
cw_sel27 sel27 0 {cwire*cfactor}
cw_sel26 sel26 0 {cwire*cfactor}
cw_sel25 sel25 0 {cwire*cfactor}
cw_sel24 sel24 0 {cwire*cfactor}
cw_sel23 sel23 0 {cwire*cfactor}
cw_sel22 sel22 0 {cwire*cfactor}
cw_sel21 sel21 0 {cwire*cfactor}
cw_sel20 sel20 0 {cwire*cfactor}
cw_sel19 sel19 0 {cwire*cfactor}
cw_sel18 sel18 0 {cwire*cfactor}
cw_sel17 sel17 0 {cwire*cfactor}
cw_sel16 sel16 0 {cwire*cfactor}
cw_sel15 sel15 0 {cwire*cfactor}
cw_sel14 sel14 0 {cwire*cfactor}
cw_sel13 sel13 0 {cwire*cfactor}
cw_sel12 sel12 0 {cwire*cfactor}
cw_sel11 sel11 0 {cwire*cfactor}
cw_sel10 sel10 0 {cwire*cfactor}
cw_sel9 sel9 0 {cwire*cfactor}
cw_sel8 sel8 0 {cwire*cfactor}
cw_sel7 sel7 0 {cwire*cfactor}
cw_sel6 sel6 0 {cwire*cfactor}
cw_sel5 sel5 0 {cwire*cfactor}
cw_sel4 sel4 0 {cwire*cfactor}
cw_sel3 sel3 0 {cwire*cfactor}
cw_sel2 sel2 0 {cwire*cfactor}
cw_sel1 sel1 0 {cwire*cfactor}
cw_sel0 sel0 0 {cwire*cfactor}
cw_clk0 clk0 0 {cwire*cfactor}
cw_clk1 clk1 0 {cwire*cfactor}
cw_clk2 clk2 0 {cwire*cfactor}
cw_clk3 clk3 0 {cwire*cfactor}
cw_clk4 clk4 0 {cwire*cfactor}
cw_clk5 clk5 0 {cwire*cfactor}
cw_clk6 clk6 0 {cwire*cfactor}
cw_clk7 clk7 0 {cwire*cfactor}
