Div-domain logic
================

The div domain holds the delta-sigma modulator, the requantizer, the DWA pointer and the swap LFSR. Every register in it moves on the falling edge of div1, when the charge box has closed and both retimed divider outputs are low. The top is ``div_domain`` (rtl/div_domain.sv), with one module a file beside it, and ``cpll_cosim`` wraps it for ngspice's d_cosim. The Python model ``cpll.logic_ref`` is a cycle model of the same registers and is the reference in every test.

Ports
-----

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
------

The divider latches ratio at its output edge n and counts it until edge n + 1. The falling edge of div1 that follows edge n is update n. Update n puts out the ratio of the cycle that starts at edge n + 1 and the sel and swap of the box at edge n + 1, so every output has one divide cycle to settle before it is used.

The lag L of divider edge m behind the ideal edge, in VCO periods, obeys L(m+1) = L(m) + ratio(m) - N.f. The modulator's 20-bit accumulator holds L itself. At each update it subtracts f, and the borrow of that subtraction is the carry that makes the next ratio N + 1, so L stays in [0, 1). The requantizer and the modulator read the same accumulator value at the same clock edge, so the code applied in a box is the requantized lag of the divide cycle that ends at that box's Div0 edge. After reset L is taken as 0 at the first update, which puts a constant offset of f into the lag. The loop absorbs it as static phase.

Requantizer and unit selection
------------------------------

With x = 32 L, the code is floor(x), the top 5 bits of the accumulator. The lower 15 bits are added into the requantizer's own 15-bit residue accumulator, whose carry is added to the code, so k = code + carry runs from 0 to 32. All 32 units are selected when the code is 31 and the carry is set, which happens in about 1.6% of cycles at fraction 0.0013.

The k units from the pointer upward, modulo 32, get sel = 1, and the pointer then advances by k. A box with k = 32 selects every unit and leaves the pointer where it was. With dwa_en low, sel[i] = 1 for i < k.

The k units at Div0 make the sinks act as if the divider edge came k Tvco/32 earlier. The residual e(m) = L(m) - k(m)/32 is the first difference of the residue accumulator divided by 32, so it stays within 1/32 either side of its mean, and its running sum, which the loop filter integrates, stays in a band 1/32 wide.

Swap LFSR
---------

The LFSR is a 20-bit Fibonacci register with the polynomial x^20 + x^17 + 1 and the seed 0x5A5A5, and its period is 2^20 - 1. After each shift its top bit is the swap output.

Reset
-----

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

Verification
------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Test
     - Check
   * - tests/test_logic_ref.py
     - For N of 10, 14 and 17 and the fractions 0.0013, 0.0627, 0.25 + 2^-20, 0.3, 0.5 - 2^-20, 0.5 and 0.99 over 4000 edges, with the one-update pipeline: e(m) spans less than 2/32 and its running sum a band of at most 1/32. A one-cycle delay of k or a sign error breaks the band. 32 units at 0.0013 in 1 to 3% of edges, DWA use of every unit equal within one over the window, thermometer selection with DWA off, the LFSR period, reset values.
   * - tests/test_rtl.py
     - Runs of ``cpll_cosim`` through tests/rtl/cosim_tb.sv, compared with the model at every edge (ratio, sel, swap and the pass-through): Icarus (iverilog -g2012) over 3000 edges at each of the seven fractions with a reset in mid-run and over 1500 edges with each enable off, Verilator over 3000 edges at 0.0013, 0.25 + 2^-20 and 0.5 - 2^-20. Reset test in Icarus that fails on any x or z output. Yosys synthesis of every module through read_slang with ``check -assert`` and no latch cell. Verilator lint with -Wall.
   * - tests/test_cosim.py
     - Port order of the built library, the deck text, rejection of bad inputs, and benches/cosim_check.py: the library in ngspice with kit buffers, div1 and rstb from kit buffers, 30 edges at fraction 0.0013 read back and equal to the model, including a selection of all 32 units.

A missing simulator or synthesis tool fails these tests.
