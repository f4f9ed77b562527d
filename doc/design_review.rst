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
     - Box bench (``make box``): net charge per cycle on ni and np over k = 0 to 32 at three vci points. It gives a spread of 0.68 unit boxes against the 0.01 target, because a unit started at Div0 starts about 6 ps late, and the bottom point finds no operating point. Both are listed misses (pending: box_flatness). The model test with the up current 5% high waits for the model bench.
   * - 2
     - high
     - beta = 0.35 with the half-period loop delay gives a -3 dB bandwidth of 24.5 MHz, and beta and fz move with Isum inside a band, taking bands 0 and 1 to 26 to 28 MHz.
     - beta near 0.30, both pumps biased from the replica of the summing-node current, transconductor tail and band legs from one bias, per-band trim of gamma.
     - Ring bench prints gamma per band. The bandwidth and margin rows wait for the model bench.
   * - 3
     - high
     - A first-order requantizer of 32 times the lag needs 32 units in 1.5 to 3% of cycles. A 5-bit code that wraps gives -20 dBc, and saturating at 31 costs 23 dB.
     - The 5-bit code and the requantizer's carry select 0 to 32 units, and DWA advances by their sum.
     - tests/test_logic_ref.py and tests/test_rtl.py: 32 units are selected at fraction 0.0013, and the RTL equals the reference every cycle.
   * - 4
     - high
     - A 32-cycle count resolves about 3% of f, coarser than a 10% overlap, so the search can keep a band whose lower edge is above the target and no flag rises.
     - vci preset near the bottom of its window, comparison with the fractional target, a final 128-cycle count, no_band from the end bands, one band step when vci ends at a rail.
     - Waits for the band search and the logic bench (pending: logic_bench).
   * - 5
     - high at the crossings
     - Band legs from the beta multiplier follow R and temperature while the transconductor span does not, so band 0 can start above 2.5 GHz and holes open between bands.
     - Band legs and the transconductor's tail from one bias, tuning at tt planned as 1.5 to 6.2 GHz with 25% overlap.
     - Ring bench at every corner. ``make ring-crossings`` runs the passive-against-transistor crossings outside CI, and both fail today (pending: crossings).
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
     - Box bench checks that hold gives no charge. It leaves a steady 60 nA today, a listed miss (pending: box_flatness). The search itself waits for the band search (pending: logic_bench).
   * - A3
     - The logic cannot see vci at a rail, so no_band and the band step cannot be decided.
     - loop_filter has two window comparators on ni giving vlow and vhigh to the logic.
     - The comparators are in loop_filter. Their use waits for the band search (pending: logic_bench).
   * - A4
     - A band chosen at one temperature has no vci reserve for the drift to the other temperature extreme.
     - The band with the most vci reserve is chosen, and overlap is sized from the drift at fixed band.
     - Ring bench prints band_drift_pct at tt (17.7% worst, band 0), and the loop bench picks the band whose locked vci lies nearest the middle of the window. The lock at each temperature extreme waits for the band search and the model (pending: band_reserve).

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
     - Loop bench at tt (row lock_typical). Three attempts are recorded in doc/failures.rst, and the row stays open (pending) with its best figure.
   * - 11
     - high
     - The ring drifts 17.7% at fixed vci from 0 to 105 °C, so a band picked at one temperature rails vci at the other.
     - A CTAT share in the bias, to be built with the next ring.
     - Not built (pending: band_reserve).
   * - 12
     - high
     - The ring current follows the bias resistor, so band 0 starts at 3.05 GHz at ss, hot, with R at -20%.
     - A ring current that does not follow the resistor alone, or a coarse bias trim, with the next ring.
     - ``make ring-crossings``, failing today (pending: crossings).
   * - 13
     - high
     - The benches spent about 290 CPU-minutes and every transient was held to 2 ps by a NaN at 5 ps.
     - Wire load on every net, the kit cells' inner nets included, the divider's tq1 pull-down at one fin, the loop deck's XSPICE truncation tolerance kept at 7, a staircase ring bench, a shorter divider bench, and the box bench cut.
     - .ci/run prints every bench's CPU minutes and the whole run's. The divider bench runs at 4 ps at every corner, and the loop deck ran 250 ns at 4 ps at tt. The loop at tt is still over its 40 minutes (pending: loop_cpu).
   * - 14
     - medium
     - A three-step binary band search does not end on the bracketing pair, and the preset voltage sits below the window.
     - Final counts on the bracketing pair and a preset from the comparators' divider, with the control logic.
     - Not built (pending: logic_bench).
   * - 15
     - medium
     - The loop deck found no operating point at ss, and "started in lock" was not defined for the cycles run.
     - 10 nS from every node gives the TSPC flops' dynamic nodes a DC path at 105 °C.
     - tests/test_loop_start.py finds the loop deck's starting point at tt, ss and ff. The loop bench prints it at ss and ff. The cycles run is not built (pending).
   * - 16
     - medium
     - Bands 5 to 7 bunch where the ring saturates and band 0 has a Kvco near 8.8 GHz/V.
     - Every band used over the corners, with the next ring.
     - Not built.
   * - 17
     - medium
     - The box bench's net charge varies by 0.68 unit boxes over k, and a unit started at Div0 starts 6 ps late because its start switch takes its source from the sel line.
     - Each unit makes a local copy of sel, so that the Div0 and Div1 starts draw from matched sources.
     - Box bench (``make box``), with its misses in tests/cases/box_misses.txt.
   * - 18
     - low
     - pfd_dac.sp was written by a script.
     - One hand-written unit subcircuit, placed 32 times, with the reason for each size.
     - circuits/pfd_dac.sp.
   * - 19
     - high
     - The proportional trim is at its top at tt in band 0, and at ss the upper bands saturate so that 4.5 GHz needs 2.3 times the nominal beta.
     - The trim re-centred on the measured gamma, with the next ring and the model.
     - Not built (pending: bw_low, bw_high, phase_margin).
   * - 20
     - high
     - In lock the TIE repeats a 14.6 ps sawtooth every reference cycle, because the proportional path's up and sink charges do not cancel on np.
     - The pumps' charge balance, with the next pump work. The attempts of fault 10 show that the swing grows with kp and that a stronger proportional up source makes it worse.
     - The loop bench prints tie_pp_ps and ref_spur_dbc from the last 80 ns.
