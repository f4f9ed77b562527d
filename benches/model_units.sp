model units bench: pump bias, up sources and the 32 unit cells of pfd_dac held on, one pump node each

.param vci=0.314 vnp=0.268 trim=8 ptrim_i=512 ptrim_p=513
.param mismatch=0

Vdd vdd 0 {vdd}

* both pump voltages from one source each, and every node on them through its own sense source,
* so that a point is set by alter without a reset
Vci vcis 0 {vci}
Vnp vnps 0 {vnp}

* a copy of the ring's replica on the summing-node voltage sets irep, through a sense source
Nirep irepd vnps 0 0 nmos_lvt nfin=4 m=4 l=42n
Virep irep irepd 0

* trim code from the logic through kit inverters, whose inputs take vdd times the inverted bit
Etrim0 trim0_in 0 vdd 0 {1-floor(trim/1)+2*floor(trim/2)}
xtrim0 0 vdd trim0_in trim0 INVx1_ASAP7_75t_R
Etrim1 trim1_in 0 vdd 0 {1-floor(trim/2)+2*floor(trim/4)}
xtrim1 0 vdd trim1_in trim1 INVx1_ASAP7_75t_R
Etrim2 trim2_in 0 vdd 0 {1-floor(trim/4)+2*floor(trim/8)}
xtrim2 0 vdd trim2_in trim2 INVx1_ASAP7_75t_R
Etrim3 trim3_in 0 vdd 0 {1-floor(trim/8)+2*floor(trim/16)}
xtrim3 0 vdd trim3_in trim3 INVx1_ASAP7_75t_R

* pump trims from their decimal codes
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

* up sources on, their nodes held at the pump voltages, calibration, bandwidth count and hold off
Vupb upb 0 0
Vupi nup_i vcis 0
Vupp nup_p vnps 0
x2 upb nup_i nup_p vcis vnps hi hp trim3 trim2 trim1 trim0 pti9 pti8 pti7 pti6 pti5 pti4 pti3 pti2 pti1 pti0 ptp9 ptp8 ptp7 ptp6 ptp5 ptp4 ptp3 ptp2 ptp1 ptp0 0 0 0 0 irep vbi vbp
+ vlow vhigh calsigni calsignp 0 0 0 0 0 vdd 0 loop_filter

* every unit started at div0 and held on: sel high, boxb low, dn1b high, dn0b low
Vsel sel 0 {vdd}
Vboxb boxb 0 0
Vdn1b dn1b 0 {vdd}
Vdn0b dn0b 0 0
xu0 sel boxb dn1b dn0b ni0 np0 hi hp vbi vbp vdd 0 pfd_dac_unit
Vni0 ni0 vcis 0
Vnp0 np0 vnps 0
xu1 sel boxb dn1b dn0b ni1 np1 hi hp vbi vbp vdd 0 pfd_dac_unit
Vni1 ni1 vcis 0
Vnp1 np1 vnps 0
xu2 sel boxb dn1b dn0b ni2 np2 hi hp vbi vbp vdd 0 pfd_dac_unit
Vni2 ni2 vcis 0
Vnp2 np2 vnps 0
xu3 sel boxb dn1b dn0b ni3 np3 hi hp vbi vbp vdd 0 pfd_dac_unit
Vni3 ni3 vcis 0
Vnp3 np3 vnps 0
xu4 sel boxb dn1b dn0b ni4 np4 hi hp vbi vbp vdd 0 pfd_dac_unit
Vni4 ni4 vcis 0
Vnp4 np4 vnps 0
xu5 sel boxb dn1b dn0b ni5 np5 hi hp vbi vbp vdd 0 pfd_dac_unit
Vni5 ni5 vcis 0
Vnp5 np5 vnps 0
xu6 sel boxb dn1b dn0b ni6 np6 hi hp vbi vbp vdd 0 pfd_dac_unit
Vni6 ni6 vcis 0
Vnp6 np6 vnps 0
xu7 sel boxb dn1b dn0b ni7 np7 hi hp vbi vbp vdd 0 pfd_dac_unit
Vni7 ni7 vcis 0
Vnp7 np7 vnps 0
xu8 sel boxb dn1b dn0b ni8 np8 hi hp vbi vbp vdd 0 pfd_dac_unit
Vni8 ni8 vcis 0
Vnp8 np8 vnps 0
xu9 sel boxb dn1b dn0b ni9 np9 hi hp vbi vbp vdd 0 pfd_dac_unit
Vni9 ni9 vcis 0
Vnp9 np9 vnps 0
xu10 sel boxb dn1b dn0b ni10 np10 hi hp vbi vbp vdd 0 pfd_dac_unit
Vni10 ni10 vcis 0
Vnp10 np10 vnps 0
xu11 sel boxb dn1b dn0b ni11 np11 hi hp vbi vbp vdd 0 pfd_dac_unit
Vni11 ni11 vcis 0
Vnp11 np11 vnps 0
xu12 sel boxb dn1b dn0b ni12 np12 hi hp vbi vbp vdd 0 pfd_dac_unit
Vni12 ni12 vcis 0
Vnp12 np12 vnps 0
xu13 sel boxb dn1b dn0b ni13 np13 hi hp vbi vbp vdd 0 pfd_dac_unit
Vni13 ni13 vcis 0
Vnp13 np13 vnps 0
xu14 sel boxb dn1b dn0b ni14 np14 hi hp vbi vbp vdd 0 pfd_dac_unit
Vni14 ni14 vcis 0
Vnp14 np14 vnps 0
xu15 sel boxb dn1b dn0b ni15 np15 hi hp vbi vbp vdd 0 pfd_dac_unit
Vni15 ni15 vcis 0
Vnp15 np15 vnps 0
xu16 sel boxb dn1b dn0b ni16 np16 hi hp vbi vbp vdd 0 pfd_dac_unit
Vni16 ni16 vcis 0
Vnp16 np16 vnps 0
xu17 sel boxb dn1b dn0b ni17 np17 hi hp vbi vbp vdd 0 pfd_dac_unit
Vni17 ni17 vcis 0
Vnp17 np17 vnps 0
xu18 sel boxb dn1b dn0b ni18 np18 hi hp vbi vbp vdd 0 pfd_dac_unit
Vni18 ni18 vcis 0
Vnp18 np18 vnps 0
xu19 sel boxb dn1b dn0b ni19 np19 hi hp vbi vbp vdd 0 pfd_dac_unit
Vni19 ni19 vcis 0
Vnp19 np19 vnps 0
xu20 sel boxb dn1b dn0b ni20 np20 hi hp vbi vbp vdd 0 pfd_dac_unit
Vni20 ni20 vcis 0
Vnp20 np20 vnps 0
xu21 sel boxb dn1b dn0b ni21 np21 hi hp vbi vbp vdd 0 pfd_dac_unit
Vni21 ni21 vcis 0
Vnp21 np21 vnps 0
xu22 sel boxb dn1b dn0b ni22 np22 hi hp vbi vbp vdd 0 pfd_dac_unit
Vni22 ni22 vcis 0
Vnp22 np22 vnps 0
xu23 sel boxb dn1b dn0b ni23 np23 hi hp vbi vbp vdd 0 pfd_dac_unit
Vni23 ni23 vcis 0
Vnp23 np23 vnps 0
xu24 sel boxb dn1b dn0b ni24 np24 hi hp vbi vbp vdd 0 pfd_dac_unit
Vni24 ni24 vcis 0
Vnp24 np24 vnps 0
xu25 sel boxb dn1b dn0b ni25 np25 hi hp vbi vbp vdd 0 pfd_dac_unit
Vni25 ni25 vcis 0
Vnp25 np25 vnps 0
xu26 sel boxb dn1b dn0b ni26 np26 hi hp vbi vbp vdd 0 pfd_dac_unit
Vni26 ni26 vcis 0
Vnp26 np26 vnps 0
xu27 sel boxb dn1b dn0b ni27 np27 hi hp vbi vbp vdd 0 pfd_dac_unit
Vni27 ni27 vcis 0
Vnp27 np27 vnps 0
xu28 sel boxb dn1b dn0b ni28 np28 hi hp vbi vbp vdd 0 pfd_dac_unit
Vni28 ni28 vcis 0
Vnp28 np28 vnps 0
xu29 sel boxb dn1b dn0b ni29 np29 hi hp vbi vbp vdd 0 pfd_dac_unit
Vni29 ni29 vcis 0
Vnp29 np29 vnps 0
xu30 sel boxb dn1b dn0b ni30 np30 hi hp vbi vbp vdd 0 pfd_dac_unit
Vni30 ni30 vcis 0
Vnp30 np30 vnps 0
xu31 sel boxb dn1b dn0b ni31 np31 hi hp vbi vbp vdd 0 pfd_dac_unit
Vni31 ni31 vcis 0
Vnp31 np31 vnps 0

* wire load
Cw_vcis vcis 0 {cwire*cfactor}
Cw_vnps vnps 0 {cwire*cfactor}
Cw_irepd irepd 0 {cwire*cfactor}
Cw_irep irep 0 {cwire*cfactor}
Cw_hi hi 0 {cwire*cfactor}
Cw_hp hp 0 {cwire*cfactor}
Cw_upb upb 0 {cwire*cfactor}
Cw_vbi vbi 0 {cwire*cfactor}
Cw_vbp vbp 0 {cwire*cfactor}
Cw_vlow vlow 0 {cwire*cfactor}
Cw_vhigh vhigh 0 {cwire*cfactor}
Cw_sel sel 0 {cwire*cfactor}
Cw_boxb boxb 0 {cwire*cfactor}
Cw_dn1b dn1b 0 {cwire*cfactor}
Cw_dn0b dn0b 0 {cwire*cfactor}
Cw_trim0 trim0 0 {cwire*cfactor}
Cw_trim1 trim1 0 {cwire*cfactor}
Cw_trim2 trim2 0 {cwire*cfactor}
Cw_trim3 trim3 0 {cwire*cfactor}
Cw_trim0_in trim0_in 0 {cwire*cfactor}
Cw_trim1_in trim1_in 0 {cwire*cfactor}
Cw_trim2_in trim2_in 0 {cwire*cfactor}
Cw_trim3_in trim3_in 0 {cwire*cfactor}
Cw_calsigni calsigni 0 {cwire*cfactor}
Cw_calsignp calsignp 0 {cwire*cfactor}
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

* bias nodes near their operating point, as in the box bench
.nodeset v(irep)={vdd-0.21} v(vbi)=0.34 v(vbp)=0.34 v(x2.yp)={vnp} v(x2.yi)={vci}
.nodeset v(x2.gup)={vdd-0.22} v(x2.gui)={vdd-0.22} v(x2.rp)={vnp} v(x2.ri)={vci}
