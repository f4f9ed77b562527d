cumulative-charge-pll datasheet
===============================

cumulative-charge-pll is a fractional-N ring PLL that clocks a DRAM interface PHY. It multiplies a 250 MHz reference by N.f = 10.0 to 18.0 and gives 2.5 to 4.5 GHz in eight phases, on ASAP7 FinFETs at 0.7 V ±5% from 0 to 105 °C. The loop is 20 MHz wide so that it suppresses ring and supply noise. At that width the divider's quantization error would pass, so a mismatch-compensated PFD/DAC cancels it at its source. A first-order delta-sigma modulator dithers the divide ratio between N and N + 1, its residue is requantized to a 5-bit code and a carry, and that many of 32 unit sinks start at Div0, one VCO period ahead of the others at Div1, inside a charge box that closes on the reference. Each unit drives both the integral and the proportional pump, so the cancellation holds in both paths. Data-weighted averaging (DWA) rotates the units and begins each whole turn of the array at a unit that an LFSR picks, so no ratio, the exact 1/2 and 1/4 among them, holds the units on a short repeating pattern, and a second LFSR swaps the two retiming flops every cycle, so unit and path mismatch become noise instead of spurs.

The IP is a pre-layout design on the kit's predictive models. The analog blocks are hand-written SPICE for ngspice 45, and the control logic is SystemVerilog. Resistors and capacitors are ideal elements scaled over the corners, every local net carries a 0.15 fF wire load, and mismatch is a threshold offset per device.

Block diagram
-------------

::

                ratio[4:0]     sel[31:0] swap hold   trim[3:0] preset      band[2:0]
     logic  ───────┬──────────────┬────┬───┬──────────────┬───────┬───────────┬──────────
     (div domain)  │              │    │   │              │       │           │
     ref ──────────┼────────► pfd_dac ─┴───┴─ upb ──► loop_filter ─ vci(ni) ─► ring ── ph[7:0] ──► outbuf ──► clk[7:0]
                   │          ▲   ▲  sinks on ni, np ─► (pumps, Ci) ── np (summing node) ─►│
                   │          │   │  hold nodes hi, hp ◄─ (followers of ni, np)             │
                   │   divout │   │ ckr                                                    │
                   └──► divider   └────────────── taps (outbuf) ◄──────────────────────────┘
                          ▲ ckd                        vlow, vhigh ──► logic
     bias (beta multiplier) feeds the ring's band legs and transconductor tail
     pfd_dac returns div1, the logic's clock

The analog top cell ``cpll`` holds the beta-multiplier bias, a four-stage pseudo-differential current-starved ring with a 3-bit band code, eight output buffers with two taps a phase, a TSPC multi-modulus divider for ratios 10 to 18, the PFD/DAC with its 32 unit cells and two retiming flops, and the dual-path loop filter. The loop filter holds the integral pump onto Ci, the proportional pump into the ring's summing node, the preset switch, the vci window comparators and the pump calibration's trims and comparators. The control logic ``cpll_ctrl`` runs the start-up sequence and both calibrations on the reference clock, and the modulator, requantizer, DWA pointer and swap LFSR on Div1.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Quantity
     - Value
   * - Supply (vdd)
     - 0.7 V ±5%, 0.665 to 0.735 V
   * - Temperature
     - 0 to 105 °C
   * - Reference (ref)
     - 250 MHz, rail to rail. The benches drive it through 100 Ω with 20 ps edges.
   * - Ratio N.f
     - 10.0 to 18.0, N from 10 to 17 with a 20-bit fraction
   * - Output (clk[7:0])
     - 2.5 to 4.5 GHz, eight phases 45° apart
   * - Output load
     - 4 fF inside each output buffer cell, plus the wire load
   * - Mismatch
     - delvtrand per device, σ = 27 mV / √(nfin · nf · m), fixed seeds

Sign-off runs every row at three corners. Resistors and capacitors scale by rfactor and cfactor, because the kit has no models for them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (°C)
     - R and C
   * - tt
     - tt
     - 0.70
     - 25
     - nominal
   * - ss
     - ss
     - 0.665
     - 105
     - +20%
   * - ff
     - ff
     - 0.735
     - 0
     - -20%

The ring's tuning is also judged at the two passive-against-transistor crossings, ss with R and C at -20% and ff with R and C at +20%. The other two ends of the ranges, ss at 0 °C with R and C at +20% and ff at 105 °C with R and C at -20%, both at 0.665 V, were run once for each block's shortest bench (make crossings) and are not part of sign-off.

Analog top cell ports
---------------------

The ports of ``cpll`` are listed in instance order. Buses are separate pins, most significant bit first (band2 band1 band0). The domain gives the clock on which the logic changes an input, or the source of an output.

.. list-table::
   :header-rows: 1
   :widths: 16 8 8 12 56

   * - Port
     - Dir
     - Width
     - Domain
     - Description
   * - ref
     - in
     - 1
     - ref
     - Reference clock, 250 MHz. Its rising edge opens the up pulse of every box.
   * - en
     - in
     - 1
     - ref
     - Bias enable, from bias_en. The bias is off while en is low.
   * - rstb
     - in
     - 1
     - async
     - Reset of the divider and of pfd_dac's box, active low, the same net as the logic's rstb.
   * - hold
     - in
     - 1
     - ref
     - Keeps both pumps off the loop while the divider, the retimers and div1 run.
   * - preset
     - in
     - 1
     - ref
     - Pulls vci to the tap of a 4 kΩ divider across vdd that ptap4 to ptap0 select, and holds the divider on.
   * - band2 to band0
     - in
     - 3
     - ref
     - Ring band.
   * - trim3 to trim0
     - in
     - 4
     - ref
     - Proportional pump trim, 0.48 to 0.92 µA a unit from code 0 to 15.
   * - swap
     - in
     - 1
     - div
     - Exchanges the two retiming flops for the next box.
   * - ratio4 to ratio0
     - in
     - 5
     - div
     - Divide ratio of the next divide cycle, 10 to 18.
   * - sel31 to sel0
     - in
     - 32
     - div
     - Units that start at Div0. The others start at Div1.
   * - clk0 to clk7
     - out
     - 8
     - ring
     - Output phases, clk(k) 45° after clk(k - 1).
   * - div1
     - out
     - 1
     - ring
     - Div1 after the swap multiplexers. Its falling edge clocks the logic's div domain.
   * - vlow, vhigh
     - out
     - 1
     - async
     - Window comparators, high while vci is below (above) its window, about 0.15 V and 0.40 V at tt.
   * - cal
     - in
     - 1
     - ref
     - Pump calibration measurement. Opens the qi-ni and qp-np switches and, on the next reference edge, the up pulse and every sink.
   * - kick
     - in
     - 1
     - ref
     - Steers the proportional up source onto np without a break, for the bandwidth count.
   * - pti9 to pti0
     - in
     - 10
     - ref
     - Integral pump's up-source trim. Bit k adds F(k) LSB (1, 2, 3, 5, 8, 13, 21, 34, 55, 89), about 0.65% of the code-0 current each.
   * - ptp9 to ptp0
     - in
     - 10
     - ref
     - Proportional pump's up-source trim, weighted as pti.
   * - calsigni, calsignp
     - out
     - 1
     - async
     - Calibration comparators, high where the integral (proportional) pump's up current exceeds its sinks. Valid while cal is high.
   * - ptap4 to ptap0
     - in
     - 5
     - ref
     - Preset tap, one line high and only while preset is. ptap2 is the window's middle (0.392 vdd), and the taps lie 0.03 vdd apart, ptap4 highest.
   * - vdd, vss
     - supply
     - 1
     -
     - Supply, 0.7 V, and ground.

Control logic ports
-------------------

``cpll_ctrl`` has two clock domains. The ref domain updates on the rising edge of ref_clock, and the div domain on the falling edge of div1, after the box has closed. Asynchronous inputs pass a two-flop synchroniser.

.. list-table::
   :header-rows: 1
   :widths: 18 6 6 10 60

   * - Port
     - Dir
     - Width
     - Domain
     - Description
   * - ref_clock
     - in
     - 1
     - ref
     - Reference, 250 MHz, the same clock as ref.
   * - rstb
     - in
     - 1
     - async
     - Reset, active low. It asserts at once, and the ref domain leaves reset on the second rising edge of ref_clock after rstb rises.
   * - reg_write
     - in
     - 1
     - ref
     - Writes reg_write_data to the register at reg_address on the next rising edge of ref_clock.
   * - reg_address
     - in
     - 3
     - ref
     - Register address.
   * - reg_write_data
     - in
     - 32
     - ref
     - Write data.
   * - reg_read_data
     - out
     - 32
     - ref
     - The register at reg_address, combinational.
   * - vlow, vhigh
     - in
     - 1
     - async
     - From the window comparators.
   * - calsign_i, calsign_p
     - in
     - 1
     - async
     - From calsigni and calsignp.
   * - div1
     - in
     - 1
     - div
     - Clock of the div domain, from div1.
   * - bias_en
     - out
     - 1
     - ref
     - To en.
   * - hold, preset, cal, kick
     - out
     - 1
     - ref
     - To the pins of the same names.
   * - preset_tap
     - out
     - 5
     - ref
     - To ptap4 to ptap0. One-hot under preset, 0 otherwise.
   * - band
     - out
     - 3
     - ref
     - To band2 to band0.
   * - trim
     - out
     - 4
     - ref
     - To trim3 to trim0. Always the trim table's entry for the current band.
   * - pumptrim_i, pumptrim_p
     - out
     - 10
     - ref
     - To pti9 to pti0 and ptp9 to ptp0.
   * - ratio
     - out
     - 5
     - div
     - To ratio4 to ratio0.
   * - sel
     - out
     - 32
     - div
     - To sel31 to sel0.
   * - swap
     - out
     - 1
     - div
     - To swap.
   * - lock, loss_of_lock, no_band, search_done
     - out
     - 1
     - ref
     - Status flags, as in the status register.

.. list-table:: Parameters
   :header-rows: 1
   :widths: 22 18 60

   * - Parameter
     - Default
     - Use
   * - TRIM_DEFAULT
     - 0x87766543
     - Trim table after reset, band 0 in the lowest nibble.
   * - KP_TARGET_DEFAULT
     - 125
     - KP_TARGET after reset, 125/256 = 0.488.
   * - BIAS_CYCLES
     - 12
     - Reference cycles for the bias to start.
   * - SWITCH_CYCLES
     - 8
     - Reference cycles from a band, ratio or kick change to the count that follows it.
   * - PRESET_CYCLES
     - 16
     - Reference cycles that the preset holds the chosen tap before the release, and that it pulls vci back from a rail after a band step before the new band is counted.
   * - SETTLE_CYCLES
     - 100
     - Reference cycles for the loop to settle after hold and preset are released.

Registers
---------

Every register is 32 bits wide. Bits not listed read 0, and writes to the read-only addresses are ignored. A write takes effect on the next rising edge of ref_clock. Where a calibration writes the trim table or the pump trims on the same edge as the port, the calibration's value is kept.

.. list-table::
   :header-rows: 1
   :widths: 8 16 8 12 8 48

   * - Address
     - Field
     - Bits
     - Reset
     - Access
     - Description
   * - 0
     - run
     - 0
     - 0
     - rw
     - Starts the start-up sequence. Clearing it returns the sequencer and both calibrations to idle and clears loss_of_lock, no_band, search_done and the three calibration flags.
   * - 0
     - dsm_en
     - 1
     - 1
     - rw
     - Delta-sigma modulator on. When clear the ratio stays at N.
   * - 0
     - dwa_en
     - 2
     - 1
     - rw
     - DWA on. When clear the units are taken from unit 0 upward.
   * - 0
     - swap_en
     - 3
     - 1
     - rw
     - Swapping on. When clear swap stays 0.
   * - 0
     - override_en
     - 4
     - 0
     - rw
     - Band override. The search is skipped, override_band is used and no band step is taken at a rail.
   * - 0
     - override_band
     - 7:5
     - 0
     - rw
     - Band used under the band override.
   * - 0
     - pump_override
     - 8
     - 0
     - rw
     - Skips the pump calibration and applies the pump trim register as written.
   * - 0
     - trim_override
     - 9
     - 0
     - rw
     - Skips the bandwidth count and applies the trim table as written.
   * - 1
     - frac
     - 19:0
     - 0
     - rw
     - Fraction f of the ratio, in units of 2^-20.
   * - 1
     - n_int
     - 24:20
     - 14
     - rw
     - Integer part N of the ratio. It must lie from 10 to 17, which the logic does not check.
   * - 2
     - trim_table
     - 31:0
     - 0x87766543
     - rw
     - Proportional trim of band b in bits 4b + 3 to 4b. The bandwidth count replaces the entry of the band in use. A write takes effect at once.
   * - 3
     - band
     - 2:0
     - 0
     - r
     - Band in use.
   * - 3
     - lock
     - 3
     - 0
     - r
     - Lock declared.
   * - 3
     - loss_of_lock
     - 4
     - 0
     - r
     - Lock was lost since run was set.
   * - 3
     - no_band
     - 5
     - 0
     - r
     - No band reaches the requested frequency. The sequencer has stopped.
   * - 3
     - searched
     - 6
     - 0
     - r
     - Band search done (search_done).
   * - 3
     - pumpcal_fail_i
     - 7
     - 0
     - r
     - The integral pump's calibration ended at code 0 or 1023.
   * - 3
     - pumpcal_fail_p
     - 8
     - 0
     - r
     - The proportional pump's calibration ended at code 0 or 1023.
   * - 3
     - bwcal_fail
     - 9
     - 0
     - r
     - The bandwidth count failed and left trim 8.
   * - 4
     - pumptrim_i
     - 9:0
     - 0
     - rw
     - Integral pump's up-source trim. The pump calibration writes it at its end.
   * - 4
     - pumptrim_p
     - 25:16
     - 0
     - rw
     - Proportional pump's up-source trim, written as pumptrim_i.
   * - 5
     - kp_target
     - 9:0
     - 125
     - rw
     - KP_TARGET, the wanted d/n0 of the bandwidth count, unsigned with 8 fraction bits.
   * - 6
     - count_low
     - 8:0
     - 0
     - r
     - n0, the last bandwidth count's edges with kick low.
   * - 6
     - count_high
     - 24:16
     - 0
     - r
     - n1, the same with kick high.
   * - 7
     - none
     - 31:0
     - 0
     - r
     - Reads 0.

The sequence takes the ratio, the three enables and bits 4 to 9 of the control register on the edge on which it starts, and keeps those copies until run is cleared. A register written during a sequence therefore takes effect at the next start. To start the PLL, write the ratio (address 1) and then set run with the enables wanted (0x00F for the reset enables).

Start-up sequence
-----------------

Set run no sooner than 1.2 µs after vdd has settled in its range. The ring's vref is a 415 kΩ and 285 kΩ divider of vdd with 1 pF, whose time constant is 0.17 µs at tt and 0.24 µs at ss (computed from the component values at the corner's passive factor, not simulated), and 1.2 µs is five of them at ss. While vref settles the ring runs off its settled frequency, so a search made then can keep a band that reaches the ratio only at a rail, and the lock time grows by a band step. The lock times of the results assume a settled vref. The sequencer sees run no sooner than the fourth rising edge of ref_clock after rstb rises. Until then, and whenever run is clear, bias_en is low, hold and preset are asserted and the div domain is held in reset. All counts below are reference cycles of 4 ns.

1. Bias. bias_en rises and the bias starts for BIAS_CYCLES (12).

2. Band search. With hold and preset asserted vci sits at the middle tap, and the divider runs at ratio 10 whatever N. The search counts divider edges over 24 cycles in a trial band and compares the count with the target 24·N.f/10. Three trials (band 4, then 2 or 6, then the odd neighbour) give r, the highest band that counts below the target. Bands r and r + 1 are then counted over 64 cycles each, and the one whose count lies nearer 64·N.f/10 is kept (r on a tie), which is the band with the most vci reserve. Each count opens SWITCH_CYCLES (8) after its band is applied.

3. Pump-ratio calibration, beside the search. Both pumps' up-source trims are set at once by successive approximation, leg 9 first. For each leg, cal stays low for 2 cycles while the comparators auto-zero and is high for 6, and the leg is cleared where the comparator reads an up current above the sinks. The 10 steps take 80 cycles. The calibration runs with vci at the middle tap, and the loop filter adds half an LSB outside cal, so at the middle tap each up-to-sink ratio lies within half an LSB of 1. Away from it the ratios follow vci, and near the top of the comparators' window at ss the integral up source leaves its compliance. A final code of 0 or 1023 raises pumpcal_fail_i or pumpcal_fail_p and keeps the code.

4. Bandwidth count. On the edge that ends the search and the pump calibration, kick steers the proportional up current onto the summing node, and after SWITCH_CYCLES the edges are counted over 64 cycles (n1). With n0 the kept band's 64-cycle count from the search, d = n1 - n0, and c0 the band's present trim, the code c from 0 to 15 that minimises the magnitude of d·(30 + 2c) - KP_TARGET·n0·(30 + 2c0) is chosen, the lower code on a tie. When d is below 4, or the best code's d·(30 + 2c)/(30 + 2c0) lies more than 12.5% from KP_TARGET·n0, bwcal_fail rises and the trim is 8. The code replaces the band's entry in the trim table. Under the band override no search has counted, so a 64-cycle window with kick low gives n0 before the kick window.

5. Preset tap. On the edge that writes the trim, the preset moves from the middle tap to the one that the kept band's 64-cycle count picks: one tap down where the count lies more than 1/48 of its target above it, two taps down beyond 3/48, and up alike where it lies below, so that vci starts near the voltage at which the band reaches N.f. The ratio returns to N while the div domain stays in reset.

6. Release. hold, preset and the div domain's reset are released PRESET_CYCLES (16) after the tap is set, 366 cycles (1.464 µs) after the sequencer sees run. The div domain leaves reset on the second falling edge of div1, and its modulator starts one step past a lag of 0, so the first divide cycle is N + 1 for a fraction other than 0 and the first box, which carries no units, has no lag to cancel.

7. Settling. The loop settles for SETTLE_CYCLES (100).

8. Lock detection. The detector counts divider edges over 64-cycle windows with one cycle between them. A window agrees when it counts 64 edges, one more or one fewer, while neither comparator was set. lock rises after four agreeing windows in a row, 360 cycles (1.44 µs) after the release when every window agrees, which is 726 cycles (2.90 µs) after the sequencer sees run. The phase settles well before the flag, so the lock time of the results (phase error within 20 ps of its final value, from reset) is the shorter figure.

.. list-table:: Start-up timing, from the edge on which the sequencer sees run to the release
   :header-rows: 1

   * - Part
     - Cycles
   * - Bias
     - 12
   * - Band search, pump calibration beside it
     - 262
   * - Bandwidth count
     - 76
   * - Preset tap
     - 16
   * - Release
     - 366
   * - Release with the band override
     - 261
   * - Release with the trim override
     - 290
   * - Band step in track, from the step to the release
     - 183

Once locked, lock falls and loss_of_lock rises after one window whose count differs from 64 by two or more, or one in which a comparator stayed set for the whole window. loss_of_lock stays set until run is cleared, and lock can return after four more agreeing windows. In track, a comparator that stays set for a whole window (a rail window) steps the band by one toward its side (vhigh up, vlow down), whether lock had been declared or not. hold, preset and the div domain's reset are asserted with the middle tap, and after PRESET_CYCLES the new band is counted at ratio 10 over 64 cycles without kick (n0) and 64 with it, which sets its trim as in step 4 and picks its tap as in step 5. The release follows PRESET_CYCLES later, 183 cycles after the step, and the loop settles again. Under the trim override no count is taken and the table's trim and the middle tap are used. The sequencer stops and raises no_band in band 0 at vlow, in band 7 at vhigh, or at a rail opposite to a step taken since the last lock, because the target then lies between two bands. In the stopped state every output is frozen until run is cleared. No band step is taken under the band override.

Results
-------

The table below is generated by doc/results.py from the sign-off report of the .ci/run of commit f260b1b on a clean clone (build/signoff/cpll/spec/table.md and spec/values.csv), as its first line says. Each row's description names its bench and whether the figure comes from the model, the schematic (transistors) or the logic, and a row marked open stands in signoff/pending. The jitter figures are estimates from .noise and impulse sensitivity.

.. include:: results.rst

The figures below, which include some that no row judges, are quoted from the README at commit f260b1b's run with their runs.

.. list-table:: Results quoted from the README
   :header-rows: 1
   :widths: 30 10 12 12 12 24

   * - Figure
     - tt
     - ss
     - ff
     - Limit
     - Run
   * - Lowest frequency of band 0 (GHz)
     - 2.08
     - 1.92
     - 2.27
     - at most 2.5
     - ring bench, schematic (R)
   * - Highest frequency of band 7 (GHz)
     - 6.22
     - 5.18
     - 6.88
     - at least 4.5
     - ring bench, schematic (R)
   * - Least band overlap (%)
     - 71.7
     - 67.2
     - 72.8
     - at least 10
     - ring bench, schematic (R)
   * - Phase spacing error at 4.5 GHz, worst of 30 seeds (ps)
     - 2.71
     - 2.29
     - 3.05
     - at most 3
     - ring bench, schematic (R) (signoff/pending)
   * - Targets that leave the vci window after a move between 0 and 105 °C
     -
     - 0
     - 0
     - 0 (project row)
     - ring bench, schematic (R)
   * - Crossing: f_low, f_high (GHz), overlap (%)
     -
     - 2.02, 5.33, 66.7 (R and C -20%)
     - 2.04, 6.37, 73.5 (R and C +20%)
     - 2.5, 4.5, 10 (project rows)
     - ring_crossing bench, schematic (R)
   * - Divider miscounts, pairs 10/11 to 17/18 alternating
     - 0
     - 0
     - 0
     - 0
     - divider bench, schematic (R)
   * - Residual up-to-sink ratio error after the pump calibration, worst of 3 seeds (%)
     - 0.34
     - 0.22
     - 0.30
     - at most 0.5 (project row)
     - calibration bench, transistors (R)
   * - Proportional over integral sink current at the middle trim
     - 3.99
     - 4.00
     - 3.98
     - 3.4 to 4.6 (project row)
     - calibration bench, transistors (R)
   * - Least closed-loop bandwidth after trim (MHz)
     - 16.64
     - 17.14
     - 17.34
     - at least 16
     - model bench, model (R)
   * - Greatest closed-loop bandwidth after trim (MHz)
     - 27.62
     - 26.94
     - 25.91
     - at most 24
     - model bench, model (R) (signoff/pending)
   * - Bandwidth count, trim codes from the code that centres its band's rows
     - 7
     - 4
     - 5
     - at most 1 (project row)
     - model bench, whole top cell on transistors and model (R) (signoff/pending)
   * - Least phase margin (deg)
     - 58.28
     - 62.07
     - 53.34
     - at least 50
     - model bench, model (R)
   * - Slowest closed-loop mode, worst row (ns)
     - 119.6
     - 140.8
     - 82.8
     - 35 aimed at
     - model bench, model (R) (signoff/pending, integral_gain)
   * - Largest spur, DWA and swapping on, 30 seeds (dBc)
     - -39.90
     - -39.50
     - -36.18
     - at most -35
     - model bench, model (R)
   * - Reference tone, DWA and swapping on (dBc)
     - -42.73
     - -44.60
     - -41.01
     - reported
     - model bench, model (R)
   * - Fall of the largest spur with DWA (dB)
     - 22.18
     - 19.74
     - 19.45
     - at least 10
     - model bench, model (R)
   * - Fall of the largest spur with swapping, 5 ps skew alone (dB)
     - 10.00
     - 9.15
     - 3.81
     - at least 10
     - model bench, model (R) (signoff/pending)
   * - Fall of the largest spur with swapping, unit mismatch and skew together, worst seed (dB)
     - 8.22 (seed 26)
     - 8.12 (seed 12)
     - -0.54 (seed 27)
     - reported
     - model bench, model (R)
   * - Supply-induced jitter for 2 mV ripple (ps pp)
     - 7.28
     - 20.84
     - 26.57
     - at most 80
     - model bench, model (R)
   * - Integrated jitter, 100 kHz to 125 MHz at N.f = 14.3, estimate (ps rms)
     - 12.03
     - 11.13
     - 11.62
     - at most 5 (stretch 4)
     - model bench, model with .noise and impulse sensitivity, estimate (R) (signoff/pending)
   * - Lock from reset, both calibrations included (us)
     - 1.684
     - 1.824
     - 1.652
     - at most 2 (1.8 aimed at)
     - model bench, model (R)
   * - TIE within a reference cycle, worst seed (ps pp)
     - 11.93
     - 10.22
     - 13.81
     - 4 aimed at
     - model bench, model (R)
   * - TIE within a reference cycle, nominal die without skew at N.f = 14.3 (ps pp)
     - 5.32
     - 4.68
     - 6.69
     - 4 aimed at
     - model bench, model (R)
   * - W over the VCO period at the lock point
     - 1.544
     - 1.539
     - 1.562
     - about 1.5
     - model bench, box run on transistors (R)
   * - np's charge where ni nets none (its own unit boxes)
     - -0.084
     - 0.107
     - 0.074
     - 0.2 aimed at
     - model bench, box run on transistors (R)
   * - np's charge where ni nets none at trim codes 0, 8 and 15 (its own unit boxes)
     - -0.009, -0.082, -0.171
     - 0.272, 0.045, -0.259
     - 0.065, 0.053, -0.008
     - 0.2 aimed at
     - box runs on transistors (L)
   * - The same at the logic's trim with both up-to-sink ratios calibrated to one (its own unit boxes)
     - -0.06
     - 0.73
     - -0.19
     - 0.2 aimed at
     - from the box run's charges and ratios (C)
   * - Seeds that fail (out of lock, box past W, replica at a rail)
     - 0
     - 0
     - 0
     - 0
     - model bench, model (R)
   * - Logic bench failed cases, outputs unknown after reset
     - 0 of 68, 0
     -
     -
     - 0, 0
     - logic bench, behavioural plant, no corner (R)
   * - Logic layout: routing and antenna violations, worst setup and hold slack at the kit's slow and fast corners (ns)
     - 0, 0.017
     -
     -
     - 0, at least 0
     - flow bench, OpenROAD layout, no corner (R)
   * - Closed-loop settling (ns)
     - not settled in 250 ns: the TIE drifts 85.5 ppm over the last 80 ns against 10, from a start 106.7 ps from lock
     - |
     - at most 300
     - loop bench, schematic (R) (signoff/pending)
   * - Closed-loop settling, settling run (ns)
     - | not settled in 300 ns: the TIE drifts 104.8 ppm over the last 80 ns against 10, from a start 168.5 ps from lock
     - stopped before its end (no figure)
     - at most 300
     - settling bench, behavioural oscillator core and divider, other blocks transistors (S) (signoff/pending)
   * - Settling run's fits: core law (ppm), divider delay (ps)
     - | 31.7, 2.62
     - | reported
     - settling bench (S)
   * - Power in lock (mW)
     - 0.971
     - |
     - at most 32
     - loop bench, schematic (R)
   * - TIE swing within a reference cycle in lock (ps pp), reference spur of the tail (dBc)
     - 3.41, -51.36
     - 2.58 (settling run, S)
     - | 4 and -35 aimed at
     - loop bench, schematic (R)
   * - Divide cycles with a wrong count, ten reference cycles from lock
     - | 0
     - 0 (T)
     - 0
     - cycles bench, schematic (R, T)
   * - Phase step left after ten reference cycles, d = -250 ps (%)
     - | 16.33
     - 31.51 (T)
     - at most 50
     - cycles bench, schematic (R, T)
   * - e(0) against d (ps)
     - | -1.18
     - 12.79 (T)
     - 1 aimed at
     - cycles bench, schematic (R, T) (signoff/pending, cycles_start)
   * - Model against transistors on the phase step, worst cycle (%)
     - 3.75
     - 4.61
     - 14.74 (T)
     - at most 20
     - loop bench at tt, cycles bench at ss and ff, schematic and model (R, T)

.. list-table:: Runs of the quoted table
   :header-rows: 1
   :widths: 8 92

   * - Run
     - What was run
   * - R
     - the .ci/run of commit f260b1b on a clean clone with an empty HOME (``signoff run signoff/cpll.toml`` whole)
   * - S
     - a standalone run of benches/settling.py at ss on commit a8e81c1, whose circuits and logic are those of commit 5b6f14c (300 ns at 3 ps), and one at ff that was stopped before its end
   * - T
     - a standalone run of ``benches/cycles.py --every-corner`` at ff on commit a8e81c1, at a 2 ps step
   * - C
     - standalone runs of benches/model.py at each corner on commit 65cfa87
   * - L
     - standalone runs of ``benches/model.py --box-only --box-trims 0 8 15`` on commit 65cfa87 (tt) and 26783bb (ss and ff, the same circuits)

.. figure:: plots/ring_tuning_tt.png
   :alt: Tuning of the eight bands at tt

   Tuning of the eight bands over the vci window at tt, with 2.5 to 4.5 GHz shaded (schematic, ring bench). benches/plot_ring.py drew it from a standalone run of benches/ring.py --tuning-only at tt on commit cadfc2a, which read f_low 2.079 GHz, f_high 6.223 GHz and an overlap of 71.68%, as in run A.

.. figure:: plots/lock_transient_tt.png
   :alt: Lock transient at tt

   Lock transient at tt, the TIE of clk0 and vci (schematic, transistors with the logic co-simulated). benches/loop.py drew it from a standalone 250 ns run of an earlier loop deck at tt on commit e77d3eb, before the pumps were calibrated, so it does not show the design of the table above.

Open rows
---------

The rows below stand in signoff/pending. Each gives the best figure that a run of this design has reached, with its run from the quoted table or the one named.

.. list-table::
   :header-rows: 1
   :widths: 18 14 44 24

   * - Row
     - Limit
     - Best figure
     - Run
   * - jitter
     - at most 5 ps rms
     - 12.03, 11.13 and 11.62 ps at tt, ss and ff (estimate); three attempts at the bias line and the pumps' gate lines, none kept (best 6.07 ps at ss)
     - model bench, model with .noise and impulse sensitivity (R)
   * - phase_spacing
     - at most 3 ps
     - 2.71, 2.29 and 3.05 ps at tt, ss and ff; a ring twice as wide read 1.88, 1.59 and 2.12 ps but is not kept, because the model bench's box run at ss stops with it
     - ring bench, schematic (R), standalone runs of commit a324e09
   * - bw_high
     - at most 24 MHz
     - 27.62, 26.94 and 25.91 MHz at tt, ss and ff with the trims of the bandwidth count on the whole top cell, which over-trims the upper bands; three mends tried, none kept
     - model bench, whole top cell on transistors and model (R)
   * - count_code_error
     - at most 1 code (project row)
     - 7, 4 and 5 codes at tt, ss and ff
     - model bench, whole top cell on transistors and model (R)
   * - swap_effect
     - at least 10 dB
     - 10.00, 9.15 and 3.81 dB at tt, ss and ff
     - model bench, model (R)
   * - lock_typical
     - at most 300 ns at tt
     - not settled in 250 ns, the TIE drifting 85.5 ppm over the last 80 ns against 10
     - loop bench, schematic (R)
   * - lock_corners
     - at most 300 ns at ss and ff
     - not settled in 300 ns at ss (drift 104.8 ppm), the run at ff stopped before its end
     - settling bench, behavioural oscillator core and divider (S)
   * - cycles_count
     - 0 at ss and ff
     - 0 and 0, the run at ff outside the CI run for its cost
     - cycles bench, schematic (R, T)
   * - cycles_correction
     - at most 50% at ss and ff
     - 16.33 and 31.51%
     - cycles bench, schematic (R, T)
   * - model_agreement_corners
     - at most 20% at ss and ff
     - 4.61 and 14.74%
     - cycles bench, schematic and model (R, T)

signoff/pending also lists the parts of the specification that are not built yet and the design items that no row judges, each with its figures.

Jitter estimate
---------------

The phase noise by source and the random jitter from 100 kHz to 125 MHz at a fractional ratio are estimates, which the model builds from the ring's impulse sensitivity (20 to 50 small charge kicks in one transient) and from .noise of the ring and the pumps at the bias points of the cycle, together with quantization, mismatch and a 5 ps path skew, because ngspice has no periodic noise analysis.

In the .ci/run of commit f260b1b the estimate reads 12.03, 11.13 and 11.62 ps rms at tt, ss and ff against the specification's 5 ps. The ring summing node's current noise gives most of it (11.18 ps at tt in a standalone run of benches/model.py --jitter-only on commit d4de681), and most of that is the beta multiplier's noise copied into the ring by its bias mirror. The ring's stage and tail devices give about 1 ps each, the two pumps 3.0 and 2.2 ps, the reference buffer 0.5 ps and the deterministic part of the worst seed 1.66 ps at tt. The plot shows the output phase noise by source at tt from that standalone run.

.. image:: plots/phase_noise_tt.png
   :alt: Phase noise by source at tt, an estimate

Logic implementation
--------------------

``cpll_ctrl`` is synthesised, placed and routed by one short script through the kit's stock OpenROAD flow, which reports the routing violations and the worst setup and hold slack at the slow and fast corners with a 5% derate.

In the .ci/run of commit 6cb1d70 the flow bench read 0 routing and antenna violations and a worst slack of 0.017 ns over both corners. A standalone ``signoff sim`` run of the flow bench gave 7827 cells without fill and taps (523 flops), setup slack +177.9 and +433.0 ps and hold slack +36.0 and +17.5 ps at the slow and fast corners. The reference-domain registers reset synchronously, and the div domain, the edge counter and the reset synchronisers keep the asynchronous reset, because div1 stops (doc/logic.rst). The picture is the routed layout of that run.

.. image:: plots/logic_layout.png
   :alt: Routed control logic
