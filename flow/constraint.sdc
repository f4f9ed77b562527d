source /opt/signoff/sdc.tcl

# clocks
create_clock -name ref_clock -period 4000 [get_ports ref_clock]

# div1 is high for 4 + N mod 4 ring periods of N, 6 of 10 at the band search's ratio, where it reaches its
# highest rate (1 GHz); the div domain moves on its falling edge
create_clock -name div1 -period 1000 -waveform {0 600} [get_ports div1]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 5 [all_outputs]

# port groups
set register_inputs [get_ports {reg_write reg_address* reg_write_data*}]
set comparator_inputs [get_ports {vlow vhigh calsign_i calsign_p}]
set analog_outputs [get_ports {bias_en hold preset preset_tap* cal kick band* trim* pumptrim_i* pumptrim_p*}]
set status_outputs [get_ports {reg_read_data* lock loss_of_lock no_band search_done}]
set div_outputs [get_ports {ratio* sel* swap}]

# register port, from and to a bus on the reference
set outside [at_mean_arrival ref_clock]
set_input_delay {*}$outside -max 1600 $register_inputs
set_input_delay {*}$outside -min 0 $register_inputs
set_output_delay {*}$outside -max 1600 $status_outputs
set_output_delay {*}$outside -min 0 $status_outputs

# analog controls: cal opens the box on the next reference edge, the others act over many cycles
set_output_delay {*}$outside -max 2000 $analog_outputs
set_output_delay {*}$outside -min 0 $analog_outputs

# ratio, sel and swap settle within 600 ps of div1's fall. at N = 10 and 11 divout is low for four ring periods
# and div1 falls about two of them after divout, so the divider's ratio latch has two ring periods left, 600 ps at
# 3.3 GHz; sel and swap have one more, up to the next Div0 edge. the div domain's registers see div1 inverted, so
# the budget counts from their mean arrival at each corner's own end of the check
set div_late [mean_clock_arrival div1 slow]
set div_early [mean_clock_arrival div1 fast]
set_output_delay -clock div1 -clock_fall -max [expr {400 - $div_late}] $div_outputs
set_output_delay -clock div1 -clock_fall -min [expr {-$div_early}] $div_outputs

# the modulator, requantizer, DWA pointer and LFSR leave reset only after the search and the kick count, with the
# ring in the band picked for N.f, which spans far less than 2:1, so div1 then stays under 500 MHz. only the edge
# count and the reset synchronisers run at the search's 1 GHz
set_multicycle_path 2 -setup -from [get_cells logic_div.*] -to [get_cells logic_div.*]
set_multicycle_path 1 -hold -from [get_cells logic_div.*] -to [get_cells logic_div.*]

# the Gray count is sampled in the ref domain, where a sample taken during a change is off by at most one edge
# while the bits' skew stays under one div1 period
set_max_delay 500 -ignore_clock_latency -from [get_clocks div1] -to [get_cells edge_sync.sync.first*]
set_false_path -hold -from [get_clocks div1] -to [get_cells edge_sync.sync.first*]

# the window and calibration comparators are asynchronous and enter through two-flop synchronisers
set_max_delay 1000 -ignore_clock_latency -from $comparator_inputs -to [get_cells {comparators.first* calsigns.first*}]
set_false_path -hold -from $comparator_inputs -to [get_cells {comparators.first* calsigns.first*}]

# rstb is asynchronous and reaches the registers only through the reset synchronisers
set_max_delay 1000 -ignore_clock_latency -from [get_ports rstb]
set_false_path -hold -from [get_ports rstb]

# div_hold asserts the div domain's reset at once and releases it through that domain's reset synchroniser
set_max_delay 1000 -ignore_clock_latency -from [get_cells sequencer.div_hold*] -to [get_cells div_reset.*]
set_false_path -hold -from [get_cells sequencer.div_hold*] -to [get_cells div_reset.*]

# the settings copied for the div domain change only while div_hold holds that domain in reset, and its
# registers read them two falling edges of div1 after the release at the earliest
set_false_path -from [get_cells {frac_div* dsm_div* dwa_div* swap_div*}] -to [get_cells logic_div.*]

# n_div reaches ratio through the modulator's adder, and frac_div and dsm_div through the held modulator's first
# carry, and they move only while div_hold is set, at a time that has no relation to div1; the divider takes a
# ratio while divout is low. the bound holds the change to about 1 ns, since the port's output delay counts
# against it
set_max_delay 1400 -ignore_clock_latency -from [get_cells {n_div* frac_div* dsm_div*}] -to [get_ports ratio*]
set_false_path -hold -from [get_cells {n_div* frac_div* dsm_div*}] -to [get_ports ratio*]
