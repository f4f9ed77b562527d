Control logic
=============

The control logic is ``cpll_ctrl`` (rtl/cpll_ctrl.sv), synthesisable SystemVerilog with one module a file in rtl/. It runs in two clock domains. The ref domain is clocked on the rising edge of the 250 MHz reference and holds the register block, the start-up sequencer, the band search, the pump and bandwidth calibrations, the lock detector and the trim table. The div domain is clocked on the falling edge of div1, the retimed divider output that pfd_dac returns, and holds the modulator, the requantizer, the DWA pointer and the swap LFSR in ``div_domain``, which ``cpll_ctrl`` instantiates unchanged.

.. list-table::
   :header-rows: 1
   :widths: 24 10 66

   * - Module
     - Domain
     - Contents
   * - cpll_ctrl
     - both
     - Top. Reference-domain reset synchroniser, comparator synchronisers, the configuration latched for one sequence, configuration copy for the div domain, trim selection.
   * - control_registers
     - ref
     - Register block, status read port, the calibrations' write ports.
   * - startup_sequencer
     - ref
     - Bias, band search with the pump calibration beside it, bandwidth count, preset tap, release, settling, rail steps with their own count, no_band.
   * - preset_tap
     - ref
     - Preset tap from a band's 64-cycle count against the target.
   * - band_search
     - ref
     - Binary search and the final pair of counts.
   * - pump_calibration
     - ref
     - Successive approximation of both pumps' up-source trims.
   * - bandwidth_calibration
     - ref
     - Kick counts and the choice of the proportional trim.
   * - lock_detector
     - ref
     - 64-cycle windows, lock, loss of lock, rail windows.
   * - window_counter
     - ref
     - Divider edges over 32 or 64 reference cycles.
   * - settle_timer
     - ref
     - Wait after a band, ratio or kick change before a count window opens.
   * - edge_position
     - ref
     - Two-flop synchroniser of the Gray edge count and its binary value.
   * - synchronizer
     - ref
     - Two-flop synchroniser.
   * - edge_counter
     - div
     - Gray-coded count of div1 falling edges.
   * - reset_synchronizer
     - both
     - Reset that asserts at once and releases on the second clock edge, falling for the div domain and rising for the ref domain.
   * - div_domain
     - div
     - delta_sigma, requantizer, dwa_pointer, swap_lfsr.

The Python package holds the references used by the tests and the model. ``cpll.logic_ref`` is a cycle model of the div domain, of the band search's and both calibrations' decisions and of the start-up sequence's length, and ``cpll.plant`` is the behavioural loop that the logic bench closes around the logic.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 6 6 70

   * - Port
     - Dir
     - Width
     - Function
   * - ref_clock
     - in
     - 1
     - Reference, 250 MHz. Ref-domain registers update on its rising edge.
   * - rstb
     - in
     - 1
     - Reset, active low, for both domains. It asserts the div domain's reset at once and the ref domain's on the next rising edge of ref_clock. The ref domain leaves reset on the second rising edge of ref_clock after rstb rises, and the div domain on the second falling edge of div1.
   * - reg_write
     - in
     - 1
     - Writes reg_write_data to the register at reg_address on the next rising edge of ref_clock.
   * - reg_address
     - in
     - 3
     - Register address.
   * - reg_write_data
     - in
     - 32
     - Write data.
   * - reg_read_data
     - out
     - 32
     - Register at reg_address, combinational.
   * - vlow, vhigh
     - in
     - 1
     - Window comparators of loop_filter, vci below and above its window. Asynchronous.
   * - calsign_i, calsign_p
     - in
     - 1
     - Calibration comparators of loop_filter, 1 where the integral (proportional) pump's up current exceeds its sinks. Asynchronous.
   * - div1
     - in
     - 1
     - Div1 after the swap multiplexers. Div-domain registers update on its falling edge.
   * - bias_en
     - out
     - 1
     - Enables the bias.
   * - hold
     - out
     - 1
     - Keeps both pumps off while the divider, the retimers and div1 run.
   * - preset
     - out
     - 1
     - Closes the preset switch and turns the preset divider on.
   * - preset_tap
     - out
     - 5
     - The preset divider's tap, one-hot while preset is high and 0 otherwise. Bit 2 is the window's middle.
   * - cal
     - out
     - 1
     - Pump calibration measurement. Opens the qi-ni and qp-np switches and, on the next reference edge, the up pulse and all sinks of pfd_dac.
   * - kick
     - out
     - 1
     - Bandwidth count. Steers the proportional up source onto np continuously.
   * - band
     - out
     - 3
     - Ring band.
   * - trim
     - out
     - 4
     - Proportional pump trim of the current band.
   * - pumptrim_i, pumptrim_p
     - out
     - 10
     - Up-source trims of the integral and proportional pump, bit k adding F(k) LSB (1, 2, 3, 5, 8, 13, 21, 34, 55, 89).
   * - ratio
     - out
     - 5
     - Divide ratio for the next divide cycle.
   * - sel
     - out
     - 32
     - Units that start at Div0.
   * - swap
     - out
     - 1
     - Exchanges the two retiming flops for the next box.
   * - lock, loss_of_lock, no_band, search_done
     - out
     - 1
     - Status, as in the status register.

.. list-table:: Parameters
   :header-rows: 1
   :widths: 22 16 62

   * - Parameter
     - Default
     - Function
   * - TRIM_DEFAULT
     - 0x87766543
     - Trim table after reset, band 0 in the lowest nibble. Each code is the one that brings the model's closed-loop bandwidth of that band nearest 20 MHz over tt, ss and ff (model bench, linear part). The bandwidth calibration replaces the entry of the band it counts.
   * - KP_TARGET_DEFAULT
     - 125 (0.48828125)
     - KP_TARGET after reset, the wanted d/n0 of the kick count with 8 fraction bits. 125/256 keeps the farther extreme of the model's closed-loop bandwidths over tt, ss and ff nearest 20 MHz (model bench, bandwidth count). cpll.design and cpll.logic_ref read the value from this parameter.
   * - BIAS_CYCLES
     - 12
     - Reference cycles for the bias to settle.
   * - SWITCH_CYCLES
     - 8
     - Reference cycles from a band, ratio or kick change to the opening of the count that follows it.
   * - PRESET_CYCLES
     - 16
     - Reference cycles that the preset holds the chosen tap before the release, and that it pulls vci from a rail after a band step before the new band is counted.
   * - SETTLE_CYCLES
     - 100
     - Reference cycles for the loop to settle after hold and preset are released.

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 10 14 10 66

   * - Address
     - Name
     - Access
     - Contents
   * - 0
     - control
     - read, write
     - Bit 0 run, bit 1 dsm_en, bit 2 dwa_en, bit 3 swap_en, bit 4 band override, bits 7 to 5 the override band, bit 8 pump override, bit 9 trim override. After reset 0x00E, so the enables are set and run is clear.
   * - 1
     - ratio
     - read, write
     - Bits 24 to 20 the integer part N, bits 19 to 0 the fraction in units of 2^-20. After reset N = 14 and the fraction is 0.
   * - 2
     - trim
     - read, write
     - The trim of band b in bits 4b + 3 to 4b. After reset TRIM_DEFAULT.
   * - 3
     - status
     - read
     - Bits 2 to 0 band, bit 3 lock, bit 4 loss_of_lock, bit 5 no_band, bit 6 search_done, bit 7 pumpcal_fail_i, bit 8 pumpcal_fail_p, bit 9 bwcal_fail.
   * - 4
     - pump trim
     - read, write
     - Bits 9 to 0 pumptrim_i, bits 25 to 16 pumptrim_p. After reset 0.
   * - 5
     - kp target
     - read, write
     - Bits 9 to 0 KP_TARGET, unsigned with 8 fraction bits. After reset KP_TARGET_DEFAULT.
   * - 6
     - kick counts
     - read
     - Bits 8 to 0 n0, bits 24 to 16 n1, of the last bandwidth count. After reset 0.
   * - 7
     - none
     - read
     - 0.

Setting run starts the sequence below and clearing it returns the sequencer and both calibrations to their idle state, which clears loss_of_lock, no_band, search_done and the three calibration flags. The sequence takes the ratio, the three enables and bits 4 to 9 of the control register on the edge on which it starts, and uses those copies until run is cleared, so a register written during a sequence takes effect at the next start. The trim output always follows the table entry of the current band, so a band change and its trim change on the same reference edge. A write to the trim register takes effect at once. Where a calibration writes the trim table's entry or the pump codes on the same edge as a register write, the calibration's value is kept.

With the band override set, the search is skipped, the override band is used and no band step is taken at a rail. With the pump override set, the pump calibration is skipped and the pump trim register's codes are applied as written. With the trim override set, the bandwidth count is skipped and the trim table is applied as written.

Start-up sequence
-----------------

.. list-table::
   :header-rows: 1
   :widths: 12 30 58

   * - State
     - Outputs
     - Next
   * - idle
     - bias_en 0, hold 1, preset 1 at the middle tap, div domain in reset
     - bias when run is set, the configuration taken on the same edge
   * - bias
     - bias_en 1
     - search after BIAS_CYCLES
   * - search
     - hold 1, preset 1, div domain in reset, band from the search (or the override band), cal from the pump calibration
     - bandwidth when the search (or, with the band override, SWITCH_CYCLES of preset) and the pump calibration have both ended
   * - bandwidth
     - hold 1, preset 1, div domain in reset at ratio 10, kick from the bandwidth calibration
     - preset when the count ends, on the edge that writes the trim table's entry and sets the tap that the count picks (with the trim override, straight from search with the search's count)
   * - preset
     - hold 1, preset 1 at the chosen tap, div domain in reset at ratio N
     - settle after PRESET_CYCLES, releasing hold, preset and the div domain's reset together
   * - step
     - hold 1, preset 1 at the middle tap, div domain in reset
     - bandwidth after PRESET_CYCLES, with a count of its own without kick (with the trim override, preset at the middle tap)
   * - settle
     - hold 0, preset 0
     - track after SETTLE_CYCLES
   * - track
     - hold 0, preset 0, lock detector on
     - step with the band stepped at a rail, or stopped
   * - stopped
     - no_band 1, every other output frozen
     - idle when run is cleared

The div domain is held in reset from the start until the release, and the divider runs at ratio 10 (COUNT_RATIO) from the search's first count to the end of the kick window, whatever N. The fraction copied for the div domain is 0 while it counts, because the held modulator adds its first carry to the ratio (Div domain, Timing). The ratio returns to N on the edge after the kick window, and the div domain leaves reset on the second falling edge of div1 after the release. sel stays 0 while cal is high. Every count is taken at the middle tap, and the preset moves to the chosen tap only after the last count. A rail window (below) in track steps the band by one toward the rail's side (vhigh up, vlow down), asserts hold, preset at the middle tap and the div domain's reset, and after PRESET_CYCLES counts the new band as the band override does (a window without kick, then the kick window), so the new band's table entry is rewritten from its own count before it is used. The tap that this count picks is held for PRESET_CYCLES, and the loop settles again. The sequencer stops with no_band in band 0 at vlow, in band 7 at vhigh, and at a rail on the side opposite to a step taken since the last lock, because then the target lies between two bands. A lock clears the memory of the last step, so a ring that drifts after lock can be followed band by band.

.. list-table:: Start-up timing in reference cycles, from the edge on which the sequencer first sees run to the edge that releases hold and preset (cpll.logic_ref.release_cycles)
   :header-rows: 1
   :widths: 40 20 40

   * - Part
     - Cycles
     - Made of
   * - bias
     - 12
     - BIAS_CYCLES
   * - band search, pump calibration beside it
     - 262
     - 3 × 36 and 2 × 76 for the counts with their waits, 2 for the start and the end
   * - bandwidth count
     - 76
     - 75 for the kick window with its wait, from the edge that ends the search, 1 for the write of the code and the tap
   * - preset tap
     - 16
     - PRESET_CYCLES
   * - release
     - 366 (1.464 µs)
     - the sum
   * - with the band override
     - 261
     - the pump calibration (82) in place of the search, and a window without kick (75) before the kick window
   * - with the trim override
     - 290
     - no bandwidth count, the tap from the search's count
   * - band step in track, from the step
     - 183
     - PRESET_CYCLES, both windows (151), PRESET_CYCLES (cpll.logic_ref.step_cycles)

The sequencer can see run no sooner than the fourth rising edge after rstb rises (two for the reset synchroniser, one to write run, one to read it). The lock flag needs SETTLE_CYCLES and four windows of 65 cycles after the release, 360 cycles (1.44 µs). In the logic bench every case that locked without a band step released hold 366 cycles after the sequencer saw run and raised lock 360 cycles later, and each band step released hold 183 cycles after the step.

Each count is no longer than its resolution needs:

.. list-table:: Counts and the resolution each must reach, at ratio 10 with the tt tuning table
   :header-rows: 1
   :widths: 22 12 66

   * - Count
     - Cycles
     - Resolution needed
   * - binary search trial
     - 24
     - A trial decides wrongly only where the target lies within the count's error of the trial band's mid-window frequency, and that band then stays in the final pair, so the error must stay under half the spacing of neighbouring bands. One edge in 24·N.f/10 is 4.2% at N.f = 10, where bands 0 and 1 lie 16.4% apart, and 2.3% at N.f = 18, where bands 6 and 7 lie 5.9% apart (half of it 2.95%). 20 cycles would leave 2.8% there.
   * - pair of the search
     - 64
     - The kept band's count is n0 of the bandwidth count and must match the kick window.
   * - kick window
     - 64
     - d = n1 - n0 is 31 to 56 edges and known to one or two, against a trim step of 3.3 to 6.7% of the proportional current.
   * - preset tap
     - none
     - The kept band's 64-cycle count resolves 0.9 to 1.6% of f, against taps about 4% apart.

Band search
-----------

The search runs the divider at ratio 10, counts divider edges over 24 reference cycles in a trial band and compares the count c with the fractional target 24·N.f/10, as the sign of c·10·2^20 - 24·(N·2^20 + f), so no division is needed. A count below the target keeps the trial band's bit. Three trials (bands 4, then 2 or 6, then the odd neighbour) end on r, the highest band whose count is below the target, or 0 when none is. The pair r and r + 1 is then counted over 64 cycles each (6 and 7 when r is 7), and the band whose count lies nearer 64·N.f/10 is kept, r on a tie. The kept band's 64-cycle count is kept as the bandwidth calibration's n0 and picks the preset tap. Since vci is preset to within about 1 mV of mid-window, every count measures a band's mid-window frequency.

Each count opens SWITCH_CYCLES after its band reaches the band output. The count reaches the ref domain two cycles late through its synchroniser, so a window's snapshot is taken two cycles after the instant from which it counts edges, and the band reaches its output one cycle after the search decides it. The search's wait after a decision is therefore SWITCH_CYCLES + 2 cycles, and the window opens on the edge 8 cycles after the band output changes.

At ratio 10 a 24-cycle count holds 24 edges at 2.5 GHz and 43.2 at 4.5 GHz, so it resolves 4.2 to 2.3% of f, and it is one edge low or high depending on where the window falls. A trial band within that distance of the target can therefore go either way, and it then stays in the pair. The pair of 64-cycle counts resolves 1.6 to 0.9%, and a band picked one step off by the count is corrected by a rail step after settling.

Divider edges are counted in the div domain by a 9-bit Gray counter on the falling edge of div1 and read in the ref domain through a two-flop synchroniser. One Gray bit changes per edge, so a sample taken during a change is off by at most one edge, and the difference of two samples counts the edges between them. The flow must hold the skew between the Gray bits at the synchroniser under one div1 period (1.4 ns at the 700 MHz that div1 reaches at ratio 10 with a 7 GHz ring). The fastest band, about 7 GHz, gives 180 edges in 64 cycles at ratio 10, well inside the counter's 511, and the search's product c·10 needs 13 bits.

Preset tap
----------

The preset divider has five taps 0.03 vdd apart (about 21 mV, 1/24 of f at mid-window at tt), with tap 2 at the window's middle, 0.392 vdd. Every count is taken at tap 2. On the edge after the kick window, which writes the trim, ``preset_tap`` compares the band's 64-cycle count without kick (n0) with 64·N.f/10 in the search's scaled form, e = c·10·2^20 - 64·(N·2^20 + f). One tap is taken toward the target where |e| exceeds 4/3 of N·2^20 + f (the count more than 1/48 of the target off), and two where |e| exceeds four times it (3/48), down where the ring counts fast and up where it counts slow. The preset holds that tap for PRESET_CYCLES, which is 3.9 time constants of the preset's series resistance and Ci at ss (16.4 ns), and then hold and preset are released together. With the trim override the search's count of the kept band picks the tap, and with the band and trim overrides both set the tap stays at 2. ``cpll.logic_ref.preset_tap(count, N, f)`` gives the same tap.

In the model at ss (``benches/model.py --lock-only``, commit 64a6ec8) band 0 at N.f = 10.3 runs 7.46% slow at the middle tap, which cost 456 ns of settling. Tap 4 starts it 0.62% slow, and it settles in 296 ns.

Pump calibration
----------------

The pump calibration sets the up-source trims of both pumps at once by successive approximation, while hold and preset are asserted and beside the band search. Both codes start at 0. For each leg k from 9 down to 0 the leg is set, cal stays low for 2 reference cycles while the comparators auto-zero and the pump nodes return to ni and np, and cal is high for 6 cycles. Each synchronised comparator sign is read on the edge that ends the sixth high cycle, and a sign of 1 (up current above the sinks) clears the leg again. A step takes 8 cycles and the calibration 80, after which cal stays low.

pfd_dac opens the up pulse and all sinks on the first reference edge after cal rises, so the box integrates for three cycles before the first synchroniser flop takes the sign that the decision uses, and for five cycles before cal falls.

.. list-table:: One step of the pump calibration, edges counted from the one that sets leg k
   :header-rows: 1
   :widths: 14 86

   * - Edge
     - Event
   * - 0
     - Leg k set on pumptrim_i and pumptrim_p, cal low.
   * - 2
     - cal rises.
   * - 3
     - The box opens.
   * - 6
     - The first synchroniser flop takes calsign_i and calsign_p.
   * - 8
     - The decision: leg k cleared where the sign is 1, leg k - 1 set, cal falls.

The Fibonacci weights keep every leg within the sum of the smaller legs plus one LSB, so the search ends within one LSB of the balance even with leg mismatch. A pump whose final code is 0 or 1023 did not bracket a ratio of 1, and its flag (pumpcal_fail_i, pumpcal_fail_p) rises while the code stays as found. ``cpll.logic_ref.pump_calibration`` gives the same code and flag from a comparator function.

Bandwidth calibration
---------------------

The bandwidth calibration starts on the edge that ends the band search and the pump calibration, with hold and preset still asserted and the divider still at ratio 10. n0 is the kept band's 64-cycle count from the search, taken with kick low at that band's trim. On the same edge kick rises and the band output returns to the kept band where the pair's last count was on the other band. After SWITCH_CYCLES the divider edges are counted over 64 cycles with kick high (n1). The 8 cycles stay when the kept band was counted last, because the kick itself needs them. With the band override no search has counted, so a 64-cycle window with kick low (n0) comes first, SWITCH_CYCLES after the ratio change, and kick rises after it.

The kick adds the proportional up current to the ring's summing node, so d = n1 - n0 over n0 is kp's share of that current, scaled by 30 + 2c at trim c. At the band's present trim c0 the code c from 0 to 15 that minimises the magnitude of d·(30 + 2c) - KP_TARGET·n0·(30 + 2c0) is chosen, the lower code on a tie. KP_TARGET carries its 8 fraction bits as a factor of 256 on both sides, so no division is needed. For d above 0 code c + 1 is nearer than c exactly where d·(31 + 2c) lies below KP_TARGET·n0·(30 + 2c0), so the code is the number of the 15 codes 0 to 14 for which that holds. The 15 comparisons run in parallel on the edge that ends the kick window. The count fails, raises bwcal_fail and leaves the trim at 8 when d is below 4 (a ring that does not follow the kick, or a count that falls) or when the best code's d·(30 + 2c)/(30 + 2c0) lies more than 12.5% from KP_TARGET·n0. The code found, or 8, replaces the table entry of the band in use on the edge after the kick window, the edge that also sets the preset tap. A band step in track counts the new band again in the same way, with its own window without kick, so the new band never runs on a table entry that no count has checked. ``cpll.logic_ref.bandwidth_trim(d, n0, c0, kp_target)`` gives the same code and flag for a wanted d/n0 kp_target, rounded as the register holds it.

At ratio 10 a 64-cycle count holds n0 = 64 to 115 edges from 2.5 to 4.5 GHz, and at a d/n0 of 0.49 d is 31 to 56 edges. n0 and n1 are counted in the same band 75 cycles apart, or 151 where the lower band of the pair is kept, so a drift of the ring between them adds to d. Both are counted at the middle tap, before the preset moves to its own. Each count is one edge low or high depending on where its window falls, so d is known to one or two edges, 2 to 6% of d, against a code step of 3.3 to 6.7% of the proportional current. The code found can therefore lie one or two codes from the best. In the logic bench's bandwidth cases it was the best.

Lock detector
-------------

In track the detector counts divider edges over back-to-back 64-cycle windows, with one reference cycle between them. In lock the divider runs at the reference, so a window counts 64 edges, one more or one fewer depending on the phase of the window. A window agrees when its count lies within one of 64 and neither comparator was set during it. Lock is declared after four agreeing windows in a row. Lock is lost after one window whose count differs from 64 by two or more, or one in which a comparator stayed set for the whole window, and loss_of_lock then stays set until run is cleared. A comparator set for a whole window is a rail window, which the sequencer answers whether lock had been declared or not. The detector is off outside track.

Clock domains and crossings
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 24 20 56

   * - Signal
     - Direction
     - Crossing
   * - vlow, vhigh
     - analog to ref
     - Two flops.
   * - calsign_i, calsign_p
     - analog to ref
     - Two flops. The comparators are read only while cal is high.
   * - divider edge count
     - div to ref
     - Gray code and two flops.
   * - ratio and enables
     - ref to div
     - Copied in the ref domain only while the div domain is held in reset, so they are static whenever div1 clocks the div domain.
   * - div-domain reset
     - ref to div
     - Asserted at once by rstb or by the sequencer, released on the second falling edge of div1.
   * - ref-domain reset
     - rstb to ref
     - The synchroniser's output follows rstb at once, and the registers take it on the next rising edge of ref_clock. Released on the second rising edge of ref_clock.

Reset
-----

rstb asserts the reset of both domains at once through their reset synchronisers and releases it on the second rising edge of ref_clock in the ref domain and on the second falling edge of div1 in the div domain.

.. list-table::
   :header-rows: 1
   :widths: 36 18 46

   * - Registers
     - Reset
     - Reason
   * - ref domain (register block, sequencer, search, calibrations, lock detector, synchronisers, settings for the div domain)
     - synchronous, from the ref-domain reset synchroniser
     - The reference runs whenever rstb is asserted, and a synchronous reset lets the kit's plain flop serve in place of its one set-reset flop (DFFASRHQNx1), which needs a tie cell for its unused input.
   * - div domain (modulator, requantizer, DWA pointer, LFSR) and the Gray edge counter
     - asynchronous
     - div1 stops while the ring or the divider is off.
   * - the three reset synchronisers (ref_reset, count_reset, div_reset)
     - asynchronous
     - They must assert without a clock.

The ref-domain registers take their reset values on the first rising edge of ref_clock after rstb falls, and until then the ref-domain outputs keep their former values (unknown after power-up). Their state at the release, and every cycle after it, is the one that an asynchronous reset gives, since the synchroniser holds their reset for at least two edges. The logic bench's 66 cases printed the same lines before and after the change to the synchronous reset. The reset test therefore checks sel and swap 1 ns after rstb falls and every output from the first rising edge of ref_clock on. After reset the sequencer is idle (bias_en 0, hold 1, preset 1, cal 0, kick 0, band 0), the status is clear, the trim output is 3 (band 0 of TRIM_DEFAULT), both pump trims are 0, and the div domain holds ratio 14, sel 0 and swap 0.

Div domain
----------

The div domain holds the delta-sigma modulator, the requantizer, the DWA pointer and the swap LFSR. Every register in it moves on the falling edge of div1, when the charge box has closed and both retimed divider outputs are low. The top is ``div_domain`` (rtl/div_domain.sv), with one module a file beside it, and ``cpll_cosim`` wraps it for ngspice's d_cosim. The Python model ``cpll.logic_ref`` is a cycle model of the same registers and is the reference in every test.

Ports
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 8 8 70

   * - Port
     - Dir
     - Width
     - Function
   * - div1
     - in
     - 1
     - Div1 after the swap multiplexers. Registers update on its falling edge.
   * - rstb
     - in
     - 1
     - Asynchronous reset, active low.
   * - n_int
     - in
     - 5
     - Integer part N, 10 to 17.
   * - frac
     - in
     - 20
     - Fraction f in units of 2^-20.
   * - dsm_en
     - in
     - 1
     - Modulator on. When low the ratio is N and the lag holds.
   * - dwa_en
     - in
     - 1
     - Rotation on. When low the units are chosen from unit 0 upward, and the pointer and its LFSR hold.
   * - swap_en
     - in
     - 1
     - Swapping on. When low swap is 0 and the LFSR holds.
   * - ratio
     - out
     - 5
     - Divide ratio N or N + 1 for the next divide cycle.
   * - sel
     - out
     - 32
     - sel[i] = 1 starts unit i at Div0, sel[i] = 0 at Div1.
   * - swap
     - out
     - 1
     - Exchanges the two retiming flops for the next box.

The inputs n_int, frac and the three enables are configuration. They must only change while rstb is low.

Timing
~~~~~~

The divider latches ratio at its output edge n and counts it until edge n + 1. The falling edge of div1 that follows edge n is update n. Update n puts out the ratio of the cycle that starts at edge n + 1 and the sel and swap of the box at edge n + 1, so every output has one divide cycle to settle before it is used.

The lag L of divider edge m behind the ideal edge, in VCO periods, obeys L(m+1) = L(m) + ratio(m) - N.f. The modulator's 20-bit accumulator holds L itself. At each update it subtracts f, and the borrow of that subtraction is the carry that makes the next ratio N + 1, so L stays in [0, 1). The requantizer and the modulator read the same accumulator value at the same clock edge, so the code applied in a box is the requantized lag of the divide cycle that ends at that box's Div0 edge. The first divider edge after the reset's release carries the reset's outputs, no units, so its lag must be 0. Until its first update the modulator therefore stands as if it had just stepped from a lag of 0: it reads out a lag of 1 - f and a carry for any fraction other than 0 (0 and no carry with dsm_en low or f = 0), so the first divide cycle is N + 1 and the second box cancels a lag of 1 - f. A flag that the reset clears selects these start values, which are fixed while the reset is asserted because n_int, frac and dsm_en are, and the first update loads the registers. With the first reset's accumulator at 0 the first box sat f VCO periods (84 ps at N.f = 14.3 at ss) off the later ones. In a standalone cycles run at ss (benches/cycles.py, commit e17e39f, whole transistor deck) the two warm-up boxes now lie -1.50 and +1.50 ps about their mean, where they lay at +42 and -42 ps, and e(0) is 2.24 ps from the step d. ``cpll.logic_ref.DeltaSigma`` takes the same start values as its reset state.

Requantizer and unit selection
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With x = 32 L, the code is floor(x), the top 5 bits of the accumulator. The lower 15 bits are added into the requantizer's own 15-bit residue accumulator, whose carry is added to the code, so k = code + carry runs from 0 to 32. All 32 units are selected when the code is 31 and the carry is set, which happens in about 1.6% of cycles at fraction 0.0013.

The k units from the pointer upward, modulo 32, get sel = 1, and the pointer then advances by k. A box with k = 32 selects every unit and leaves the pointer where it was. The pointer also keeps base, the unit where its present turn began. When the pointer comes back to base, the units selected since then are whole turns of the array, each unit used the same number of times, so their mismatch charge sums to zero and the next turn may begin at any unit without breaking the first-order shaping. It then begins at the unit that the low five bits of a second LFSR give (15 bits, x^15 + x^14 + 1, seed 0x2D2D, shifted at every update while dwa_en is high), and base moves with it. At a fraction whose code repeats every few boxes, such as 1/2 or 1/4, a plain rotation would come back to the same groups of units every four or eight boxes, and the mismatch between those groups would be a tone at a quarter or an eighth of the reference; the random start of each turn spreads that charge into shaped noise. With dwa_en low, sel[i] = 1 for i < k, and the pointer and its LFSR hold.

The k units at Div0 make the sinks act as if the divider edge came k Tvco/32 earlier. The residual e(m) = L(m) - k(m)/32 is the first difference of the residue accumulator divided by 32, so it stays within 1/32 either side of its mean, and its running sum, which the loop filter integrates, stays in a band 1/32 wide.

Swap LFSR
~~~~~~~~~

The LFSR is a 20-bit Fibonacci register with the polynomial x^20 + x^17 + 1 and the seed 0x5A5A5, and its period is 2^20 - 1. After each shift its top bit is the swap output.

Reset
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Register
     - Value while rstb is low
   * - lag, carry
     - 1 - f and 1 for f other than 0 with dsm_en high, otherwise 0 and 0, so ratio = n_int + 1 or n_int
   * - residue
     - 0
   * - pointer, sel
     - 0, so every unit starts at Div1
   * - LFSR, swap
     - seed, 0

Every output is known while rstb is low, given known configuration inputs.

Co-simulation
-------------

The wrapper ``cpll_cosim`` carries the div-domain ports and passes the ref-domain configuration of the blocks (band, trim, preset, hold, cal, kick and both pump trims) straight through to its outputs. It does not carry preset_tap. The co-simulated decks run with preset low, where every tap line is low, so they tie ptap2 to the preset net and the other four tap lines to ground, which gives the same pins without five more kit inverters in the transistor loop. It also takes calsign_i and calsign_p, which nothing in the div domain uses, so that a deck wires the comparators to the logic as the chip does. The shim that ngspice's ``vlnggen`` script compiles addresses port bits with 32-bit integer shifts, so no port may be wider than 32 bits. The wrapper therefore has two input vectors and three output vectors, and Verilator groups ports by width, so their order can differ from the declaration. The build reads the order from the generated headers into build/rtl/cpll_cosim.ports.json, and the deck helper takes it from there. Within each port the first d_cosim node is the most significant bit.

.. list-table:: d_cosim inputs, in instance order
   :header-rows: 1
   :widths: 12 18 70

   * - Nodes
     - Port bits
     - Signals
   * - 0 to 31
     - div_in[31:0]
     - div1 rstb n_int4 ... n_int0 frac19 ... frac0 dsm_en dwa_en swap_en calsign_i calsign_p
   * - 32 to 62
     - config_in[30:0]
     - band2 band1 band0 trim3 ... trim0 preset hold cal kick pumptrim_i9 ... pumptrim_i0 pumptrim_p9 ... pumptrim_p0

.. list-table:: d_cosim outputs, in instance order
   :header-rows: 1
   :widths: 12 18 70

   * - Nodes
     - Port bits
     - Signals
   * - 0 to 31
     - sel_out[31:0]
     - sel31 ... sel0
   * - 32 to 48
     - code_out[16:0]
     - ratio4 ... ratio0 swap band2 band1 band0 trim3 ... trim0 preset hold cal kick
   * - 49 to 68
     - pumptrim_out[19:0]
     - pumptrim_i9 ... pumptrim_i0 pumptrim_p9 ... pumptrim_p0

The library is built with::

    PYTHONPATH=model python3 -m cpll.build_rtl build/rtl

which runs ``ngspice vlnggen -- --top-module cpll_cosim rtl/*.sv`` in build/rtl and gives build/rtl/cpll_cosim.so. The script names its output after the first argument ending in ``.v``, so with SystemVerilog sources it writes ``.so`` and ``_obj_dir``, and the build renames the library. The script also exits with status 0 when Verilator or g++ fails, so the build checks for the library itself.

``cpll.cosim.logic_instance(inputs, nets=None, library=..., name="logic", vdd="vdd", vss="vss", delay=50e-12, bridge=10e-12, edge=10e-12)`` returns the deck text of the instance. Inputs given as a net name (div1, rstb, calsign_i, calsign_p and the single-bit controls) reach d_cosim through an adc_bridge with its threshold at vdd/2 and the delay ``bridge``. Integer inputs become constant digital nodes from d_pullup and d_pulldown. An input that is not given takes its reset value (0 for the pump trims, cal, kick and the comparator signs), except div1, rstb, n_int and frac, which must be given. The logic's outputs follow its inputs after ``delay``. Each output is inverted in the digital domain and drives a dac_bridge with rise and fall times ``edge``, whose output feeds an INVx1_ASAP7_75t_R, whose output is the analog net, by default named after the bit (sel31, ratio4, swap, band2, cal, pumptrim_i9 and so on). For example::

    from cpll import cosim, logic_ref, spice
    cells = spice.stdcells(cosim.CELLS, folder, schematic=True)
    body = f".include {cells}\n" + cosim.logic_instance(
        dict(div1="div1", rstb="rstb", n_int=14, frac=logic_ref.fraction_code(0.3),
             band=5, trim=0b1010, preset=0, hold=0, pumptrim_i=512, pumptrim_p=512,
             calsign_i="calsigni", calsign_p="calsignp"),
        nets={f"pumptrim_{pump}{k}": f"pt{pump}{k}" for pump in "ip" for k in range(10)},
        vdd="vdl", vss="0")

The loop deck (benches/loop.py) builds its instance in this way. Its nets for the new pins are cal, kick, pti9 to pti0, ptp9 to ptp0 (outputs) and calsigni, calsignp (inputs), with cal and kick at 0 and both pump trims at 512.

A deck with the instance needs three settings, each found in benches/cosim_check.py:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Setting
     - Reason
   * - ``spice.stdcells(..., schematic=True)``
     - With the extracted kit cells the transient with 47 static buffers crept forward in steps of about 1e-17 s.
   * - step limit of 5 ps or less, below ``delay``
     - With a 10 ps limit the step collapsed where a buffer switched behind its dac_bridge (seen at ff, and at tt with a 50 ps logic delay or with ``uic``).
   * - ``.option abstol=1e-9``
     - At ss the gate leakage of the kit cells kept the branch current of a source driving a buffer from converging to the default 1e-12, and the step collapsed at a clock edge.

The adc_bridge can move an edge by up to one time step, which is harmless here because the logic only needs the order of events.

Note that the Verilator model is two-state and starts with every register at 0. A rstb that is low from time 0 gives no falling edge, so the reset takes effect at the first falling edge of div1 while rstb is low. A bench must run div1 for at least one cycle in reset.

Logic bench
-----------

benches/logic.py is a command bench (bench logic in signoff/cpll.toml, with no_corners) that prints failures and reset_unknowns. It first runs the reset test tests/rtl/reset_tb.sv in Icarus, in which every register starts at x. The test asserts rstb once with known inputs, checks every output bit and the read port at all eight addresses while four reference and div1 cycles run in reset and for 20 cycles after its release, and prints the number of output bits that were x or z at any check (reset_unknowns).

It then drives ``cpll_ctrl`` from cocotb in Icarus (benches/logic_cases.py). One event loop produces the reference, the register writes, the window and calibration comparators and div1 around the plant ``cpll.plant``. The plant's ring frequency comes from the tuning table by band and vci, linear between the table's points and beyond them. With hold and preset high vci moves to the voltage of the logic's preset tap (vpre plus the tap's distance from the middle tap times the tap step) with the time constant of the preset's series resistance and Ci, all taken from the operating point of loop_filter at tt (below). Released, it moves with a 100 ns time constant toward the vci at which the band runs at fref times the divider's mean ratio (the last 32 divide cycles since the release, so the counts at ratio 10 under hold do not enter it), and it stops at the pump compliance 50 mV outside the window. vlow and vhigh are vci below 0.15 V and above 0.40 V. The divider loads the logic's ratio at each output edge, counts ring periods, and raises div1 for 0.5 ns. Each case starts with rstb low and one 1 ps pulse of ref_clock, so that the ref domain's synchronous reset acts before the counted cycles.

With kick high the ring runs faster by g·(30 + 2c)/46 at the logic's trim c, since the tuning table carries no ring current. The kick gain g is 0.45, the d/n0 that the model bench counts at tt in band 7, whose reset trim is 8 (Loop model, Bandwidth count). It is about twice the small-signal γβ of 0.21 because the kick nearly doubles the ring's isum. g = 0 is a ring that does not follow the kick. Each pump's up-to-sink ratio is its untrimmed ratio (1.0 for the integral pump and 0.8 for the proportional one, apart so that a crossing of the pumps shows) times 0.6 + 0.0045·w, where w is the trim code's weight in LSB, so the trim brackets untrimmed ratios from 0.61 to 1.67. The calibration comparator reads 1 where that ratio exceeds 1, once the box has been open for 1.5 reference cycles, and the opposite sign before, so that a sign read too early shows.

The tuning table model/cpll/tuning_tt.csv is generated by ``python3 -m cpll.tuning_table`` (``make tuning-table``), which runs the ring's tuning (cpll.tuning, buffered output, transistors) at tt for every band at six vci points across the window. Its second line gives the CPU time of the run that made it.

The preset table model/cpll/preset.csv is generated by ``python3 -m cpll.preset`` (``make preset``). It runs the operating point of loop_filter alone (``cpll.preset.measure``, transistors) with preset asserted, up idle, the middle trim code and irep from a copy of the ring's replica, at tt, ss and ff, each at its own temperature and at 0 and 105 °C. The deck selects the middle tap. Each row gives vpre (v(ni)), the window's middle as the mean of the two comparator thresholds from the same run, the series resistance from the divider's middle tap through the preset switch to ni, and the tap step as half the voltage between taps 1 and 3. The plant takes the row at tt and 25 °C. With the taps the string's resistors changed and the middle tap's divide ratio did not, and the regenerated table repeats vpre, the window and the series resistance of the single-tap divider to the last digit, with tap steps of 21.0 mV at tt, 19.9 to 20.0 mV at ss and 22.0 to 22.1 mV at ff (4.7 CPU seconds for the seven runs).

.. list-table:: Preset, operating point of loop_filter (transistors), python3 -m cpll.preset, 3.1 CPU seconds for the seven runs
   :header-rows: 1
   :widths: 12 12 14 16 14 16 16

   * - Corner
     - Temp (°C)
     - vpre (V)
     - Window middle (V)
     - Offset (mV)
     - Series (kΩ)
     - R·Ci (ns)
   * - tt
     - 0
     - 0.2740
     - 0.2750
     - −1.00
     - 6.10
     - 10.4
   * - tt
     - 25
     - 0.2742
     - 0.2750
     - −0.85
     - 6.17
     - 10.5
   * - tt
     - 105
     - 0.2746
     - 0.2750
     - −0.37
     - 6.37
     - 10.8
   * - ss
     - 0
     - 0.2604
     - 0.2613
     - −0.85
     - 7.73
     - 15.8
   * - ss
     - 105
     - 0.2610
     - 0.2613
     - −0.22
     - 8.03
     - 16.4
   * - ff
     - 0
     - 0.2878
     - 0.2888
     - −0.90
     - 4.77
     - 6.5
   * - ff
     - 105
     - 0.2885
     - 0.2888
     - −0.24
     - 5.01
     - 6.8

vpre must lie within 10 mV of the window's middle at every row, and ``python3 -m cpll.preset`` exits with an error where a row does not.

Every case checks, at every reference cycle, that trim equals the table entry of the band (with the entry that ``cpll.logic_ref.bandwidth_trim`` picks from the logic's own kick counts written on the edge after each kick window), that hold and preset move together, that exactly one preset tap line is high under preset and none without it, that every count is taken at the middle tap, that cal is high only under hold and preset and with sel at 0, and that kick is high only under hold and never with cal. A lock must come no sooner than SETTLE_CYCLES and four windows after the release. A search is checked count by count (each count within one edge of the plant's frequency over the window) and decision by decision (the reference ``cpll.logic_ref.band_search`` fed with the logic's own counts must try the same bands and keep the same one). Every case also checks the start-up sequence:

- each kick count lies within one edge of the plant's frequency over the window, and the logic's n0 equals the count without kick (the search's 64-cycle count of the kept band, or with the band override the window without kick),
- the kick windows are the kick window alone after a search, a window without kick and one with it under the band override and after each band step, and none under the trim override,
- at every release the preset holds the tap that ``cpll.logic_ref.preset_tap`` picks from the band's count without kick (the middle tap where no count was taken),
- cal is high for 6 cycles ten times with 2 low cycles between, each step holds one code with its leg set, and the final codes equal ``cpll.logic_ref.pump_calibration`` fed with the plant's comparators (or no cal at all under the pump override),
- hold and preset are released exactly ``cpll.logic_ref.release_cycles`` cycles after the sequencer sees run, and ``cpll.logic_ref.step_cycles`` after each band step,
- every count window under hold opens no sooner than SWITCH_CYCLES after the last band, ratio or kick change, and, where the change that it waits for (band for the search, ratio for the count without kick, kick for the one with it) came after the previous window closed, less than SWITCH_CYCLES + 1 after it.

The opening is measured on the plant's divider edges, not on the logic's timing: the bench keeps the time of every div1 falling edge and the offset between its own count of them and the logic's edge counter, and reads the window's snapshot of the count. The edges that the window leaves out and the first edge it counts bracket its opening.

A case fails on any of these or on its own check below.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Case
     - Check
   * - band edges (32)
     - Targets 1% inside and outside the lower and upper window edge of each band of the table. A target that some band's window holds must lock in such a band without no_band. Below band 0 or above band 7, no_band must rise in band 0 or band 7 with no lock, and no output may move after it.
   * - above_band7, below_band0
     - 5% beyond the table's ends, as above.
   * - result0 to result7
     - For each result r of the binary search, the target 1% or more inside a window whose short counts lie farthest from a count that could decide either way. The search must end on r, and the case must lock.
   * - stuck_band0, stuck_band7
     - A ring that runs in band 0 (or 7) whatever the band code, with a target above (or below) it. no_band must rise in band 7 (or 0) with no lock.
   * - frequency_jump
     - At 3.6 GHz after lock the ring jumps by 80% of its band's vci reserve toward the side with more of it, at most 15% (15% faster on today's ring). loss_of_lock must rise and lock return in the same band.
   * - drift (6)
     - At 2.5, 3.575 and 4.5 GHz after lock the ring moves by the worst drift (5.1% of f, benches/logic.py DRIFT) down and up over 2 µs. Lock must hold with no loss of lock and no band change.
   * - rail_high, rail_low
     - At the mid-window frequency of band 3 (3.93 GHz today), after lock the ring moves so that the target lies 3% beyond the band's upper (lower) window edge. loss_of_lock must rise and the logic must lock again one band up (down).
   * - requantizer
     - Fraction 0.0013 at N = 14. ratio, sel and swap at every divider edge from the start equal the Python model's (while the div domain is in reset, ratio 10 for the counts under hold, which must occur, and the register block's reset ratio 14 before the sequence starts), and at least one selection of all 32 units occurs.
   * - band_step
     - At band 3's mid-window frequency, with band 4's table entry written as 3, the ring moves after lock so that the target lies 3% above band 3's window. The band steps to 4, which is counted again, its table entry must take the code that ``cpll.logic_ref.bandwidth_trim`` picks from those counts and differ from the 3 written, and the case must lock in band 4.
   * - first_box
     - N.f = 14.3, with a band step after lock as in band_step, so the div domain leaves reset twice. From the first divider edge after each release, e(m) = L(m) - u(m)/32, with L the lag that the recorded ratios give and 0 at that first edge and u the units selected, must stay within one unit (1/32 of a VCO period) either side of 0 over 64 edges, the first box included.
   * - override
     - Band 1 from the control register with the default trim table, at band 1's mid-window frequency. No search runs, n0 is counted in a window of its own, and the case locks in band 1 with the trim from the kick count.
   * - pump_calibration
     - Untrimmed ratios 1.0 and 0.8 at band 3's mid-window frequency. Each code's weight lies within one LSB of the weight that balances its pump, no flag rises, the pump trim register reads the pins, and the case locks.
   * - pump_calibration_fail
     - Untrimmed ratios 0.55 and 1.8, beyond the trim's reach on both sides. The integral code ends at 1023 and the proportional code at 0, and both flags rise.
   * - pump_override
     - Codes 0x155 and 0x2AA written with the pump override. cal never rises, the codes stay as written, and the case locks.
   * - bandwidth_band1, bandwidth_band3, bandwidth_band6
     - At each band's mid-window frequency the trim lies within one code of the code whose kick shift is nearest KP_TARGET, bwcal_fail stays low, the trim table reads the written table with only that band's entry replaced, the kick count register reads the counts, and the case locks.
   * - bandwidth_no_response
     - g = 0. bwcal_fail rises and the trim is 8.
   * - bandwidth_too_weak, bandwidth_too_strong
     - g = 0.28 and 1.0, at which code 15 gives 25% too little and code 0 34% too much. bwcal_fail rises and the trim is 8.
   * - ratio_write
     - At 3.575 GHz a ratio of 17 is written 60 cycles into the search. The search checks against the latched N = 14, the divider runs only at 14, 15 and 10, the register reads 17, and the case locks.
   * - settle_time
     - At 3.575 GHz, where every count follows a change of its own, all five search windows and the kick window open 8 cycles after the change. The search keeps band 2, the lower of its pair, so the kick window also follows the band's return and n0 is not the last count.

``make logic`` (``python3 benches/logic.py``, commit e852630) ran 68 cases in 19.6 CPU seconds (behavioural plant, with the committed tuning table and the preset table's row at tt), where the design before the shorter start-up ran its 66 in 17.1 on the same machine. reset_unknowns was 0 and failures was 0. Both pump codes ended below the balance by less than one LSB (88 LSB against 88.9, 144 against 144.4, ratios 0.9960 and 0.9984). The kick counts gave d/n0 of 0.438, 0.455 and 0.532 at the table's codes 7, 9 and 12 in bands 1, 3 and 6, and the code found was 10, 11 and 10, within one of the plant's best, 10 in each band. Every count window under hold opened between 8.03 and 8.65 cycles (first edge counted) and 7.40 to 7.95 cycles (last edge left out) after its change. Neighbouring bands of this table lie 5.9% (bands 6 and 7) to 16.4% (bands 0 and 1) apart at mid-window, above the 2.3 to 4.2% that a 24-cycle count at ratio 10 resolves, so every result of the binary search had a target at which every short count was decided, with 0.49 to 9.82 edges to spare. Each result case ended on its result and locked. In band_step the step from band 3 to 4 counted n0 87 and n1 119 at the written trim 3, wrote code 9 and released from tap 4, 183 cycles after the step, and in first_box e(0) was 0 after both releases.

``benches/logic.py --only CASE ...`` runs chosen cases, ``--table`` takes another tuning table and ``--drift`` another drift.

Layout flow
-----------

``cpll_ctrl`` is taken to a routed layout by the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform asap7) through flow/run.sh, with the settings in flow/config.mk and the constraints in flow/constraint.sdc, in a work folder under build/. Yosys reads the RTL through read_slang and maps it at the slow Liberty corner (CORNER = WC) with the flow's area script (ABC_AREA = 1), which gives fewer cells and so a shorter detailed routing. Placement, clock tree, repair and the final timing use the slow and fast corners together (CORNERS = slow fast with the kit's WC and BC Liberty lists). The SDC is in ps and fF. After the clock tree is built the flow marks it as built, reads the SDC again so that the port budgets count from the tree's mean arrival (at_mean_arrival and mean_clock_arrival of the sign-off command's SDC helpers), and only then repairs setup and hold (SKIP_CTS_REPAIR_TIMING = 1, flow/post_cts.tcl). Hold is repaired with a 20 ps margin, and there is no repair after global routing. Global routing holds back 0.7 of M2 and 0.6 of M3 and the kit's 0.25 of M4 to M7 (flow/fastroute.tcl), which cut the detailed router's first-pass violations from 1357 to 998 and its time by about a tenth. After that repair flow/post_cts.tcl writes the worst endpoint of each path group for setup and hold at each corner (flow/corner_slack.tcl), on the placement's estimated wires. The flow bench runs the flow in two stages (flow/run.sh WORK cts, then route). When the worst of those slacks is negative, it stops after the clock tree, as a flow's timing gate would, prints that stage's slacks and a line saying that the layout was not routed, and prints no violations figure. Otherwise the flow is routed and stops after its final report, and flow/final_slack.tcl adds the same report on the extracted layout. The flow's own LVS step fails as installed and is not run, and no GDS is streamed.

.. list-table:: Clocks and ports
   :header-rows: 1
   :widths: 26 28 46

   * - Item
     - Constraint
     - Reason
   * - ref_clock
     - 4000 ps
     - The 250 MHz reference.
   * - div1
     - 1000 ps, high from 0 to 600 ps
     - The highest rate, during the band search at ratio 10. divout, and so div1, is high for 4 + N mod 4 of N ring periods, 6 of 10 at ratio 10. The div domain moves on the falling edge.
   * - derates
     - 0.95 early, 1.05 late, cells and nets
     - The 5% of the sign-off rules.
   * - reg_write, reg_address, reg_write_data
     - input 0 to 1600 ps from the mean arrival of ref_clock
     - A register bus clocked by the reference, 40% of its period.
   * - reg_read_data, lock, loss_of_lock, no_band, search_done
     - output 0 to 1600 ps
     - Read by the same bus on the next edge.
   * - bias_en, hold, preset, preset_tap, cal, kick, band, trim, pumptrim_i, pumptrim_p
     - output 0 to 2000 ps
     - cal opens the box on the next reference edge, and the others act over many cycles.
   * - ratio, sel, swap
     - settled 600 ps after div1 falls, counted from the div-domain registers' mean arrival
     - At N = 10 and 11 divout is low for four ring periods and div1 falls about two of them after divout, so the divider's ratio latch has two ring periods left (600 ps at 3.3 GHz). sel and swap have one more, up to the next Div0 edge.
   * - inputs, outputs
     - driven by BUFx2, 5 fF
     - A kit buffer and a route of some tens of µm to pfd_dac, the divider or the loop filter.

.. list-table:: Exceptions
   :header-rows: 1
   :widths: 30 24 46

   * - Paths
     - Exception
     - Reason
   * - Gray edge count to the first synchroniser stage
     - max delay 500 ps without clock latency, no hold check
     - A sample taken during a change is off by at most one edge while the bits' skew stays under one div1 period.
   * - vlow, vhigh, calsign_i, calsign_p to their first synchroniser stage
     - max delay 1000 ps, no hold check
     - Asynchronous comparator outputs.
   * - rstb
     - max delay 1000 ps, no hold check
     - Asynchronous, and it reaches the registers only through the reset synchronisers.
   * - div_hold to the div domain's reset synchroniser
     - max delay 1000 ps, no hold check
     - It asserts the div domain's reset at once and releases it through the synchroniser.
   * - settings copied for the div domain (fraction and enables) to the div domain
     - false path
     - They change only while div_hold holds the div domain in reset, and its registers read them two falling edges of div1 after the release at the earliest.
   * - n_div, frac_div and dsm_div to ratio
     - max delay 1400 ps with the port's output delay, about 1 ns, no hold check
     - n_div reaches ratio through the modulator's adder, and frac_div and dsm_div through the held modulator's first carry. They move only while div_hold is set, at a time with no relation to div1.
   * - inside the div domain (modulator, requantizer, DWA pointer, LFSR)
     - multicycle 2 for setup
     - These registers leave reset only after the search and the kick count, with the ring in the band picked for N.f, which spans far less than 2:1, so div1 then stays under 500 MHz. Only the edge counter and the reset synchronisers run at 1 GHz. The modulator's 20-bit subtraction and the requantizer's carry into the DWA rotation took about 1.2 and 1.5 ns at the slow corner in the synthesised netlist.

Verification
------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Test
     - Check
   * - tests/test_logic_ref.py
     - For N of 10, 14 and 17 and the fractions 0.0013, 0.0627, 0.25, 0.25 + 2^-20, 0.3, 0.5 - 2^-20, 0.5 and 0.99 over 4000 edges, with the one-update pipeline: e(m) spans less than 2/32 and its running sum a band of at most 1/32. A one-cycle delay of k or a sign error breaks the band. 32 units at 0.0013 in 1 to 3% of edges, DWA use of every unit equal within one over the window and at every edge at 0.5, 0.25, 0.5 - 2^-20 and 0.3, the restart of a turn at the DWA LFSR's unit (a known answer), no line at a quarter or an eighth of the box rate in one fixed set of unit errors' charge at 0.5 and 0.25 (which a plain rotation shows), thermometer selection with DWA off, both LFSRs' periods, reset values. The band search's reference: the sign and scale of the count error for 32 and 64 cycles, the trial order and the pair, both ends, every result, the tie, and the trim table's nibble order and the replacement of one entry. The pump calibration's reference: within one LSB below six balance points, the legs tried from 9 down, the flag at both ends, and a sign read the wrong way round ending far off. The bandwidth calibration's reference: KP_TARGET rounded to 8 fraction bits and read from the logic, with the register block's default and cpll.design equal to it, known codes for d of 20, 25 and 30, a response twice the target and a target half the response failing, the 12.5% verdict on both sides of its edge at code 15 and at code 0, the tie kept at the lower code, d below 4 or negative, a brute-force scan over d, n0 and c0 at 44/256 and 125/256, and bad inputs. The count error at ratio 10 and at the fastest band's 180 edges. The first box after the reset with no lag at three fractions, and the old reset's lag of f at the second box. The preset tap on both sides of each threshold at N.f = 14.3 and at both ends. The start-up length of 366 cycles, its variants and the 183 cycles of a band step.
   * - tests/test_rtl.py
     - Runs of ``cpll_cosim`` through tests/rtl/cosim_tb.sv, compared with the model at every edge (ratio, sel, swap and the pass-through): Icarus (iverilog -g2012) over 3000 edges at each of the eight fractions with a reset in mid-run and over 1500 edges with each enable off, Verilator over 3000 edges at 0.0013, 0.25 + 2^-20 and 0.5 - 2^-20. Reset test in Icarus that fails on any x or z output. Yosys synthesis of every module through read_slang with ``check -assert`` and no latch cell. Verilator lint with -Wall of both tops. The reset test of ``cpll_ctrl`` (0 unknown bits, 2 with the lock flag's reset removed, 40 with the pump codes' reset removed, a failure without its figure or without iverilog), five logic bench cases (stuck_band0, requantizer, pump_calibration, bandwidth_no_response, settle_time) passing, stuck_band0 failing with the planted fault, and a failure with a garbled tuning table. Cases on copies of the RTL with one slip each: the first version's wait after a band switch fails settle_time, a search target scaled to N in place of 10 fails result5, n0 taken from the pair's last count fails settle_time, crossed calibration comparators fail pump_calibration, a bandwidth verdict without the 12.5% reach fails bandwidth_too_weak, the first reset's modulator (start lag 0) fails first_box, a preset left at the middle tap after the count fails band_step on its tap, and a band step without a count fails band_step. ``bandwidth_calibration`` alone in Icarus (tests/rtl/bandwidth_tb.sv), fed an edge position that rises at n0 and n1 edges per 64 cycles, against ``cpll.logic_ref.bandwidth_trim`` for 261 sets of n0, n1, c0 and KP_TARGET, each once with n0 counted and once with n0 given (the position then standing without kick, so a window counted without kick shows), the reach and tie cases among them, with both verdicts occurring. ``band_search`` alone in Icarus (tests/rtl/search_tb.sv), fed an edge position that rises at each band's rate, against ``cpll.logic_ref.band_search`` for 125 rings and targets: every band and count in order, the kept band and its count, both ends, a count equal to the target, and the fastest band's 66 and 176 edges (rates in multiples of 8 edges in 64 cycles, so that a 24-cycle window counts exactly 3/8 of them).
   * - tests/test_logic_bench.py
     - The bench's own checks: the split of a target into N and fraction, the window test at its edges, targets that decide every search result on spread bands and none between two bands 1% apart, targets that move with the preset voltage, and the search check, which passes the reference's search and catches a wrong trial band, a count two edges off, a wrong final band and a missing window. The window opening on known edge times, one edge early, with the edges out of order, without the edge or the change. The pump calibration check, which passes the reference's sequence and catches crossed pumps, a 5-cycle high run, a 3-cycle gap and a trace cut short. The shared sequence checks, which pass a good start and catch a window 5 cycles after its change, one 9 cycles after its own change, one under 8 cycles after any change, a release one cycle late, a pump calibration under its override, a kick count three edges off, kick windows of the other mode (a window without kick after a search, none under the band override, the kick window without kick) and a sequence never released. A band step with its two windows and its release passes, and a release one cycle late and a missing window without kick after it are caught. n0 from the search's last 64-cycle count of the kept band, not from a short count or another band, and from a window without kick where one was counted. The plant's kick gain reaches the reset KP_TARGET within 12.5% at a code more than one from 8, and the weak and strong gains miss it by more than 20% at their best code.
   * - tests/test_plant.py
     - The committed table, interpolation and extension of the tuning, the inverse, garbled and missing tables, the preset toward its own voltage from above and below with its time constant, toward each other tap and a tap out of range failing, the default preset from the preset table's row at tt, a preset outside the window or without a time constant, hold, with the divide cycles at ratio 10 under hold left out of the loop's mean ratio, settling with its time constant, both rails with their comparators, scale and a stuck band, the divider's count and carry, the count over a window at ratio 10 (179.2 edges in 64 cycles at 7 GHz). The pump trim's weights and factor, the calibration comparator of each pump on either side of its balance and before and after 1.5 cycles of integration, the kick's shift at codes 8 and 0 and with the kick gain at 0, and a trim code out of range.
   * - tests/test_preset.py
     - One operating point at tt: vpre within 3 mV of 0.393 vdd, the window's middle within 0.5 mV of 11/28 vdd, the thresholds at 0.15 and 0.40 V, the series resistance between 4 and 7 kΩ, and the committed table's tt row within 0.2 mV of the run. A known log gives the tap, the series resistance and the tap step. A missing, garbled, repeated or non-finite print line, a missing analysis temperature or one other than asked, and a failed run fail. The deck sets an asked temperature after the header. The 10 mV verdict in both orders, the table written and read back, the committed table over every corner and both ends, garbled and missing tables, and the refusal of a pinned corner.
   * - tests/test_tuning_table.py
     - The written table reads back with its first line, the committed table is generated at the window's points, and the generator refuses a corner other than tt.
   * - tests/test_flow_bench.py
     - The flow bench's readers on texts in tests/cases: the last pass's routing violations, antenna nets and pins added, the worst endpoint of each section, the worst of the four with the hold check at the fast corner worst and, in a second text, the setup check at the slow corner worst, the figures printed in ns, and the cells without fill and taps. A missing or garbled count, a missing, empty or repeated section, a garbled slack, a missing cell table and a missing report file fail. The gate after the clock tree, with the bench's stages stood in for: a clean report goes on to routing and prints both stages' figures, a setup miss at both corners (-265.9 and -44.8 ps) and a hold miss at the fast corner alone stop the flow with that slack and no violations figure, and a missing or garbled report after the clock tree fails.
   * - tests/test_cosim.py
     - Port order of the built library (63 inputs, 69 outputs), the deck text, the bit order of the integer, pump trim and comparator inputs, rejection of bad inputs, and benches/cosim_check.py: the library in ngspice with kit inverters, div1 and rstb from kit buffers, 30 edges at fraction 0.0013 read back and equal to the model, including a selection of all 32 units, with the block configuration and both pump trims passed through. The same read-back fails against a wrong fraction and with the pump trims crossed.

A missing simulator or synthesis tool fails these tests.

The planted fault signoff/faults/logic_comparators_crossed.patch crosses vlow and vhigh at the synchroniser. The [[fault]] entry aims it at the logic bench's row logic_bench. On a patched copy of the RTL of commit e852630 the bench's 68 cases ran in 22.5 CPU seconds and 10 failed: band0_low_out, band7_high_out, above_band7, below_band0, stuck_band0, stuck_band7, rail_high, rail_low, band_step and first_box (the last two step the band at a rail, as rail_high does).

The planted fault signoff/faults/flow_div_outputs_rising.patch drops -clock_fall from the output delays of ratio, sel and swap, so they count from div1's rising edge while the div domain moves on the falling one. The [[fault]] entry aims it at the row flow_slack. A standalone run of the patched flow bench on this design stopped after the clock tree and printed slack_ns -0.283 (setup -282.8 ps at the slow corner and -67.0 ps at the fast one, both on ratio[4]) and no violations figure, in 89.9 CPU-s. Routed to the end before the gate, on commit 23b9cff, it gave slack_ns -0.266 in 1179 CPU-s.
