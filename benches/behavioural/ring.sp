* behavioural current-controlled ring, the stand-in of the transistor ring in settling runs
* f = fnom * (isum / inom)^gamma, fitted per corner to the ring bench
.subckt ring_behavioural vci np band2 band1 band0 ibr irep ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss
+ fnom=3.575e9 inom=200e-6 gamma=0.7 ileg=30e-6 gm=150e-6 vmid=0.275 vdiode=0.33 vslope=0.08 cp=100f

* band legs and transconductor into the summing node
bleg vdd np i={ileg*(4*(v(band2)>0.5*v(vdd)) + 2*(v(band1)>0.5*v(vdd)) + (v(band0)>0.5*v(vdd)) + 1)}
bgm vdd np i={max(0, inom/2 + gm*(v(vci)-vmid))}
bdiode np vss i={inom*exp(min(max((v(np)-vdiode)/vslope, -30), 8))}
cp np vss {cp*cfactor}
bbias vdd ibr i=0
rbias ibr vss 1e6

* replica and frequency
bisum isum vss i={-inom*exp(min(max((v(np)-vdiode)/vslope, -30), 8))}
risum isum vss 1
brep irep vss i={max(v(isum), 0)/4}
bfreq vss phase i={(time > 0)*fnom*pow(max(v(isum), 1e-7)/inom, gamma)}
cphase phase vss 1
rphase phase vss 1e9

* eight phases, ph(k+1) lagging ph(k) by T/8
bph0 ph0 vss v={0.5*v(vdd)*(1+tanh(6*sin(6.283185307*(v(phase)-0/8))))}
bph1 ph1 vss v={0.5*v(vdd)*(1+tanh(6*sin(6.283185307*(v(phase)-1/8))))}
bph2 ph2 vss v={0.5*v(vdd)*(1+tanh(6*sin(6.283185307*(v(phase)-2/8))))}
bph3 ph3 vss v={0.5*v(vdd)*(1+tanh(6*sin(6.283185307*(v(phase)-3/8))))}
bph4 ph4 vss v={0.5*v(vdd)*(1+tanh(6*sin(6.283185307*(v(phase)-4/8))))}
bph5 ph5 vss v={0.5*v(vdd)*(1+tanh(6*sin(6.283185307*(v(phase)-5/8))))}
bph6 ph6 vss v={0.5*v(vdd)*(1+tanh(6*sin(6.283185307*(v(phase)-6/8))))}
bph7 ph7 vss v={0.5*v(vdd)*(1+tanh(6*sin(6.283185307*(v(phase)-7/8))))}
.ends ring_behavioural
