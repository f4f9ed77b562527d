* oscillator core of the ring as a behavioural stand-in, fitted to the ring bench at the corner
.subckt ring_core np ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss
+ fcentre=3.575e9 vcentre=0.26 slope=5 curve=0 ctail=50f low=0.1 high=0.7 sharp=2 start=0.0625

* the tail's gate stays on the summing node, the drain side is folded into the fit
* ln f is a quadratic in v(np) around the fit's centre, and the phase integrator holds only the offset
* from fcentre, so that its node stays near zero and keeps Newton's tolerance far below a picosecond
cgate np vss {ctail} $ tail gate capacitance at the lock point, from the fit
bfreq vss offset i={(time > 0)*fcentre*(exp(min(max(slope*(v(np)-vcentre) + curve*(v(np)-vcentre)**2, -3), 1)) - 1)}
coffset offset vss 1
roffset offset vss 1e12

* eight phases, ph(k+1) lagging ph(k) by T/8, between the ring's own levels with its edge rate
bph0 ph0 vss v={low + (high-low)*0.5*(1+tanh(sharp*sin(6.283185307*(v(offset) + fcentre*time + start - 0/8))))}
bph1 ph1 vss v={low + (high-low)*0.5*(1+tanh(sharp*sin(6.283185307*(v(offset) + fcentre*time + start - 1/8))))}
bph2 ph2 vss v={low + (high-low)*0.5*(1+tanh(sharp*sin(6.283185307*(v(offset) + fcentre*time + start - 2/8))))}
bph3 ph3 vss v={low + (high-low)*0.5*(1+tanh(sharp*sin(6.283185307*(v(offset) + fcentre*time + start - 3/8))))}
bph4 ph4 vss v={low + (high-low)*0.5*(1+tanh(sharp*sin(6.283185307*(v(offset) + fcentre*time + start - 4/8))))}
bph5 ph5 vss v={low + (high-low)*0.5*(1+tanh(sharp*sin(6.283185307*(v(offset) + fcentre*time + start - 5/8))))}
bph6 ph6 vss v={low + (high-low)*0.5*(1+tanh(sharp*sin(6.283185307*(v(offset) + fcentre*time + start - 6/8))))}
bph7 ph7 vss v={low + (high-low)*0.5*(1+tanh(sharp*sin(6.283185307*(v(offset) + fcentre*time + start - 7/8))))}
.ends ring_core
