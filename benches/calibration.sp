calibration bench
.param vni=0.2742 vnp=0.26 dqi=0 dqp=0 trim=8 ptrim_i=512 ptrim_p=513
.param mismatch=0

Vdd vdd 0 {vdd}

* loop nodes at their voltages during calibration, and a copy of the ring's replica on np sets irep
Vni ni 0 {vni}
Vnp np 0 {vnp}
Nirep irep np 0 0 nmos_lvt nfin=4 m=4 l=42n

* hold asserted and the box open, so both up sources and all 32 units of both pumps run. the pump nodes
* are held and sensed, so cal stays low and the comparators' zeroing nodes keep a dc path
Vhold hold 0 {vdd}
Vcal cal 0 0
Vkick kick 0 0
Vupb upb 0 0
Vqi qi 0 {vni+dqi}
Vqp qp 0 {vnp+dqp}

* bandwidth trim and pump trims on static rails
Vtrim3 trim3 0 {vdd*floor(trim/8)}
Vtrim2 trim2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
Vtrim1 trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
Vtrim0 trim0 0 {vdd*(trim-2*floor(trim/2))}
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

* loop_filter first, so that a seed gives its devices the same offsets as in the comparator bench
x2 upb qiu qpu ni np hi hp trim3 trim2 trim1 trim0 pti9 pti8 pti7 pti6 pti5 pti4 pti3 pti2 pti1 pti0
+ ptp9 ptp8 ptp7 ptp6 ptp5 ptp4 ptp3 ptp2 ptp1 ptp0 cal kick hold 0 irep vbi vbp vlow vhigh
+ calsigni calsignp 0 0 0 0 0 vdd 0 loop_filter
Vui qiu qi 0
Vup qpu qp 0

* every unit started from div1 and held open: sel low, boxb high, dn1b and dn0b low
Vsel sel 0 0
Vboxb boxb 0 {vdd}
Vdn1b dn1b 0 0
Vdn0b dn0b 0 0
xu0 sel boxb dn1b dn0b qis qps hi hp vbi vbp vdd 0 pfd_dac_unit
xu1 sel boxb dn1b dn0b qis qps hi hp vbi vbp vdd 0 pfd_dac_unit
xu2 sel boxb dn1b dn0b qis qps hi hp vbi vbp vdd 0 pfd_dac_unit
xu3 sel boxb dn1b dn0b qis qps hi hp vbi vbp vdd 0 pfd_dac_unit
xu4 sel boxb dn1b dn0b qis qps hi hp vbi vbp vdd 0 pfd_dac_unit
xu5 sel boxb dn1b dn0b qis qps hi hp vbi vbp vdd 0 pfd_dac_unit
xu6 sel boxb dn1b dn0b qis qps hi hp vbi vbp vdd 0 pfd_dac_unit
xu7 sel boxb dn1b dn0b qis qps hi hp vbi vbp vdd 0 pfd_dac_unit
xu8 sel boxb dn1b dn0b qis qps hi hp vbi vbp vdd 0 pfd_dac_unit
xu9 sel boxb dn1b dn0b qis qps hi hp vbi vbp vdd 0 pfd_dac_unit
xu10 sel boxb dn1b dn0b qis qps hi hp vbi vbp vdd 0 pfd_dac_unit
xu11 sel boxb dn1b dn0b qis qps hi hp vbi vbp vdd 0 pfd_dac_unit
xu12 sel boxb dn1b dn0b qis qps hi hp vbi vbp vdd 0 pfd_dac_unit
xu13 sel boxb dn1b dn0b qis qps hi hp vbi vbp vdd 0 pfd_dac_unit
xu14 sel boxb dn1b dn0b qis qps hi hp vbi vbp vdd 0 pfd_dac_unit
xu15 sel boxb dn1b dn0b qis qps hi hp vbi vbp vdd 0 pfd_dac_unit
xu16 sel boxb dn1b dn0b qis qps hi hp vbi vbp vdd 0 pfd_dac_unit
xu17 sel boxb dn1b dn0b qis qps hi hp vbi vbp vdd 0 pfd_dac_unit
xu18 sel boxb dn1b dn0b qis qps hi hp vbi vbp vdd 0 pfd_dac_unit
xu19 sel boxb dn1b dn0b qis qps hi hp vbi vbp vdd 0 pfd_dac_unit
xu20 sel boxb dn1b dn0b qis qps hi hp vbi vbp vdd 0 pfd_dac_unit
xu21 sel boxb dn1b dn0b qis qps hi hp vbi vbp vdd 0 pfd_dac_unit
xu22 sel boxb dn1b dn0b qis qps hi hp vbi vbp vdd 0 pfd_dac_unit
xu23 sel boxb dn1b dn0b qis qps hi hp vbi vbp vdd 0 pfd_dac_unit
xu24 sel boxb dn1b dn0b qis qps hi hp vbi vbp vdd 0 pfd_dac_unit
xu25 sel boxb dn1b dn0b qis qps hi hp vbi vbp vdd 0 pfd_dac_unit
xu26 sel boxb dn1b dn0b qis qps hi hp vbi vbp vdd 0 pfd_dac_unit
xu27 sel boxb dn1b dn0b qis qps hi hp vbi vbp vdd 0 pfd_dac_unit
xu28 sel boxb dn1b dn0b qis qps hi hp vbi vbp vdd 0 pfd_dac_unit
xu29 sel boxb dn1b dn0b qis qps hi hp vbi vbp vdd 0 pfd_dac_unit
xu30 sel boxb dn1b dn0b qis qps hi hp vbi vbp vdd 0 pfd_dac_unit
xu31 sel boxb dn1b dn0b qis qps hi hp vbi vbp vdd 0 pfd_dac_unit
Vsi qis qi 0
Vsp qps qp 0

* wire load
Cw_ni ni 0 {cwire*cfactor}
Cw_np np 0 {cwire*cfactor}
Cw_qi qi 0 {cwire*cfactor}
Cw_qp qp 0 {cwire*cfactor}
Cw_qiu qiu 0 {cwire*cfactor}
Cw_qpu qpu 0 {cwire*cfactor}
Cw_irep irep 0 {cwire*cfactor}
Cw_hi hi 0 {cwire*cfactor}
Cw_hp hp 0 {cwire*cfactor}
Cw_vbi vbi 0 {cwire*cfactor}
Cw_vbp vbp 0 {cwire*cfactor}
Cw_vlow vlow 0 {cwire*cfactor}
Cw_vhigh vhigh 0 {cwire*cfactor}
Cw_upb upb 0 {cwire*cfactor}
Cw_hold hold 0 {cwire*cfactor}
Cw_cal cal 0 {cwire*cfactor}
Cw_kick kick 0 {cwire*cfactor}
Cw_calsigni calsigni 0 {cwire*cfactor}
Cw_calsignp calsignp 0 {cwire*cfactor}
Cw_trim3 trim3 0 {cwire*cfactor}
Cw_trim2 trim2 0 {cwire*cfactor}
Cw_trim1 trim1 0 {cwire*cfactor}
Cw_trim0 trim0 0 {cwire*cfactor}
Cw_pti9 pti9 0 {cwire*cfactor}
Cw_pti8 pti8 0 {cwire*cfactor}
Cw_pti7 pti7 0 {cwire*cfactor}
Cw_pti6 pti6 0 {cwire*cfactor}
Cw_pti5 pti5 0 {cwire*cfactor}
Cw_pti4 pti4 0 {cwire*cfactor}
Cw_pti3 pti3 0 {cwire*cfactor}
Cw_pti2 pti2 0 {cwire*cfactor}
Cw_pti1 pti1 0 {cwire*cfactor}
Cw_pti0 pti0 0 {cwire*cfactor}
Cw_ptp9 ptp9 0 {cwire*cfactor}
Cw_ptp8 ptp8 0 {cwire*cfactor}
Cw_ptp7 ptp7 0 {cwire*cfactor}
Cw_ptp6 ptp6 0 {cwire*cfactor}
Cw_ptp5 ptp5 0 {cwire*cfactor}
Cw_ptp4 ptp4 0 {cwire*cfactor}
Cw_ptp3 ptp3 0 {cwire*cfactor}
Cw_ptp2 ptp2 0 {cwire*cfactor}
Cw_ptp1 ptp1 0 {cwire*cfactor}
Cw_ptp0 ptp0 0 {cwire*cfactor}
Cw_qis qis 0 {cwire*cfactor}
Cw_qps qps 0 {cwire*cfactor}
Cw_sel sel 0 {cwire*cfactor}
Cw_boxb boxb 0 {cwire*cfactor}
Cw_dn1b dn1b 0 {cwire*cfactor}
Cw_dn0b dn0b 0 {cwire*cfactor}

* bias nodes near their operating point, so that the first newton steps of the op stay finite
.nodeset v(irep)={vdd-0.21} v(vbi)=0.34 v(vbp)=0.34 v(hi)={vni} v(hp)={vnp}
.nodeset v(x2.gup)={vdd-0.22} v(x2.gui)={vdd-0.22} v(x2.rp)={vnp} v(x2.ri)={vni}
.nodeset v(x2.yp)={vnp} v(x2.yi)={vni}
