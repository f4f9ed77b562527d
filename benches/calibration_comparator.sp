calibration comparator bench
.param vni=0.2742 vnp=0.26 virep=0.49 vcmp=0.7
.param zero=1n settle=1n ramp=6n swing=6m edge=20p

* the comparators' rail and tail bias at their operating point in the calibration bench, and the
* synchronisers' first inverter on each output
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrail vcmp 0 {vcmp}
Virep irep 0 {virep}
xloadi 0 vdd calsigni synci INVx1_ASAP7_75t_R
xloadp 0 vdd calsignp syncp INVx1_ASAP7_75t_R

* hold asserted. cal rises after zeroing through the two inverters of loop_filter, and then each pump
* node ramps up by swing, down to its loop node less swing and up again
Vhb holdb 0 0
Vcb calb 0 pwl(0 {vdd} {zero} {vdd} {zero+edge} 0)
Vcc calbb 0 pwl(0 0 {zero+edge/2} 0 {zero+3*edge/2} {vdd})
Vni ni 0 {vni}
Vnp np 0 {vnp}
Vqi qi 0 pwl(0 {vni} {zero+settle} {vni} {zero+settle+ramp} {vni+swing}
+ {zero+settle+3*ramp} {vni-swing} {zero+settle+5*ramp} {vni+swing})
Vqp qp 0 pwl(0 {vnp} {zero+settle} {vnp} {zero+settle+ramp} {vnp+swing}
+ {zero+settle+3*ramp} {vnp-swing} {zero+settle+5*ramp} {vnp+swing})

* wire load
Cw_calsigni calsigni 0 {cwire*cfactor}
Cw_calsignp calsignp 0 {cwire*cfactor}
Cw_synci synci 0 {cwire*cfactor}
Cw_syncp syncp 0 {cwire*cfactor}
