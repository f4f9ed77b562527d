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
