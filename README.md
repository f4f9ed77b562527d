# cumulative-charge-pll

cumulative-charge-pll is a fractional-N ring PLL for the clocks of a DRAM interface PHY. It multiplies a 250 MHz reference by N.f = 10.0 to 18.0 to give 2.5 to 4.5 GHz in eight phases, on ASAP7 FinFETs at 0.7 V ±5% from 0 to 105 °C. The loop is 20 MHz wide to suppress ring and supply noise. At that width the divider's quantization error would pass, so a mismatch-compensated PFD/DAC cancels it at its source: the error of every divider edge is requantized to 5 bits and a carry, and that many of 32 unit sinks start one VCO period early, inside a charge box that closes on the reference. DWA rotates the units, beginning each whole turn of the array at a unit that an LFSR picks so that no ratio holds them on a short pattern, and a second LFSR swaps the two retiming paths, so unit and path mismatch become noise instead of spurs. The technique follows "Design of a Wideband Fractional-N Frequency Synthesizer Using CppSim" (S. E. Meninger), sections "Wideband Synthesizer Architecture" and "Qualitative Explanation of PFD/DAC Operation: The Charge Box".

This is a pre-layout design on predictive models. Circuits are hand-written SPICE for ngspice 45, the logic is SystemVerilog, co-simulated in ngspice through d_cosim and Verilator, and the measurements are a Python package.

The reference manual for integrating the IP is the [datasheet](doc/datasheet.rst).

## Block diagram

```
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
```

| Block | File | Contents |
|---|---|---|
| pfd_dac | circuits/pfd_dac.sp | tri-state PFD whose reset waits for the up state through the delay W, two TSPC retiming flops with swap multiplexers (Div0, Div1), 32 placements of one unit cell (pfd_dac_unit) with two always-on sinks whose drains are steered between the pump node and its hold node, with a dummy switch of half the width on each pump node |
| loop_filter | circuits/loop_filter.sp | always-on up sources of both pumps, steered like the sinks and each biased by a replica of source and sink held at its own pump node's voltage, the proportional pump built of four integral pumps, followers that hold hi and hp at ni and np, Ci, the preset from a mid-window tap of a 4 kΩ divider through a T switch, 4-bit proportional trim from 0.48 to 0.92 uA a unit, a 10-leg Fibonacci trim of each up source with series switches between each pump node (qi, qp) and its loop node and two auto-zeroed calibration comparators, vci window comparators |
| ring | circuits/ring.sp | four pseudo-differential stages on a current-summing node, 3-bit band legs, a vci transconductor in four segments switched with the band code, replica output |
| divider | circuits/divider.sp | TSPC 2/3-cell multi-modulus chain with range extension, ratios 10 to 18 |
| bias | circuits/bias.sp | beta multiplier whose resistance is half a triode nmos, so that the ring current holds over temperature and follows the resistor by about a quarter, with start-up |
| outbuf | circuits/outbuf.sp | inverter chain for one phase with its load, also used for the divider and retiming taps |
| cpll | circuits/cpll.sp | top cell, instances only |
| logic | rtl/ | cpll_ctrl: register block, start-up sequencer, band search, lock detector and trim table (reference domain), first-order modulator, requantizer, DWA pointer and swap LFSR (div domain), and the co-simulation wrapper (doc/logic.rst) |
| model | model/cpll/ | the loop model, linear and edge by edge, with its parameters measured from the blocks at each corner (doc/model.rst) |

## Results

Figures marked schematic come from transistor-level simulation in ngspice, with the logic co-simulated where the loop runs. Figures marked model come from the model bench (benches/model.py), which measures the blocks at the corner and runs the loop model (doc/model.rst). Random jitter is an estimate from .noise and impulse sensitivity (doc/model.rst, Jitter estimate). Open rows and parts are listed in signoff/pending.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Lowest frequency of band 0 (GHz) | 2.08 | 1.92 | 2.27 | at most 2.5 | ring bench, schematic (R) |
| Highest frequency of band 7 (GHz) | 6.22 | 5.18 | 6.88 | at least 4.5 | ring bench, schematic (R) |
| Least band overlap (%) | 71.7 | 67.2 | 72.8 | at least 10 | ring bench, schematic (R) |
| Phase spacing error at 4.5 GHz, worst of 30 seeds (ps) | 2.71 | 2.29 | 3.05 | at most 3 | ring bench, schematic (R) (signoff/pending) |
| Targets that leave the vci window after a move between 0 and 105 °C |  | 0 | 0 | 0 (project row) | ring bench, schematic (R) |
| Crossing: f_low, f_high (GHz), overlap (%) |  | 2.02, 5.33, 66.7 (R and C -20%) | 2.04, 6.37, 73.5 (R and C +20%) | 2.5, 4.5, 10 (project rows) | ring_crossing bench, schematic (R) |
| Divider miscounts, pairs 10/11 to 17/18 alternating | 0 | 0 | 0 | 0 | divider bench, schematic (R) |
| Residual up-to-sink ratio error after the pump calibration, worst of 3 seeds (%) | 0.34 | 0.22 | 0.30 | at most 0.5 (project row) | calibration bench, transistors (R) |
| Proportional over integral sink current at the middle trim | 3.99 | 4.00 | 3.98 | 3.4 to 4.6 (project row) | calibration bench, transistors (R) |
| Least closed-loop bandwidth after trim (MHz) | 16.64 | 17.14 | 17.34 | at least 16 | model bench, model (R) |
| Greatest closed-loop bandwidth after trim (MHz) | 27.62 | 26.94 | 25.91 | at most 24 | model bench, model (R) (signoff/pending) |
| Bandwidth count, trim codes from the code that centres its band's rows | 7 | 4 | 5 | at most 1 (project row) | model bench, whole top cell on transistors and model (R) (signoff/pending) |
| Least phase margin (deg) | 58.28 | 62.07 | 53.34 | at least 50 | model bench, model (R) |
| Slowest closed-loop mode, worst row (ns) | 119.6 | 140.8 | 82.8 | 35 aimed at | model bench, model (R) (signoff/pending, integral_gain) |
| Largest spur, DWA and swapping on, 30 seeds (dBc) | -39.90 | -39.50 | -36.18 | at most -35 | model bench, model (R) |
| Reference tone, DWA and swapping on (dBc) | -42.73 | -44.60 | -41.01 | reported | model bench, model (R) |
| Fall of the largest spur with DWA (dB) | 22.18 | 19.74 | 19.45 | at least 10 | model bench, model (R) |
| Fall of the largest spur with swapping, 5 ps skew alone (dB) | 10.00 | 9.15 | 3.81 | at least 10 | model bench, model (R) (signoff/pending) |
| Fall of the largest spur with swapping, unit mismatch and skew together, worst seed (dB) | 8.22 (seed 26) | 8.12 (seed 12) | -0.54 (seed 27) | reported | model bench, model (R) |
| Supply-induced jitter for 2 mV ripple (ps pp) | 7.28 | 20.84 | 26.57 | at most 80 | model bench, model (R) |
| Integrated jitter, 100 kHz to 125 MHz at N.f = 14.3, estimate (ps rms) | 12.03 | 11.13 | 11.62 | at most 5 (stretch 4) | model bench, model with .noise and impulse sensitivity, estimate (R) (signoff/pending) |
| Lock from reset, both calibrations included (us) | 1.684 | 1.824 | 1.652 | at most 2 (1.8 aimed at) | model bench, model (R) |
| TIE within a reference cycle, worst seed (ps pp) | 11.93 | 10.22 | 13.81 | 4 aimed at | model bench, model (R) |
| TIE within a reference cycle, nominal die without skew at N.f = 14.3 (ps pp) | 5.32 | 4.68 | 6.69 | 4 aimed at | model bench, model (R) |
| W over the VCO period at the lock point | 1.544 | 1.539 | 1.562 | about 1.5 | model bench, box run on transistors (R) |
| np's charge where ni nets none (its own unit boxes) | -0.084 | 0.107 | 0.074 | 0.2 aimed at | model bench, box run on transistors (R) |
| np's charge where ni nets none at trim codes 0, 8 and 15 (its own unit boxes) | -0.009, -0.082, -0.171 | 0.272, 0.045, -0.259 | 0.065, 0.053, -0.008 | 0.2 aimed at | box runs on transistors (L) |
| The same at the logic's trim with both up-to-sink ratios calibrated to one (its own unit boxes) | -0.06 | 0.73 | -0.19 | 0.2 aimed at | from the box run's charges and ratios (C) |
| Seeds that fail (out of lock, box past W, replica at a rail) | 0 | 0 | 0 | 0 | model bench, model (R) |
| Logic bench failed cases, outputs unknown after reset | 0 of 68, 0 |  |  | 0, 0 | logic bench, behavioural plant, no corner (R) |
| Logic layout: routing and antenna violations, worst setup and hold slack at the kit's slow and fast corners (ns) | 0, 0.017 |  |  | 0, at least 0 | flow bench, OpenROAD layout, no corner (R) |
| Closed-loop settling (ns) | not settled in 250 ns: the TIE drifts 85.5 ppm over the last 80 ns against 10, from a start 106.7 ps from lock | | | at most 300 | loop bench, schematic (R) (signoff/pending) |
| Closed-loop settling, settling run (ns) | | not settled in 300 ns: the TIE drifts 104.8 ppm over the last 80 ns against 10, from a start 168.5 ps from lock | stopped before its end (no figure) | at most 300 | settling bench, behavioural oscillator core and divider, other blocks transistors (S) (signoff/pending) |
| Settling run's fits: core law (ppm), divider delay (ps) | | 31.7, 2.62 | | reported | settling bench (S) |
| Power in lock (mW) | 0.971 | | | at most 32 | loop bench, schematic (R) |
| TIE swing within a reference cycle in lock (ps pp), reference spur of the tail (dBc) | 3.41, -51.36 | 2.58 (settling run, S) | | 4 and -35 aimed at | loop bench, schematic (R) |
| Divide cycles with a wrong count, ten reference cycles from lock | | 0 | 0 (T) | 0 | cycles bench, schematic (R, T) |
| Phase step left after ten reference cycles, d = -250 ps (%) | | 16.33 | 31.51 (T) | at most 50 | cycles bench, schematic (R, T) |
| e(0) against d (ps) | | -1.18 | 12.79 (T) | 1 aimed at | cycles bench, schematic (R, T) (signoff/pending, cycles_start) |
| Model against transistors on the phase step, worst cycle (%) | 3.75 | 4.61 | 14.74 (T) | at most 20 | loop bench at tt, cycles bench at ss and ff, schematic and model (R, T) |

Runs: (R) .ci/run of commit f260b1b on a clean clone with an empty HOME (`signoff run signoff/cpll.toml` whole: SIGNOFF OPEN, 22 of 32 rows met, every failure in signoff/pending, faults 4 of 4, 141.9 bench CPU minutes); its ring, divider, calibration, loop, cycles, logic and flow figures equal those of the .ci/run of commit 3b35a0a to the digit, since the circuits and logic are the same; (S) a standalone run of benches/settling.py at ss on commit a8e81c1, whose circuits and logic are those of commit 5b6f14c (the design of run R but for the DWA pointer's start of each turn, which the loop and cycles benches of run R read to the same figures as those of commit 5b6f14c) (300 ns at 3 ps, first reference edge at 2.8 ns), and one at ff on the same commit that was stopped before its end; (T) a standalone run of `benches/cycles.py --every-corner` at ff on commit a8e81c1, at a 2 ps step. Runs named in the sections below and in the rows marked with them: (A) `signoff run signoff/cpll.toml` in the .ci/run of commit 9cdbcb2 on a clean clone (the ring and divider have not changed since, and a standalone ring bench run at tt of this design repeats its figures); (B) standalone runs of benches/calibration.py at each corner on commit 65cfa87; (C) standalone runs of benches/model.py at each corner on commit 65cfa87; (D) a standalone run of benches/logic.py on the design before the fourth design review's repairs; (E) a standalone 160 ns run of benches/loop.py at tt on the design before the fourth design review's repairs with the first reference edge at 2.0 ns; (F) standalone runs of benches/settling.py at ss and ff on the design before the fourth design review's repairs (300 ns at 3 ps, first reference edge at 2.8 ns), the one at ff stopped at 129 ns of 300; (G) standalone runs of benches/cycles.py at ss and ff on the design before the fourth design review's repairs, at ff at a 2 ps step; (H) a standalone 130 ns run of benches/loop.py at tt on commit d74dace, whose loop figures (start 152.1 ps from lock, drift 314.6 ppm, 0.975 mW, 5.08 ps within a cycle, -38.7 dBc) repeat those of the .ci/run of commit a927c3c to the last digit; (I) standalone runs of `CPLL_CORNER=<corner> python3 benches/model.py --jitter-only` (what `make jitter` runs) at tt, ss and ff on commit d4de681, block simulations on transistors and the noise runs on nominal devices; (K) `signoff sim signoff/cpll.toml flow --corner tt` on the design before the fourth design review's repairs (Logic layout below); (L) standalone runs of `CPLL_CORNER=<corner> python3 benches/model.py --box-only --box-trims 0 8 15` on commit 65cfa87 (tt) and 26783bb (ss and ff, the same circuits); (M) a standalone run of `CPLL_CORNER=tt PYTHONPATH=model python3 benches/model.py` on commit 71aa183, before the integral bias change. The figures of the .ci/run of each commit are in its report (build/signoff/cpll/report.json), and the CPU table that .ci/run prints.

Each pump's up source carries a ten-leg Fibonacci trim that the start-up sequence sets by successive approximation against an auto-zeroed comparator, the unit sinks are 2 um long, W comes from a delay starved like the ring, and the logic sets the trim from a counted frequency shift against KP_TARGET, whose reset value 125/256 is the one the model uses (doc/logic.rst). The trim sets the proportional sinks' bias, and the integral sinks take their gate from the same node, so every code scales both pumps alike and ki/kp holds against the code. The calibration bench (transistors of pfd_dac and loop_filter, three seeds a corner including the largest raw error) finds raw ratios spread by 13.8% (ni) and 9.7% (np) in ln r at tt. The model bench measures the box at a 2 ps step (doc/failures.rst, Fractional spur after the pump calibration, and Box run stops at ff), and np's charge where ni nets none is within 0.11 unit boxes at every corner. The swap_effect row is judged on the nominal die with the 5 ps skew as its only impairment, swapping off and then on with DWA on (swap_gain_db). It is met at tt and missed at ss and ff, where with swapping on the largest tone is one that swapping leaves as it is. The same fall with the bench's unit mismatch added is printed beside it (swap_gain_mismatch_db, the least of the 30 seeds' own falls). The least phase margin is 52.9 degrees at ff, while the slowest closed-loop mode stays at 83 to 140 ns, because the transconductor's gain grows with the band and falls towards both ends of the vci window, where ki/kp is a third of its value in the middle (doc/failures.rst, Integral gain against the proportional trim, and Transconductor gain against the band and the window).

### Jitter by source

Every figure below is an estimate, the rms output TIE from 100 kHz to 125 MHz at N.f = 14.3, from the .ci/run of commit f260b1b (run R). The ring's and the pumps' figures come from .noise at the lock point and the ring's impulse sensitivity, carried through the loop's linear part, the reference buffer's from .noise over its edge slope, and the deterministic part from the worst of the model's 30 seeds (doc/model.rst, Jitter estimate).

| Source (ps rms, estimate) | tt | ss | ff | Plan's budget |
|---|---|---|---|---|
| Ring stage devices, PMOS and NMOS | 0.94, 0.94 | 0.96, 0.94 | 0.82, 1.08 | 0.8 for the whole ring |
| Ring tail device | 1.23 | 1.15 | 1.11 | |
| Ring summing node (bias generator, diode, bias mirror and band legs) | 11.12 | 10.50 | 10.46 | |
| Integral pump and DAC units | 3.06 | 2.03 | 3.50 | 1.0 for both pumps |
| Proportional pump and DAC units | 2.21 | 1.76 | 2.32 | |
| Reference input buffer (kit BUFx2, errs high) | 0.50 | 0.80 | 0.36 | 0.3 |
| Random, root-sum-square | 11.89 | 11.01 | 11.42 | |
| Deterministic, worst of 30 seeds (quantization, unit mismatch, 5 ps skew, calibration residual, reference spur) | 1.82 | 1.62 | 2.14 | 1.5, 0.5 and 0.7 |
| jitter_ps | 12.03 | 11.13 | 11.62 | 2.1 (limit 5, stretch 4) |

The jitter row is not met at any corner. The summing node's noise, most of it from the beta multiplier through the ring's bias mirror, sets the figure (doc/failures.rst, Random jitter estimate over its limit). In run (I), on commit d4de681 before the fourth design review's repairs, the estimate's own simulations took 65.1, 67.5 and 94.6 CPU-seconds at tt, ss and ff. A whole model bench run at tt (standalone, commit c03f712) printed the same jitter_ps, 12.043, with its other rows as in run (C). The phase noise by source at tt is in doc/plots/phase_noise_tt.png, drawn by benches/plot_phase_noise.py from run (I).

![Output phase noise by source at tt](doc/plots/phase_noise_tt.png)

The ring bench's 30 seeds run at the nominal 4.5 GHz setting with the tail current restored, and a seed whose frequency lands more than 2.5% away is tuned again. Every operating point of the bench starts from its band's balanced operating point at mid-window, and no seed needed tuning again at tt, ss or ff. The tuning curves at tt are in doc/plots/ring_tuning_tt.png (ring bench, schematic).

![Tuning of the eight bands at tt](doc/plots/ring_tuning_tt.png)

The loop bench runs the whole transistor deck at tt only. It takes the band, vci and summing-node voltage of 3.575 GHz from the ring's tuning in the package (band 2, 0.2787 V and 0.2591 V at tt), applies the logic's trim for that band (5) and the pump codes that the calibration finds at tt (512 and 513), and starts from a defined state: the pump and bias nodes of pfd_dac and loop_filter from the box deck's operating point at that vci and summing-node voltage, the transconductor's reference at its divider's voltage and the ring in one of its running states, all held through an operating point of the whole deck that finds every other node. It releases the reset at 0.67 ns and runs LOOP_TSTOP of model/cpll/design.py, 230 ns, at a 3 ps maximum step. The CI run takes that length, and a standalone run takes another from CPLL_LOOP_NS in simulated ns (a value that is not a positive number fails). The bench prints the start's distance from lock (initial_error_ps), the within-cycle TIE swing and the reference tone of the last 80 ns (tie_pp_ps, ref_spur_dbc), and settle_ns prints 1e6 where the run started nearer its lock than the 100 ps of the row's definition. No deck carries rshunt or cshunt (tests/test_no_aids.py).

In run (E) the loop drew 0.975 mW against the 32 mW of power, swung 3.35 ps peak to peak within a reference cycle with a -50.5 dBc reference spur of the tail, and did not settle (settle_ns 1e6): the TIE still drifted 21.4 ppm over the last 80 ns against 10, and it started only 25 ps from lock against the 100 ps of the row's definition, so the loop bench now sends the first reference edge at 1.75 ns, and it runs 130 ns to keep the whole .ci/run within 200 CPU minutes. Under uic the same deck had started with the up sources' bias kicked 30 mV off by the devices' zero starting charges and drifted 2475 ppm (doc/failures.rst, Lock at typical with the steered pumps, attempts 3 and 4). A drift under 10 ppm from 100 ps needs a run of about 300 ns with that loop's slow mode of 45 to 55 ns, so lock_typical stays open. With the slow mode at 35 ns or less, as the architecture's budget asks, about 200 to 250 ns suffices, so the bench now runs 230 ns, which at the 11 CPU-s a simulated ns of the .ci/run of commit 6cb1d70 is about 45 CPU minutes with its tuning and operating point, within the loop bench's 80. On this design only a 10 ns slice of the 230 ns deck was run (standalone, `CPLL_CORNER=tt CPLL_LOOP_NS=10 benches/loop.py --timing-only` on commit 9a80cb3), to check that it builds and runs: it took 211.5 CPU-s (loop_cpu_s), of which ngspice's analysis time was 176.1 s for the operating point and the 10 ns transient, and 29.1 s for the tuning.

In run (R), with the integral current following the trim and the shorter start-up, the bench ran 250 ns from a start 106.7 ps from lock. It drew 0.971 mW, swung 3.41 ps within a reference cycle with the tail's reference tone at -51.36 dBc, and followed the model within 3.75% over the first 30 cycles, but it did not settle (settle_ns 1e6): the TIE drifted 85.5 ppm over the last 80 ns against 10, on the integral path's slow mode (signoff/pending, lock_typical and integral_gain). The bench took 44.1 CPU minutes. The plot below is of an earlier deck.

![Lock transient at tt](doc/plots/lock_transient_tt.png)

The plot is drawn by benches/loop.py from a standalone 250 ns run of an earlier loop deck at tt (schematic, transistors with the logic co-simulated, commit e77d3eb), before the pumps were calibrated.

A 6 ns slice of the loop deck took 113.4 CPU-s at a 3 ps step and 87.9 s at 4 ps, and at 5 ps it stopped on a NaN at 0.69 ns. Earlier 4 ps runs of the whole loop stopped between 14.6 and 102 ns, because the kit's BSIM-CMG has no Newton voltage limiting and an iterate at a fast edge can overflow the model, so the loop stays at 3 ps and its cost is cut by its length (doc/failures.rst, Loop deck step). The same lack of limiting makes the pump decks' operating points pass or fail by chance from one point to the next, so every deck starts with a gentle gmin stepping and a failed point is tried again with other solver settings (doc/failures.rst, Operating points of the calibrated pumps).

### Crossings

The signoff corners pair the slow process with the hot end and the fast process with the cold end. The two other ends that the specification's ranges allow are project corners in model/cpll/corners.py, which CPLL_CORNER picks and signoff never judges:

| Corner | Process | Supply (V) | Temperature (°C) | R and C |
|---|---|---|---|---|
| ss_cold | ss | 0.665 | 0 | +20% |
| ff_hot_low | ff | 0.665 | 105 | -20% |

The passives take the factor of their process because a high R lowers the bias current and with it the top of band 7 at the slow end, while a low R raises the bottom of band 0 at the fast end. The passive-against-transistor crossings (ss hot with R and C at -20%, ff cold with R and C at +20%) are the ring_crossing bench of the signoff run, in the results above.

`make crossings` runs each block's shortest bench at both corners: the ring's tuning over the vci window without the spacing seeds and temperature tables (benches/ring.py --tuning-only), the divider bench, the calibration bench and the model bench's box run at the lock point after its tuning table (benches/model.py --box-only). The divider's fast run is at the top of band 7 of the corner (5.7 and 6.3 GHz). At a crossing the calibration bench takes the preset voltage from its own operating point, because the preset table holds the signoff corners only.

| Block | Corner | Figures | Limit | CPU (s) |
|---|---|---|---|---|
| ring | ss_cold | f_low 1.788 GHz, f_high 5.612 GHz, overlap 72.3% | at most 2.5, at least 4.5, at least 10 | 131 |
| ring | ff_hot_low | f_low 2.354 GHz, f_high 6.235 GHz, overlap 67.8% | as above | 99 |
| divider | ss_cold | 0 miscounts in 35 cycles at 4.5 and 5.7 GHz | 0 | 195 |
| divider | ff_hot_low | 0 miscounts in 35 cycles at 4.5 and 6.3 GHz | 0 | 130 |
| pfd_dac and loop_filter | ss_cold | residual 0.24%, gain ratio 3.84, replicas at a rail 0 | at most 0.5, 3.4 to 4.6, 0 | 425 |
| pfd_dac and loop_filter | ff_hot_low | residual 0.27%, gain ratio 3.83, replicas at a rail 0 | as above | 150 |
| box run | ss_cold | W over the VCO period 1.562, retimer skew 0.16 ps, np's charge where ni nets none -1.23 unit boxes, charge per code on ni -0.12, -0.18 and -0.35 unit boxes at k = 0, 16 and 32 (band 3, vci 0.274 V, 4 ps after the 2 and 3 ps runs stopped on a NaN) | about 1.5, reported, spread of 0.01 aimed at | 2784 |
| box run | ff_hot_low | W over the VCO period 1.501, retimer skew 0.12 ps, np's charge where ni nets none -1.57 unit boxes, charge per code on ni -0.96, -1.13 and -1.12 unit boxes at k = 0, 16 and 32 (band 1, vci 0.299 V, 2 ps) | about 1.5, reported, spread of 0.01 aimed at | 741 |

Every figure is schematic (transistors), from one standalone run of each bench on the circuits of commit f3dd813 with fixed seeds, and the CPU is the figure that the bench prints. The runs took 38.3 CPU minutes in all, and the operating-point trials on the box deck at ss_cold another 1.7. The box run at ff_hot_low spreads its per-code charge by 0.17 unit boxes, within the 0.08 to 0.25 of the signoff corners (box_flatness in signoff/pending). The whole model bench (15 to 24 CPU minutes a corner) and the ring's temperature case were not run at the crossings.

At ss_cold the operating points of every deck with TSPC flops or pump switches were harder to find. Every divider run failed at the first setting and converged at the second, the calibration bench's nominal point converged only at the fourth (gmin factor 5), and in the first box run the box deck found none at all (doc/failures.rst, Box deck operating point at slow and cold). Every deck now finds its operating point at 105 °C and starts from it as nodesets where every setting fails below that temperature. A second box run at ss_cold (standalone `benches/model.py --box-only`, commit ccd8316) found its operating point at the gmin factor 2 without that start, stopped on a NaN at 2 ps, at 2 ps with the tighter charge tolerance and at 3 ps, and went through at 4 ps, which is the row above. Its 2784 CPU-s are mostly the three runs that stopped. The per-code spread at 4 ps (0.23 unit boxes) carries the bow of the 4 ps step (doc/failures.rst, Fractional spur after the pump calibration), so it is not compared with the 2 ps runs.

### Settling run

The settling run (benches/settling.py) stands in for the whole loop at ss and ff, where that loop takes one to two and a half CPU hours. pfd_dac, loop_filter, bias, the output buffers and taps and the ring's control devices (the summing node with its diode, replica and Cp, the bias mirror, band legs and switches, and the vci transconductor) are transistors, and the logic is co-simulated as in the loop bench. The ring's oscillator core (main chain, cross-coupled pairs and tail) is a behavioural model (benches/behavioural/ring_core.sp) whose ln f is a quadratic in v(np), fitted inside the bench to five short ring bench runs in the locked band at vci 30 and 60 mV either side of the lock point. Its phases take the ring's levels and edge rate at the lock point, and the tail's gate capacitance stays on np. The bench builds the ring's control part from the ring's own netlist at run time (every element on a phase or on the ring's rail vsr goes to the core), so circuits/ring.sp and the library's cells are unchanged. The divider is an XSPICE state machine (benches/behavioural/divider.sp) that counts ckd edges, holds divout high for 4 + N mod 4 of them as the divider does, and has the transistor divider's clock-to-divout delay at 3.575 GHz from a short divider bench run. The run takes the pump codes that the calibration bench's search finds on nominal devices at the corner (512 and 517 at ss, 512 and 512 at ff), from the function that gives the cycles run its codes (a 4 ns slice at ss on commit 08b3e3b found 512 and 517 again, with the fits as in run (F), and took 180.4 CPU-s, ending on the short run's missing tail as expected), starts as the loop bench does from the locked band's vci (band 3 at 0.2888 V at ss, band 2 at 0.2557 V at ff) with the first reference edge at 2.8 ns, and runs 300 ns at 3 ps. In run (F) at ss the fits held (the core's law within 31.7 ppm of the ring runs, the divider's delay within 2.6 ps of the divider bench's 101.5 ps), the loop started 190 ps from lock and its TIE stayed within 10 ps of its final value from 172 ns, but it did not settle (settle_ns 1e6): the TIE still drifted 82.6 ppm over the last 80 ns, on a slow mode of about 111 ns at ss against 45 to 55 ns at tt (doc/failures.rst, Settling run at ss and ff). The run took 5294 CPU-s (88 CPU minutes), because the deck keeps 1254 of the whole loop's 1406 transistors and its cost is the devices' evaluation at every Newton iteration, so it is far over the 20 CPU minutes a corner that the plan gives it. At ff the run stops on a NaN just after a Div0 edge at the plain 3 ps step, and its retry with a tighter charge tolerance ran 2.6 times slower and was stopped at 129 ns of 300. With the repairs of the fourth design review, a standalone run at ss (`CPLL_CORNER=ss benches/settling.py`, what `make settling CORNER=ss` runs, on commit a8e81c1, whose circuits and logic are those of commit 5b6f14c) took the codes 512 and 517, fitted the core within 31.7 ppm and the divider's delay within 2.62 ps, started 168.5 ps from lock and swung 2.58 ps within a cycle, but did not settle (settle_ns 1e6): the TIE drifted 104.8 ppm over the last 80 ns, on the slow mode of the rows at ss (slow_mode_ns 140.4, row integral_gain). It took 2632.4 CPU-s. The run at ff on the same commit was stopped when this session's time ran out, at 200.1 ns of 300, so it gives no figure. The settling run is a make target outside the CI run, because at about 88 CPU minutes a corner the CI run could not hold it within its 200 CPU minutes, so lock_corners stays open.

### Cycles run

The cycles bench (benches/cycles.py) stands in for the whole transistor loop at ss and ff. It runs the loop bench's deck from lock for twelve reference cycles. The band, vci and summing-node voltage of 3.575 GHz come from the ring's tuning at the corner (band 3, 0.2888 V and 0.2467 V at ss, band 2, 0.2557 V and 0.2586 V at ff), and the starting state is the loop bench's, held through an operating point. The pump codes are the corner's own, which the calibration bench's search finds on nominal devices at the corner, from the same function that gives the settling run its codes (corner_pump_codes in model/cpll/loop_deck.py), and the bench prints them. Run (G) below was made before that change, with the codes of tt (512 and 513) at ss and ff. With the corner's codes only a 4 ns slice was run at ss (`CPLL_CORNER=ss benches/cycles.py --tstop 4e-9`, commit 9a80cb3, 196.5 CPU-s): the search found 512 and 517 in 4.8 s of ngspice's analysis time, and the first Div1 edge came at 2.1573 ns against the first reference edge at 2.17 ns. The first reference edge is placed where the first Div1 edge comes after the release (2.17 ns at ss and 2.11 ns at ff, model/cpll/design.py), so the first box starts 12.1 ps (ss) and 3.6 ps (ff) from its locked lag. After two warm-up cycles every reference edge comes 250 ps later, so d = e(0) = -250 ps and Div1 never passes the reference plus W. The units of each box are read from the co-simulated logic's sel outputs at its Div0 edge, and the bench checks that sel, ratio and swap equal the logic's reference model from the divider edge that it finds. The model runs edge by edge from the same first Div1 lag with the same sequence and step. Its parameters come from the bench's own runs at the corner: Kvco, Kicco and the summing-node diode's conductance from the two ring runs that bracket the lock point, every sink and up source of both pumps from one operating point there, and W and the retimers' skew from the run's own up pulses and Div1 edges. The bench prints them, and at tt it prints only cycles_cpu_s = 0.

In run (G) at ss the warm-up counts were 14 and 15, as the logic set them, and no divide cycle miscounted. e(0) was -259.5 ps and e(10) 94.3 ps (residual 37.7%), and the model followed every cycle within 10.5 ps (4.21% of d). e(0) misses d by 9.5 ps, more than the requantization step of 8.8 ps. The first divider edge after the reset lies 0.3 Tvco (84 ps) above the offset of the later ones, because the modulator's first ratio carries no units, so the two warm-up boxes read +42 and -42 ps about lag0. In the model, which repeats those boxes within 2 ps, that first box accounts for 5.3 ps of the miss at e(0) and 57 ps of e(10), and the step alone leaves 26 ps (11%) after ten cycles. The run took 1448 CPU seconds, against the 9 CPU minutes aimed at: 100.5 for the ring's tuning, 17.4 for the operating points of the pumps and the box deck, and 1347 for the transient, of which the held operating point is about 150 (a 6 ns trial took 277).

At ff the deck found no operating point from that state at any of the seven settings of model/cpll/spice.py (1575 CPU seconds in a 6 ns trial). There the bench also holds every node that the state leaves free outside the ring, bias and loop_filter at its share of vdd in the deck's operating point at ss (model/cpll/loop_logic_state.csv, written by `benches/cycles.py --write-logic-state` at ss), and it runs at a 2 ps step, because the 3 ps run stopped on a NaN at 1.85 ns and the 2.5 ps run at 42.6 ns (doc/failures.rst, Cycles run at ff). In run (G) at ff the warm-up counts were 14 and 15 and no divide cycle miscounted. e(0) was -239.2 ps and e(10) 124.8 ps, a residual of 49.92% against the limit of 50, and the model followed every cycle within 29.5 ps (11.81% of d). e(0) misses d by 10.8 ps, on the warm-up boxes' ±37 ps as at ss. From k = 2 on the transistors overshoot the model by 13 to 30 ps. The run took 1621 CPU seconds, 1469 of them the transient at 2 ps.

With the corner's own codes and the repairs of the fourth design review (the integral current following the trim, the shorter start-up with the modulator's new reset), a standalone run at ff (`CPLL_CORNER=ff benches/cycles.py --every-corner`, what `make cycles CORNER=ff` runs, on commit a8e81c1, whose circuits and logic are those of commit 5b6f14c) met the three rows at ff: the codes were 512 and 512, the warm-up counts 15 and 14 as the logic set them, no divide cycle miscounted, e(0) was -237.21 ps (12.79 ps from d) and e(10) 78.77 ps, a residual of 31.51% against the limit of 50, and the model followed every cycle within 36.8 ps (14.74% of d), the transistors above the model in every cycle, most of all in the last three. The warm-up boxes now read -7.35 and +7.35 ps about lag0, where the first reset left them at +37 and -37 ps, so e(0)'s miss is no longer the first box's (signoff/pending, cycles_start). The run took 837.3 CPU seconds, 764.6 of them ngspice's analysis of the transient at 2 ps, beside other simulations. It stays outside the CI run (signoff/pending, cycles_count).

The loop bench also runs the model from its own start for row model_agreement: the same band, vci and logic sequence, with the model's first box as far from its lock as the transistors' first box is from theirs (the mean over the last 80 ns of the lag less the units' share). It prints agree_pct, the largest difference over the first 30 reference cycles as a share of that initial error, with the model's parameters measured as in the cycles bench, which adds the pumps' operating point (2.8 CPU seconds at tt) and about a second of Python. In run (H) the transistors started 361.7 ps from their lock by this measure and the model 360.9 ps from its own, and the largest difference over the 30 cycles was 32.1 ps (8.88%), at the seventh cycle. The model runs 20 to 32 ps below the transistors from the second cycle to the twelfth and about 15 ps below them at the thirtieth. The comparison took 2.8 CPU seconds of operating points and about a second of Python beside the run's 2922 CPU seconds.

### Parasitic margin

Every row was judged again with every wire load doubled (cwire 0.3 fF) by `make wires-double` on commit ccd8316, whose ring decks all took ngspice's default gmin factor of 10 (run W). The figures at 0.15 fF are those of the .ci/run of commit a927c3c (run X), whose circuits are the same and whose decks had the settings of this commit. Each cell gives the worst corner's figure, schematic for the blocks and the loop and model for the model bench's rows.

| Row | Limit | 0.15 fF (X) | 0.3 fF (W) |
|---|---|---|---|
| f_low (GHz) | at most 2.5 | 2.268 at ff | 2.258 at ff |
| f_high (GHz) | at least 4.5 | 5.178 at ss | 5.131 at ss |
| band_overlap (%) | at least 10 | 67.21 at ss | 67.25 at ss |
| phase_spacing (ps) | at most 3 | 3.051 at ff (listed) | 2.982 at ff |
| bw_low (MHz) | at least 16 | 17.04 at tt | 16.53 at ss (tt not run) |
| bw_high (MHz) | at most 24 | 23.999 at ff | 23.67 at ff (tt not run) |
| phase_margin (deg) | at least 50 | 48.99 at ff (listed) | 48.26 at ff (tt not run) |
| spur (dBc) | at most -35 | -35.54 at ff | -33.78 at ss, fails (tt not run) |
| dwa_effect (dB) | at least 10 | 17.66 at ff | 14.23 at ss (tt not run) |
| swap_effect (dB) | at least 10 | 6.43 at ff (listed) | 5.64 at ss (tt not run) |
| supply_jitter (ps) | at most 80 | 26.77 at ff | 27.66 at ff (tt not run) |
| lock_time (us) | at most 2 | 1.952 at ss | 1.980 at ss (tt not run) |
| lock_typical (ns) | at most 300 | 1e6, drift 314.6 ppm (listed) | 1e6, drift 752.5 ppm |
| power (mW) | at most 32 | 0.975 | 0.994 |
| divider_counts | 0 | 0 | 0 |
| ring_temperature | 0 | 0 | 0 |
| crossing_f_low, crossing_f_high (GHz), crossing_overlap (%) | 2.5, 4.5, 10 | 2.042, 5.332, 66.65 | 2.028, 5.300, 66.53 |
| calibration_residual (%) | at most 0.5 | 0.336 at tt | 0.336 at tt |
| pump_gain_ratio | 3.4 to 4.6 | 3.818 to 3.830 | 3.818 to 3.830 |
| logic_bench, logic_reset | 0, 0 | 0, 0 | 0, 0 |

The model bench at tt did not finish within its 30 minutes in run W, which ran beside other simulations, so the model's rows at tt have no figure at 0.3 fF. The cycles, settling and flow rows had no bench in that commit. Doubling the wire loads fails one row, the spur at ss (-33.78 dBc against -35, the fractional tone at 0.32 MHz, seed 18), where DWA's gain falls from 19.30 to 14.23 dB and swapping's from 8.38 to 5.64 dB. The box run at ss measured W 461 ps against 430.5, a per-code charge on ni of 3.71, 3.48 and 3.33 unit boxes at k = 0, 16 and 32 against 1.20, 1.05 and 1.03 (a spread of 0.37 against 0.17), and on np 3.39 to 3.03 against 0.40 to 0.29, so with the doubled load the box's charge grows with W and bends more across the codes. W grows by 7% there because the starved chain and the reset path after it have small nodes, each with a whole wire load (Design failures, Box width with every wire load doubled). The loop at tt starts farther from lock (316.6 ps against 152.1) and its tail drifts more (752.5 ppm), and it swings 8.75 ps within a cycle with a -32.3 dBc reference spur in its tail against 5.08 ps and -38.7 dBc. The pump calibration works on operating points, which no capacitance moves, so its rows read the same. The ring's spacing at ff reads under 3 ps in run W because that run's ring decks took the default gmin factor (Operating points, doc/failures.rst), not because of the wire load.

W over the VCO period and the spur were measured again with every wire load doubled after the ring's core, tail and phase buffers' first stage were made twice as wide (commit 3d889d3). That ring is not part of the design, because with it the model bench's box run at ss stops (Design failures, Wider ring against the box run at ss). W in pfd_dac is still the starved chain. The ten-copy chain of circuits/box_width.sp (Design failures, Box width with every wire load doubled) was run in pfd_dac on commit 798550b, and alone with benches/box_width.py. The model bench's W is the box run's up pulse at the lock point of N.f = 14.3 (3.575 GHz), which includes the reset path, and the spur is the model's largest tone with DWA and swapping on (`signoff sim signoff/cpll.toml model --corner CORNER -D wires=double`).

| Figure | tt | ss | ff |
|---|---|---|---|
| W/Tvco, box run, ten copies in pfd_dac, 0.15 fF and 0.3 fF (commit 798550b) | not run, 1.661 | 1.578, 1.648 | box run stopped at both |
| Spur (dBc), ten copies in pfd_dac, 0.15 fF and 0.3 fF (commit 798550b), limit -35 | not run, -35.48 | -39.30, -33.78 (fails) | box run stopped at both |
| W/Tvco, box run, starved chain and the wider ring, 0.15 fF and 0.3 fF (design of commit a324e09) | | not run, 1.657 | 1.566 (benches/model.py --box-only), not run |
| Spur (dBc), starved chain and the wider ring, 0.3 fF (design of commit a324e09), limit -35 | not run | -33.77 (fails) | not run |
| W/Tvco of the ten copies alone at 2.1, 4.3 and 6.2 GHz, 0.15 fF (box_width bench, commit 798550b) | 1.500, 1.415, 1.396 | 1.356, 1.346, 1.361 | 1.561, 1.452, 1.408 |
| The same at 0.3 fF | 1.506, 1.422, 1.405 | 1.363, 1.355, 1.373 | 1.566, 1.458, 1.415 |
| W/Tvco of the starved chain's devices alone in the same deck, 0.15 fF and 0.3 fF (4 ps step) | 1.531, 1.377, 1.352 and 1.573, 1.424, 1.411 | | |

The ten copies alone move by 0.3 to 0.9% with the doubled load, the starved chain's devices by 2.7 to 4.4%, but the box run's W with the ten copies still grew by 4.4% at ss, because the reset path after the chain carries a whole wire load on each of its small nodes and makes about 65 ps of the box. The spur at ss with the doubled load is the same with either chain, -33.78 dBc with the ten copies and -33.77 dBc with the starved chain (W 463.6 ps, DWA's gain 14.20 dB, 387.9 CPU-s). The design as built was not run at 0.3 fF at tt and ff for lack of time.

### Run time

Every bench prints its own CPU seconds (BENCH_cpu_s, the user and system time of the bench's process and of every process that it waited for, ngspice and the logic simulators included), and .ci/run prints them as a table that includes the planted faults' runs, with their total, which is held to the 200 CPU-minute limit. Standalone runs of this design took about 17, 15 and 24 CPU minutes for the model bench at tt, ss and ff (the box run at 2 ps is about 11 of them at tt), under 1 for the calibration bench at each corner (38.6, 23.6 and 25.3 CPU-s at tt, ss and ff, against 85.0, 53.8 and 60.2 for commit cadfc2a run beside them, since its seeds' operating points now start from the whole nominal state and skip gmin stepping), 49 for the loop bench at tt, 24 and 27 for the cycles bench at ss and ff and about 88 for the settling run at each of them. The .ci/run of commit f260b1b printed 141.9 CPU minutes for its benches, of which the model bench took 15.1, 18.7 and 18.6 at tt, ss and ff with the bandwidth count on the whole top cell, and the loop bench 47.5. The .ci/run of commit a927c3c printed 166.3 CPU minutes for its benches, so the CI run holds the cycles run at ss (about 24) and leaves the cycles run at ff and the settling run to their make targets, whose rows stay in signoff/pending with the figures of their standalone runs. The planted faults rerun the logic bench once and the calibration bench at three corners. In the .ci/run of commit 9cdbcb2 signoff ran the benches side by side on this 8-core machine, and each bench's CPU time came out 30 to 45% above its standalone figure, while in that of commit a927c3c the model and loop benches came out within 3 to 9% of theirs. ngspice's "Total analysis time" is wall-clock time (a ring deck sharing one core with another process reported 11.5 s for 5.8 CPU seconds), so the ring, divider and loop benches, which printed its sum before, were counted high wherever the benches outnumbered the cores. Each now prints that sum apart, as BENCH_spice_analysis_s (BENCH_spice_cpu_s before commit ad2f24f), and the other figures that come from it are named analysis_s too (transient_analysis_s, for example). .ci/run holds numpy and its maths library to one thread a process, because idle maths threads spin and count as CPU time.

### Whole loop at ss and ff

`make loop CORNER=ss` and `CORNER=ff` run the loop bench's whole transistor deck at that corner, 130 ns from the same kind of start as at tt. Each was run once on this design (standalone, commit bf17806 for ss and 7d06cb0 for ff, whose ring decks took the default gmin factor in the tuning that picks the start). Every figure in the table is schematic: transistors with the logic co-simulated.

| Figure | ss | ff | Limit |
|---|---|---|---|
| Band, vci at the start (V) | 3, 0.2888 | 2, 0.2557 | |
| Start from lock (ps) | 187.3 | 113.4 | at least 100 |
| settle_ns (ns) | 1e6: the TIE drifts 251.1 ppm over the last 80 ns | 1e6: the TIE drifts 368.9 ppm over the last 80 ns | at most 300 |
| Power over the last 80 ns (mW) | 0.860 | 1.364 | at most 32 |
| TIE swing within a reference cycle (ps pp), reference spur of the tail (dBc) | 2.92, -41.8 | 6.74, -36.9 | 4 and -35 aimed at |
| Div0 edges per reference cycle | 1 to 1 | 1 to 1 | 1 |
| CPU (s) | 3304 (3223 of transient at 3 ps) | 3652 (3424 of transient at 2 ps) | |

Neither run settles by the locked definition within 130 ns, as at tt. At ss the TIE of clk0 falls from about 330 ps to near its final value in about 40 ns and then drifts by about 20 ps over the rest of the run on the integral path's slow mode, while vci creeps down by 1.5 mV (doc/plots/lock_transient_ss.png). At ff the deck finds its operating point only with the logic state of the cycles run held as well, and runs at 2 ps, because 3 ps stopped on a NaN there (Cycles run). The loop bench's model comparison read 6.47% at ff (the transistors 326.2 ps from their lock at the start by its measure), against the 20 that model_agreement asks at tt. At ss the run was made before the comparison was added.

![Lock transient at ss](doc/plots/lock_transient_ss.png)

![Lock transient at ff](doc/plots/lock_transient_ff.png)

### Logic layout

The control logic (cpll_ctrl) is taken through the kit's stock OpenROAD flow by `make flow` (flow/run.sh with flow/config.mk and flow/constraint.sdc, described in doc/logic.rst, Layout flow). benches/flow.py, the flow bench of signoff/cpll.toml, runs the flow on one thread in a work folder under build/ and prints the routing and antenna violations of the routed layout, the worst setup and hold slack at the kit's slow and fast Liberty corners with a 5% derate, and its own CPU seconds with those of every child process. It fails without a figure when a report or a section of one is missing or unreadable. The flow runs in two stages, and when the worst slack after the clock tree and its repair is negative at either corner, the bench stops there without routing, prints that slack as slack_ns with a line saying so, and prints no violations figure. The reference-domain registers reset synchronously, so the kit's plain flop serves them, and 117 of the 523 flops (the div domain, the edge counter and the reset synchronisers) keep the set-reset flop with its tie cell.

| Figure | Value | Limit |
|---|---|---|
| Cells without fill and taps, of them flops | 7827, 523 | |
| Routing and antenna violations | 0 | 0 |
| Worst setup slack at the slow and fast corners (ps) | 177.9 (div domain, DWA sel), 433.0 | at least 0 |
| Worst hold slack at the slow and fast corners (ps) | 36.0, 17.5 (a register input) | at least 0 |
| Worst slack after the clock tree, setup at the slow corner and hold at the fast one (ps) | 129.1, 21.6 | |
| CPU of the flow bench (s) | 857 | |

The figures come from `signoff sim signoff/cpll.toml flow --corner tt` on this design (layout, routed and extracted by OpenROAD, one thread), which met both rows. Detailed routing took 672 CPU-s, with 998 violations after its first pass (233 s) and none after its sixth, and every other step took under 30 s of CPU. The planted fault flow_div_outputs_rising is caught on flow_slack (doc/logic.rst, Verification). Its run stops after the clock tree and took 89.9 CPU-s, so the flow bench and its fault take 946 CPU-s together, within the 16 CPU minutes given to them. Synthesis with the area script and a stronger global routing adjustment on M2 and M3 brought the flow from 1129 CPU-s (Design failures, Flow run time).

![Routed layout of the control logic](doc/plots/logic_layout.png)

The picture is drawn by flow/layout_plot.tcl (OpenROAD's save_image) from the routed layout of that run, with FLOW_RESULTS set to its results folder, and `make layout-plot` draws it from the last `make flow` run.

## Tools

The project needs ngspice 45 with OSDI and XSPICE, Verilator, Icarus Verilog, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (by default /opt/orfs/flow), the ASAP7 kit under `$PDK_ROOT`, Python 3.11 with the packages in requirements.txt, and `signoff`, the sign-off command installed on the machine. `signoff run signoff/cpll.toml` judges every row of the specification at the tt, ss and ff corners. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending, the list of open work.

## Commands

Each command installs the Python packages and builds the logic first.

| Command | What it does | Time on 8 cores |
|---|---|---|
| `make test` | pytest beside `signoff run signoff/cpll.toml` whole | about 60 min, of which the whole transistor loop takes about 50 |
| `make loop` | the whole transistor loop at tt with the logic co-simulated, N.f = 14.3, DWA and swapping on: prints settle_ns, tail_drift_ppm, power_mw, tie_pp_ps, ref_spur_dbc and its CPU time, reports the simulated time reached every two minutes on stderr (under signoff, ngspice's log held no progress lines in the CI run, so nothing is reported there), and writes doc/plots/lock_transient_tt.png | about 45 CPU min for 230 ns (estimate) |
| `make cycles CORNER=ss` | the whole transistor deck from lock through a 250 ps reference step at ss or ff, against the model from the same start: prints the warm-up counts, miscounts, e0_ps, residual_pct, agree_pct and cycles_cpu_s | about 25 min at ss and 27 at ff |

Every local net carries the wire load cwire, 0.15 fF, which circuits/wires_single.inc sets, and circuits/wires_double.inc sets 0.3 fF for the parasitic margin. signoff includes one of them in its header through the entry wires of [vars] in signoff/cpll.toml, and standalone runs include the one that CPLL_WIRES names (single unless set, and any other value fails). `make wires-double` runs `signoff run signoff/cpll.toml -D wires=double`, which judges every row at every corner with every wire load doubled, into build/signoff/cpll-wires-double so that the report of the ordinary run stays. It runs outside CI, and its results are in Parasitic margin below.

`make loop CORNER=ss` (or ff) runs the whole transistor loop at that corner, which takes one to two and a half CPU hours. Other targets run one bench at one corner (`CORNER=ss` picks a corner): `make ring`, `make divider`, `make model` (the blocks' measurements and the loop model, 15 to 18 CPU minutes), `make jitter` (the blocks' measurements, the 30 seeds at N.f = 14.3 and the jitter estimate, then doc/plots/phase_noise_CORNER.png, 9 to 16 CPU minutes), `make logic` (the logic bench, under a minute) and `make box` (the box sweep over k at three vci points, outside CI because the model bench measures the box at the lock point). `make preset` prints the preset voltage at every corner and both temperature ends and writes model/cpll/preset.csv, which the logic bench's plant reads, `make tuning-table` writes model/cpll/tuning_tt.csv, the ring's tuning at tt that the logic bench's plant reads (about 4 CPU minutes), `make ring-temperature` runs the ring's temperature case at tt, `make ring-crossings` runs the ring's tuning at both passive-against-transistor crossings, `make slice` times 20 ns of the closed loop at tt, ss and ff (benches/slice.py takes --length and --step), and `make settling CORNER=ss` (or ff) runs the settling run at that corner, which takes about 90 CPU minutes (benches/settling.py takes --tstop, and --fit reads the fit record that an earlier run at the corner wrote, for trials). `make crossings` runs each block's shortest bench at the two crossings of the ranges (Crossings above). `make flow` runs the flow bench (the control logic through the kit's OpenROAD flow, Logic layout above) into build/flow, and `make layout-plot` draws doc/plots/logic_layout.png from that run's routed layout.

CI (.ci/run) installs the packages, runs `make test`, prints a table of every bench's CPU minutes with their total and the whole run's CPU minutes, and prints signoff/pending.
