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
