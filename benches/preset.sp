* preset bench
.param vnp=0.259 trim=8

Vdd vdd 0 {vdd}

* a copy of the ring's replica on the summing-node voltage sets irep
Vnp np 0 {vnp}
Nirep irep np 0 0 nmos_lvt nfin=4 m=4 l=42n

* preset asserted, up idle
Vpreset preset 0 {vdd}
Vupb upb 0 {vdd}

* trim code on static rails
Vtrim3 trim3 0 {vdd*floor(trim/8)}
Vtrim2 trim2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
Vtrim1 trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
Vtrim0 trim0 0 {vdd*(trim-2*floor(trim/2))}

* ni carries only what the loop puts on it inside loop_filter
x2 upb ni np hi hp trim3 trim2 trim1 trim0 preset irep vbi vbp vlow vhigh vdd 0 loop_filter

* wire load
Cni ni 0 {cwire*cfactor}
Cnp np 0 {cwire*cfactor}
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

* bias nodes near their operating point, so that the first newton steps of the op stay finite
.nodeset v(irep)={vdd-0.27} v(vbi)=0.23 v(vbp)=0.27
.nodeset v(x2.gup)={vdd-0.25} v(x2.gui)={vdd-0.25} v(x2.rp)={vnp} v(x2.ri)={0.39*vdd}
* the up sources' drains are steered to the hold nodes, which follow ni and np
.nodeset v(ni)={0.39*vdd} v(hi)={0.39*vdd} v(hp)={vnp} v(x2.yp)={vnp} v(x2.yi)={0.39*vdd}
