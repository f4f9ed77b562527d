* box bench
.param vci=0.314 vnp=0.268 trim=15 ptrim_i=512 ptrim_p=513
.param fvco=3.575e9 periods=8 kstep=8 start=1n shift=510p edge=20p rsource=100 holdat=1
.param tvco={1/fvco} cycle={periods*tvco} slot={start-1.5*tvco}

* cycle n starts at start + n*cycle, and divout rises half a vco period later, so that the
* retimed div0 and div1 follow one and two periods after the start. in cycle n, k = (n - 3)*kstep:
* ref leads div1 by k*tvco/32 and units 0 to k - 1 are selected. cycle 0 also has ref early by
* shift (up current alone), cycle 1 takes up its different tail, cycles 2 and 3 (k = -kstep and 0)
* give the unit current, k runs to 32, and the last cycle holds

* the kit cells have their own supply, so that i(vdd) is the blocks' alone
Vdd vdd 0 {vdd}
Vdl vdl 0 {vdd}

* pump nodes held at their operating voltages, and a copy of the ring's replica on np sets irep. vni and
* vnp take the pump current. with the pump nodes free, the idle units' dummies on them stop the op's
* newton iteration even from the solution. the loop nodes follow the pump nodes through their closed
* series switches, since a second source on ni and np, across a switch with no voltage on it, stopped
* the transient on a nan at ff at every step
Vni qi 0 {vci}
Vnp qp 0 {vnp}
Nirep irep np 0 0 nmos_lvt nfin=4 m=4 l=42n

* retiming clock and divider output, divout high for four periods
Vckr cks 0 pulse(0 {vdd} {start-edge/2} {edge} {edge} {tvco/2-edge} {tvco})
Rckr cks ckr {rsource*rfactor}
Vdiv dvs 0 pulse(0 {vdd} {start+0.5*tvco-edge/2} {edge} {edge} {4*tvco-edge} {cycle})
Rdiv dvs divout {rsource*rfactor}

* ref: a train whose edge comes kstep*tvco/32 earlier each cycle, and in series a pulse that
* raises it shift earlier in cycle 0, falling exactly where the train rises
Vref rfs rsh pulse(0 {vdd} {start+2*tvco+3*kstep*tvco/32-edge/2} {edge} {edge} {4*tvco-edge}
+ {cycle-kstep*tvco/32})
Vshift rsh 0 pulse(0 {vdd} {start+2*tvco+3*kstep*tvco/32-shift-edge/2} {edge} {edge} {shift-edge} 1)
Rref rfs ref {rsource*rfactor}

* logic outputs through kit inverters, whose sources give the inverted level. they change at
* the update slot, 1.5 periods before a cycle starts and after div1 has fallen
Vrstb rstb_in 0 0
xrstb 0 vdl rstb_in rstb INVx1_ASAP7_75t_R
Vswap swap_in 0 pulse({vdd} 0 {slot+cycle} {edge} {edge} {cycle-edge} {2*cycle})
xswap 0 vdl swap_in swap INVx1_ASAP7_75t_R
Vhold hold_in 0 pwl(0 {vdd} {holdat} {vdd} {holdat+edge} 0)
xhold 0 vdl hold_in hold INVx1_ASAP7_75t_R
Vsel0 sel0_in 0 pwl(0 {vdd} {slot+(3+ceil(1/kstep))*cycle} {vdd} {slot+(3+ceil(1/kstep))*cycle+edge} 0)
xsel0 0 vdl sel0_in sel0 INVx1_ASAP7_75t_R
Vsel1 sel1_in 0 pwl(0 {vdd} {slot+(3+ceil(2/kstep))*cycle} {vdd} {slot+(3+ceil(2/kstep))*cycle+edge} 0)
xsel1 0 vdl sel1_in sel1 INVx1_ASAP7_75t_R
Vsel2 sel2_in 0 pwl(0 {vdd} {slot+(3+ceil(3/kstep))*cycle} {vdd} {slot+(3+ceil(3/kstep))*cycle+edge} 0)
xsel2 0 vdl sel2_in sel2 INVx1_ASAP7_75t_R
Vsel3 sel3_in 0 pwl(0 {vdd} {slot+(3+ceil(4/kstep))*cycle} {vdd} {slot+(3+ceil(4/kstep))*cycle+edge} 0)
xsel3 0 vdl sel3_in sel3 INVx1_ASAP7_75t_R
Vsel4 sel4_in 0 pwl(0 {vdd} {slot+(3+ceil(5/kstep))*cycle} {vdd} {slot+(3+ceil(5/kstep))*cycle+edge} 0)
xsel4 0 vdl sel4_in sel4 INVx1_ASAP7_75t_R
Vsel5 sel5_in 0 pwl(0 {vdd} {slot+(3+ceil(6/kstep))*cycle} {vdd} {slot+(3+ceil(6/kstep))*cycle+edge} 0)
xsel5 0 vdl sel5_in sel5 INVx1_ASAP7_75t_R
Vsel6 sel6_in 0 pwl(0 {vdd} {slot+(3+ceil(7/kstep))*cycle} {vdd} {slot+(3+ceil(7/kstep))*cycle+edge} 0)
xsel6 0 vdl sel6_in sel6 INVx1_ASAP7_75t_R
Vsel7 sel7_in 0 pwl(0 {vdd} {slot+(3+ceil(8/kstep))*cycle} {vdd} {slot+(3+ceil(8/kstep))*cycle+edge} 0)
xsel7 0 vdl sel7_in sel7 INVx1_ASAP7_75t_R
Vsel8 sel8_in 0 pwl(0 {vdd} {slot+(3+ceil(9/kstep))*cycle} {vdd} {slot+(3+ceil(9/kstep))*cycle+edge} 0)
xsel8 0 vdl sel8_in sel8 INVx1_ASAP7_75t_R
Vsel9 sel9_in 0 pwl(0 {vdd} {slot+(3+ceil(10/kstep))*cycle} {vdd} {slot+(3+ceil(10/kstep))*cycle+edge} 0)
xsel9 0 vdl sel9_in sel9 INVx1_ASAP7_75t_R
Vsel10 sel10_in 0 pwl(0 {vdd} {slot+(3+ceil(11/kstep))*cycle} {vdd} {slot+(3+ceil(11/kstep))*cycle+edge} 0)
xsel10 0 vdl sel10_in sel10 INVx1_ASAP7_75t_R
Vsel11 sel11_in 0 pwl(0 {vdd} {slot+(3+ceil(12/kstep))*cycle} {vdd} {slot+(3+ceil(12/kstep))*cycle+edge} 0)
xsel11 0 vdl sel11_in sel11 INVx1_ASAP7_75t_R
Vsel12 sel12_in 0 pwl(0 {vdd} {slot+(3+ceil(13/kstep))*cycle} {vdd} {slot+(3+ceil(13/kstep))*cycle+edge} 0)
xsel12 0 vdl sel12_in sel12 INVx1_ASAP7_75t_R
Vsel13 sel13_in 0 pwl(0 {vdd} {slot+(3+ceil(14/kstep))*cycle} {vdd} {slot+(3+ceil(14/kstep))*cycle+edge} 0)
xsel13 0 vdl sel13_in sel13 INVx1_ASAP7_75t_R
Vsel14 sel14_in 0 pwl(0 {vdd} {slot+(3+ceil(15/kstep))*cycle} {vdd} {slot+(3+ceil(15/kstep))*cycle+edge} 0)
xsel14 0 vdl sel14_in sel14 INVx1_ASAP7_75t_R
Vsel15 sel15_in 0 pwl(0 {vdd} {slot+(3+ceil(16/kstep))*cycle} {vdd} {slot+(3+ceil(16/kstep))*cycle+edge} 0)
xsel15 0 vdl sel15_in sel15 INVx1_ASAP7_75t_R
Vsel16 sel16_in 0 pwl(0 {vdd} {slot+(3+ceil(17/kstep))*cycle} {vdd} {slot+(3+ceil(17/kstep))*cycle+edge} 0)
xsel16 0 vdl sel16_in sel16 INVx1_ASAP7_75t_R
Vsel17 sel17_in 0 pwl(0 {vdd} {slot+(3+ceil(18/kstep))*cycle} {vdd} {slot+(3+ceil(18/kstep))*cycle+edge} 0)
xsel17 0 vdl sel17_in sel17 INVx1_ASAP7_75t_R
Vsel18 sel18_in 0 pwl(0 {vdd} {slot+(3+ceil(19/kstep))*cycle} {vdd} {slot+(3+ceil(19/kstep))*cycle+edge} 0)
xsel18 0 vdl sel18_in sel18 INVx1_ASAP7_75t_R
Vsel19 sel19_in 0 pwl(0 {vdd} {slot+(3+ceil(20/kstep))*cycle} {vdd} {slot+(3+ceil(20/kstep))*cycle+edge} 0)
xsel19 0 vdl sel19_in sel19 INVx1_ASAP7_75t_R
Vsel20 sel20_in 0 pwl(0 {vdd} {slot+(3+ceil(21/kstep))*cycle} {vdd} {slot+(3+ceil(21/kstep))*cycle+edge} 0)
xsel20 0 vdl sel20_in sel20 INVx1_ASAP7_75t_R
Vsel21 sel21_in 0 pwl(0 {vdd} {slot+(3+ceil(22/kstep))*cycle} {vdd} {slot+(3+ceil(22/kstep))*cycle+edge} 0)
xsel21 0 vdl sel21_in sel21 INVx1_ASAP7_75t_R
Vsel22 sel22_in 0 pwl(0 {vdd} {slot+(3+ceil(23/kstep))*cycle} {vdd} {slot+(3+ceil(23/kstep))*cycle+edge} 0)
xsel22 0 vdl sel22_in sel22 INVx1_ASAP7_75t_R
Vsel23 sel23_in 0 pwl(0 {vdd} {slot+(3+ceil(24/kstep))*cycle} {vdd} {slot+(3+ceil(24/kstep))*cycle+edge} 0)
xsel23 0 vdl sel23_in sel23 INVx1_ASAP7_75t_R
Vsel24 sel24_in 0 pwl(0 {vdd} {slot+(3+ceil(25/kstep))*cycle} {vdd} {slot+(3+ceil(25/kstep))*cycle+edge} 0)
xsel24 0 vdl sel24_in sel24 INVx1_ASAP7_75t_R
Vsel25 sel25_in 0 pwl(0 {vdd} {slot+(3+ceil(26/kstep))*cycle} {vdd} {slot+(3+ceil(26/kstep))*cycle+edge} 0)
xsel25 0 vdl sel25_in sel25 INVx1_ASAP7_75t_R
Vsel26 sel26_in 0 pwl(0 {vdd} {slot+(3+ceil(27/kstep))*cycle} {vdd} {slot+(3+ceil(27/kstep))*cycle+edge} 0)
xsel26 0 vdl sel26_in sel26 INVx1_ASAP7_75t_R
Vsel27 sel27_in 0 pwl(0 {vdd} {slot+(3+ceil(28/kstep))*cycle} {vdd} {slot+(3+ceil(28/kstep))*cycle+edge} 0)
xsel27 0 vdl sel27_in sel27 INVx1_ASAP7_75t_R
Vsel28 sel28_in 0 pwl(0 {vdd} {slot+(3+ceil(29/kstep))*cycle} {vdd} {slot+(3+ceil(29/kstep))*cycle+edge} 0)
xsel28 0 vdl sel28_in sel28 INVx1_ASAP7_75t_R
Vsel29 sel29_in 0 pwl(0 {vdd} {slot+(3+ceil(30/kstep))*cycle} {vdd} {slot+(3+ceil(30/kstep))*cycle+edge} 0)
xsel29 0 vdl sel29_in sel29 INVx1_ASAP7_75t_R
Vsel30 sel30_in 0 pwl(0 {vdd} {slot+(3+ceil(31/kstep))*cycle} {vdd} {slot+(3+ceil(31/kstep))*cycle+edge} 0)
xsel30 0 vdl sel30_in sel30 INVx1_ASAP7_75t_R
Vsel31 sel31_in 0 pwl(0 {vdd} {slot+(3+ceil(32/kstep))*cycle} {vdd} {slot+(3+ceil(32/kstep))*cycle+edge} 0)
xsel31 0 vdl sel31_in sel31 INVx1_ASAP7_75t_R

* trim code on static rails
Vtrim3 trim3 0 {vdd*floor(trim/8)}
Vtrim2 trim2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
Vtrim1 trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
Vtrim0 trim0 0 {vdd*(trim-2*floor(trim/2))}

* pump trims from their decimal codes, calibration and bandwidth count off
Vpti9 pti9 0 {vdd*(floor(ptrim_i/512)-2*floor(ptrim_i/1024))}
Vpti8 pti8 0 {vdd*(floor(ptrim_i/256)-2*floor(ptrim_i/512))}
Vpti7 pti7 0 {vdd*(floor(ptrim_i/128)-2*floor(ptrim_i/256))}
Vpti6 pti6 0 {vdd*(floor(ptrim_i/64)-2*floor(ptrim_i/128))}
Vpti5 pti5 0 {vdd*(floor(ptrim_i/32)-2*floor(ptrim_i/64))}
Vpti4 pti4 0 {vdd*(floor(ptrim_i/16)-2*floor(ptrim_i/32))}
Vpti3 pti3 0 {vdd*(floor(ptrim_i/8)-2*floor(ptrim_i/16))}
Vpti2 pti2 0 {vdd*(floor(ptrim_i/4)-2*floor(ptrim_i/8))}
Vpti1 pti1 0 {vdd*(floor(ptrim_i/2)-2*floor(ptrim_i/4))}
Vpti0 pti0 0 {vdd*(floor(ptrim_i/1)-2*floor(ptrim_i/2))}
Vptp9 ptp9 0 {vdd*(floor(ptrim_p/512)-2*floor(ptrim_p/1024))}
Vptp8 ptp8 0 {vdd*(floor(ptrim_p/256)-2*floor(ptrim_p/512))}
Vptp7 ptp7 0 {vdd*(floor(ptrim_p/128)-2*floor(ptrim_p/256))}
Vptp6 ptp6 0 {vdd*(floor(ptrim_p/64)-2*floor(ptrim_p/128))}
Vptp5 ptp5 0 {vdd*(floor(ptrim_p/32)-2*floor(ptrim_p/64))}
Vptp4 ptp4 0 {vdd*(floor(ptrim_p/16)-2*floor(ptrim_p/32))}
Vptp3 ptp3 0 {vdd*(floor(ptrim_p/8)-2*floor(ptrim_p/16))}
Vptp2 ptp2 0 {vdd*(floor(ptrim_p/4)-2*floor(ptrim_p/8))}
Vptp1 ptp1 0 {vdd*(floor(ptrim_p/2)-2*floor(ptrim_p/4))}
Vptp0 ptp0 0 {vdd*(floor(ptrim_p/1)-2*floor(ptrim_p/2))}
Vcal cal 0 0
Vkick kick 0 0

* blocks, preset off
x1 ref divout ckr sel31 sel30 sel29 sel28 sel27 sel26 sel25 sel24 sel23 sel22 sel21 sel20 sel19 sel18 sel17 sel16 sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 swap hold cal rstb upb qi qp hi hp vbi vbp div1 vdd 0 pfd_dac
x2 upb qi qp ni np hi hp trim3 trim2 trim1 trim0 pti9 pti8 pti7 pti6 pti5 pti4 pti3 pti2 pti1 pti0 ptp9 ptp8 ptp7 ptp6 ptp5 ptp4 ptp3 ptp2 ptp1 ptp0 cal kick hold 0 irep vbi vbp vlow vhigh
+ calsigni calsignp 0 0 0 0 0 vdd 0 loop_filter

* div1 clocks the logic: a kit buffer stands in for the root of its clock tree, whose load is lumped
xdiv1 0 vdl div1 div1_out BUFx2_ASAP7_75t_R
Ctree div1_out 0 {2f*cfactor}

* wire load
Cni ni 0 {cwire*cfactor}
Cnp np 0 {cwire*cfactor}
Cqi qi 0 {cwire*cfactor}
Cqp qp 0 {cwire*cfactor}
Cvbi vbi 0 {cwire*cfactor}
Cvbp vbp 0 {cwire*cfactor}
Cupb upb 0 {cwire*cfactor}
Cirep irep 0 {cwire*cfactor}
Chi hi 0 {cwire*cfactor}
Chp hp 0 {cwire*cfactor}
Cvlow vlow 0 {cwire*cfactor}
Cvhigh vhigh 0 {cwire*cfactor}
Cref ref 0 {cwire*cfactor}
Cdivout divout 0 {cwire*cfactor}
Cckr ckr 0 {cwire*cfactor}
Cdiv1 div1 0 {cwire*cfactor}
Crstb rstb 0 {cwire*cfactor}
Cswap swap 0 {cwire*cfactor}
Ctrim3 trim3 0 {cwire*cfactor}
Ctrim2 trim2 0 {cwire*cfactor}
Ctrim1 trim1 0 {cwire*cfactor}
Ctrim0 trim0 0 {cwire*cfactor}
Chold hold 0 {cwire*cfactor}
Ccal cal 0 {cwire*cfactor}
Ckick kick 0 {cwire*cfactor}
Ccalsigni calsigni 0 {cwire*cfactor}
Ccalsignp calsignp 0 {cwire*cfactor}
Cpti9 pti9 0 {cwire*cfactor}
Cpti8 pti8 0 {cwire*cfactor}
Cpti7 pti7 0 {cwire*cfactor}
Cpti6 pti6 0 {cwire*cfactor}
Cpti5 pti5 0 {cwire*cfactor}
Cpti4 pti4 0 {cwire*cfactor}
Cpti3 pti3 0 {cwire*cfactor}
Cpti2 pti2 0 {cwire*cfactor}
Cpti1 pti1 0 {cwire*cfactor}
Cpti0 pti0 0 {cwire*cfactor}
Cptp9 ptp9 0 {cwire*cfactor}
Cptp8 ptp8 0 {cwire*cfactor}
Cptp7 ptp7 0 {cwire*cfactor}
Cptp6 ptp6 0 {cwire*cfactor}
Cptp5 ptp5 0 {cwire*cfactor}
Cptp4 ptp4 0 {cwire*cfactor}
Cptp3 ptp3 0 {cwire*cfactor}
Cptp2 ptp2 0 {cwire*cfactor}
Cptp1 ptp1 0 {cwire*cfactor}
Cptp0 ptp0 0 {cwire*cfactor}
Csel0 sel0 0 {cwire*cfactor}
Csel1 sel1 0 {cwire*cfactor}
Csel2 sel2 0 {cwire*cfactor}
Csel3 sel3 0 {cwire*cfactor}
Csel4 sel4 0 {cwire*cfactor}
Csel5 sel5 0 {cwire*cfactor}
Csel6 sel6 0 {cwire*cfactor}
Csel7 sel7 0 {cwire*cfactor}
Csel8 sel8 0 {cwire*cfactor}
Csel9 sel9 0 {cwire*cfactor}
Csel10 sel10 0 {cwire*cfactor}
Csel11 sel11 0 {cwire*cfactor}
Csel12 sel12 0 {cwire*cfactor}
Csel13 sel13 0 {cwire*cfactor}
Csel14 sel14 0 {cwire*cfactor}
Csel15 sel15 0 {cwire*cfactor}
Csel16 sel16 0 {cwire*cfactor}
Csel17 sel17 0 {cwire*cfactor}
Csel18 sel18 0 {cwire*cfactor}
Csel19 sel19 0 {cwire*cfactor}
Csel20 sel20 0 {cwire*cfactor}
Csel21 sel21 0 {cwire*cfactor}
Csel22 sel22 0 {cwire*cfactor}
Csel23 sel23 0 {cwire*cfactor}
Csel24 sel24 0 {cwire*cfactor}
Csel25 sel25 0 {cwire*cfactor}
Csel26 sel26 0 {cwire*cfactor}
Csel27 sel27 0 {cwire*cfactor}
Csel28 sel28 0 {cwire*cfactor}
Csel29 sel29 0 {cwire*cfactor}
Csel30 sel30 0 {cwire*cfactor}
Csel31 sel31 0 {cwire*cfactor}

.options method=trap chgtol=1e-17
* the devices' charges are near 1e-17 C, far under the default chgtol of 1e-14 C, which lets the
* step run across a whole chain of logic edges. there the newton iterate can leave the rails and
* end the run on a nan, and the edge timing is off by a few hundredths of a unit box

* the up sources' drains sit at vdd with no current, and the op finds them only from a hint
.nodeset v(x2.yp)={vnp} v(x2.yi)={vci}
.nodeset v(ni)={vci} v(np)={vnp}
* bias nodes near their operating point, so that the first newton steps of the op stay finite
.nodeset v(irep)={vdd-0.21} v(vbi)=0.34 v(vbp)=0.34
.nodeset v(x2.gup)={vdd-0.22} v(x2.gui)={vdd-0.22} v(x2.rp)={vnp} v(x2.ri)={vci}
