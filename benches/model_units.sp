model units bench: pump bias, up sources and the 32 unit cells of pfd_dac held on, one pump node each

.param vci=0.314 vnp=0.268 trim=8
.param mismatch=0

Vdd vdd 0 {vdd}

* a copy of the ring's replica on the summing-node voltage sets irep, through a sense source
Vnpr npr 0 {vnp}
Nirep irepd npr 0 0 nmos_lvt nfin=4 m=4 l=42n
Virep irep irepd 0
Vpre vpre 0 0.2

* trim code from the logic through kit inverters, whose sources give the inverted level
Vtrim0 trim0_in 0 {vdd*(1-floor(trim/1)+2*floor(trim/2))}
xtrim0 0 vdd trim0_in trim0 INVx1_ASAP7_75t_R
Vtrim1 trim1_in 0 {vdd*(1-floor(trim/2)+2*floor(trim/4))}
xtrim1 0 vdd trim1_in trim1 INVx1_ASAP7_75t_R
Vtrim2 trim2_in 0 {vdd*(1-floor(trim/4)+2*floor(trim/8))}
xtrim2 0 vdd trim2_in trim2 INVx1_ASAP7_75t_R
Vtrim3 trim3_in 0 {vdd*(1-floor(trim/8)+2*floor(trim/16))}
xtrim3 0 vdd trim3_in trim3 INVx1_ASAP7_75t_R

* up sources on, their nodes held at the pump voltages
Vupb upb 0 0
Vupi nup_i 0 {vci}
Vupp nup_p 0 {vnp}
x2 upb nup_i nup_p trim3 trim2 trim1 trim0 0 vpre irep vbi vbp vlow vhigh vdd 0 loop_filter

* every unit started at div0 and held on: sel high, boxb low, dn1b high, dn0b low
Vsel sel 0 {vdd}
Vboxb boxb 0 0
Vdn1b dn1b 0 {vdd}
Vdn0b dn0b 0 0
xu0 sel boxb dn1b dn0b ni0 np0 vbi vbp vdd 0 pfd_dac_unit
Vni0 ni0 0 {vci}
Vnp0 np0 0 {vnp}
xu1 sel boxb dn1b dn0b ni1 np1 vbi vbp vdd 0 pfd_dac_unit
Vni1 ni1 0 {vci}
Vnp1 np1 0 {vnp}
xu2 sel boxb dn1b dn0b ni2 np2 vbi vbp vdd 0 pfd_dac_unit
Vni2 ni2 0 {vci}
Vnp2 np2 0 {vnp}
xu3 sel boxb dn1b dn0b ni3 np3 vbi vbp vdd 0 pfd_dac_unit
Vni3 ni3 0 {vci}
Vnp3 np3 0 {vnp}
xu4 sel boxb dn1b dn0b ni4 np4 vbi vbp vdd 0 pfd_dac_unit
Vni4 ni4 0 {vci}
Vnp4 np4 0 {vnp}
xu5 sel boxb dn1b dn0b ni5 np5 vbi vbp vdd 0 pfd_dac_unit
Vni5 ni5 0 {vci}
Vnp5 np5 0 {vnp}
xu6 sel boxb dn1b dn0b ni6 np6 vbi vbp vdd 0 pfd_dac_unit
Vni6 ni6 0 {vci}
Vnp6 np6 0 {vnp}
xu7 sel boxb dn1b dn0b ni7 np7 vbi vbp vdd 0 pfd_dac_unit
Vni7 ni7 0 {vci}
Vnp7 np7 0 {vnp}
xu8 sel boxb dn1b dn0b ni8 np8 vbi vbp vdd 0 pfd_dac_unit
Vni8 ni8 0 {vci}
Vnp8 np8 0 {vnp}
xu9 sel boxb dn1b dn0b ni9 np9 vbi vbp vdd 0 pfd_dac_unit
Vni9 ni9 0 {vci}
Vnp9 np9 0 {vnp}
xu10 sel boxb dn1b dn0b ni10 np10 vbi vbp vdd 0 pfd_dac_unit
Vni10 ni10 0 {vci}
Vnp10 np10 0 {vnp}
xu11 sel boxb dn1b dn0b ni11 np11 vbi vbp vdd 0 pfd_dac_unit
Vni11 ni11 0 {vci}
Vnp11 np11 0 {vnp}
xu12 sel boxb dn1b dn0b ni12 np12 vbi vbp vdd 0 pfd_dac_unit
Vni12 ni12 0 {vci}
Vnp12 np12 0 {vnp}
xu13 sel boxb dn1b dn0b ni13 np13 vbi vbp vdd 0 pfd_dac_unit
Vni13 ni13 0 {vci}
Vnp13 np13 0 {vnp}
xu14 sel boxb dn1b dn0b ni14 np14 vbi vbp vdd 0 pfd_dac_unit
Vni14 ni14 0 {vci}
Vnp14 np14 0 {vnp}
xu15 sel boxb dn1b dn0b ni15 np15 vbi vbp vdd 0 pfd_dac_unit
Vni15 ni15 0 {vci}
Vnp15 np15 0 {vnp}
xu16 sel boxb dn1b dn0b ni16 np16 vbi vbp vdd 0 pfd_dac_unit
Vni16 ni16 0 {vci}
Vnp16 np16 0 {vnp}
xu17 sel boxb dn1b dn0b ni17 np17 vbi vbp vdd 0 pfd_dac_unit
Vni17 ni17 0 {vci}
Vnp17 np17 0 {vnp}
xu18 sel boxb dn1b dn0b ni18 np18 vbi vbp vdd 0 pfd_dac_unit
Vni18 ni18 0 {vci}
Vnp18 np18 0 {vnp}
xu19 sel boxb dn1b dn0b ni19 np19 vbi vbp vdd 0 pfd_dac_unit
Vni19 ni19 0 {vci}
Vnp19 np19 0 {vnp}
xu20 sel boxb dn1b dn0b ni20 np20 vbi vbp vdd 0 pfd_dac_unit
Vni20 ni20 0 {vci}
Vnp20 np20 0 {vnp}
xu21 sel boxb dn1b dn0b ni21 np21 vbi vbp vdd 0 pfd_dac_unit
Vni21 ni21 0 {vci}
Vnp21 np21 0 {vnp}
xu22 sel boxb dn1b dn0b ni22 np22 vbi vbp vdd 0 pfd_dac_unit
Vni22 ni22 0 {vci}
Vnp22 np22 0 {vnp}
xu23 sel boxb dn1b dn0b ni23 np23 vbi vbp vdd 0 pfd_dac_unit
Vni23 ni23 0 {vci}
Vnp23 np23 0 {vnp}
xu24 sel boxb dn1b dn0b ni24 np24 vbi vbp vdd 0 pfd_dac_unit
Vni24 ni24 0 {vci}
Vnp24 np24 0 {vnp}
xu25 sel boxb dn1b dn0b ni25 np25 vbi vbp vdd 0 pfd_dac_unit
Vni25 ni25 0 {vci}
Vnp25 np25 0 {vnp}
xu26 sel boxb dn1b dn0b ni26 np26 vbi vbp vdd 0 pfd_dac_unit
Vni26 ni26 0 {vci}
Vnp26 np26 0 {vnp}
xu27 sel boxb dn1b dn0b ni27 np27 vbi vbp vdd 0 pfd_dac_unit
Vni27 ni27 0 {vci}
Vnp27 np27 0 {vnp}
xu28 sel boxb dn1b dn0b ni28 np28 vbi vbp vdd 0 pfd_dac_unit
Vni28 ni28 0 {vci}
Vnp28 np28 0 {vnp}
xu29 sel boxb dn1b dn0b ni29 np29 vbi vbp vdd 0 pfd_dac_unit
Vni29 ni29 0 {vci}
Vnp29 np29 0 {vnp}
xu30 sel boxb dn1b dn0b ni30 np30 vbi vbp vdd 0 pfd_dac_unit
Vni30 ni30 0 {vci}
Vnp30 np30 0 {vnp}
xu31 sel boxb dn1b dn0b ni31 np31 vbi vbp vdd 0 pfd_dac_unit
Vni31 ni31 0 {vci}
Vnp31 np31 0 {vnp}

* wire load
Cw_npr npr 0 {cwire*cfactor}
Cw_irepd irepd 0 {cwire*cfactor}
Cw_irep irep 0 {cwire*cfactor}
Cw_vpre vpre 0 {cwire*cfactor}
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

* bias nodes near their operating point, as in the box bench
.nodeset v(irep)={vdd-0.27} v(vbi)=0.23 v(vbp)=0.27 v(x2.yp)={vdd} v(x2.yi)={vdd}
