* divider as a behavioural stand-in: a state machine that counts ckd edges (the table that
* model/cpll/settling.py writes as divider.states in the run folder), its delay fitted to the divider bench
.subckt divider_behavioural ckd ratio4 ratio3 ratio2 ratio1 ratio0 rstb divout vdd vss delay=80p

.model dividerin adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model dividerreset d_inverter(rise_delay=1p fall_delay=1p input_load=1e-15)
.model dividercount d_state(clk_delay={delay} reset_delay=1p state_file="divider.states" reset_state=0)
.model dividerout dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=10p t_fall=10p)
adividerin [ckd rstb ratio4 ratio3 ratio2 ratio1 ratio0] [dckd drstb dr4 dr3 dr2 dr1 dr0] dividerin
adividerreset drstb dreset dividerreset
adividercount [dr4 dr3 dr2 dr1 dr0] dckd dreset [ddivb] dividercount

* the table gives divout inverted, and a kit inverter gives divout its edges
adividerout [ddivb] [vdivb] dividerout
xout vss vdd vdivb divout INVx1_ASAP7_75t_R
Cvdivb vdivb vss {cwire*cfactor}
.ends divider_behavioural
