Control logic
=============

The control logic is ``cpll_ctrl`` (rtl/cpll_ctrl.sv), synthesisable SystemVerilog with one module a file in rtl/. It runs in two clock domains. The ref domain is clocked on the rising edge of the 250 MHz reference and holds the register block, the start-up sequencer, the band search, the lock detector and the trim table. The div domain is clocked on the falling edge of div1, the retimed divider output that pfd_dac returns, and holds the modulator, the requantizer, the DWA pointer and the swap LFSR in ``div_domain``, which ``cpll_ctrl`` instantiates unchanged.

.. list-table::
   :header-rows: 1
   :widths: 24 10 66

   * - Module
     - Domain
     - Contents
   * - cpll_ctrl
     - both
     - Top. Comparator synchronisers, configuration copy for the div domain, trim selection.
   * - control_registers
     - ref
     - Register block and status read port.
   * - startup_sequencer
     - ref
     - Bias, band search, release, settling, rail steps, no_band.
   * - band_search
     - ref
     - Binary search and the final pair of counts.
   * - lock_detector
     - ref
     - 64-cycle windows, lock, loss of lock, rail windows.
   * - window_counter
     - ref
     - Divider edges over 32 or 64 reference cycles.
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
     - div
     - Reset that asserts at once and releases on the second falling edge of div1.
   * - div_domain
     - div
     - delta_sigma, requantizer, dwa_pointer, swap_lfsr.

The Python package holds the references used by the tests. ``cpll.logic_ref`` is a cycle model of the div domain and of the band search's decisions, and ``cpll.plant`` is the behavioural loop that the logic bench closes around the logic.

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
     - Asynchronous reset, active low, for both domains.
   * - reg_write
     - in
     - 1
     - Writes reg_write_data to the register at reg_address on the next rising edge of ref_clock.
   * - reg_address
     - in
     - 2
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
     - Closes the preset switch, which pulls vci to mid-window.
   * - band
     - out
     - 3
     - Ring band.
   * - trim
     - out
     - 4
     - Proportional pump trim of the current band.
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
     - Trim table after reset, band 0 in the lowest nibble. Each code is the one that brings the model's closed-loop bandwidth of that band nearest 20 MHz over tt, ss and ff (model bench, linear part). A ring or pump change sets it again from the model bench's centring codes.
   * - BIAS_CYCLES
     - 12
     - Reference cycles for the bias to settle.
   * - SWITCH_CYCLES
     - 8
     - Reference cycles after each band switch or preset before a count starts.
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
     - Bit 0 run, bit 1 dsm_en, bit 2 dwa_en, bit 3 swap_en, bit 4 override, bits 7 to 5 the override band. After reset 0x0E, so the enables are set and run is clear.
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
     - Bits 2 to 0 band, bit 3 lock, bit 4 loss_of_lock, bit 5 no_band, bit 6 search_done.

Setting run starts the sequence below and clearing it returns the sequencer to its idle state, which clears loss_of_lock, no_band and search_done. The div domain takes the ratio and the three enables only while it is held in reset, so a new ratio takes effect at the next start (run cleared and set again). The band search reads the ratio register directly. With override set, the search is skipped and the override band is used, and no band step is taken at a rail. The trim output always follows the table entry of the current band, so a band change and its trim change on the same reference edge. A write to the trim register takes effect at once.

Start-up sequence
-----------------

.. list-table::
   :header-rows: 1
   :widths: 12 30 58

   * - State
     - Outputs
     - Next
   * - idle
     - bias_en 0, hold 1, preset 1, div domain in reset
     - bias when run is set
   * - bias
     - bias_en 1
     - after BIAS_CYCLES, search (or preset with override)
   * - search
     - hold 1, preset 1, div domain in reset, band from the search
     - settle when the search ends, releasing hold, preset and the div domain's reset on the same edge
   * - preset
     - hold 1, preset 1, the div domain running
     - settle after SWITCH_CYCLES, releasing hold and preset
   * - settle
     - hold 0, preset 0
     - track after SETTLE_CYCLES
   * - track
     - hold 0, preset 0, lock detector on
     - preset with the band stepped at a rail, or stopped
   * - stopped
     - no_band 1, every other output frozen
     - idle when run is cleared

The div domain is held in reset during the search, so the divider runs at the integer part N while the ring's band is counted. A rail window (below) in track steps the band by one toward the rail's side (vhigh up, vlow down) and goes through preset and settle again. The sequencer stops with no_band in band 0 at vlow, in band 7 at vhigh, and at a rail on the side opposite to a step taken since the last lock, because then the target lies between two bands. A lock clears the memory of the last step, so a ring that drifts after lock can be followed band by band.

In the logic bench the hold and preset release came 1.14 µs after run was set, and lock 2.58 µs after it, in every case that locked without a band step. The release is 12 cycles of bias and about 274 cycles of search, and the lock flag needs SETTLE_CYCLES and four windows more. These figures are behavioural (see Logic bench).

Band search
-----------

The search counts divider edges over 32 reference cycles in a trial band and compares the count c with the fractional target 32·N.f/N, as the sign of c·N·2^20 - 32·(N·2^20 + f), so no division is needed. A count below the target keeps the trial band's bit. Three trials (bands 4, then 2 or 6, then the odd neighbour) end on r, the highest band whose count is below the target, or 0 when none is. The pair r and r + 1 is then counted over 64 cycles each (6 and 7 when r is 7), and the band whose count lies nearer 64·N.f/N is kept, r on a tie. Each count starts SWITCH_CYCLES after its band is applied. Since vci is preset to within about 1 mV of mid-window, every count measures a band's mid-window frequency.

A 32-cycle count resolves one edge in 32, about 3.1% of f, and is one edge low or high depending on where the window falls. A trial band within about 3% of the target can therefore go either way. The pair of 64-cycle counts resolves 1.6%, and a band picked one step off by the count is corrected by a rail step after settling.

Divider edges are counted in the div domain by a 9-bit Gray counter on the falling edge of div1 and read in the ref domain through a two-flop synchroniser. One Gray bit changes per edge, so a sample taken during a change is off by at most one edge, and the difference of two samples counts the edges between them. The flow must hold the skew between the Gray bits at the synchroniser under one div1 period (1 ns at the 1 GHz that div1 can reach in the search).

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
   * - divider edge count
     - div to ref
     - Gray code and two flops.
   * - ratio and enables
     - ref to div
     - Copied in the ref domain only while the div domain is held in reset, so they are static whenever div1 clocks the div domain.
   * - div-domain reset
     - ref to div
     - Asserted at once by rstb or by the sequencer, released on the second falling edge of div1.

Reset
-----

Every register of both domains has an asynchronous reset to a known value, so one assertion of rstb gives known values on every output without a clock edge. After reset the sequencer is idle (bias_en 0, hold 1, preset 1, band 0), the status is clear, the trim output is 3 (band 0 of TRIM_DEFAULT), and the div domain holds ratio 14, sel 0 and swap 0.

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
     - Rotation on. When low the units are chosen from unit 0 upward and the pointer holds.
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

The lag L of divider edge m behind the ideal edge, in VCO periods, obeys L(m+1) = L(m) + ratio(m) - N.f. The modulator's 20-bit accumulator holds L itself. At each update it subtracts f, and the borrow of that subtraction is the carry that makes the next ratio N + 1, so L stays in [0, 1). The requantizer and the modulator read the same accumulator value at the same clock edge, so the code applied in a box is the requantized lag of the divide cycle that ends at that box's Div0 edge. After reset L is taken as 0 at the first update, which puts a constant offset of f into the lag. The loop absorbs it as static phase.

Requantizer and unit selection
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With x = 32 L, the code is floor(x), the top 5 bits of the accumulator. The lower 15 bits are added into the requantizer's own 15-bit residue accumulator, whose carry is added to the code, so k = code + carry runs from 0 to 32. All 32 units are selected when the code is 31 and the carry is set, which happens in about 1.6% of cycles at fraction 0.0013.

The k units from the pointer upward, modulo 32, get sel = 1, and the pointer then advances by k. A box with k = 32 selects every unit and leaves the pointer where it was. With dwa_en low, sel[i] = 1 for i < k.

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
     - 0, so ratio = n_int
   * - residue
     - 0
   * - pointer, sel
     - 0, so every unit starts at Div1
   * - LFSR, swap
     - seed, 0

Every output is known while rstb is low, given known configuration inputs.

Co-simulation
-------------

The wrapper ``cpll_cosim`` carries the div-domain ports and passes the ref-domain configuration (band, trim, preset, hold) straight through to its outputs. The shim that ngspice's ``vlnggen`` script compiles addresses port bits with 32-bit integer shifts, so no port may be wider than 32 bits. The wrapper therefore has two input vectors and two output vectors, and Verilator orders ports by width, not by declaration. The build reads the order from the generated headers into build/rtl/cpll_cosim.ports.json, and the deck helper takes it from there. Within each port the first d_cosim node is the most significant bit.

.. list-table:: d_cosim inputs, in instance order
   :header-rows: 1
   :widths: 12 18 70

   * - Nodes
     - Port bits
     - Signals
   * - 0 to 8
     - config_in[8:0]
     - band2 band1 band0 trim3 trim2 trim1 trim0 preset hold
   * - 9 to 38
     - div_in[29:0]
     - div1 rstb n_int4 ... n_int0 frac19 ... frac0 dsm_en dwa_en swap_en

.. list-table:: d_cosim outputs, in instance order
   :header-rows: 1
   :widths: 12 18 70

   * - Nodes
     - Port bits
     - Signals
   * - 0 to 14
     - code_out[14:0]
     - ratio4 ... ratio0 swap band2 band1 band0 trim3 trim2 trim1 trim0 preset hold
   * - 15 to 46
     - sel_out[31:0]
     - sel31 ... sel0

The library is built with::

    PYTHONPATH=model python3 -m cpll.build_rtl build/rtl

which runs ``ngspice vlnggen -- --top-module cpll_cosim rtl/*.sv`` in build/rtl and gives build/rtl/cpll_cosim.so. The script names its output after the first argument ending in ``.v``, so with SystemVerilog sources it writes ``.so`` and ``_obj_dir``, and the build renames the library. The script also exits with status 0 when Verilator or g++ fails, so the build checks for the library itself.

``cpll.cosim.logic_instance(inputs, nets=None, library=..., name="logic", vdd="vdd", vss="vss", delay=50e-12, bridge=10e-12, edge=10e-12)`` returns the deck text of the instance. Inputs given as a net name (div1, rstb and the single-bit controls) reach d_cosim through an adc_bridge with its threshold at vdd/2 and the delay ``bridge``. Integer inputs become constant digital nodes from d_pullup and d_pulldown. The logic's outputs follow its inputs after ``delay``. Each output drives a dac_bridge with rise and fall times ``edge``, whose output feeds a BUFx2_ASAP7_75t_R, whose output is the analog net, by default named after the bit (sel31, ratio4, swap, band2 and so on). For example::

    from cpll import cosim, logic_ref, spice
    cells = spice.stdcells(cosim.CELLS, folder, schematic=True)
    body = f".include {cells}\n" + cosim.logic_instance(
        dict(div1="div1", rstb="rstb", n_int=14, frac=logic_ref.fraction_code(0.3),
             band=5, trim=0b1010, preset=0, hold=0), vdd="vdl", vss="0")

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

benches/logic.py is a command bench (bench logic in signoff/cpll.toml, with no_corners) that prints failures and reset_unknowns. It first runs the reset test tests/rtl/reset_tb.sv in Icarus, in which every register starts at x. The test asserts rstb once with known inputs, checks every output bit and the read port at all four addresses while four reference and div1 cycles run in reset and for 20 cycles after its release, and prints the number of output bits that were x or z at any check (reset_unknowns).

It then drives ``cpll_ctrl`` from cocotb in Icarus (benches/logic_cases.py). One event loop produces the reference, the register writes, the comparators and div1 around the plant ``cpll.plant``. The plant's ring frequency comes from the tuning table by band and vci, linear between the table's points and beyond them. With hold and preset high vci moves to the preset voltage with the time constant of the preset's series resistance and Ci, both taken from the operating point of loop_filter at tt (below). Released, it moves with a 100 ns time constant toward the vci at which the band runs at fref times the divider's mean ratio (the last 32 divide cycles), and it stops at the pump compliance 50 mV outside the window. vlow and vhigh are vci below 0.15 V and above 0.40 V. The divider loads the logic's ratio at each output edge, counts ring periods, and raises div1 for 0.5 ns.

The tuning table model/cpll/tuning_tt.csv is generated by ``python3 -m cpll.tuning_table`` (``make tuning-table``), which runs the ring's tuning (cpll.tuning, buffered output, transistors) at tt for every band at six vci points across the window. Its second line gives the CPU time of the run that made it.

The preset table model/cpll/preset.csv is generated by ``python3 -m cpll.preset`` (``make preset``). It runs the operating point of loop_filter alone (``cpll.preset.measure``, transistors) with preset asserted, up idle, the middle trim code and irep from a copy of the ring's replica, at tt, ss and ff, each at its own temperature and at 0 and 105 °C. Each row gives vpre (v(ni)), the window's middle as the mean of the two comparator thresholds from the same run, and the series resistance from the divider's tap through the preset switch to ni. The plant takes the row at tt and 25 °C.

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

Every case checks, at every reference cycle, that trim equals the table entry of the band and that hold and preset move together. A lock must come no sooner than SETTLE_CYCLES and four windows after the release. A search is checked count by count (each count within one edge of the plant's frequency over the window) and decision by decision (the reference ``cpll.logic_ref.band_search`` fed with the logic's own counts must try the same bands and keep the same one). A case fails on any of these or on its own check below.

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
     - Fraction 0.0013 at N = 14. ratio, sel and swap at every divider edge from the start equal the Python model's, and at least one selection of all 32 units occurs.
   * - override
     - Band 1 from the control register with the default trim table, at band 1's mid-window frequency. No search runs, and the case locks in band 1.

``PYTHONPATH=model python3 benches/logic.py`` ran 55 cases in 25.2 CPU seconds (behavioural plant, with the committed tuning table and the preset table's row at tt). reset_unknowns was 0 and failures was 0. Neighbouring bands of this table lie 5.9% (bands 6 and 7) to 16.4% (bands 0 and 1) apart at mid-window, above the 3.1% that a 32-cycle count resolves, so every result of the binary search had a target at which every short count was decided, with 0.5 to 16.4 edges to spare. Each result case ended on its result and locked.

``benches/logic.py --only CASE ...`` runs chosen cases, ``--table`` takes another tuning table and ``--drift`` another drift.

Verification
------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Test
     - Check
   * - tests/test_logic_ref.py
     - For N of 10, 14 and 17 and the fractions 0.0013, 0.0627, 0.25 + 2^-20, 0.3, 0.5 - 2^-20, 0.5 and 0.99 over 4000 edges, with the one-update pipeline: e(m) spans less than 2/32 and its running sum a band of at most 1/32. A one-cycle delay of k or a sign error breaks the band. 32 units at 0.0013 in 1 to 3% of edges, DWA use of every unit equal within one over the window, thermometer selection with DWA off, the LFSR period, reset values. The band search's reference: the sign and scale of the count error for 32 and 64 cycles, the trial order and the pair, both ends, every result, the tie, and the trim table's nibble order.
   * - tests/test_rtl.py
     - Runs of ``cpll_cosim`` through tests/rtl/cosim_tb.sv, compared with the model at every edge (ratio, sel, swap and the pass-through): Icarus (iverilog -g2012) over 3000 edges at each of the seven fractions with a reset in mid-run and over 1500 edges with each enable off, Verilator over 3000 edges at 0.0013, 0.25 + 2^-20 and 0.5 - 2^-20. Reset test in Icarus that fails on any x or z output. Yosys synthesis of every module through read_slang with ``check -assert`` and no latch cell. Verilator lint with -Wall of both tops. The reset test of ``cpll_ctrl`` (0 unknown bits, 2 with the lock flag's reset removed, a failure without its figure or without iverilog), two logic bench cases (stuck_band0 and requantizer) passing, stuck_band0 failing with the planted fault, and a failure with a garbled tuning table.
   * - tests/test_logic_bench.py
     - The bench's own checks: the split of a target into N and fraction, the window test at its edges, targets that decide every search result on spread bands and none between two bands 1% apart, targets that move with the preset voltage, and the search check, which passes the reference's search and catches a wrong trial band, a count two edges off, a wrong final band and a missing window.
   * - tests/test_plant.py
     - The committed table, interpolation and extension of the tuning, the inverse, garbled and missing tables, the preset toward its own voltage from above and below with its time constant, the default preset from the preset table's row at tt, a preset outside the window or without a time constant, hold, settling with its time constant, both rails with their comparators, scale and a stuck band, the divider's count and carry.
   * - tests/test_preset.py
     - One operating point at tt: vpre within 3 mV of 0.393 vdd, the window's middle within 0.5 mV of 11/28 vdd, the thresholds at 0.15 and 0.40 V, the series resistance between 4 and 7 kΩ, and the committed table's tt row within 0.2 mV of the run. A known log gives the tap and the series resistance. A missing, garbled, repeated or non-finite print line, a missing analysis temperature or one other than asked, and a failed run fail. The deck sets an asked temperature after the header. The 10 mV verdict in both orders, the table written and read back, the committed table over every corner and both ends, garbled and missing tables, and the refusal of a pinned corner.
   * - tests/test_tuning_table.py
     - The written table reads back with its first line, the committed table is generated at the window's points, and the generator refuses a corner other than tt.
   * - tests/test_cosim.py
     - Port order of the built library, the deck text, rejection of bad inputs, and benches/cosim_check.py: the library in ngspice with kit buffers, div1 and rstb from kit buffers, 30 edges at fraction 0.0013 read back and equal to the model, including a selection of all 32 units.

A missing simulator or synthesis tool fails these tests.

The planted fault signoff/faults/logic_comparators_crossed.patch crosses vlow and vhigh at the synchroniser. The [[fault]] entry aims it at the logic bench's row logic_bench. In a patched copy the logic bench failed 9 cases (the stuck, rail and no_band cases) on an earlier tuning table. That run has not been repeated on the present table.
