* divider testbench
.param fclk=4.5g
.param tedge=25p
.param rsource=500
.param treset=0.5n

* supplies, the divider on its own for its power
Vdd vdd 0 {vdd}
Vdiv vdiv 0 {vdd}

* clock: one ring phase through the stage's source impedance, then the divider tap of outbuf
Vck cks 0 pulse(0 {vdd} {0.25/fclk} {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
Rck cks ph {rsource*rfactor}
xtap ph ckd vdd 0 outbuf
Cph ph 0 {cwire*cfactor}
Cckd ckd 0 {cwire*cfactor}

* reset and ratio bits through kit buffers
* the sources vr0 to vr4 on rin0 to rin4 are in the stimulus file that the script writes for each run
Vrst rstin 0 pwl(0 0 {treset} 0 {treset+tedge} {vdd})
xrst 0 vdd rstin rstb BUFx2_ASAP7_75t_R
xr0 0 vdd rin0 ratio0 BUFx2_ASAP7_75t_R
xr1 0 vdd rin1 ratio1 BUFx2_ASAP7_75t_R
xr2 0 vdd rin2 ratio2 BUFx2_ASAP7_75t_R
xr3 0 vdd rin3 ratio3 BUFx2_ASAP7_75t_R
xr4 0 vdd rin4 ratio4 BUFx2_ASAP7_75t_R
Crstb rstb 0 {cwire*cfactor}
Cratio0 ratio0 0 {cwire*cfactor}
Cratio1 ratio1 0 {cwire*cfactor}
Cratio2 ratio2 0 {cwire*cfactor}
Cratio3 ratio3 0 {cwire*cfactor}
Cratio4 ratio4 0 {cwire*cfactor}

* device under test
xdut ckd ratio4 ratio3 ratio2 ratio1 ratio0 rstb divout vdiv 0 divider
Cdivout divout 0 {cwire*cfactor}

* next stage: a 2-fin kit inverter stands in for the retiming multiplexer input of pfd_dac
* its output carries the fan-out of the flop's first stage
xload 0 vdd divout divload INVxp67_ASAP7_75t_R
Cdivload divload 0 {1f*cfactor}

* q0 and e0 float while ckd is low, and the operating point takes them at their reset levels
.ic v(xdut.q0)=0 v(xdut.e0)=0

.options method=trap
