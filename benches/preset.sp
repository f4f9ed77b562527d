* preset bench
.param vnp=0.259 trim=8 ptrim_i=512 ptrim_p=513

Vdd vdd 0 {vdd}

* a copy of the ring's replica on the summing-node voltage sets irep
Vnp np 0 {vnp}
Nirep irep np 0 0 nmos_lvt nfin=4 m=4 l=42n

* preset and hold asserted, up idle, calibration and bandwidth count off
Vpreset preset 0 {vdd}
Vhold hold 0 {vdd}
Vcal cal 0 0
Vkick kick 0 0
Vupb upb 0 {vdd}

* trim code on static rails
Vtrim3 trim3 0 {vdd*floor(trim/8)}
Vtrim2 trim2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
Vtrim1 trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
Vtrim0 trim0 0 {vdd*(trim-2*floor(trim/2))}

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

* ni carries only what the loop puts on it inside loop_filter
x2 upb qi qp ni np hi hp trim3 trim2 trim1 trim0 pti9 pti8 pti7 pti6 pti5 pti4 pti3 pti2 pti1 pti0 ptp9 ptp8 ptp7 ptp6 ptp5 ptp4 ptp3 ptp2 ptp1 ptp0 cal kick hold preset irep vbi vbp
+ vlow vhigh calsigni calsignp 0 0 preset 0 0 vdd 0 loop_filter

* wire load
Cni ni 0 {cwire*cfactor}
Cnp np 0 {cwire*cfactor}
Cqi qi 0 {cwire*cfactor}
Cqp qp 0 {cwire*cfactor}
Chi hi 0 {cwire*cfactor}
Chp hp 0 {cwire*cfactor}
Cvbi vbi 0 {cwire*cfactor}
Cvbp vbp 0 {cwire*cfactor}
Cupb upb 0 {cwire*cfactor}
Cirep irep 0 {cwire*cfactor}
Cpreset preset 0 {cwire*cfactor}
Cvlow vlow 0 {cwire*cfactor}
Cvhigh vhigh 0 {cwire*cfactor}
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

* bias nodes near their operating point, so that the first newton steps of the op stay finite
.nodeset v(irep)={vdd-0.21} v(vbi)=0.34 v(vbp)=0.34
.nodeset v(x2.gup)={vdd-0.22} v(x2.gui)={vdd-0.22} v(x2.rp)={vnp} v(x2.ri)={0.39*vdd}
* the up sources' drains are steered to the hold nodes, which follow ni and np
.nodeset v(ni)={0.39*vdd} v(hi)={0.39*vdd} v(hp)={vnp} v(x2.yp)={vnp} v(x2.yi)={0.39*vdd}
.nodeset v(qi)={0.39*vdd} v(qp)={vnp}
