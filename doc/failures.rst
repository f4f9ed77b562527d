Design failures
===============

Each entry names the block, the run that showed the failure, its cause and the fix.

Divider testbench and closed loop at a 5 ps step
------------------------------------------------

The divider testbench and the closed-loop deck stopped with "Timestep too small" whenever the maximum step was 5 ps
or 10 ps. At tt the testbench stopped at 3.81 ns (4.5 GHz) and 2.79 ns (6.2 GHz), both times on the step across the
rising edge of divout, and named node ckd. The closed-loop deck at tt stopped at 12.78 ns with the cause unrecorded.

The failure is a NaN, not a slow node. With ``set ngdebug`` ngspice reports "non-convergence, node ckd is nan", and
ckd is only the first free node of the matrix. A Newton iterate far outside the rails drives BSIM-CMG into
floating-point overflow (with gate tunnelling on, a one-fin pair with its gate at 1 kV draws about 1e19 A). ngspice
evaluates OSDI devices at the last iterate, so every shorter retry starts from the NaN and the step is cut down to
6.25e-24 s. For this reason itl4=100, trtol, reltol, chgtol and KLU all stopped at the same time point, gear and
xmu=0.3 at an earlier divout edge, and circuit changes only moved the failure.

The iterate leaves the rails at a node with almost no capacitance behind a strong driver, whose time constant is
well under the step. In the testbench this is divload, the output of the 12-fin load inverter on divout, which had
only its 0.15 fF wire. At tt and 5 ps, replacing the load inverter by a 1 fF capacitor lets the 4.5 GHz run finish,
and so does 1 fF on divload at 4.5 and 6.2 GHz. Moving the bare wire one inverter further (divload driving a second
INVx2) moves the failure to that inverter's edge. In the closed loop the node is div1, the pfd_dac output to the
logic clock, which carries no capacitor in cpll or in the loop deck.

divload now carries 1 fF. With it the testbench passes at a 5 ps step at tt (4.5 and 6.2 GHz) and at ss (4.5 GHz)
with no miscount. It still stops at ff (4.5 GHz) at 14.42 ns, on a rising edge of ckd. At that point the precharged
y node of cell 0 is at 0.809 V and the pull-up stack nodes of cell 1 at 0.81 V, 75 mV above the 0.735 V supply,
while q0 falls. 1 fF on every y node lets that run finish but stops the divider from counting at tt. With weak pmos
keepers on the y nodes the ff run stops at 0.19 ns, during reset. The testbench step therefore stays at 2 ps.

In a copy of the closed-loop deck at 5 ps, 1 fF on div1 moves the stop from 12.78 ns to 18.91 ns, where it falls
inside pfd_dac (b2, dn1e and boxb switch in the failing step). Both div1 and the pfd_dac nodes are open.

Kit standard cells in the decks
-------------------------------

The first run-time copies of the kit's standard cells did not simulate, because the extracted netlists name their transistors M, which ngspice does not bind to the OSDI model, and call parasitic subcircuits that were not copied. With the parasitic networks included, a divider run needed 28 Newton iterations a time point (169 s for 2 ns against 5 s with ideal sources), and a co-simulated deck crept forward in steps near 1e-17 s. Decks now take each cell's transistors from the kit's CDL netlist, with the port order of the extracted netlist (``spice.stdcells(..., schematic=True)``).

Operating point of the closed loop
----------------------------------

The first closed-loop deck found no operating point. Every node went to NaN through gmin and source stepping, because the dynamic nodes of the TSPC flops in the divider and pfd_dac have no DC path in one clock phase. ``rshunt=1e9`` gives them one. Starting the transient with ``uic`` instead ran into a step collapse at the first change of a co-simulated output, so the deck keeps the operating point and presets only vci.

Co-simulated reset
------------------

Verilator starts every register at 0, and a reset that is low from time 0 has no falling edge, so the div-domain registers took their reset values only at the first falling edge of div1. The closed-loop deck now starts rstb high and pulls it low after 50 ps, so that the asynchronous reset acts at once.

Ring, first exploration decks
-----------------------------

With 21 nm slvt stages the ring ran at 20 GHz unstarved. The stages were moved to 63 nm slvt devices of 32 and 16 fins, which also lowers flicker noise.

Output buffer at low ring current
---------------------------------

At ff in band 0 at the bottom of the vci window the ring's low level rose to 0.33 to 0.45 V and the output buffers stopped toggling. The first buffer stage's switching point was raised with a weak rvt 42 nm pull-down and an slvt pull-up. The same failure remains at the ff cold crossing with R and C at +20%, which is listed as open.

AC-coupled output buffer
------------------------

A self-biased AC-coupled buffer was tried to remove the ring's level shift. With 1 MΩ bias resistors the operating point failed, and with 100 kΩ and 40 fF it loaded the ring enough to give a 16 ps spacing error and 4.4 ps buffer sigma. The two-inverter buffer was kept.

Transconductor degeneration
---------------------------

Degeneration resistors in the vci transconductor quadrupled the Newton iterations of the tuning runs. They were removed and a 12-fin pair in moderate inversion spreads the span over the window.

Transconductor reference over temperature
-----------------------------------------

As a plain current through a resistor, the transconductor's reference rose from 0.27 V to 0.37 V over 0 to 105 °C in a DC temperature sweep. A diode in series with 3.5 kΩ now holds it between 0.28 V and 0.29 V.

Fine tuning span at ss
----------------------

At 0.665 V the transconductor's tail source ran out of headroom and the fine span collapsed. The summing node was lowered with a 64-fin diode, and the tail and the pair were widened.

Ring bench tuning search
------------------------

The search for the 4.5 GHz point overshot and stopped the ring under mismatch (seed 26). It was replaced by a DC pre-solve followed by bracketed steps. Two seeds (3 and 20) also failed to find an operating point, and the bench now retries once with a starting guess for the ring nodes and a stricter pivot.

Ring at the ss hot crossing
---------------------------

At ss, 105 °C with R and C at -20% the bias current is higher, band 0 starts at 3.05 GHz and the upper bands crowd against the ring's saturation, leaving 2.2% overlap. This is open. The likely fix is a faster, less starved ring with a flatter bias temperature coefficient.

Divider input stage charge sharing
----------------------------------

In an early divider run at tt, 4.5 GHz and ratio 15, the divider counted 8. The clocked PMOS sat at the vdd end of the input-stage pull-up, and when e0 fell just after the clock edge the precharged stack node shared charge onto x (0 V to 0.37 V), so q0 toggled. The clocked PMOS now sits next to x in every input stage.

Divider end-of-cycle coupling
-----------------------------

In the divider testbench at tt with a 2 ps step there were 35 miscounts (ratio 11 counted 18). e2 rises on the same edge that drops q2, and its gate sat next to x in the e·p pull-down, so with p2 = 0 the coupling lifted the floating x to 0.29 V and q2 rose without a clock edge. e now sits below p in every such stack, and the evaluate transistor is rvt with two fins for more threshold margin.

Verilator, Icarus and vlnggen
-----------------------------

Icarus 13 returns 1 from ``$isunknown`` on any concatenation, so the reset test compares the reduction XOR with ``1'bx`` instead. Verilator 5.046 lost counter updates when a loop with delays was left by ``break``, so the testbench loop ends on a flag. vlnggen names its output ``.so`` for SystemVerilog sources and exits 0 when Verilator or g++ fails, so the build renames the library and checks that it exists. Its shim shifts 32-bit integers, so a port wider than 32 bits is broken and the wrapper has two vectors each way. Yosys with read_slang turns an incomplete ``always_comb`` into a combinational loop rather than a latch cell, so the latch test also runs ``check -assert``.

pfd_dac device names
--------------------

The first box bench stopped with "device already exists", because the unit devices and the logic devices shared names (NNr1). The unit devices now have their own prefix.

pfd_dac retimer operating point
-------------------------------

The TSPC retimer output floats while the clock is low, and with the swap multiplexers attached the operating point failed. A full keeper latch made the operating point land on the latch's metastable point, after which the transient failed. Each retimer now has a weak PMOS half keeper on its inverted output.

Box bench operating point
-------------------------

Bias-node ``.ic`` lines and extra kit cells for the static settings each made the box bench's operating point fail, so rstb, trim and preset are tied to the rails and a ``.nodeset`` holds the up-source drains at vdd. At the bottom of the vci window (0.15 V) the operating point still fails with "trouble with node irep", even with a second set of hints. This is open and is a listed miss of the box bench.

Box bench step at the Div0 start
--------------------------------

The box bench stopped with "timestep too small" when the Div0 start fired, with 20 ps and 5 ps step limits and with gear as well as trap. The bench runs at a 2 ps limit, which makes one vci point take about 21 minutes of CPU. The cause is very likely the NaN from a Newton iterate outside the rails described above.

Up sources at 55% of the sinks
------------------------------

In a DC run of loop_filter the up sources gave 55% of the sink current, because the switch between vdd and the source device took about 57 mV of the source's gate drive. The switch moved to the drain side, which gives an up-to-sink ratio of 1.05 on np and 1.14 on ni.

Box flatness
------------

The box bench at tt gives a spread of 0.68 unit boxes on ni and on np, against a target of 0.01. The charge rises about 0.022 unit boxes per unit started at Div0, so a unit started at Div0 (pulled up from its sel rail through the kit cell) starts about 6 ps later than the one-period spacing allows, against a unit started at Div1 (pulled up from vdd through a matched PMOS). hold=1 also leaves a steady 60 nA on both pumps, about 2 nA a unit sink, whose source was not found. Both are open and listed.

Closed loop at ss
-----------------

The 20 ns slice of the closed loop at ss found no operating point ("Transient op failed, timestep too small"), although the same deck converges at tt and ff. This is open and listed with the loop at the other corners.

Closed-loop settling and the vci preset
---------------------------------------

The first closed loop at tt (200 ns, 2 ps step, trim 8) started with a 600 ps phase error and a vci preset 4.5 mV below the locked value, taken from a five-point tuning table. The TIE overshot by 100 ps at 90 ns and was still drifting by several hundred ppm over the last 80 ns, so the run did not settle. A fit of the TIE to a two-state loop gave a proportional correction of 0.185 a reference cycle and an integral gain of 0.024, a slow mode near 45 ns. The loop bench now refines the preset with two closer tuning runs, starts about 150 ps from lock, runs the proportional trim at its top (the low bands have a gamma near 0.58) and runs 290 ns.

Closed-loop settling, second attempt
------------------------------------

In the CI run at tt (290 ns, 2 ps step, trim 15, refined preset) the loop started 450 ps from lock instead of the 150 ps aimed at, because the static lag of this design is 141 ps rather than the 440 ps of the first attempt. The TIE undershot by 69 ps at 100 ns and was within 10 ps of its final value from 212 ns, but it still drifted by 177 ppm over the last 80 ns. Raising the proportional trim without raising the integral gain moved the slow mode from about 45 ns to about 65 ns. The next attempt must start nearer lock (release about 0.33 ns earlier) and raise the integral gain with the trim, so that the slow mode falls to about 30 ns.

Power figure scale
------------------

signoff took the loop's 0.94 mW for a figure printed in the wrong unit, because it lies far below the 32 mW limit. The figure is right, so the loop bench lists power_mw under ``as_printed``.

Behavioural ring in the loop deck
---------------------------------

The behavioural ring's phase integrator had no DC path apart from a 1e15 ohm resistor, and its phase outputs depend steeply on that node, so the operating point of the loop deck with the behavioural ring was singular and went to NaN. The phase node now has 1e9 ohm to ground, a ``.ic`` of zero and a frequency source that starts at the first time step, and the diode law is an exponential with a clamped argument. With these and the fixes above, 20 ns of the loop with the behavioural ring run at tt.

Closed-loop settling, third attempt
-----------------------------------

A standalone run at tt with Ci at 2.0 pF, the release 0.28 ns earlier (a 270 ps start) and 240 ns also gave settle_ns = 1e6. The change was not kept, and the committed deck is the one of the second attempt.

Closed loop operating point at ss
---------------------------------

The loop deck's operating point failed at ss with ``rshunt=1e9``: gmin stepping stalled near 5 nS, source stepping failed, and a ``.nodeset`` of every node from a converged solution did not help. At the operating point the ring sits at its metastable level (every phase near 0.49 V at ss), so the divider and the retiming flops see clock inputs at mid-level, and the TSPC nodes behind them have almost no DC conductance at 105 °C. With 10 nS from every node (``rshunt=1e8``) the starting point is found at tt, ss and ff. The leak on ni is about 3 nA, which the integral path offsets with about 1 ps of static phase. The test tests/test_loop_start.py finds the loop deck's starting point at the three corners.

Transient cost of the co-simulated loop
---------------------------------------

A 3 ns slice of the loop deck at tt took 62.9 s at a 2 ps step and 54.9 s at 4 ps, although the 4 ps run had half the time points, because 243 of its 1167 time points were rejected. ngspice cuts the truncation-error tolerance trtol from 7 to 1 whenever XSPICE devices are present, and the co-simulated logic's bridges are such devices. With ``option xtrtol=7`` the same 4 ps slice took 43.5 s with no rejected point. The logic's bridges time only the div-domain updates, which land well away from the box, so the loop deck uses xtrtol=7. KLU in place of the default sparse solver gave no gain, because the BSIM-CMG evaluations dominate (about 12 ms per Newton iteration of the whole deck under the load of the other benches).

Divider at a 5 ps step
----------------------

With the real tap and wire loads, the divider testbench at ff, 4.5 GHz and a 5 ps step stopped at 0.76 ns with "timestep too small" (the earlier deck stopped at 14.42 ns). The node voltages outside the rails just before the stop are bootstrapping and charge injection on dynamic nodes, and they are the same at a 0.5 ps step, so they are not the cause. The escaping Newton iterate is at tq1, between Nq1l and Nq1m in cell 1's output pull-down. tq1 holds 0.6 V while q0 is high and yq1 low, and when yq1 precharges the 2-fin Nq1m empties its 0.2 fF within one step. A clamp to vss at tq1 that conducts only 0.8 V below ground let the run finish with unchanged time points, and no other clamp did. Nq1m now has one fin, so q1 falls in 11.8 ps instead of 8.0 ps at ff. Moving the clocked device to the bottom of the stack also passed but drooped the high level of q1 by 75 mV, so it was not kept. The 4.5 GHz runs now pass at a 5 ps step at tt, ss and ff.

The 7.5 GHz run at ff still stops at 4.5 and 5 ps, on the first falling ckd edge after reset, where the tap's 5 ps edge falls inside one step while tq0 and xq0 switch. Clamps do not help, and one fin on Nq0n only moves the stop. The divider testbench therefore runs at 4 ps, where every run at every corner passes.

The testbench drives ckd through the real outbuf tap, so the divider bench's cells in signoff/cpll.toml include outbuf.

Closed-loop settling, new loop design
-------------------------------------

The integral zero was moved up toward fc/4 and the run started nearer lock. Three attempts were run at tt from band 0 at vci 0.3113 V (0.3110 V in the third), trim 15, each a standalone loop bench run. A two-state model of the loop (per reference cycle the proportional path removes kp of the phase error and the integral path adds ki of it to the held frequency) was fitted to the mean TIE of clk0 in each reference cycle.

1. Ci 1.8 pF, release at 0.67 ns, 290 ns at a 2 ps step. The TIE started 278 ps from lock, undershot by 52 ps at 86 ns and came back with a 45 ns time constant, so it drifted 52 ppm over the last 80 ns and left 10 ps for the last time at 282 ns. The fit gives kp = 0.17 and ki = 0.009 (fc / fz = 3.3, a phase margin of 62 degrees), and the same model predicts the 52 ppm drift. The TIE of each reference cycle also swings from 12.6 ps above its mean just after the reference edge to 6 ps below it, 22 ps peak to peak. This attempt is the committed design.
2. Ci 1.5 pF, 17 proportional unit sinks in place of 20 (beta up 1.18 times), the proportional up source 8% stronger, 240 ns at 2 ps. The fit gives kp = 0.23 and ki = 0.016, but the locked vci came out 2.6 mV below the preset, and the frequency step that this left (about 10 ps a cycle) drove a 60 ps undershoot and a 101 ppm drift. The swing within a cycle grew to 35 ps, so the stronger proportional up source went the wrong way.
3. Ci 1.0 pF, 13 proportional unit sinks, both up sources 19% stronger (static phase from 147 ps to 85 ps), Cp 0.8 pF, release at 0.45 ns, 250 ns at 4 ps. The swing within a cycle grew to 50 ps and the start moved to 555 ps, so settle_ns stayed at 1e6.

The swing within a cycle follows kp and falls with Cp, and it does not follow the static phase. The summing node rises through every box, because the proportional path's up charge exceeds its sinks' while the integral path's box also carries the charge that the integral node loses between boxes. lock_typical stays open with these three attempts. The model says that kp = 0.23 with ki = 0.016 settles to 4 ppm in 290 ns when the vci preset is within about 0.3 mV of the locked vci, so the next design needs a preset taken from the closed loop's own locked vci and a proportional path whose net charge per box is zero, which the charge-balance work on the pumps addresses.

Ring bench, vci staircase
-------------------------

A vci staircase in one transient per band was tried to cut the ring bench's time. np settles with a time constant of about 2 ns in band 0 (Cp on the diode), so after 6 ns a 62.5 mV stair still read a period of 399.6 ps against 396.4 ps from an operating point. Each tuning point is instead an operating point and a short transient, swept by parameter in one ngspice session per band.

Ring bench, CPU accounting and seeds
------------------------------------

ngspice's ``reset`` restarts its analysis-time counter, so a session's last figure covered only its last point. The bench now prints the time before each reset and sums the shares. Bringing isum back to nominal under mismatch still left seeds up to 11.7% off frequency, because the tail mirror mismatches too, and 20 of 30 seeds had to be tuned again. The tail current is now restored in two steps. Devices with mismatch placed ahead of the ring in the deck shifted every seed's draws (the worst spacing read 2.83 ps instead of 2.28 ps), so the loop loads are placed last. A vector made with ``let`` is lost at the next operating point because the current plot changes, so the tuning value is kept in a ``set`` variable.

Ring bench at a 4 ps step
-------------------------

At a 4 ps step the tuning frequencies read low against 2 ps, by up to 0.19% in bands 0 to 2 at every corner but by 0.24 to 0.30% in bands 3 to 7 at tt and 0.27 to 0.41% at ff, where the ring runs above 5.5 GHz. trtol, chgtol and gear did not close the gap at an acceptable cost. spacing_error_ps at 4 ps was up to 0.23 ps off the 1 ps figure (2 ps is within 0.025 ps), so the spacing transients run at 2 ps.

Late Div0 start of a selected unit
----------------------------------

In the box bench at tt a unit started at Div0 started 5.5 ps late. Div1 followed Div0 by 276.1 ps against a VCO period of 279.7 ps, because the flop in the Div0 role also drives the input of the flop in the Div1 role, and the start-state cells added 2.5 ps. The sel line as the source of the Div0 start switch accounted for only 0.1 ps. A dummy flop input is now switched onto each flop's output while it holds the Div1 role, and each unit makes a local copy of sel so that both starts pull up through matched stacks. The spread fell from 0.74 to 0.06 to 0.09 unit boxes at tt. The unit grew from 8 to 13 devices.

Box bench, hold residue and the first box
-----------------------------------------

The charge that hold leaves is not a steady leak. It is the tail of the last box, as the sinks' source nodes recharge through the sinks (from -110 nA to -35 nA over the cycle). This is open and listed. The ratio cycle's earlier reset leaves a different tail and W history, which raised k = 0 by 0.3 to 0.6 unit boxes. A settle cycle now follows it, and the unit current is taken from the cycles at k = -kstep and k = 0.

pfd_dac W delay
---------------

W depends on the time since the last reset, through the 0.9 ns RC of the delay node: 626 ps with 2.24 ns box-bench cycles against 703 ps with 3.36 ns cycles. In the loop's 4 ns cycles W is near its full value. This is open.

pfd_dac at a step above 4 ps
----------------------------

The box bench stopped with "timestep too small" at 5 to 20 ps steps. No accepted point leaves the rails by more than about 0.1 V, and neither 1 fF on any group of pfd_dac nets, diode clamps, gmin, KLU, gear nor itl4 removed a given stop. Every device charge (about 1e-17 C) lies below ngspice's default chgtol of 1e-14 C, so the truncation-error control lets one step run across a whole chain of logic edges, such as the Div0 start (q0, a2, a3, boxb) or the W delay into the reset. Newton fails there, an iterate turns NaN, and the OSDI devices are evaluated again at that iterate until the step collapses. With chgtol=1e-17 and a 4 ps step the box bench runs clean at tt, ss and ff, and a run that still stops is repeated once with chgtol=3e-18 (counted in box_retries). At 8 ps it still stops at tt and ff. The loop and divider decks do not use this option yet.

Box bench, bottom vci point
---------------------------

The bottom point finds its operating point now, with the schematic kit cells and nodesets on irep, vbi and vbp. Taking out the kit buffer on div1 made it fail again, so it stays fragile.

Closed loop in CI, vci preset
-----------------------------

In the .ci/run of the committed design the loop bench took its preset from the ring's tuning in the package (0.3141 V) and started 160 ps from lock, but vci settled at 0.3097 V, 4.4 mV lower, and settle_ns was 1e6. The first attempt, preset at 0.3113 V, had locked at 0.3110 V. The tuning deck holds np at its rest current, while in the loop the proportional path leaves a net charge on np in every box that the integral path offsets with a lower vci. A preset error of 1 mV is about 9 MHz, a frequency step of about 2.5 ps a reference cycle that the integral path removes only with its slow mode, so the preset must come from the closed loop's own locked vci or the net charge must be removed.

Band search, result 6 on the first ring's tuning
------------------------------------------------

In ``signoff sim signoff/cpll.toml logic --corner tt`` (behavioural plant, tuning table generated at tt) the case result6 failed: at 6.188 GHz the binary search ended on band 7 instead of 6, and the logic then locked in band 6. The search's decisions were those of the reference for the counts it made. Bands 6 and 7 of the first ring lie 1.6% apart at mid-window, in the ring's saturation, while a 32-cycle count resolves 3.1%, so no target decides the trial of band 7 with certainty. The fix is in the ring's band plan, which spreads every band in use. The case stays in and is run again on the regenerated table.

Ring bias over temperature, diode and resistor reference
--------------------------------------------------------

In exploratory tuning runs at tt, 0 and 105 °C (three vci points a band), the first bias with a triode share in its core still let band 0 rise 10% at fixed vci while band 7 fell 1%. The transconductor's reference, a diode in series with 3.5 kΩ fed from ibr, fell 28 mV from 0 to 105 °C once ibr was no longer proportional to absolute temperature, so more of the tail steered into np when hot. The reference is now a resistor divider at the same share of vdd as the window comparators' thresholds, and band 0 moved 5.5% in the next run.

Ring transconductor, tail switched alone
----------------------------------------

With one pair whose tail was switched with the band code, the span over the vci window fell from 34% of f in band 0 to 12.5% in band 7 at tt. The larger tail put the pair into stronger inversion, so the window steered only 0.2 to 0.52 of it into np. The transconductor now has one segment for the floor and one for each band leg, each with its own pair at the same current density, and the span holds within 50 to 61% of f over the bands at tt.

Ring low level at ff, 105 °C
----------------------------

With slvt pull-downs in the stages, band 0 at the bottom of the vci window at ff and 105 °C left the ring's low level at 0.445 V and the buffer's mid node swung only to 0.29 V, so out0 stopped toggling. lvt pull-downs need more gate drive for the same tail current, which lowers vsr, and the low level fell to 0.41 V with mid swinging to 0.64 V.

Output buffer chain sigma
-------------------------

The ring bench at tt gave sigma_buffer_ps = 0.39 against the 0.25 budget. Ten seeds at the 4.5 GHz setting gave 0.368 ps with the buffers as they are and 0.374 ps with the second inverter halved, so the first inverter dominates. Doubling the first inverter (24 to 48 fins each) slowed the ring to 0.63 of its frequency, because the 24 buffer and tap inputs are most of each ring node's load, and band 0 stopped toggling at the bottom of the window at tt. With the ring tail at 16 times isum to restore the frequency, band 7 topped out at 5.36 GHz instead of 5.90 GHz at tt, so the ss corner would lose its top margin. The buffers were kept and the budget stays unmet.

Band overlap near 25%
---------------------

With the new bias the tuning at tt, ss, ff and both crossings spans 1.9 to 6.9 GHz, so eight bands need only about a 3:1 range. Overlap near 25% over that range leaves each band a span of about 18% of f, and a target midway between two band middles then keeps about 2% of f to the window edge, below the band drift at fixed vci of up to 5.1% (band 7 at ss). The bands were left at overlaps of 67% and more, which keep every band in use over the corners and a reserve near 10% of f, and the temperature case of the ring bench holds at tt, ss and ff.

Ring bench at ff, seed 8
------------------------

In the ring bench at ff (standalone, CPLL_CORNER=ff) seed 8 found no operating point once the tuning current was raised to bring the tail back to nominal, with the starting guess as well, and the bench stopped. The bias of that seed delivered about a quarter of its nominal current. A DC run of the bias alone over the 30 seeds at ff spread ibr by 62% (standard deviation over the mean), and the first bias by 57%, because the core and the output mirror were 4-fin devices in weak inversion. Of the new bias, the core alone gave 55%, the output mirror 42% and the triode's gate path 35%. Every later operating point of the session turned NaN, and neither gmin, source stepping, rshunt, KLU, pivoting nor iteration limits helped. Quadrupling only the core's nmos pair moved the start-up inverter's threshold and changed the nominal current. Every bias device now has four times its fins, with Rb at a quarter and the ring's ibr diode four times larger, which keeps every node voltage and the ring's currents as they were and cuts the spread to 36%, and the bench passes at ff. The bias draws 0.09 mW at ff. When an operating point still fails twice, the bench now walks the tuning current up in steps and starts the transient from the last operating point that converged.

Supply sensitivity at ff
------------------------

The ring bench gives supply_ghz_per_v = -0.85 at tt, 1.80 at ss and -2.62 at ff. The pair reference follows vdd, which takes about 4 GHz/V off at 4.5 GHz, against the bias current's rise with vdd (about 1.9 per volt) and the ring's own slowing with a larger swing at ff. A weaker share of vdd in the reference would lift ff and push ss over 2 GHz/V, so the spread between the corners has to come down first. This is open. With the ring's core, tail and phase buffers' first stage twice as wide (commit 3d889d3) the bench reads -0.903, 1.838 and -2.746 GHz/V at tt, ss and ff (standalone runs). That ring is not part of the design (Wider ring against the box run at ss).

Box bench away from the loop's operating point
----------------------------------------------

The box bench held np at 0.33 V and took irep from a minimum-length replica whose gate sat at 0.31 V, so irep came out near 54 uA against the 11 uA (isum/4) of the closed loop at 3.575 GHz in band 0, and the units ran at about five times the loop's current. Charges that do not scale with the current, such as those stored by the switches and the sinks' source nodes, weighed five times too little. The bench now places a copy of the ring's replica on np, holds ni and np at the voltages of lock (0.314 V and 0.268 V at the lock point) and takes the loop's trim. There the committed pumps left 1.97 fC a box on np at the lag where ni's charge is zero, which through the 205 uA/V that vci adds to the summing node is the 4 mV offset of the locked vci in the loop bench.

Pump charge balance with matched units alone
--------------------------------------------

Box bench at tt, lock point, trim at the middle of the new range. The proportional unit was made four integral units at the same current density (sinks, switches, up source and up switch, and the wire loads of their nodes). This cut the charge left on np at lock from 1.97 fC to 0.85 fC, and hold left equal charges on both nodes in unit boxes (2.74 and 2.75), so the stored charges scaled. 42 nm sinks, up sources and mirrors gave 0.43 fC. In a DC run at 84 nm the up-to-sink ratios still differed by 1.9% at lock (1.090 on np at 0.268 V against 1.070 on ni at 0.314 V), while at equal node voltages they agreed within 0.01%. Each path's ratio follows its node voltage, mostly through the sinks' drain-induced barrier lowering, and ni sits 46 mV above np, so matched devices cannot balance np alone. Each pump's up source bias now holds a replica of source and sink at its own node's voltage. The DC ratios became 1.0045 and 1.0052 at lock and stay within 0.3% of each other over the vci window, and the box bench leaves 0.015 fC on np at lock.

Pump replica loop input
-----------------------

In a DC deck with the pair of the replica loop on ni itself, a 20 mV step of ni moved the integral up current by up to 7% for about 30 ns, because the step reaches the source gate through the pair before the replica node follows. The pair now sees each node through a 10 ns filter, so that the box's own swing of np and ni stays off the source gates. A move of vci still shifts the ratio for some tens of ns, which matters only while vci moves.

Box flatness, bias filters and start drivers
--------------------------------------------

At the bottom of the vci window (box bench, tt, trim 9) the charge rose by 0.14 unit boxes from k = 0 to 32 (a spread of 0.138 on ni), about 1.2 ps of lateness for each unit started at Div0, against 0.036 at the lock point. Four times the filter capacitance on vbp and vbi (40 pF and 10 pF) raised the spread to 0.162, so the sinks' kick on their bias is not the cause, and the filters were kept. The boxb and dn1b drivers at twice their size (m=8, predrivers m=4) gave 0.067 on ni and 0.076 on np, with the charge now falling slightly with k, and 1.5 times (m=6) gave 0.081 and 0.068. The drivers are at twice their size. The spread stays near 0.06 unit boxes at lock and is listed.

Closed loop with the balanced pumps
-----------------------------------

A standalone loop bench run at tt from band 0 at vci 0.3141 V (the ring's tuning at 3.575 GHz), trim 9 and a 4 ps step, with the pumps above, stopped with "timestep too small" at 214.09 ns (cause unrecorded, 2192 s of analysis). Over its last 20 ns vci sat at 0.3116 V, 2.5 mV below the tuning's vci (4.4 mV in the CI run of the earlier pumps), and the TIE of clk0 swung 33 ps peak to peak within each reference cycle (24.7 ps before), with the same shape: fast during the box and a straight slow ramp between boxes. The box bench's net charge does not predict the loop, for two reasons found with series sources on the ni and np pins of pfd_dac in 14 ns runs of the loop deck at tt. First, the deck's rshunt (10 nS from every node) draws a few nA from each of the 64 floating source nodes of the unit sinks between boxes. Between two boxes pfd_dac drew 0.74 fC from ni and 1.58 fC from np with rshunt at 1e8, and 0.35 fC and 1.25 fC with rshunt at 1e9, so about 0.37 fC a box comes from the shunts, the same on both nodes and not four times as much on np. The integral path returns its share with a later Div1, which on np is a net charge of about 1.2 fC a box, near 1.5 mV of vci. Second, the sinks' source nodes recharge through the sinks after every box, 1.25 fC from np in 1/t over the cycle and a quarter of that from ni. The two paths stay in balance, but np loses that charge between boxes and gets it back inside the box, so the ring runs slow between boxes and fast in the box. By gamma Q / isum this is about 16 ps of the swing within a cycle (an estimate, 0.58 x 1.25 fC / 45.6 uA). Both go away if the source node of an idle sink is held at a set voltage from a source other than the pump node, or if the sinks steer their current instead of switching it off. An earlier 100 ns run of the same design without the doubled start drivers gave the same shape (29.6 ps within a cycle, vci still falling at 100 ns).

Box bench operating point at ff
-------------------------------

At ff the bottom point found no operating point ("trouble with node irep"). Nodesets on the new bias nodes (gup and gui near vdd - 0.25 V, the replica nodes at the pump voltages) let it converge. The tt bottom point, run again with them, moved by at most 0.003 unit boxes, and ss was not run again.

Pump balance away from the middle trim codes
--------------------------------------------

The balance of the matched units holds only where the proportional units run at four times the integral units' current density. In the box bench at tt at the lock point, np kept -0.072 fC a box at trim 8, 0.015 fC at trim 9 and 0.54 fC at trim 15, about 0.09 fC a code, because the charges that the switches and source nodes store do not follow the trim. Trim 15 is therefore over the 0.25 fC limit of the box bench. A trim that scales the proportional units' size, not their bias, would remove this.

Ring bench CPU time
-------------------

With the temperature case at every corner the ring bench took 558 CPU seconds at tt (standalone, two workers, the temperature tables at 0 and 105 °C 195 s of it) and 533 s at ff, over the 480 s share. Shortening the spacing transients from 1.0 ns to 0.8 ns stopped the bench at ss with "no edges of ph4 in the common window", because 0.5 ns after the settling time holds only two periods at 4.5 GHz. The transients stay at 1.0 ns, a seed within 2.5% of 4.5 GHz keeps its setting (it was 1.5%), and the temperature case runs in the bench only at ss and ff, which sit at the ends of the range and need one extra table each. At tt it runs with ``benches/ring.py --temperature``. The bench then took 398 s at tt and 417 s at ss, but 585 s at ff, where 12 of the 30 seeds land more than 2.5% below 4.5 GHz and are tuned again. This is open.

Loop gain for lock in 250 ns
----------------------------

The three attempts of the loop design were judged against a discrete model of the loop, e[n+1] = (1 - kp) e[n] + f[n] and f[n+1] = f[n] - ki e[n], with one step per 4 ns reference cycle and an exact vci preset. With kp = 0.17 and ki = 0.009 (the fit to attempt 1) a 150 ps start still drifts 63 ppm over the last 80 ns of a 250 ns run, so that loop cannot meet the 10 ppm of settle_ns in the run however good its preset. The integral path takes a charge in proportion to the start error and bleeds it off through the slow mode. kp = 0.30 with ki = 0.025 (fc near 12 MHz and fz near fc/3.6, as the plan has it) drifts 3.2 ppm at 250 ns and 33 ppm at 200 ns. The loop's gain therefore comes from the trim table that the model centres on 20 MHz, and the run stays 250 ns long.

Loop deck above a 4 ps step
---------------------------

In a 6 ns slice of the loop deck at tt (band 0, vci 0.3141 V) a 5 ps maximum step stopped with "Timestep too small" at 2.72 ns and a 6 ps step at 2.04 ns, so the loop deck stays at 4 ps. At 4 ps the slice needed 4.1 Newton iterations a time point, and vntol = 1e-5, reltol = 2e-3 and bypass = 1 each changed that by less than 3%. Device evaluation takes 88% of the analysis time (rusage all).

Trim table from the model
-------------------------

With the logic's first trim table (band 0 at 15, the rest at 8) the model bench gave bw_max_mhz of 37.8, 33.9 and 41.0 MHz at tt, ss and ff on the new ring and pumps, all in band 0 at N.f = 10.3. The table is now 0x87766543 (bands 0 to 7 at 3, 4, 5, 6, 6, 7, 7, 8), between the codes that centre each band on 20 MHz at the three corners. With it bw_max_mhz is 21.3, 21.4 and 23.9 MHz and the least phase margin 56.6, 61.5 and 50.9 degrees, but bw_min_mhz is 15.4 MHz at ss, in band 5 at N.f = 17.9. Band 5 is centred by code 10 at ss and code 4 at ff, and one step of the trim moves the bandwidth about 5%, so no single code holds it between 16 and 24 MHz at both corners. The pump bias does not hold beta over the corners as the plan assumes, and that stays open (bw_low).

Closed loop stops at 102 ns with the balanced pumps
---------------------------------------------------

In the .ci/run of commit 078786c the whole transistor loop at tt (band 2, vci 0.2787 V, trim 5, 4 ps) stopped on "Timestep too small" at 102.2 ns with the cause unrecorded, after 1557 CPU seconds, and the pumps' own 250 ns run of the same design had stopped at 214 ns. The box bench's cure for the same NaN, chgtol = 1e-17, was tried on a copy of the loop deck. It advanced about a third as fast as the default, so a 250 ns run would take about three CPU hours. It was stopped at 9 ns, and the step control of the loop deck stays open (power, lock_typical). A copy of the deck of fd268bc run with ``set ngdebug`` stopped at the same 102.208 ns. Its only NaN node warnings name div1 (the pfd_dac output that clocks the logic), during the operating point's gmin stepping. ngspice prints at most ten such warnings, so the node that turned NaN at the stop is not recorded.

Ring bench seeds restored on a latched operating point
------------------------------------------------------

In the ring bench at ff (``signoff sim signoff/cpll.toml ring --corner ff``, 627 CPU seconds beside the loop simulations) 12 of the 30 spacing seeds landed 2.5 to 4.9% below 4.5 GHz and were tuned again. Their operating points were not the balanced one. From the kit's junction guess, gmin stepping settled seed 8 with ph0 and ph4 near 0.71 V, ph1 and ph5 near 0.46 V and vsr at 0.41 V, where the balanced point of the same seed has every phase between 0.51 and 0.53 V and vsr at 0.26 V. The bench read the tail current there and restored it to the nominal value, so the seed ran short of current when it oscillated. Each of those operating points also cost about 800 Newton iterations (1.5 CPU seconds), three for every seed.

Every operating point of the bench now starts from its band's balanced point at mid-window through ``.nodeset`` (``tuning.band_states``), and the seeds are not run without it. Every seed then lands within 0.95% of 4.5 GHz at tt, ss and ff, none is tuned again (8, 6 and 12 were before), and an operating point takes four to six iterations. The spacing error moved from 2.382 to 2.378 ps at ff and stayed at 2.104 and 2.046 ps at tt and ss, and the stage sigma moved by at most 0.002 ps. The bench took 300, 314 and 375 CPU seconds at tt, ss and ff, each run beside five loop simulations.

Model bench CPU time
--------------------

The model bench (``signoff sim signoff/cpll.toml model --corner tt``) took 663.8 CPU seconds at tt beside five loop simulations, while its ngspice runs reported 498.2 s. Two costs did not show in model_spice_cpu_s. The nominal pump session ran 22 operating points with a reset between them but printed its analysis time only once, at the end, so it reported about 2 s of the roughly 70 s that their gmin stepping took. The bench's own process also ran numpy on OpenBLAS's default thread pool, whose idle threads spin, and a straight-line fit over a 131072-point spur record cost about a hundred times its work in CPU time.

The bench now sets one BLAS thread before numpy loads. The pump points are set by alter without a reset, so the session counts all of its time, and they and the 30 seeds start from a nominal solution through ``.nodeset``. A seed then converges in about 0.1 s instead of 2 to 4 s, and 4 of the 30 still fall back to gmin stepping. A change of trim code moves the trim legs too far for the nodeset, so 16 of the 22 nominal points still step (59 s at tt).

The first run at ff after this change stopped with "point 8: 66 currents in the log, not 67". ngspice writes its notes and warnings to unbuffered stderr and the results to buffered stdout, both into the one log, so a "Note: Starting dynamic gmin stepping" and a singular-matrix warning had landed inside a current's line. The bench now takes the notes and warnings out of the log before it reads the currents and the state. That was not enough: in the .ci/run of commit 6827768 the bench stopped at tt with "point 6: 65 currents in the log, not 67", because a note had taken the newline of the line it split with it, so two lines ran together. ngspice now runs under ``stdbuf -oL``, so its stdout is written a whole line at a time and a note on stderr can only fall between lines.

Loop deck steps and the NaN that ends a run
-------------------------------------------

The whole transistor loop at tt stopped on "Timestep too small" with "cause unrecorded" in every run at a 4 ps step or above. Copies of the loop deck (band 2, vci 0.2787 V, trim 5) were run to 250 ns with one change each. At 4 ps the runs stopped at 102.2 ns (unchanged), 50.2 ns (logic bridges fixed, below), 27.1 ns (the MOS-capacitor dummies in pfd_dac rewired as inverters), 26.6 ns (gear integration), 22.7 ns (xmu = 0.4), 18.2 ns (chgtol = 3e-16) and 14.6 ns (rshunt 1e9, "trouble with node ratio0"). At 5 ps they stopped within 2 to 6 ns, and at 6 ps within 0.4 ns. A cshunt of 0.1 fF on every node (``.options cshunt``, which reaches the devices' internal nodes) carried a 6 ps run to 36 ns, while 0.1 fF more on every explicit wire load did not (2.4 ns). At 3 ps two runs reached 250 ns, one of them with the logic bridges fixed. A 6 ps run saved with every node showed no node outside the rails at the last accepted point, and the fastest nodes moved 0.4 V in that step.

The cause is in how ngspice treats a NaN. NIconvTest returns on a NaN without naming a node, which gives "cause unrecorded". ngspice then retries with a smaller step, but the OSDI devices evaluate at the last Newton iterate (CKTrhsOld) and have no predictor, so every retry starts from the NaN and the step falls to delmin. Some Newton iterate at a fast edge lands where the BSIM-CMG model overflows, and the chance of that grows steeply with the step. A DC sweep of each device type from -6 to 6 V and a transient over ±5 V gave no NaN, so it takes a larger excursion than these. The loop deck now runs at 3 ps. The two 3 ps runs took 4491 and 4300 CPU seconds beside other simulations, about 17 CPU seconds a simulated ns, against about 15 at 4 ps in CI.

The logic's dac_bridge drove the inverted level (out_low at vdd, out_high at 0) so that a kit inverter could restore it. dac_bridge ramps only from out_low up to out_high, so with the levels swapped each output stepped in zero time. The bridge now drives the true level from a digital inverter of 1 ps, taken out of the logic's 50 ps delay. This alone did not stop the NaN at 4 ps.

Lock at typical with the balanced pumps
---------------------------------------

These are the first whole 250 ns runs of the present loop (balanced pumps, trim table 0x87766543, band 2 at trim 5, vci preset 0.2787 V from the ring's tuning, 3 ps step). They ran on copies of the loop deck at tt, one with the logic bridges before their fix, and gave the same figures. Neither settled (settle_ns 1e6), because the TIE still drifted 84 ppm over the last 80 ns against 10. Each run started 297 ps from lock, and the proportional path brought the phase in within about 60 ns. The integral path had taken charge during that time, so the TIE overshot to about -50 ps at 70 ns. It then crept back with a time constant of about 45 ns: 493 ppm from 100 to 150 ns, 164 ppm from 150 to 200 ns and 51 ppm from 200 to 250 ns. vci settled 2.3 mV below the preset (0.2764 V), because the ring runs slow between boxes (pump_tail), so the integral path also had that step to make. At that decay the drift falls under 10 ppm only in a run of about 350 ns. The loop drew 0.95 mW. Within each reference cycle the TIE swung 32 ps peak to peak, and the reference spur of the tail was -16 dBc. Lock in 250 ns needs the slow mode shortened: a higher integral zero (which the 50.9 degrees of margin at ff in the model leaves little room for), a start nearer 100 ps, and a preset at the vci that the loop settles to.

A second run moved the first reference edge 170 ps later (firstref 2.17 ns), so that it started 161 ps from lock. It drifted 81 ppm over the last 80 ns, nearly as much as from 297 ps. vci rose to 0.2790 V in the first boxes and then fell to 0.2764 V over 200 ns, so the slow mode comes from the 2.3 mV between the preset and the vci at which the loop settles, not from the start's phase error.

Pumps that switched their sinks in the source
---------------------------------------------

The unit sinks were switched in their source, so an idle sink's source node floated and recharged through the sink from the pump node after every box, and the loop deck's rshunt drew a few nA more from the 64 floating nodes. The unit sinks and both up sources are now always on, and nmos switches steer each drain between its pump node and a hold node (hi for ni, hp for np), which a five-transistor follower holds near the pump node. An off switch then has its gate at 0 V and both ends near 0.25 V, deep in cut-off, so its leakage does not depend on how closely the follower tracks. A box run at the lock point at tt (model/cpll/box_deck.py, band 2 at trim 5, kstep 8, hold on, 373 CPU-s) drew 0.000 fC from ni and under 0.003 fC from np between boxes, and the hold cycle left 0.000 unit boxes against -2.9 before.

The same runs show that np nets -1.17 of its unit boxes where ni nets none at trim 5, -0.20 at trim 9 and +0.47 at trim 13, where the proportional unit carries 3.32, 3.96 and 4.61 times the integral unit. The switches of the proportional path are exactly four times those of the integral path, so the charge that they inject scales with the proportional pump only at a current ratio of 4. At trim 5 this is about 0.17 fC a box on np, inside the box. The pump calibration, which trims each pump's up source against its own sinks, takes this offset out with the ratio error.

Starting state of the loop deck without rshunt
----------------------------------------------

Without rshunt the loop deck found no operating point at tt, ss or ff. Gmin and source stepping failed on singular matrices at the internal nodes of the MOS-capacitor dummies in pfd_dac (drain, source and bulk on one rail), and at ss also inside an output buffer. The dummies are now inverters, like the flop inputs that they stand for, but the operating point still failed, because the TSPC flops' dynamic nodes have no DC path while the ring sits at its metastable level. The deck now starts from a defined state with ``uic``. The pump nodes come from the box deck's operating point at the start's vci and summing-node voltage (which converges, because its edges come from sources), and the ring starts in one of its running states with every other node at 0 V.

The first such start ran the ring at 6 GHz, because every bias node of loop_filter started at 0 V and the up sources ran fully on into the hold nodes for tens of nanoseconds. With the pump state from the box deck the ring still ran at 4.4 GHz, because the transconductor's reference divider (415 kΩ and 285 kΩ with 1 pF) charges in about 170 ns and its pmos pair then steered the whole tail into np. The reference now starts at its divider's voltage. A 10 ns run from that state then ran the ring at 3.59 to 3.65 GHz in its first cycles, with hi and hp within 3 mV of ni and np. Since attempt 3 of the lock at typical (below) the state's nodes are held through an operating point instead of uic, which found the rest of the deck by source stepping.

Lock at typical with the steered pumps
--------------------------------------

The steered pumps count their attempts at lock_typical afresh. Each attempt is the loop bench's whole transistor deck at tt (N.f = 14.3, DWA and swapping on, band 2 at trim 5, vci preset to 0.2787 V from the ring's tuning, 3 ps step, 250 ns) from the defined starting state above.

Attempt 1 (steered pumps without dummy switches, standalone run of benches/loop.py, 4412 CPU-s with the tuning) did not settle. It started 149 ps from lock, the proportional path brought the phase in within about 40 ns, and vci rose 1.9 mV above its preset during acquisition and then crept back to 0.27899 V, 0.3 mV above the preset, with a time constant of 45 to 55 ns. The TIE drifted 23.8 ppm over the last 80 ns against 10, so settle_ns was 1e6, although the mean TIE of each 10 ns window moved by only 1.3 ps from 170 to 250 ns. The loop drew 0.96 mW. The TIE swung 13.4 ps peak to peak within each reference cycle (32 ps with the earlier pumps) and the tail's reference spur was -25.3 dBc. Within a cycle the TIE fell by about 11 ps just after the box and recovered with a time constant near 1 ns, the shape of a charge doublet on np filtered by the summing node's pole. In the box runs np took about +1.6 fC when the selected units' steering switches turned on and gave back about 2 fC when they turned off at the reset, because an nmos switch that turns on draws about half its channel charge from the pump node and returns it when it turns off. At the measured slow mode the drift falls under 10 ppm only in a run of about 300 ns, which costs about 90 CPU minutes against the loop bench's 50.

Attempt 2 added a dummy switch of half the width on each pump node, driven by the opposite phase (Nqi and Nqp in the unit, NNqwi and NNqwp beside the up sources), with the pump and idle switches of the unit at two fins so that a one-fin dummy is exactly half. In a box run at tt (trim 5, kstep 16) the charge that np holds during the box fell from about 1.9 fC to 0.5 to 1.1 fC, but the heavier pulse node (12 fins of gate against 7) stops the sinks later than the up source, and np now nets -0.65 fC a box at the same lag against -0.03 before. A 60 ns run of the loop deck swung 6.7 ps peak to peak within a cycle from 40 to 60 ns, against 12.1 ps in attempt 1 over the same window. The whole 250 ns run (standalone, 4082 CPU-s with the tuning) started 122 ps from lock and did not settle either: the TIE drifted 32.3 ppm over the last 80 ns, vci ended at 0.27911 V, the loop drew 0.97 mW, and the TIE swung 7.9 ps peak to peak within a cycle with a -31.5 dBc reference spur. The loop bench in the .ci/run of commit e77d3eb runs the same deck for 160 ns, which the loop's 50 CPU minutes allow, and gave 128.7 ps at the start, a 175.7 ppm drift, 0.97 mW, 8.15 ps within a cycle and -31.7 dBc. The model bench on these circuits reads np's charge where ni nets none as -2.02, -1.27 and -1.55 of its unit boxes at tt, ss and ff, against -1.15, -0.69 and -0.93 before the dummies, and the least bandwidth at ss rose from 15.90 to 16.07 MHz.

The planted fault proportional_mirror doubles the proportional gain to fail bw_high. With bw_high already failing at ff (26.16 MHz), signoff reported in that .ci/run that the fault can catch nothing, so it stands in signoff/pending until the bandwidth calibration meets the row.

Attempt 3 was the loop bench on the calibrated pumps (standalone run of benches/loop.py at tt, band 2 at trim 5, pump codes 512 and 513, vci preset 0.2787 V, 160 ns, 3455 CPU-s with the tuning). It did not settle: settle_ns 1e6, with the TIE drifting -2475 ppm over the last 80 ns, a static lag of 222 ps, vci ending at 0.2800 V, 0.977 mW, 24.5 ps within a cycle and a -42.9 dBc reference spur. The hold nodes did not follow their pump nodes: hi fell from 0.2776 to 0.2266 V over the first 40 ns and came back to 0.2811 V only at 160 ns, and hp from 0.2589 to 0.2215 V. A 20 ns run with more probes showed why. The up sources' gate bias vupi started at 0.513 V against 0.483 V in the state that the deck was given, and the replica loop that sets it (10 pF on its replica node) took it back by only 19 mV in 20 ns. A deck of one large pmos with .ic on its gate and drain showed the cause: under uic the kit's devices start with their charges at zero, and the first step moves every node by the charge of its devices (10 mV on a gate of 0.5 pF). A weak up source draws each box below balance and lets the hold nodes sag, so the loop settled on a ratio error. The loop deck now runs without uic: the .ic nodes are held through an operating point of the whole deck, which converged by source stepping in 150 CPU-s, and the up sources' bias then starts where the state puts it (0.4832 V at 0.12 ps).

Attempt 4 was the same deck held through the operating point instead of uic (standalone run of benches/loop.py at tt, 160 ns, 3249 CPU-s with the tuning and the 150 CPU-s operating point). The hold nodes now followed their pump nodes, and the loop drew 0.975 mW, swung 3.35 ps peak to peak within a reference cycle (8.15 ps in attempt 2 and 24.5 ps in attempt 3) with a -50.5 dBc reference spur of the tail, and ended with vci at 0.27869 V. It did not settle: the TIE drifted 21.4 ppm over the last 80 ns against 10. It also started only 25 ps from lock, under the 100 ps that the row's definition asks for, because the ring now starts where the operating point leaves it. A 15 ns run with the first reference edge 120 ps earlier (1.88 ns) lagged 48 ps more at the first edge that the bench counts, so the bench now sends its first reference edge at 1.75 ns. With the slow mode at 45 to 55 ns a drift under 10 ppm from a start 100 ps from lock needs about 300 ns (about 90 CPU minutes), so the bench runs 130 ns, which keeps the whole .ci/run under its 200 CPU minutes, and lock_typical stays open.

Loop deck step
--------------

A 6 ns slice of the whole loop deck at tt (band 3, vci at mid-window, from the defined starting state, benches/slice.py) took 113.4 CPU-s at a 3 ps step (2048 points, 3.92 Newton iterations a point) and 87.9 s at 4 ps (4.27 a point). At 5 ps it stopped with "Timestep too small ... cause unrecorded" at 0.69 ns, the step after rstb's release, after about 1430 iterations on the failing step alone. In a 3 ps run at that point the divider's first cell swings in single steps (yq0 from 0.74 to 0.32 V in two steps), and a 5 ps step carries such stack nodes through a whole edge. The kit's BSIM-CMG has no Newton voltage limiting, so an iterate can overflow the model, and the NaN ends the run only after many iterations. Earlier 4 ps runs of the whole loop stopped between 14.6 and 102 ns (above), so a step above 3 ps does not cut the loop's cost over a whole run, and the loop deck stays at 3 ps. The cost is cut by the run's length. ngspice counts a stopped transient twice in its "Transient iterations" and "Transient analysis time" lines, so benches/slice.py reads the totals.

Divider testbench without rshunt
--------------------------------

With ckd low at t = 0, the pull-up and the clocked pull-down of the divider's first cell are both off, so nothing sets the level of q0 and e0, and the starting point left q0 at 0.43 V, e0 at 0.11 V and q1 at 0.25 V with or without rshunt. A ``.ic`` now holds q0 and e0 at their reset level during the operating point. The testbench gave 0 miscounts at tt, ss and ff in 147.6, 126.9 and 147.4 CPU-s, against 170.7, 132.0 and 153.5 s with rshunt on the same machine.

Preset measurement
------------------

The transfer-function analysis (``tf v(ni) vdd``) on a deck with the kit's transistor model crashed ngspice 45 after its operating point (exit -11), so the preset's series resistance comes from the operating point's device conductances. ngspice reports ``[ids]`` and ``[gds]`` for one of a device's m instances (NNpb, m = 16, printed 2.6 uA of its 41.7 uA), so the measurement multiplies by ``[m]``, which the run prints beside them.

Model spurs and seeds
---------------------

The model bench read each tone from the spectrum of the detrended phase as 20 log10(a/2), so a 2.8 rad swing read +2.9 dBc, and a record 1 MHz off frequency read -221 dBc because the detrending removed the frequency error. Tones now come from the spectrum of exp(jθ) against the unmodulated carrier, and a record whose fitted phase drifts more than 5 VCO cycles fails its seed as out of lock. The np up-to-sink ratio had been set to ni's ratio plus np's charge at lock. Both ratios now come from the box run at the corner's own lock point, and np's charge where ni nets nothing is kept as per-code charge.

With the operating points at each corner's lock point, four seeds at tt have a pump replica node within 50 mV of vss (ri at 0.022 V at worst), four put Div1 past the reference edge plus W, and at ff, where W is 453 ps, 15 seeds fail. These seeds used to be averaged into the spur figures and now fail by name. Their cause is the raw ratio spread without the pump calibration and W that does not track the VCO period.

Each operating point of another trim code took 2.5 to 12 s of gmin stepping, because its nodeset held the trim inverters and trim legs at the lock trim's levels. A nodeset with each code's own trim nodes converges directly (15 points in 2.4 s at tt).

Fractional spur after the pump calibration
------------------------------------------

With both pumps calibrated no seed fails at tt or ss, but the model's largest tone is the fractional one at fraction 0.0013 (0.32 MHz), -23.1 dBc at tt and -27.0 dBc at ss in standalone model bench runs. The box run at the lock point gives a charge per code on ni of -1.48, -1.79 and -0.45 unit boxes at k = 0, 16 and 32, against a spread of 0.13 before the unit sinks went to 2 um and W to 1.5 Tvco. A requantization sawtooth that the box does not cancel to within a few percent passes the loop at so small a fraction. A box run at tt with W lengthened to 1.92 Tvco (tails of 12 fins and the fixed stage at 1.12 um) narrowed the spread to 0.93 unit boxes, so the shorter Div1 pulse (0.5 Tvco at k = 32) is part of the cause but not all of it. W stays at 1.5 Tvco.

The bow was in the bench, not in the circuit. Box runs at tt at the lock point (band 2, trim 5, pump codes 512 and 513, kstep 16, standalone) gave -1.455, -1.464 and -0.511 unit boxes on ni at k = 0, 16 and 32 at a 4 ps step (528 CPU-s), and -1.573, -1.620 and -1.600 at 2 ps with hold kept low (702 CPU-s), a spread of 0.047 on ni and 0.058 on np. At kstep 8 and 2 ps the spread was 0.133 on ni and 0.170 on np (1038 CPU-s). Two things had bent it. The box deck raised hold at the update slot 1.5 periods before the hold cycle, inside the last box's window, even in runs that stop before the hold cycle, and the comparators' power-up put +0.056 fC on ni and +0.054 fC on np there, which read as +1.20 ni unit boxes at k = 32. At a 4 ps step the charge of one cycle moved by up to 0.03 fC (0.7 ni unit boxes) between two points 0.1 mV apart, against 0.002 fC at 2 ps. Neither vbi, vbp, the start drivers, W nor the up charge moved with k by more than the 2 ps runs' own scatter. The box deck now raises hold where the hold cycle starts and never in a run without it, and runs at 2 ps. A 1 ps run stopped on "timestep too small" at 5.89 ns, so 2 ps is the finest step that runs through. At ff the model bench's box run then stopped on "timestep too small" in every try at 2 ps (at 2.1 to 2.4 ns, with the operating point from gmin factors of 2, 5 and 1.5 with KLU, and at 8.3 ns with the gear method) and at 4 ps (9.5 ns with trap, 7.3 ns with gear), while the deck of the 9cdbcb2 .ci/run at nearly the same point had gone through at 4 ps and a 3 ps run went through (719 CPU-s). Every stop named the branch of the source on kick or cal, whose gates drive the series switches between the pump and loop nodes, both held by sources in the box deck. The box run therefore takes its operating point at ngspice's default gmin factor of 10, from which it passed the first cycles at ff, and tries 2 ps, 2 ps with the tighter charge tolerance, 3 ps and 4 ps in turn, and the model bench prints the step that went through.

Model operating points at ff
----------------------------

The model bench's operating point of the calibrated pumps did not converge at ff at its lock point (vci 0.251 V, vnp 0.258 V), after gmin and source stepping. The replica loops' gate and drain nodes now have the same nodesets as in the box bench, and the point converges at tt, ss and ff.

Operating points of the calibrated pumps
----------------------------------------

The .ci/run of commit 9cdbcb2 ended with three operating points of pfd_dac and loop_filter that did not converge: the loop bench's starting state at tt (box deck at vci 0.27866 V and vnp 0.25907 V, pump codes 512 and 513), the calibration bench's nominal point at ff with the comparator inputs crossed, and the model bench's first units point at tt with the proportional mirror halved. The loop bench therefore printed no power, settle time or agreement, and signoff counted neither planted fault as caught. Each deck's first Newton iteration meets near-zero pivots at the dummy switches (drain and source on one node), so every operating point of these blocks rests on dynamic gmin stepping, and the kit's BSIM-CMG has no Newton voltage limiting. At ngspice's default gmin factor of 10 that stepping failed or passed by chance: the same loop_state deck converged in 10 CPU-s at vci 0.2787 V and vnp 0.2591 V and failed at 0.27866 V and 0.25907 V, and the crossed comparator leaves the operating-point circuit almost unchanged, because both its inputs sit at the same voltage. After gmin and source stepping ngspice ran its transient operating point, which took up to 300 CPU-s and in one trial ended on a state with the replica loop off (ri at 6 mV), not an operating point.

A gentler gmin stepping helped but did not end the chance. At a gmin factor of 1.5 the three failing points converged in 9.0, 5.5 and 4.2 CPU-s and the calibration bench with the crossed comparator ran whole at ff (residual 60.4%, caught), but with the proportional mirror halved the calibration bench's seed 7 at ff failed at 1.5 and at 1.2 and converged at 2 and with KLU at 1.5, and the model bench's first units point at ff (design of this change) failed at 1.5, at 10 and at 3 with KLU, at 10 with KLU and with source stepping alone, and converged at 2 and with KLU at 1.2. A pivot tolerance of 1e-18 converged on one point and failed on another. Of all the settings tried, a factor of 2 with the sparse solver found the most points, so every deck now starts with it. It still failed on the model bench's seed 5 at ff, which then failed at 1.5 with KLU, at 1.2 with KLU and at 3, and converged at 1.5 and at 5 with the sparse solver, and at 2 from the deck's own hints instead of the nominal point's state. Where an operating point fails, model/cpll/spice.py now runs the deck again with a factor of 1.5 and KLU, then 1.5, 5, 1.2 with KLU, 3 and ngspice's default of 10, and counts the failed runs' time (a deck with a noise analysis skips KLU, which breaks .noise), and the model bench tries a seed's point once more from the deck's hints where it fails from the nominal state. ngspice's transient operating point is turned off, because after failed stepping it took up to 300 CPU-s on these decks and in one trial ended on a state with the replica loop off (ri at 6 mV), which is not an operating point. In the .ci/run of commit 9cdbcb2 no deck had reached an operating point through it. The gentler first setting moved the ring bench too, whose decks had converged at the default: in the .ci/run of commit a927c3c the ring's worst phase spacing error at ff read 3.051 ps against 3 (2.949 in the .ci/run of commit 9cdbcb2, ring unchanged), and a standalone ring bench run at ff with the ring's decks back at a factor of 10 read 2.949 again. The row is listed until the ring's decks take that setting and the model bench, whose ring runs go through the same decks, is run again with it. With every ring deck at the factor of 10 (commit bf17806) a standalone ring bench run at ff read 2.949 ps again, but the model bench's ring runs then put its lock point at tt 0.04 uV lower (vci 0.277476592 V against 0.277476631 V), where the box run stopped on a NaN at 2 ps, at 2 ps with the tighter charge tolerance and at 3 ps, and the 4 ps run's bowed per-code charge (-1.35, -2.20 and -2.01 unit boxes at k = 0, 16 and 32) took spur_dbc at tt to -26.35 dBc and dwa_gain_db to 7.97 (standalone model bench run). With only the 30 mismatched seeds at the factor of 10 the spacing at ff read 3.051 ps again (standalone ring bench run). Every ring deck therefore stays at the pump decks' setting and phase_spacing was listed: its worst seed at ff, like the box run, moves with the operating point's numerical path by more than its margin. With the ring's core and tail and the phase buffers' first stage at twice their width (commit 3d889d3) the worst seed reads 1.880, 1.585 and 2.123 ps at tt, ss and ff at the pump decks' setting (standalone ring bench runs), so a move of 0.1 ps with the numerical path no longer decides the row.

The planted fault proportional_mirror had been judged on bw_high, which reruns the whole model bench at three corners (about 47 CPU minutes in a .ci/run). With the mirror halved the model bench's box run at tt stopped on "timestep too small" after its retry with the tighter charge tolerance, so the fault gave no value there either. The calibration bench now prints the proportional over integral sink current at the middle trim from its nominal operating point (row pump_gain_ratio, 3.4 to 4.6, where the bandwidth count can still trim kp to its target), and the fault is judged on that row. The nominal ratio is 3.83 at tt, ss and ff, and 7.34 at tt with the mirror halved.

Phase margin at ff with the calibrated bandwidth
------------------------------------------------

With the bandwidth count the model's least phase margin is 57.65, 63.19 and 48.25 degrees at tt, ss and ff (signoff run of commit 9cdbcb2). At every corner the margin falls with the band's locked vci: at ff the rows at N.f = 17.9 read 64.3 degrees in band 6 (vci 0.200 V) and 48.3 degrees in band 3 (vci 0.303 V), because the integral path's gain rises towards the top of a band's window while the count trims only the proportional path, at the preset voltage. The worst row is the same at every Ci below.

A model study took the blocks measured by the model bench at each corner and ran the model again with the integral capacitor Ci scaled, which lowers the integral gain without moving any current (standalone runs on the design of commit 616fc80, 91 to 96 CPU-s a model run):

.. list-table::
   :header-rows: 1

   * - Ci factor
     - pm_min_deg tt, ss, ff
     - lock_us tt, ss, ff
     - bw_min_mhz, bw_max_mhz over the corners
   * - 1.0
     - 57.65, 63.19, 48.25
     - 1.724, 1.956, 1.648
     - 17.26, 23.20
   * - 1.15
     - 59.92, 64.16, 51.28
     - 1.764, 2.020, 1.684
     - 17.03, 22.98
   * - 1.3
     - 61.74, 64.90, 53.82
     - 1.804, 2.096, 1.708
     - 16.85, 22.80
   * - 1.5
     - 63.64, 65.67, 56.61
     - 1.844, 2.180, 1.748
     - 16.67, 22.61

The margin at ff rises by 3 degrees at 1.15, but lock_time at ss then misses its 2 us. The start-up sequence holds the loop for 374 reference cycles (1.496 us), and the settling after the release, worst at N.f = 10.3 in band 0 where the preset lies 7.5% below the target, takes 3.8 to 3.9 times the integral zero's time constant at every factor (460 ns at ss at 1.0, 524 ns at 1.15). Interpolated, only a Ci 9 to 10% larger meets both rows, with no margin on either, so Ci is unchanged. Meeting phase_margin needs the settling time back first: a shorter start-up sequence or a preset nearer the band's target.

Box deck operating point at slow and cold
-----------------------------------------

At the ss_cold crossing (ss, 0 °C, 0.665 V, R and C at +20%) the model bench's box run found no operating point at the lock point (band 3, vci 0.2739 V, vnp 0.2778 V, trim 6) under any of the seven settings of model/cpll/spice.py, and it spent 430 CPU-s on its tuning table and the seven failed attempts (standalone run of ``benches/model.py --box-only`` on this design). Every attempt reported singular pivots at the internal nodes of dummy switches (drain and source on one node) in loop_filter (x2.nnqsi, x2.nnqsp) and in pfd_dac's unit cells (x1.xu*.nqi) before gmin and source stepping failed. The same deck at 105 °C, which is where the ss corner differs from ss_cold, converged at the first setting in 16 CPU-s, so the cause is the temperature. The likely mechanism is that the off-state leakage which gives those nodes most of their conductance is far smaller at 0 °C, and the stepping loses them. The other decks with these blocks showed the same trend at ss_cold, where the calibration bench's nominal point converged only at the fourth setting (gmin factor 5) and every divider run at the second, while at ff_hot_low every operating point converged at the first.

Nodesets from loop_filter's converged state in the calibration bench did not help (56 CPU-s). The state of that operating point at 105 °C, given as ``.nodeset`` to the same deck at 0 °C, converged in 28 CPU-s with the replica nodes ri and rp at 0.272 V beside ni and np. The fix is therefore a warm start: where every setting fails, the box deck solves its operating point at the hot end of the range and starts the cold one from that state. model/cpll/spice.py now does that for every deck below 105 °C whose operating point fails under every setting: it finds the deck's own operating point at 105 °C through the same settings and runs the deck again with that state as nodesets. A second box run at ss_cold (commit ccd8316, standalone) did not need it, because its operating point converged at the gmin factor 2 this time. Its transient stopped on a NaN at 2 ps, at 2 ps with the tighter charge tolerance and at 3 ps, and went through at 4 ps (2784 CPU-s in all), so the box at ss_cold is measured at 4 ps (README, Crossings). The same start did not help the whole loop deck at ff (0 °C). That deck's operating point at 105 °C converged only with KLU at a factor of 1.5, and from it as nodesets the deck at 0 °C failed again, so the loop deck at ff needs the logic's state instead (Cycles run at ff).

Settling run at ss and ff
-------------------------

The settling run replaces the ring's oscillator core and the divider by behavioural stand-ins fitted at the corner, and keeps every other block on transistors (benches/settling.py). The first behavioural divider was a SystemVerilog edge counter built by vlnggen and placed as a second d_cosim instance beside the logic's. ngspice then stopped with a segmentation fault as soon as the second instance was set up, after "Duplicate value 1 in cm_irreversible()". A deck of the counter alone ran, and two copies of it crashed the same way, whether both were Verilator libraries or one ran under Icarus (ivlng). Only one d_cosim instance can therefore be placed in a deck, and the divider is an XSPICE d_state machine instead, whose table model/cpll/settling.py writes into the run folder.

The stand-ins do not make the deck much cheaper. The settling deck keeps 1254 transistors against the whole loop deck's 1406, since the ring's core is 33 devices and the divider 119, while pfd_dac alone has 764. A 1.5 ns slice of the settling deck at ss (from the loop bench's starting state, 3 ps step, standalone) took 521 time points and 1858 Newton iterations, and 22.7 of its 27.1 transient CPU-s went into loading the devices, against 0.6 s in the solver. The kit's BSIM-CMG is evaluated for every device at every iteration, so the run costs about 18 CPU-s a simulated ns at ss, as the whole loop does at tt, and 300 ns take about 90 CPU minutes against the 20 a corner that the plan gives the settling run. KLU shortened the slice's operating point from 30 to 10 CPU-s and left the transient as it was.

Attempt 1 at ss (standalone run of benches/settling.py of this design, band 3 at vci 0.2888 V, pump codes 512 and 517, 300 ns at 3 ps, 5294 CPU-s of which the transient took 5017) did not settle: settle_ns 1e6, with the TIE drifting 82.6 ppm over the last 80 ns against 10. The fits held: the core's law was within 31.7 ppm of the five ring runs and the divider's delay within 2.6 ps of the divider bench's 101.5 ps. The loop started 190 ps from lock, the proportional path brought the phase to 40 ps past its final value within 40 ns, and the TIE then crept back while vci fell from 0.2909 V at 20 ns to 0.2882 V at 300 ns, 0.6 mV under the ring bench's lock point. A fit to the TIE from 60 to 300 ns gives a slow mode of 111 ns and 49 ps at 60 ns, against 45 to 55 ns at tt, and the TIE stays within 10 ps of its final value from 172 ns. With that mode a drift under 10 ppm needs a run of about 520 ns, about 2.5 CPU hours of this deck. The loop's power was 0.685 mW without the ring's core, and its TIE swung 2.49 ps peak to peak within a cycle with a -50.9 dBc reference spur. The start adds to it: the loop's own lock vci lies 0.6 mV under the ring bench's, most likely because np also takes the pumps' idle currents, and that offset is worth about 1000 ppm of frequency, which only the integral path takes back. Meeting the row needs a faster slow mode at ss (the integral zero against the proportional gain), which the phase margin at ff and lock_time at ss also bound (Phase margin at ff with the calibrated bandwidth).

At ff the run stopped with "Timestep too small ... cause unrecorded" in a 16 ns trial at 2.97 ns and in the full run at 14.73 ns, each time just after a Div0 edge, where pfd_dac's start drivers switch the 32 units' gates. The run is now tried again with the box deck's tighter charge tolerance (chgtol 3e-18) and then at 2.5 ps. With the tighter tolerance the ff run passed both points and went on at about 2 ns a wall minute, 2.6 times slower than at ss.

Cycles run at ff
----------------

The cycles bench found no operating point for the whole deck at ff. The state was held as at ss, where the same deck converged at the first setting by source stepping: the pump nodes from the box deck's operating point at the lock point (band 2, vci 0.2557 V, vnp 0.2586 V), the transconductor's reference and the ring in one of its running states. Gmin and source stepping failed at all seven settings of model/cpll/spice.py, with singular matrices inside loop_filter (npcb, nphb, npg1), in pfd_dac's unit cells and retimers, in the divider (ve0, q3) and at ckr, and the nodes named moved from one setting to the next. The seven runs took 1575 CPU seconds in a 6 ns trial. A further run that also held every node of pfd_dac from the box deck's operating point at ff failed the same way after 554 CPU seconds. The likely cause is that at ff (0 °C) the dynamic nodes of the TSPC flops and the idle switches, which have no DC path while the ring is held still, leak least of the three corners.

At ff the bench now also holds every node that the starting state leaves free outside the ring, bias and loop_filter, 571 in all, at its share of vdd in the deck's operating point at ss. The table is model/cpll/loop_logic_state.csv, written by benches/cycles.py --write-logic-state at ss (157 CPU seconds), and the held nodes are released with the others when the transient starts. With it the operating point at ff converged by gmin stepping at the first setting. The 3 ps run then stopped on a NaN at 1.85 ns (73 CPU seconds), as the loop deck does now and then (Loop deck step), so a run that stops that way runs again at 2.5 ps. The 2.5 ps run stopped on a NaN at 42.6 ns (1095 CPU seconds). At 2 ps the run went through (1469 CPU seconds of transient), with no miscount, a residual of 49.92% against 50 and agreement within 11.81%, so the bench runs at 2 ps at ff. The bench tries two operating-point settings only, so that a failed operating point costs about 6 CPU minutes instead of 26.

Whole loop at ss and ff, and the spur with every wire load doubled
--------------------------------------------------------------------

The whole transistor loop at ss and ff (make loop, standalone runs, schematic) did not settle within its 130 ns, as at tt. At ss the TIE drifted 251.1 ppm over the last 80 ns and at ff 368.9 ppm, against 10, from starts 187.3 and 113.4 ps from lock. The cause is the integral path's slow mode, which a run of this length cannot wait out (Settling run at ss and ff). At ff the deck found no operating point from the loop bench's state, so the loop bench holds the logic state of the cycles run there and runs at 2 ps (Cycles run at ff). Longer runs were not made, because each would cost two to three CPU hours.

With every wire load doubled (make wires-double on commit ccd8316, schematic and model) the spur row failed at ss, -33.78 dBc against -35, on the fractional tone at 0.32 MHz of seed 18. The box run at ss measured W 461 ps against 430.5 at 0.15 fF and a per-code charge on ni of 3.71 to 3.33 unit boxes against 1.20 to 1.03, and DWA's gain fell from 19.30 to 14.23 dB. W grows with the load on the small nodes of its chain and of the reset path (Box width with every wire load doubled), so there is no fix yet (signoff/pending, parasitic_margin). In the same run the model bench at tt did not finish within the 30 minutes that signoff then allowed it, because the run shared the machine with other simulations, so its rows have no tt figure at 0.3 fF. The model bench's time-out is now 60 minutes.

Random jitter estimate over its limit
-------------------------------------

The jitter estimate (``benches/model.py --jitter-only`` on commit d4de681, one standalone run a corner, block simulations on transistors, noise on nominal devices) reads 12.04, 11.71 and 11.37 ps rms at tt, ss and ff against the specification's 5 ps and the plan's budget of 2.1 ps, so the jitter row is not met. The summing node's current noise gives 11.18, 11.05 and 10.34 ps of it. Its path to the output is that of the proportional pump at the full gain of Kicco, and the loop's 20 MHz bandwidth leaves the noise between about 3 and 30 MHz at the output. A per-device summary of .noise at the summing node (the ring_noise deck of the tt run at its first bias point, 100 kHz to 100 MHz, run by hand and not part of any bench) puts 73% of the power on the beta multiplier (Nb1 20%, Nb4 16%, Nb3 16%, Nr 11%, Nout 6%, Rb and Nb2 4%), whose output current the ring's mirror Nbias copies into the base and band legs, 9% on the summing-node diode, 8% on Nbias and 4% on the base leg. The pumps add 3.0 and 2.2 ps at tt, because their unit currents are small and their shared bias mirrors' noise is common to all 32 units.

The ring's own stage and tail devices give about 1 ps each, close to the plan's 0.8 ps for the whole ring, and the reference buffer 0.4 to 0.75 ps against 0.3, a figure that errs high (doc/model.rst, Jitter estimate). The attempts below were each run with the jitter estimate in a standalone run (``CPLL_CORNER=<corner> PYTHONPATH=model python3 benches/model.py --jitter-only``) on their own commit. Their noise at np was first screened by hand with the same per-device summary as above, whose figure is the rms of np's input current noise from 3 to 30 MHz, 48.3 nA for the design.

Attempt 1 placed a low-pass filter of 800 kΩ and 2 pF (100 kHz) between the ring's mirror diode Nbias (ibr) and the gates of the base leg, the band legs and the transconductor's tails (ibf), in a cell bias_filter placed last in every deck so that the other devices keep their mismatch draws (commits 562a625 and 99cc429). A pmos switch with a dummy of half its size shorts the resistor while the bias enable is low and for about 70 ns after it rises, timed by an RC of 100 ns on en and two inverters, so no port was added to the logic. In a 150 ns start-up transient of the ring bench at tt with en rising at 1 ns (run by hand) ibf followed ibr through the switch, np stayed within 0.1 mV of its final value (0.3% of isum) from 40 ns on, and the switch moved ibf by under 0.02 mV when it opened at about 70 ns. The screen at np read 21.2 nA, with the beta multiplier and Nbias under 0.1% of the power. What remains is the summing-node diode (47%), the base leg (20%), band leg 1 (10%), the transconductor (12%) and the filter's resistor (6%), devices in weak inversion whose noise is near the shot noise of the ring's own currents. At ss (commit 99cc429, 501 CPU-s) jitter_ps read 6.065, with the summing node at 4.67 ps, the pumps at 2.32 and 1.91 ps, the random part at 5.91 ps and the deterministic part at 1.35 ps. At tt (both commits, 834 and 634 CPU-s) and ff (99cc429, 780 CPU-s) the bench's box run stopped on 'Timestep too small' at every step that it tries, so no figure was printed. The mirror gates' leakage, about 0.15 nA, drops 0.11 mV across the resistor and lowers the ring's currents by 0.3%. The ring bench's tuning at tt (``benches/ring.py --tuning-only``, commit 99cc429) read f_low_ghz 2.0761, f_high_ghz 6.2179 and overlap_pct 71.92 against 2.0794, 6.2233 and 71.68, and the box run's lock point moved from vci 0.27748 to 0.27824 V.

Attempt 2 moved the filter to the gate of the bias's output device Nout (vbn to vbf, with an nmos switch and dummy), where the leakage of 16 fins of gate leaves an offset of about 5 µV, and left Nbias and Nout outside it (commit 4e1175c at 800 kΩ and 2 pF, and e87ae95 at 3.2 MΩ and 0.5 pF, whose smaller capacitor lets the core start as fast as without the filter). The screen at np read 28.6 nA (e87ae95), of which the diode gave 26%, Nbias 24%, Nout 17%, the base leg 11% and the resistor 7%. The ring's tuning at tt (e87ae95) read 2.0793, 6.2230 and 71.68, and in the start-up transient np stayed within 0.03 mV of its final value (0.1% of isum) from 30 ns on. At ss (e87ae95, 542 CPU-s) jitter_ps read 7.664, with the summing node at 6.62 ps. At tt the box run stopped again (4e1175c and e87ae95, 1458 and 232 CPU-s), at lock points 0.04 mV above the design's.

Attempt 3 added two changes to attempt 2 (commit 936c6e9). Nout and Nbias were made four times larger, so that ibr is four times the current at the same current density and the legs' currents stay as they were. This takes 110 µA more from the ring's supply and leaves the bias's own power as it is. The up sources' gate line filters (Cui and Cup) were raised tenfold to a 100 ns time constant, which in a screen of the pumps' .noise lowered their rms current noise from 3 to 30 MHz by 42%, most of it the replica servo's noise. The screen at np read 23.8 nA, with the diode at 38%, the base leg at 16% and the resistor at 10%. At tt the box run stopped again (959 CPU-s). At ss (441 CPU-s) jitter_ps read 6.211, with the summing node at 5.40 ps and the pumps at 1.48 and 1.19 ps. Attempt 1's summing node with these pumps would give about 5.6 ps at ss by root-sum-square of the figures above, not a run. The slower gate lines were not checked against the calibration bench or the loop's start, where they meet every trim change.

The box run at tt goes through at the design's own lock point by chance. Its deck from a standalone ``benches/model.py --box-only`` run of commit a21befc, which went through at 2 ps, stopped on 'Timestep too small' at 40 fs when only vci was lowered by 0.04 mV to 0.277437 V, and went through at 0.277515 V (both run by hand, ngspice alone), while the bench's own runs at 0.2775146 and 0.2775174 V stopped. Any change of the ring's currents by about 0.01% moves the lock point that far. None of the attempts is kept for this reason, and the design is as it was (commit 8be1b17). The filter of attempt 1 or 2 can come back once the box run goes through near the lock point. Even then jitter_ps stays over 5 ps. With the beta multiplier filtered, the summing node's own weak-inversion devices set a floor of about 4.7 ps at ss, near the shot noise of isum (35 µA at tt), and the pumps add about 3.7 ps. The floor falls only with a larger ring current, which changes the ring's tuning and the loop's gains.

Testbenches after the synchronous reset
---------------------------------------

With the ref-domain registers reset synchronously, three testbenches read the logic before the first rising edge of ref_clock under reset and saw x. The reset test (tests/rtl/reset_tb.sv) checked every output 1 ns after rstb fell, the logic bench's harness (benches/logic_cases.py) read band, hold and the other outputs at the start of its first counted cycle, and the band search testbench (tests/rtl/search_tb.sv) indexed its rate table with band on the reset's first edge, which made its edge position x for the whole run. The synthesis test also counted only ``$_DFF`` cells, and a synchronous reset maps to ``$_SDFF``. The reset test now checks sel and swap 1 ns after rstb falls and every output from the first rising edge on, the harness gives the logic one 1 ps reference pulse under reset before its counted cycles, the search testbench's edge model starts on the reset's first edge, and the synthesis test counts both kinds. The logic bench printed the same 66 case lines as before the change (0 failures, 0 reset unknowns, standalone runs of both).

Div domain at the band search's div1 rate
-----------------------------------------

With div1 constrained at 1 GHz, the highest rate it reaches during the band search, the first runs of the flow missed setup in the div domain by 630 ps at the slow corner. The requantizer's 15-bit ripple carry feeds the DWA thermometer and rotation (about 1.5 ns from the modulator's register in the synthesised netlist), and the modulator's 20-bit subtraction takes about 1.2 ns. Yosys's area mapping made it worse. A DWA pointer whose carry adds its unit after the rotation, proved equal to the original with Yosys (equiv_make, equiv_induct), still left the pointer's update 294 ps and the modulator 186 ps short, and the flow's parallel-prefix adders (SYNTH_WRAPPED_OPERATORS) need its hierarchical mode. These registers leave reset only after the search and the kick count, with the ring in the band picked for N.f, so div1 then stays under 500 MHz. The paths inside the div domain therefore have a multicycle of two, with the reason beside it in the SDC, and the RTL is unchanged.

Output budget of ratio
----------------------

A first budget of 300 ps from div1's fall for ratio, sel and swap (three ring periods at the band search's rate) left ratio 235 ps short after the clock tree, because the modulator formed ratio as n_int plus its carry, so the carry ran through a chain of half adders of the smallest size and then a long wire to the port. The budget is now taken from what the divider needs, two ring periods at N = 10 and 11 (600 ps at 3.3 GHz), and with it ratio was still 2 ps short after the repair at the clock tree and 6 ps after the repair at global routing, which a setup margin of 20 ps did not change. The modulator now forms n_int + 1 ahead of the carry and lets the carry choose between the two sums. Written as a multiplexer, synthesis folded it back into the adder, so it is an and-or with the sum kept as a wire (proved equal to the former modulator with Yosys, equiv_induct). The carry's path to the port fell from about 340 to 230 ps in the synthesised netlist, and the routed layout has no setup failure on ratio.

Flow run time
-------------

The first complete run of the stock flow on this logic (7743 cells without fill and taps, 523 flops, 117 of them the kit's set-reset flop) took 1423 CPU-s on one thread: 135 s in global routing, 125 s of it pin access, and 1094 s in detailed routing, with pin access again (130 s) and four passes of 357, 367, 164 and about 60 s (1273, 154, 108 and 0 violations). Padding of one or two sites either side of each cell (CELL_PAD_IN_SITES_DETAIL_PLACEMENT, CELL_PAD_IN_SITES_GLOBAL_PLACEMENT) cut each pin access step to about 20 s, and placement without timing drive saved about 20 s more. A lower density (35% utilisation, placement density 0.40) left 1454 violations after the first pass of detailed routing against 1522 at 40% and 0.50, and each of those first passes took about 6 CPU minutes, as before. The flow bench of commit 23b9cff took 1129 CPU-s, 961 of them in detailed routing (six passes of 308, 385, 112, 23, 0 and 81 s, with 1421, 121, 50, 1, 1 and 0 violations), and its planted fault 1179 CPU-s. The two take about 38 CPU minutes against the 16 given to them. The detailed router's first three passes each reroute every net, so their cost follows the cell count and the congestion on M2 and M3.

Three changes were then made. The planted fault's flow stops after the clock tree, since its slack is negative there (Control logic, Layout flow), so it is not routed. Synthesis uses the flow's area script (ABC_AREA = 1), which gave 7272 cells against 7578 (1718 INVx1 against 1393, 341 BUFx2 against 454). The global router holds back 0.7 of M2 and 0.6 of M3 in place of the kit's 0.25 (flow/fastroute.tcl), which lifts wires to M4 and M5. The kit's plain flop with an inverted output in place of DFFHQx4 (DFFHQx4 under dont_use) gave 7451 cells in synthesis, and 7480 with the area script, so it was not kept. The table gives the standalone runs of flow/run.sh on this design (one thread, five runs beside each other, the adjustment on M4 to M7 at 0.25 throughout). Every run ended with no routing or antenna violation and positive slack at both corners.

.. list-table::
   :header-rows: 1

   * - Settings beyond those of commit 23b9cff
     - Cells
     - Violations and CPU-s of the first pass
     - Detailed routing (CPU-s)
     - Flow (CPU-s)
   * - none (commit 23b9cff)
     - 8114
     - 1421, 308
     - 961
     - 1111
   * - ABC_AREA = 1
     - 7827
     - 1357, 295
     - 755
     - 933
   * - 0.5 on M2 and M3
     - 8114
     - 1270, 294
     - 745
     - 935
   * - ABC_AREA = 1, 0.5 on M2 and M3
     - 7827
     - 1107, 277
     - 825
     - 997
   * - ABC_AREA = 1, MAX_ROUTING_LAYER = M5
     - 7827
     - 1269, 286
     - 949
     - 1128
   * - ABC_AREA = 1, padding 3 and 2 sites
     - 7830
     - 1140, 254
     - 707
     - 882
   * - ABC_AREA = 1, 55% utilisation, density 0.65
     - 7816
     - 1172, 233
     - 732
     - 903
   * - ABC_AREA = 1, 0.7 on M2 and 0.6 on M3
     - 7827
     - 998, 219
     - 702
     - 873
   * - ABC_AREA = 1, 0.7 on M2 and 0.6 on M3, padding 3 and 2 sites
     - 7830
     - 870, 223
     - 547
     - 718

The last pass of detailed routing, on a few stubborn tiles, took from 0 to 190 CPU-s (120 s in the last row, 187 s with MAX_ROUTING_LAYER = M5) depending on where the last violations fell, so a small change to the design or the settings can move the total by that much. Padding and the denser floorplan also shortened the first pass. Padding of 3 and 2 sites together with the adjustment (last row, worst slack +20.3 ps, hold at the fast corner) ran last and has had no sign-off run, so the flow keeps padding of 2 and 1 sites. With the settings of the row before it, `signoff sim signoff/cpll.toml flow --corner tt` met both rows in 856.6 CPU-s (detailed routing 672 s, its stubborn-tiles pass 111 s), and the patched flow stopped after the clock tree in 89.9 CPU-s (standalone run), 946.5 CPU-s together against the 960 given to them. The margin is 13.5 CPU-s, less than the stubborn-tiles pass varies, so the two can exceed their share after a change to the logic.

Flow under an outer parallel make
---------------------------------

In the first .ci/run with the flow bench (commit c397fc8) the flow stopped at once in its clock tree stage with "No rule to make target ... 2_1_floorplan.sdc". .ci/run calls ``make -j2 pytest signoff``, so signoff, the flow bench and the flow's own make inherited the outer make's jobserver in MAKEFLAGS, and the stock flow's steps ran out of order. The flow bench's runs under ``signoff sim`` had no outer make, so they did not show it. The same start of flow/run.sh under a ``make -j2`` stopped the same way within 40 s. flow/run.sh now clears MAKEFLAGS, MFLAGS and MAKELEVEL and runs the flow's make with -j1. The layout fault's run failed the same way there, so signoff counted three of four faults caught.

Lock time at ss with one preset tap
-----------------------------------

The model bench's lock_us was 1.72, 1.95 and 1.65 µs at tt, ss and ff against the 2 µs limit and the 1.8 µs aimed at. The start-up held the loop for 374 reference cycles, and the preset's one mid-window tap left band 0 at N.f = 10.3 running 7.46% slow at ss, which took 456 ns to settle. The search's trial counts were cut from 32 to 24 cycles, the preset divider got five taps that the kept band's 64-cycle count chooses from, and the release came 366 cycles after run. With taps 0.02 vdd apart (14 mV, about 1/32 of f at tt, one tap beyond 1/64 of the target and two beyond 3/64) the top tap moved that case only 4.6% at ss, where the ring's gain at mid-window is lower, and lock_us was 1.84 µs there (model, the model bench's lock part on its block measurements at ss, with the taps 14 mV apart in a version that was not committed). With taps 0.03 vdd apart and the thresholds at 1/48 and 3/48 the case starts 0.62% slow and settles in 296 ns, and lock_us is 1.76 µs at ss (``benches/model.py --lock-only``, commit 64a6ec8).

First box after the div domain's reset
--------------------------------------

In the cycles runs e(0) missed the step d by 9.5 ps at ss and 10.8 ps at ff, with the two warm-up boxes at +42 and -42 ps about their mean. The modulator's accumulator and carry reset to 0, so the first divider edge after the release ran a cycle of N and carried no units while its lag, counted back from the later edges, was f VCO periods (84 ps at N.f = 14.3 at ss). The modulator now stands until its first update as if it had just stepped from a lag of 0 (lag 1 - f and a carry for a fraction other than 0), so the first cycle is N + 1 and the first box has no lag to cancel. The first version selected the start lag in front of the requantizer and cut the flow's setup slack after the clock tree from 129.1 to 5.7 ps (DWA sel, slow corner, commit 069b90f), so the requantizer takes the start lag by a flag of its own, which gave 58.8 ps after the tree and 113.8 ps routed (commit e852630). A cycles run at ss then put the warm-up boxes at -1.50 and +1.50 ps and e(0) 2.24 ps from d (benches/cycles.py, commit e17e39f).

Integral gain against the proportional trim
-------------------------------------------

The logic trims kp on each die with the proportional sink bias (the trim legs into NNdp in loop_filter), while the integral sinks had a bias of their own (six irep units into NNdi). ki/kp therefore followed the trim code, which spans 15 to 30 units against the fixed six, as well as Ci and the transconductor's gain. The integral sinks now take their gate from dp through their own filter (Rfi and Cfi), at the proportional sinks' current density, so every trim code scales both pumps alike and an integral unit stays a quarter of a proportional one. The calibration bench at tt (commit 5927285) reads the proportional over integral sink current at the middle trim as 3.99, against 3.83 when the two diodes differed in density at code 8. The planted fault proportional_mirror, which had halved NNdp, would now scale both pumps and leave that ratio as it is, so it doubles the proportional unit sink in pfd_dac_unit instead.

The model bench now prints the time constant of the slowest closed-loop mode (slow_mode_ns) beside pm_min_deg, from the linear part with its gain fitted to the edge-by-edge bandwidth and the loop delay as an eighth-order Pade approximant. With the trim applied to both pumps it read 119.6, 140.4 and 82.4 ns at tt, ss and ff (commit 65cfa87), with pm_min_deg 58.13, 61.55 and 52.68, and lock_us rose at ss from 1.95 to 2.10 us against 2, since band 0 at N.f = 10.3 takes trim 3 there and its integral current fell to 18/24 of the fixed bias it had, which lengthened its settling from a preset 7.5% off from 456 to 600 ns. A Ci about 17% smaller would bring it back under 2 us if the settling scales with 1/ki (an estimate, not run), and takes the least margin at ff under 50 degrees in the study below. The slow rows are those locked near either end of the vci window, where the transconductor's gain is lowest (in the ring's tuning table at tt, Kvco/f is near 1.5 per volt at 0.18 V and 1.0 at 0.38 V against 2.4 at 0.25 V), so at ff ki/kp spans 0.041 (N.f = 12.5 in band 2, vci 0.182 V) to 0.155 (N.f = 17.9 in band 5, vci 0.235 V). A row near the middle of the window is underdamped, with a slow mode of 21 to 25 ns, while a row at an end is overdamped, with its slow mode near 1/wz. A model study on the rows of the run at ff took each row's kp and ki as printed, fitted the summing node's pole to its margin (which then gave every row's printed slow mode within 0.4 ns) and scaled ki as Ci would scale it. Ci 10%, 20%, 40% and 50% smaller gave a least margin of 50.5, 47.9, 41.3 and 37.0 degrees and a slowest mode of 72.6, 62.6, 41.8 and 30.1 ns, so no Ci alone meets both aims while ki/kp spreads that far. Ci stays at 1.7 pF. The transconductor is unchanged. Flattening it (a degenerated pair, or two pairs on two references) moves the ring's tuning, the reference divider that the loop bench's starting state reads and every figure that follows from them, and no such circuit has been run. With the shorter start-up (366 reference cycles and the preset tap picked from the count) merged beside it, lock_us reads 1.684, 1.824 and 1.652 us at tt, ss and ff in the .ci/run of commit 5b6f14c, so the row is met, 0.024 us short of the 0.2 us spare aimed at at ss (signoff/pending, lock_margin).

Box run stops at ff
-------------------

After the integral bias change the model bench's box run at ff stopped on "Timestep too small" at 2 ps, at 2 ps with the tighter charge tolerance, at 3 ps and at 4 ps (commit 9f0c81d, at 2.55 ns in the last), with singular matrix warnings on the internal nodes of nnsi and nnqsi, the series switch between qi and ni and its dummy. At tt the run at the lock point had needed the tighter charge tolerance. The box deck held both the pump nodes and the loop nodes with voltage sources, so each closed series switch sat between two sources with no voltage across it. With the loop nodes left to follow the pump nodes through those switches, and nodesets at vci and vnp, the same deck went through at 2 ps at the first try at ff (346 s of ngspice alone) and at tt (219 s), and the model bench at ff took 463 CPU-s against 925 in the .ci/run of commit 6cb1d70.

np's box charge against the trim code
-------------------------------------

With the integral sinks biased from the proportional sinks' node, the proportional pump stays four integral pumps at the same current density at every trim code, switches included, so the switches' stored charge scales with the current on both pumps together. np's charge where ni nets none, at the box bench's pump codes 512 and 513, read -0.084, 0.101 and 0.073 unit boxes at tt, ss and ff (model bench, commit 65cfa87) against -1.47, -0.77 and -1.21 before, and at trim codes 0, 8 and 15 -0.009, -0.082 and -0.171 at tt, 0.272, 0.045 and -0.259 at ss, and 0.065, 0.053 and -0.008 at ff (``benches/model.py --box-only --box-trims 0 8 15``, commits 65cfa87 and 26783bb), against -1.17, -0.20 and +0.47 at codes 5, 9 and 13 at tt before. In the loop each pump's up current is calibrated on its own DC ratio, which moves np's charge by 32 times the difference of the two raw ratios times W over the VCO period. At ss np's raw ratio lies 1.2% under ni's (calibration bench, 0.9888 against 1.0008), so with both ratios at one np nets 0.73 unit boxes at the logic's trim and 0.46 to 1.06 over the codes, while tt and ff stay within 0.28. A calibration on the net charge of a whole box would remove it, and was not built. In the model the nominal die's within-cycle TIE at N.f = 14.3 moves by under 0.1 ps when np's box charge is left out (tie_within_cycle_nominal_pp_ps, 5.32, 4.12 and 6.98 ps at tt, ss and ff), so the model's swing is the box's own up pulse and sinks. The worst seed's figure (12.7 ps at tt) is taken over 30 mismatch seeds with a 5 ps skew and 2048 cycles, while the transistor loop's 3.9 ps (350 ns run at tt before the integral bias change) comes from one nominal die over its last 20 cycles, so the nominal figure of 5.32 ps is the one to set beside it. The loop bench has not been run on this design.

Box width with every wire load doubled
--------------------------------------

W comes from three inverters starved by copies of the ring's tail, three unstarved inverters between them and one 840 nm stage. Their nodes have 8 to 16 fins, where a wire load of 0.15 fF is a large share of the load, so with every wire load doubled W grew 7.1% at ss while the ring's period grew 0.9%, and the spur at ss failed (Whole loop at ss and ff, and the spur with every wire load doubled). A chain of ten differential copies of the ring's stage at a sixteenth of its size was built in its place (circuits/box_width.sp). Each copy has the ring's cross-coupled pair, a load for the ring's three phase buffers, a sixteenth of a phase's wire load and its own tail from np with twice a ring stage's share of the ring's tail, because in the ring each falling edge draws on the whole tail through the shared rail vsr. benches/box_width.py (`make box-width`, WIRES=double for the margin) runs the ring bench's deck with the chain added and prints W over the ring's period at band 0 at the bottom of the vci window, band 4 at mid-window and band 7 at the top. The chain alone moves by 0.3 to 0.9% with the doubled wire load, where the starved chain's devices in the same deck moved by 2.7 to 4.4% at tt (README, Parasitic margin).

The chain is not placed in pfd_dac. With it (commit 798550b) the model bench's box run at ff stopped on "timestep too small" at every step that it tries, at 0.15 fF (the last run at 4 ps at 2.41 ns) and at 0.3 fF, while the same run with the starved chain and the same ring went through at 2 ps (standalone benches/model.py --box-only at ff). With the ten copies the box run's W still grew by 4.4% at ss with the doubled load (441.5 to 461.0 ps) and the spur there stayed at -33.78 dBc, because the reset path after the chain (updb, e, rstn, rst, the up state's reset and upb) has nodes of 2 to 4 fins, each with a whole wire load, and makes about 65 ps of the box. With the starved chain and the wider ring the spur at ss with the doubled load reads -33.77 dBc (W 463.6 ps, commit a324e09). The chain can go in once the box run at ff is robust, and the spur needs the reset path's share of W to follow the ring as well. This is open (signoff/pending, parasitic_margin).

Two builds of the copies were tried before. Copies on one shared source rail with a quarter of the ring's tail did not follow the current, because the rail sits at 0 V between boxes and takes up the charge of the falling nodes: W was 281, 266 and 216 ps at tt from 2.1 to 6.2 GHz (0.59 to 1.34 periods). Copies at a quarter of the ring's size with their own tails of 48 or 64 fins stopped on "timestep too small" in the width deck at tt, and they would have put 1280 fins of gate on np, where the starved chain has 48 (the sixteenth puts 320 there). The width deck stops on "timestep too small" at band 7 at tt with the doubled wire load at the tuning table's 4 ps step, so it runs at 2 ps.

Wider ring against the box run at ss
------------------------------------

The ring's core (main chain and cross-coupled pairs), its tail and the phase buffers' first stage were made twice as wide for the phase spacing (commit 3d889d3), with the summing node's diode, the replica and the mirrors as they were, so vnp and irep stayed put (0.2586 V at tt before and after). The ring bench read spacing_error_ps 1.880, 1.585 and 2.123 ps at tt, ss and ff against the limit of 3 and the 2.5 aimed at, with f_low, f_high, overlap, ring_temperature and the crossings still met, for about 0.42 mW more in the ring and buffers at tt (standalone runs of commit a324e09). With the pumps' integral bias taken from the proportional trim and the shorter start-up merged beside it (commit a44a124), the model bench at ss stopped in its box run on "timestep too small" at 5.94 ns at every step that it tries (standalone run, 404.1 CPU-s). Run by hand, the same deck stopped at 3.71 ns at 1.5 and 2.5 ps and at 3.71 and 8.17 ns with Gear integration at 2 and 3 ps, each time while a retiming flop's internal nodes in pfd_dac switched (fa_p1, fb_p1 and their neighbours, 0.1 to 0.17 V). The same bench with only the ring and the buffers taken back went through at 2 ps. The box bench has no ring, so the wider ring moves only its lock point (vci and vnp at ss from the ring's tuning), and the stop is an edge coincidence of the kind that made the box run at tt pass only by chance (Random jitter estimate over its limit). The wider ring is therefore not kept, and the phase spacing row stays open with the figures above as its best. It can come back once the box run goes through at every lock point.

Transconductor gain against the band and the window
---------------------------------------------------

The vci transconductor had one pair for the floor and one switched in with each band leg, every pair at the floor's current density, so its gain grew with the band as the floor plus the legs (1 + 0.25 b). Each pair's steering was also bunched near vref, so its gain over the vci window was bell-shaped. Because an integral unit sink is a quarter of a proportional one at every trim code, ki/kp equals gm over 4 Ci fref, and it followed both. With Ci at 1.7 pF the model bench read ki/kp 0.076, 0.098 and 0.108 in bands 3, 5 and 6 near 0.23 V at tt, a third of the middle's value in the rows locked near either end of the window, and a slowest closed-loop mode of 119.6, 140.4 and 82.4 ns at tt, ss and ff (commit 65cfa87). A tuning study on commit 23d5f9a (cpll.tuning, 11 vci points in bands 0, 3 and 7 at tt, 40 CPU-s) read the summing-node current's slope against vci as 28 to 85 to 41 uA/V in band 0, 49 to 147 to 71 in band 3 and 76 to 230 to 111 in band 7.

The transconductor was rebuilt as one pair whose tail is split in two halves of 25 units of ibr / 80 each, with a 3 kΩ resistor between the two sources and the other drain on a diode like the summing node's. The tail does not follow the band, so the gain is the same in every band, and the resistor spreads the steering over the window. The pair at the bottom of the window still carries about 9 uA into np, so the floor was cut from 32 to 16 units and each band leg was raised from a quarter of the old floor to 10 units a step, to keep f_low and f_high. The reference divider was cut to a quarter of its resistance (104 kΩ and 71 kΩ, 1 pF), which takes its settling from 170 to 42 ns at the same share of vdd and lowers its noise density by four.

Every attempt below is from the same tuning study at the corner (bands 0 and 7), on uncommitted variants of commit 23d5f9a:

.. list-table::
   :header-rows: 1

   * - Transconductor
     - Slope against vci (uA/V)
     - Band 0 low, band 7 high (GHz)
     - Result
   * - split tail 2 x 15 units, 5 kΩ, other drain to vss, floor 32
     - 53 to 70, tt
     - 2.42, 5.16 at tt
     - flat, but the pair balanced near 0.33 V and f_low is too high
   * - split tail 2 x 20 units, 3 kΩ, other drain on a diode
     - 67 to 88, tt
     - 2.60, 5.45 at tt
     - balanced near vref, f_low too high
   * - as above with 5 kΩ
     - 57 to 75, tt
     - 2.72, 5.39 at tt
     - flatter, less span
   * - split tail 2 x 25 units, 3 kΩ, floor 24
     - 68 to 96, tt; 42 to 61, ss; 107 to 137, ff
     - 2.54, 5.49 at tt; 2.41, 4.60 at ss; 2.64, 6.08 at ff
     - f_low over 2.5 GHz at tt and ff
   * - as above, floor 16 and legs of 10 units a step (built)
     - 68 to 96, tt; 42 to 61, ss; 107 to 138, ff
     - 2.20, 5.61 at tt; 2.15, 4.71 at ss; 2.26, 6.21 at ff
     - range met at every corner
   * - split tail 2 x 25 units, 8 kΩ, floor of 1 unit
     - 43 to 63, tt; 28 to 44, ss; 68 to 86, ff
     - 1.90, 5.12 at tt; 1.80, 4.33 at ss
     - f_high under 4.5 GHz at ss

Heavier degeneration does not narrow the spread between corners, because the pair's own gm follows its tail, and the tail follows ibr, which is 17% lower at ss and 27% higher at ff (band 7's current at the bottom of the window), while the pair's gm for a given current moves the same way. The gain at ss and ff is about 0.66 and 1.44 times that at tt, while the logic's trim holds kp at every corner, so ki/kp spreads by 2.2 from ss to ff and no Ci meets both the margin at ff and the slow mode at ss.

With Ci at 0.85 pF the model bench (standalone, Ci as in commit d4180f4) read pm_min_deg 54.10 and slow_mode_ns 23.86 at tt, ki 0.0275 to 0.0385 against kp 0.314 to 0.363, lock_us 1.592 (515.2 CPU-s), and at ff pm_min_deg 46.45 under the 50 of the phase_margin row, slow_mode_ns 25.87 and spur_dbc -34.37 (438.0 CPU-s). In that run at tt the jitter estimate stopped, because the kicked run's last edge, about 5 ps later than the reference run's, fell past the stop time, so the two runs now drop the edges of their last half period (tests/test_noise.py). Ci was then set to 1.1 pF. The model bench on commit 4cbf15f (standalone, each bench's simulations one at a time) reads pm_min_deg 58.11, 61.32 and 51.93 and slow_mode_ns 39.95, 100.44 and 24.67 at tt, ss and ff, with lock_us 1.644, 1.728 and 1.564, so the margin's row is met at every corner, 0.07 degrees under the 52 aimed at at ff, and the slow mode is over the 35 ns aimed at at tt and ss. At ff spur_dbc reads -32.58 dBc against -35, the fractional tone at 15.67 MHz near fraction 0.0627 (seed 30), with DWA's gain 16.83 dB, where the run with Ci at 0.85 pF read -34.37. The ring bench on the same commit meets f_low, f_high and band_overlap at every corner, but at ff two targets picked in band 0 at 0 C (2.5 and 2.6 GHz) leave the window at the other end of the temperature range (temperature_misses 2), whose cause was not run down. On the new tuning table the logic bench's settle_time case at 3.575 GHz had one search window whose band was the one before, so it no longer measured every window. The flat transconductor broke two rows that the design meets (the spur and ring_temperature at ff) and a logic bench case, so it is not kept, and the design keeps the band-switched transconductor with Ci at 1.7 pF, whose slow mode is 120, 140 and 83 ns at tt, ss and ff. The jitter estimate's fix for the kicked run's last edge is kept (tests/test_noise.py).

Kick run of band 7 at ff
------------------------

In the first .ci/run of this design (commit a8e81c1) the model bench at ff stopped in the bandwidth count's kick run of band 7 (the ring's tuning deck with the kick's up current on the summing node), on "Timestep too small" at 1.36 ns of the kicked point at the tuning's 4 ps step. The same deck went through at 2 ps, run by hand (2.7 and 3.7 s of analysis). The ring's tuning now runs a transient that stops on its step once more at 2 ps (model/cpll/tuning.py, FINE_STEP, with tests in tests/test_tuning.py), and a run that stops at 2 ps still fails. In the .ci/run of commit 5b6f14c the kick run of band 7 at ff took that second run and the model bench at ff met its rows.

DWA at the exact fractions 1/2 and 1/4
--------------------------------------

With the spur row's fractions widened to the exact 0.25 and 0.5 (N = 14, DWA and swapping on, 30 seeds, 5 ps skew), the model bench's plant of commit f53f83e read the largest tone at -32.76 and -33.79 dBc at tt and -30.96 and -32.59 dBc at ff, at 62.5 MHz, against -35 (ss -36.13 and -36.86), while 0.5 - 2^-20 read -40.24 dBc at tt. At an exact 1/2 or 1/4 the first-order modulator's lag repeats every two or four boxes (codes 16 and 0 at 1/2), so the plain rotation came back to the same groups of units every four or eight boxes, and the mismatch between those groups was a fixed charge pattern, a tone at fref/4 that DWA's first-order shaping does not move and swapping does not touch. The spur row's fractions had been chosen one step of 2^-20 away from the simple ones, where the pattern drifts, so the bench never ran the case.

Fix: the DWA pointer keeps the unit where its present turn began, and when it comes back to it (the units since then are whole turns, each used alike, so their mismatch sums to zero) the next turn begins at the unit that a 15-bit LFSR gives (rtl/dwa_pointer.sv). The charge of every box and the first-order shaping are unchanged. The same plant then reads -39.90, -43.74 and -36.18 dBc at 0.5 and -40.58, -42.73 and -38.69 dBc at 0.25 at tt, ss and ff; at ff the largest tone is now the 125 MHz tone at 0.5 that 0.5 - 2^-20 also shows (-36.55 dBc), which comes with the code's alternation, not with the units' order (standalone runs of the bench's functions with the logic's cycle model, whose sequences the RTL tests match edge by edge).

Bandwidth count on the whole top cell
-------------------------------------

The model bench took each band's trim from a count on the ring's tuning deck, with the kick's up current forced into the summing node as the model gives it: the calibrated ratio times the sinks at the kick's vnp, on a diode curve that stopped at the tuning table's largest isum. The chip counts on the whole top. Run there (benches/count.sp, cpll.count_deck), the count at tt in band 5 read d/n0 0.393 and wrote trim 12 in the .ci/run of commit 2c7a148, where the ring-bench count read 0.487 and wrote 7, and in that run bw_max_mhz read 27.617, 26.941 and 24.899 at tt, ss and ff against 24, and count_code_error 7, 4 and 5. The units deck at tt (nominal devices, trim 8) showed the first cause: above vnp 0.28 V the proportional up current fell under the sinks, 6.6% at 0.29 V and 18% at 0.30 V, because trim leg 9 (89 LSB, the leg that code 512 turns on) passed onto yp through one lvt switch of two fins whose source sits on yp, and fp9 rose to 0.63 V. The up source's replica has no such switch, so its loop did not see the loss.

The proportional legs' switches were made slvt with two fins for every 22 LSB of leg or less (commit a40ec34). The up current then stayed within 1.3% of the sinks up to 0.30 V at tt, band 5 at tt wrote trim 8, and ff met both bandwidth rows, but bw_max_mhz read 24.640 at tt and 26.172 at ss (.ci/run of commit ce0e978, stopped in the loop bench once these figures were in). The same run read the cycles run at ss with a residual of 18.04% against 16.33 and an agreement of 5.47% against 4.61, and swap_gain_db at ff 2.94 against 3.81. Why those figures moved was not run down (the wider switches add capacitance on yp, which the up pulse steers every box). Those rows' figures are worse by over a tenth, so the change was taken back (commit 5b7e428).

With or without those switches the upper bands over-trim. The kick nearly doubles isum, and in the upper bands the ring's frequency then rises far less than its small-signal gain at the rows' lock points: at ss in band 7 on the circuits of commit a40ec34 f rose 31% for 77% more isum, d/n0 read 0.307 and the count failed, and band 6 wrote trim 15 where 10 centres its rows. Two more attempts were run on the circuits of commit a40ec34, and neither is kept. With the up source's steering switches and its replica switch slvt and the replica pair's tail mirror four times wider, the kick-high run of band 7 at ss read 6.00 GHz against 5.87, d/n0 still 0.34. A smaller kick, the count at trim 0 emulated on the whole top at ss, raised the response per unit of current by 14% in band 7, but the rule then calls for code 17 in band 7 and 12 in band 6 against the centring 10. A count whose kick stays small against isum needs either a longer window or a finer count than 64 cycles at ratio 10 gives, since d would fall to about 10, so bw_high and count_code_error stay open.

Bandwidth count over the CI run's CPU
-------------------------------------

The .ci/run of commit 2c7a148 printed 224.2 bench CPU minutes against the 200 that the CI run is held to, where that of commit 3b35a0a printed 110.6. The bandwidth count on the whole top cell started each run from the pumps' operating point with np held at the summing-node voltage that the model's kick gives. In the upper bands that kick overshoots the whole top's (band 5 at tt: isum 102.94 uA in the model against 89.73 on the whole top), so the kick-high runs settled for 1.5 ns, read 2 ns and were made again in 4, 5 and 3 bands at tt, ss and ff, and the model bench took 38.8, 34.8 and 36.7 CPU minutes there.

Fix: each run's operating point holds the ring's phases, the logic's state and ni, and leaves the loop filter's nodes, the pump bias nets and np to nodesets at the guess, so np starts where the kick's up current and the diode balance and the run needs only the ring's start (0.5 ns) before its window. The window was first 1.5 ns, which in the first .ci/run with the free start (commit 0bcc635, stopped there) held only 3 rising edges of band 0 at ss and stopped the model bench, so it now lasts six periods of the tuning table's frequency at the middle tap. A run whose operating point fails, or whose np moves more than 2 mV, is made again with np held as before. In standalone runs of the count deck (whole top cell on transistors) of band 5 at tt with kick high (vci 0.275 V) np stayed within 0.1 mV of its operating point, and the frequency read 6.3750 GHz with 1.5 ns of settling and a 2 ns window against 6.3772 with 0.5 and 1.5 ns. A standalone model bench run at tt (commit ce9c212, the count on transistors) made no run again and took 964.4 CPU-s. Band 5 there wrote trim 13 (d/n0 0.381), where the held start of the 2c7a148 run had written 12 (0.393). In the .ci/run of commit f260b1b no run was made again at any corner, the model bench took 15.1, 18.7 and 18.6 CPU minutes at tt, ss and ff, and the benches 141.9. The circuits are unchanged, but the steadier count moved trims: ss wrote the codes of the 2c7a148 run, tt wrote 13 in band 5, and ff wrote one code more in bands 2, 3, 5 and 7 (2, 3, 4, 5, 6, 9, 11 and 15), so at ff bw_max_mhz read 25.915 against 24.899, swap_gain_db 3.81 against 4.08 and spur_dbc -36.18 against -36.66, and jitter_ps 11.615 against 11.885.
