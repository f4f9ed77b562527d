Design review
=============

The plan was reviewed before any circuit was drawn, and a second set of cases was raised against the plan and the specification afterwards. Each fault below is held by the test or run named beside it. Where that test belongs to a part that is not built yet, the fault stands in signoff/pending under that part.

Faults in the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 1
     - high
     - With the PFD reset after Div1 the up pulse carries the quantization error and the sinks its cancellation, so an up-to-sink ratio error of 2% leaks the first-order sawtooth at about -34 dBc (N = 14, fraction 0.0013).
     - The reset gate takes the up state through the delay W, so the box closes on the reference and the same 32 sinks carry both the error and its cancellation. The up-to-sink ratio then only moves the static phase.
     - Box bench (``make box``) at the loop's operating point: spread 0.067 and 0.076 unit boxes on ni and np at tt against the 0.01 target (pending: box_flatness). Model bench: spur_dbc with the up current and every unit sink of both pumps from 30 seeds, and tests/test_model_edge.py with the up current 5% high at fraction 0.0013, a listed miss at -38.6 dBc (pending: model_up_current, spur).
   * - 2
     - high
     - beta = 0.35 with the half-period loop delay gives a -3 dB bandwidth of 24.5 MHz, and beta and fz move with Isum inside a band, taking bands 0 and 1 to 26 to 28 MHz.
     - beta near 0.30, both pumps biased from the replica of the summing-node current, transconductor tail and band legs from one bias, per-band trim of gamma.
     - Model bench: bw_min_mhz, bw_max_mhz and pm_min_deg over every band that can reach each ratio at its locked vci, with the logic's trim, and the code that would centre each band (bw_low open at ss). tests/test_model_edge.py compares the linear and edge-by-edge -3 dB points, 14% apart at tt (pending: model_parts_agreement).
   * - 3
     - high
     - A first-order requantizer of 32 times the lag needs 32 units in 1.5 to 3% of cycles. A 5-bit code that wraps gives -20 dBc, and saturating at 31 costs 23 dB.
     - The 5-bit code and the requantizer's carry select 0 to 32 units, and DWA advances by their sum.
     - tests/test_logic_ref.py and tests/test_rtl.py: 32 units are selected at fraction 0.0013, and the RTL equals the reference every cycle. Logic bench case requantizer: 962 updates equal to the Python requantizer, 22 selections of all 32 units.
   * - 4
     - high
     - A 32-cycle count resolves about 3% of f, coarser than a 10% overlap, so the search can keep a band whose lower edge is above the target and no flag rises.
     - vci preset near the bottom of its window, comparison with the fractional target, a final 128-cycle count, no_band from the end bands, one band step when vci ends at a rail.
     - Logic bench: targets 1% inside and outside every band edge of the measured tt tuning, every result of the binary search, above band 7 and below band 0 (no_band), 0 of 55 cases failed.
   * - 5
     - high at the crossings
     - Band legs from the beta multiplier follow R and temperature while the transconductor span does not, so band 0 can start above 2.5 GHz and holes open between bands.
     - Band legs and the transconductor's tail from one bias, tuning at tt planned as 1.5 to 6.2 GHz with 25% overlap.
     - Ring bench at tt, ss and ff, and the ring_crossing bench at both passive-against-transistor crossings (rows crossing_f_low, crossing_f_high and crossing_overlap).
   * - 6
     - medium
     - Clocking the div domain on Div0's fall lets a swap hand the Div0 role to a flop that is still high, so Div0 rises twice and the new sinks run for about 4 ns.
     - pfd_dac exports Div1 after the swap multiplexers as the logic's clock, and ratio, sel and swap change only after both retimed outputs are low.
     - Loop bench at N.f = 14.3 with swapping on: rising Div0 edges per reference cycle, printed as div0_per_cycle_min and div0_per_cycle_max.
   * - 7
     - medium
     - settle_ns could pass a degraded lock held by the proportional path with a flat TIE, or be set by one noisy last sample.
     - The final TIE is the mean of the last 80 ns, and a drift over 10 ppm, vci outside its window or a band held less than 80 ns gives 1e6.
     - tests/test_measure.py: a 100 ppm TIE ramp, vci at a rail, a run cut short and a band held 79 ns all give 1e6, and a settling exponential gives its known time.
   * - 8
     - medium
     - A stage sigma of 1 ps gives a 28% chance that the worst of 240 spacings exceeds 3 ps, and buffers were not budgeted.
     - Stage sigma at most 0.6 ps and buffer chain sigma at most 0.25 ps.
     - Ring bench prints sigma_stage_ps and sigma_buffer_ps beside spacing_error_ps over 30 seeds.
   * - 9
     - medium
     - The closed loop may need 1 to 2 ps steps, so 900 devices over 300 ns may take 23 to 45 minutes a corner.
     - model and loop are separate benches, the loop starts at the locked vci, and a make target times a slice at each corner.
     - ``make slice`` times 20 ns at tt, ss and ff. Its figures and the CI wall time are in the README.

Cases raised after the plan
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - No.
     - Case
     - Fix
     - Test or run
   * - A1
     - With the ratio alternating 15 and 16 the bypassed fourth cell of the divider is left halfway through its count, so a 16 cycle can end early.
     - A bypassed cell is held in its starting state and ratio is latched at the divide-cycle boundary.
     - Divider bench: every count checked while each pair from 10/11 to 17/18 alternates (row divider_counts).
   * - A2
     - The proportional pump stays on during band search and pulls the ring to the count under test.
     - pfd_dac has a hold input that keeps both pumps off while the retimers and div1 run.
     - Box run at the lock point at tt: the hold cycle leaves 0.000 unit boxes with the steered pumps (-2.9 before). Logic bench: the sequencer holds both pumps through the search.
   * - A3
     - The logic cannot see vci at a rail, so no_band and the band step cannot be decided.
     - loop_filter has two window comparators on ni giving vlow and vhigh to the logic.
     - Logic bench cases rail_high, rail_low and no_band, which read vlow and vhigh through the synchronisers.
   * - A4
     - A band chosen at one temperature has no vci reserve for the drift to the other temperature extreme.
     - The band with the most vci reserve is chosen, and overlap is sized from the drift at fixed band.
     - Ring bench temperature case (row ring_temperature). Logic bench: a 5.1% ring move after lock keeps lock at 2.5, 3.575 and 4.5 GHz. The lock at each temperature extreme in the model is not built (pending: band_reserve).

Second round, after the first loop
----------------------------------

The first loop's netlists, benches and results were read as at a design review, and the plan's changed parts went to a fresh reviewer. The faults are numbered after those of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 10
     - high
     - The transistor loop at tt starts 450 ps from lock and its integral path's 65 ns slow mode (fz near fc/5) leaves a 177 ppm drift over the last 80 ns of a 290 ns run.
     - Ci from 2.8 pF to 1.8 pF, so that fz = fc/3.3 with a 62 degree phase margin by the calculation beside Ci in loop_filter.sp, and the reset released 0.33 ns earlier.
     - Loop bench at tt (row lock_typical). Three attempts of that design are recorded in doc/failures.rst. The present loop runs 250 ns at tt and does not settle either (84 ppm over the last 80 ns, doc/failures.rst, Lock at typical with the balanced pumps), so the row stays open (pending) with its best figure.
   * - 11
     - high
     - The ring drifts 17.7% at fixed vci from 0 to 105 °C, so a band picked at one temperature rails vci at the other.
     - Half the bias resistance is a triode nmos whose resistance rises when hot, so the ring current holds its frequency within about 5% from 0 to 105 °C at fixed vci.
     - Ring bench temperature case: for targets every 100 MHz from 2.5 to 4.5 GHz the band picked at 0 °C holds the target in the window at 105 °C and the reverse (row ring_temperature, 0 misses). Logic bench: a 5.1% ring move after lock keeps lock.
   * - 12
     - high
     - The ring current follows the bias resistor, so band 0 starts at 3.05 GHz at ss, hot, with R at -20%.
     - The same triode share makes the ring current follow the resistor by about a quarter of 1/R.
     - ring_crossing bench at both crossings (rows crossing_f_low, crossing_f_high, crossing_overlap): 2.02 to 5.33 GHz with 66.6% overlap at ss hot with R and C -20%, 2.04 to 6.37 GHz with 73.5% at ff cold with R and C +20%.
   * - 13
     - high
     - The benches spent about 290 CPU-minutes and every transient was held to 2 ps by a NaN at 5 ps.
     - Wire load on every net, the kit cells' inner nets included, the divider's tq1 pull-down at one fin, the loop deck's XSPICE truncation tolerance kept at 7, a staircase ring bench, a shorter divider bench, and the box bench cut.
     - .ci/run prints every bench's CPU minutes and the whole run's. The divider bench runs at 4 ps at every corner. The loop deck runs 250 ns at 3 ps at tt, because above that a NaN ends the run (doc/failures.rst, Loop deck steps and the NaN that ends a run), and it is still over its 40 minutes (pending: loop_cpu). The settling run keeps 1254 of the loop's 1406 transistors and costs about 88 CPU minutes a corner, and the cycles run 24 to 27, so the settling run and the cycles run at ff are make targets outside the CI run (pending: settling_cpu, cycles_cpu, lock_corners, cycles_count). The ring bench starts every operating point from its band's balanced state, and the model bench counts the analysis time of every operating point and runs numpy on one thread.
   * - 14
     - medium
     - A three-step binary band search does not end on the bracketing pair, and the preset voltage sits below the window.
     - Final counts on the bracketing pair and a preset from the comparators' divider, with the control logic.
     - Logic bench: every result of the binary search on the measured tt tuning, targets 1% inside and outside each band edge, 0 of 55 cases failed. Model lock_us at N.f = 10.3 (1.37 us at tt).
   * - 15
     - medium
     - The loop deck found no operating point at ss, and "started in lock" was not defined for the cycles run.
     - The loop deck starts from a defined state: the pump nodes from the box deck's operating point at the start's vci and summing-node voltage, the transconductor's reference from its divider and the ring in one of its running states. These nodes are held through an operating point of the whole deck, which finds every other node (no uic, whose zero device charges kicked the up sources' bias at the first step, doc/failures.rst).
     - tests/test_loop_start.py finds the loop deck's starting state at tt, ss and ff. The cycles bench (benches/cycles.py) starts the whole deck from that state with the first reference edge where Div1 comes near its locked lag, checks that the two warm-up counts equal the ratios that the logic set, and prints e0_ps and its distance from d (-9.5 ps at ss and +10.8 ps at ff in standalone runs, against the 1 ps asked, because the first divider edge after the reset carries no units, pending: cycles_start). At ff the whole deck finds its operating point only with the logic's node voltages from the operating point at ss held as well (model/cpll/loop_logic_state.csv, doc/failures.rst, Cycles run at ff). The cycles run at ss is in the CI run and the one at ff is a make target, for the CI run's CPU (pending: cycles_count).
   * - 16
     - medium
     - Bands 5 to 7 bunch where the ring saturates and band 0 has a Kvco near 8.8 GHz/V.
     - The vci transconductor is four segments switched with the band code, so Kvco/f holds across bands, and the tuning spans about 3:1 at every corner, so every band is used.
     - Ring bench prints span, Kvco/f and gamma per band at every corner. Every band is used over tt, ss and ff, and Kvco/f lies within 2.0 to 2.4 per volt over the bands at tt.
   * - 17
     - medium
     - The box bench's net charge varies by 0.68 unit boxes over k, and a unit started at Div0 starts 6 ps late because its start switch takes its source from the sel line.
     - Each unit makes a local copy of sel, so that the Div0 and Div1 starts draw from matched sources.
     - Box bench at the loop's operating point with its misses in tests/cases/box_misses.txt. Model bench with the measured per-code charge.
   * - 18
     - low
     - pfd_dac.sp was written by a script.
     - One hand-written unit subcircuit, placed 32 times, with the reason for each size.
     - circuits/pfd_dac.sp.
   * - 19
     - high
     - The proportional trim is at its top at tt in band 0, and at ss the upper bands saturate so that 4.5 GHz needs 2.3 times the nominal beta.
     - The trim spans 0.48 to 0.92 uA a unit (1.9 times), and the logic's table takes each band's code from the model's centring codes over tt, ss and ff.
     - Ring bench prints gamma per band at every corner (0.56 to 0.69). Model bench bw_min_mhz and bw_max_mhz over every band and ratio with the logic's trim table, set from the model's centring codes (bw_low open at ss, doc/failures.rst, Trim table from the model).
   * - 20
     - high
     - In lock the TIE repeats a 14.6 ps sawtooth every reference cycle, because the proportional path's up and sink charges do not cancel on np.
     - The proportional pump is four integral pumps at the same current density, and each up source is biased by a replica of source and sink held at its own pump node's voltage. What is left comes from the sinks' source nodes between boxes (pending: pump_tail).
     - Box bench: np keeps 0.015 fC a box at lock where ni keeps none. The loop bench prints tie_pp_ps and ref_spur_dbc from the last 80 ns (32 ps and -16 dBc in the .ci/run of commit 5a2cacb, pending: pump_tail), and the model's spur row takes the measured per-cycle charge on np.

Third round, the pumps, the model and the logic as built
--------------------------------------------------------

After three more landings the design as built was read again, the model's spur and the loop deck were rerun, and the changed architecture went to a fresh reviewer. The model's spur figures were recomputed seed by seed from the model bench's own measurements at tt.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 21
     - high
     - The proportional pump's up-to-sink ratio differs from the integral pump's, so np takes Is_p·W·(r_p − r_i) in every box. Under the stated mismatch the ratios spread ln r by 0.3 to 0.4 in weak inversion, and the worst of 30 seeds at tt has a -8.3 dBc reference tone.
     - Each pump's ratio is calibrated on its own devices at start-up to 0.5%, and the raw spread is cut by design so that the trim covers it.
     - Calibration bench (benches/calibration.py, row calibration_residual): three seeds a corner including the one with the largest raw error, residual 0.34, 0.20 and 0.21% at tt, ss and ff in standalone runs, and the calibration_comparator_crossed fault. The model bench takes each seed's raw ratios and the code that the search finds, and prints each seed's reference tone, largest fractional tone and within-cycle swing (spur still open, pending: spur, box_flatness).
   * - 22
     - high
     - The idle unit sinks' source nodes recharged from np after every box, and the deck's rshunt drew charge from the 64 floating source nodes, so the loop at tt swung 32 ps within each reference cycle.
     - The unit sinks and both up sources are always on and steer their drains between the pump node and a hold node that follows it (hi, hp). No deck carries rshunt or cshunt, and the loop deck starts from a defined state.
     - The model bench prints the charge drawn from ni and np between two boxes at the lock point (between_box_ni_fc, between_box_np_fc). tests/test_no_aids.py fails on rshunt or cshunt in any deck. The loop bench prints tie_pp_ps and ref_spur_dbc with no rshunt.
   * - 23
     - high
     - W comes from Rw·Cw and falls to about 460 ps at ff, while the box needs W longer than one VCO period plus the static lag. Three of 30 seeds at tt overflow.
     - W tracks the VCO period at about 1.5 Tvco.
     - W comes from three stages starved by copies of the ring's tail on np and one long-channel stage, 1.32 to 1.56 Tvco from 2.5 to 4.5 GHz at tt, ss and ff in a standalone run of the chain against the ring's tuning. The model bench prints w_over_tvco with its least and greatest over its points and counts each seed's boxes past W (none at tt and ss in standalone runs).
   * - 24
     - high
     - The model read a 5.2 rad swing by the small-angle formula as +2.9 dBc, its detrending hid a frequency error, and a seed whose pump bias had lost regulation was accepted.
     - Tones come from the spectrum of exp(jθ), and a seed out of lock, out of the box or out of its bias range fails by name. The np ratio is measured, and the box is measured at the corner's own lock point.
     - tests/test_model_spur.py: a 2.78 rad tone reads its Bessel value and an off-frequency record fails. Model bench per-seed prints.
   * - 25
     - high
     - The preset was a quarter of the bias current through 17 kΩ, 0.142 to 0.164 V over the corners, at the bottom of the window.
     - loop_filter presets ni from a tap at 0.393 vdd of a divider with a 4 kΩ Thevenin resistance, switched on only while preset is asserted, through a T switch whose middle node is held from hi.
     - ``make preset`` (model/cpll/preset.py) prints vpre at tt, ss and ff at 0 and 105 °C, within 1.0 mV of the window's middle. tests/test_preset.py. The logic bench's plant takes the tt figure.
   * - 26
     - high
     - The bandwidth rows were judged on the linear part, which reads 10 to 16% above the edge-by-edge part, and at one trim code the corners spread the bandwidth 1.55:1.
     - The logic calibrates kp on each die from a counted frequency shift, and the rows come from the part of the model that agrees with the transistors.
     - The logic counts the divider edges of a 64-cycle window with the proportional up source held on the summing node (kick) against the kept band's own search count, and picks the trim. Logic bench cases for success, a ring that does not respond and no code reaching the target. The model bench's bandwidth rows come from the edge-by-edge part at the trim that the same rule picks, 17.26 to 23.20 MHz over tt, ss and ff in the signoff run of commit 9cdbcb2 (phase margin 48.25 degrees at ff, pending). The calibration bench prints the proportional over integral sink current at the middle trim (row pump_gain_ratio, 3.4 to 4.6), which the proportional_mirror fault doubles.
   * - 27
     - medium
     - The count window opens about 5 reference cycles after a band change, a ratio written during the search reaches the divider at once, and the reference-domain reset is released unsynchronised.
     - Ratio and fraction are latched when the sequence starts, the reset release is synchronised, and the documented settle time is the one built.
     - Logic bench cases ratio_write and settle_time, and the reset test over the new registers.
   * - 28
     - medium
     - The stock flow routes cpll_ctrl cleanly but takes about 32 CPU-minutes, because every flop maps to the kit's one asynchronous set-reset flop.
     - Reference-domain flops reset synchronously, with the asynchronous reset kept where a clock may be stopped.
     - Flow bench (benches/flow.py, rows flow_violations and flow_slack) and the planted fault flow_div_outputs_rising. 117 of the 523 flops keep the set-reset flop. With area mapping and a stronger routing adjustment on M2 and M3, `signoff sim signoff/cpll.toml flow --corner tt` on this design routed with no violation, a worst slack of +17 ps (hold at the fast corner) and 856.6 CPU-s. The fault's flow stops after the clock tree on its negative slack and took 89.9 CPU-s, so the two fit the 16 CPU minutes given to them.

Fourth round, the loop at every corner
--------------------------------------

The design as built was run whole from a clean clone and read again with the specification and the plan, and the model's discrete loop was run again. The fixes below are the ones built since. Where a fix is not built or a figure is still open, the row says so and the item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 29
     - high
     - The proportional pump's net charge per box was -1.47, -0.77 and -1.21 unit boxes at tt, ss and ff where the integral pump's is zero, and it moved with the trim code (-1.17 at 5, +0.47 at 13), because the switches' charge does not scale when kp is trimmed by bias current.
     - The integral sinks take their bias from the proportional sinks' trimmed bias, so every trim code scales both pumps and their switch charge together. The box bench holds the pump nodes and lets the loop nodes follow through their closed switches, so its run goes through at 2 ps at every corner. kp is still trimmed by bias current, not by switched units, and the calibration still works on the DC ratio (signoff/pending, box_flatness and pump_ripple).
     - Model bench: np_charge_boxes at the logic's trim, -0.084, 0.107 and 0.074 unit boxes at tt, ss and ff (.ci/run of commit 5b6f14c), and ``benches/model.py --box-only --box-trims 0 8 15``, -0.009 to -0.171 at tt, 0.272 to -0.259 at ss and 0.065 to -0.008 at ff (standalone, pumps alone). tie_within_cycle_nominal_pp_ps is the model's figure beside the loop bench's tie_pp_ps. The model's worst-seed within-cycle TIE (12 to 16 ps) comes from the box's own up pulse and sinks, not from np's charge, which changes it by less than 0.1 ps.
   * - 30
     - high
     - ki was never trimmed, so ki/kp followed the trim code, Ci and the transconductor's gain, and the slowest closed-loop mode was 45 to 140 ns.
     - The integral current follows the same trim as the proportional one. The transconductor's gain still grows with the band and falls towards both ends of the vci window, so the slow mode stays over the 35 ns aimed at. A flat transconductor (one degenerated pair whose tail does not follow the band) with Ci at 0.85 and 1.1 pF was built and run, and not kept, because it broke the spur and ring_temperature rows at ff and a logic bench case (doc/failures.rst, Transconductor gain against the band and the window).
     - Model bench: pm_min_deg and slow_mode_ns at every corner over every band and ratio of the bandwidth rows (tests/test_linear.py for the slow mode's measure). pm_min_deg 58.14, 61.55 and 52.90 and slow_mode_ns 119.6, 140.4 and 82.8 at tt, ss and ff (.ci/run of commit 5b6f14c). The loop bench at tt (not settled in 250 ns, 85.5 ppm drift, same run) and the settling runs at ss and ff (README, Results).
   * - 31
     - medium
     - Start-up held the loop for 374 reference cycles, the preset was one fixed tap, a band step in track kept its trim, and the first box after the div domain's reset carried no units.
     - Search trials of 24 cycles, the shortest that keeps one count under half the spacing of neighbouring bands. Five preset taps 0.03 vdd apart, one of them picked from the kept band's count. A new count after a band step in track, which rewrites the band's trim and picks its tap. The modulator starts one step past a lag of zero, so the first box has no lag. 366 cycles from reset to release.
     - Model bench lock_us (``benches/model.py --lock-only`` prints it alone), logic bench cases band_step and first_box, tests/test_logic_ref.py and tests/test_rtl.py. The cycles run at ss puts its warm-up boxes at -1.50 and +1.50 ps about lag0, where they were at +42 and -42 ps (signoff/pending, cycles_start).
   * - 32
     - medium
     - W came from three starved inverters and one fixed long stage, which grew 7.1% with the wire loads doubled while the ring's period grew 0.9%, and the spur reached -33.8 dBc at ss.
     - A chain of ten copies of the ring's stage at a sixteenth of its size, each with its own tail from np, was built as its own cell (circuits/box_width.sp). It moves by 0.3 to 0.9% with the doubled load, but it is not placed in pfd_dac, because the box run at ff stops with it and the reset path after the chain still makes W grow by 4.4% at ss. This is open (signoff/pending, parasitic_margin).
     - ``make box-width`` (benches/box_width.py) with tests/test_ring_measure.py, and the parasitic margin table (README, Parasitic margin).
   * - 33
     - medium
     - The phase spacing error was 3.05 ps at ff against 3 ps.
     - The ring's core, tail and the buffers' first stage at twice their width read 1.880, 1.585 and 2.123 ps at tt, ss and ff, but that ring is not kept, because with it the model bench's box run at ss stops at its lock point (doc/failures.rst, Wider ring against the box run at ss). This is open (signoff/pending, phase_spacing).
     - Ring bench spacing_error_ps at every corner in the CI run.
   * - 34
     - medium
     - At the exact fractions 1/2 and 1/4 DWA reused the same unit groups every four or eight boxes: -30.96 dBc at ff.
     - Each turn of the array starts at a random unit.
     - Model bench spur_dbc; tests/test_logic_ref.py.
   * - 35
     - high
     - The model's count forced a modelled kick, while the chip's count wrote trim 12 in band 5 at tt.
     - The count runs on the whole top. Three mends tried, none kept. Open (pending, bw_high).
     - Model bench count_code_error and tests/test_count_deck.py.
   * - 36
     - low
     - The datasheet held the up-to-sink ratio within half an LSB off the middle tap, and gave no wait from vdd to run.
     - The ratio is stated at the middle tap; run waits 1.2 µs after vdd.
     - Datasheet, Start-up sequence.
