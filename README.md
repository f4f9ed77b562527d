# cumulative-charge-pll

cumulative-charge-pll is a fractional-N ring PLL for the clocks of a DRAM interface PHY. It multiplies a 250 MHz reference by N.f = 10.0 to 18.0 to give 2.5 to 4.5 GHz in eight phases, on ASAP7 FinFETs at 0.7 V ±5% from 0 to 105 °C. The loop is 20 MHz wide to suppress ring and supply noise. At that width the divider's quantization error would pass, so a mismatch-compensated PFD/DAC cancels it at its source: the error of every divider edge is requantized to 5 bits and a carry, and that many of 32 unit sinks start one VCO period early, inside a charge box that closes on the reference. DWA rotates the units and an LFSR swaps the two retiming paths, so unit and path mismatch become noise instead of spurs. The technique follows "Design of a Wideband Fractional-N Frequency Synthesizer Using CppSim" (S. E. Meninger), sections "Wideband Synthesizer Architecture" and "Qualitative Explanation of PFD/DAC Operation: The Charge Box".

This is a pre-layout design on predictive models. Circuits are hand-written SPICE for ngspice 45, the logic is SystemVerilog, co-simulated in ngspice through d_cosim and Verilator, and the measurements are a Python package.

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
| loop_filter | circuits/loop_filter.sp | always-on up sources of both pumps, steered like the sinks and each biased by a replica of source and sink held at its own pump node's voltage, the proportional pump built of four integral pumps, followers that hold hi and hp at ni and np, Ci, the preset from a mid-window tap of a 4 kΩ divider through a T switch, 4-bit proportional trim from 0.48 to 0.92 uA a unit, vci window comparators |
| ring | circuits/ring.sp | four pseudo-differential stages on a current-summing node, 3-bit band legs, a vci transconductor in four segments switched with the band code, replica output |
| divider | circuits/divider.sp | TSPC 2/3-cell multi-modulus chain with range extension, ratios 10 to 18 |
| bias | circuits/bias.sp | beta multiplier whose resistance is half a triode nmos, so that the ring current holds over temperature and follows the resistor by about a quarter, with start-up |
| outbuf | circuits/outbuf.sp | inverter chain for one phase with its load, also used for the divider and retiming taps |
| cpll | circuits/cpll.sp | top cell, instances only |
| logic | rtl/ | cpll_ctrl: register block, start-up sequencer, band search, lock detector and trim table (reference domain), first-order modulator, requantizer, DWA pointer and swap LFSR (div domain), and the co-simulation wrapper (doc/logic.rst) |
| model | model/cpll/ | the loop model, linear and edge by edge, with its parameters measured from the blocks at each corner (doc/model.rst) |

## Results

Figures marked schematic come from transistor-level simulation in ngspice, with the logic co-simulated where the loop runs. Figures marked model come from the model bench (benches/model.py), which measures the blocks at the corner and runs the loop model (doc/model.rst). No random jitter figure is given yet. Open rows and parts are listed in signoff/pending.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Lowest frequency of band 0 (GHz) | 2.08 | 1.92 | 2.27 | at most 2.5 | ring bench, schematic |
| Highest frequency of band 7 (GHz) | 6.22 | 5.18 | 6.88 | at least 4.5 | ring bench, schematic |
| Least band overlap (%) | 71.7 | 67.2 | 72.8 | at least 10 | ring bench, schematic |
| Phase spacing error at 4.5 GHz, worst of 30 seeds (ps) | 2.10 | 2.05 | 2.38 | at most 3 | ring bench, schematic |
| Stage delay sigma (ps) | 0.84 | 0.65 | 0.99 | budget 0.6 | ring bench, schematic |
| Output buffer chain sigma (ps) | 0.40 | 0.42 | 0.41 | budget 0.25 | ring bench, schematic |
| Supply sensitivity at 4.5 GHz (GHz/V) | -0.85 | 1.79 | -2.62 | budget 2 | ring bench, schematic |
| Ring, buffer and bias power (mW) | 0.36, 0.64, 0.06 | 0.33, 0.59, 0.05 | 0.43, 0.84, 0.09 | budget 1.5, 2.0, 0.1 | ring bench, schematic |
| Targets that leave the vci window after a move between 0 and 105 °C | 0 | 0 | 0 | 0 (project row) | ring bench, schematic |
| Band drift at fixed vci, 0 to 105 °C, worst band (%) | -3.7 | -5.1 | +3.8 | reported | ring bench, schematic |
| Crossing: f_low, f_high (GHz), overlap (%) | | 2.02, 5.33, 66.6 (R and C -20%) | 2.04, 6.37, 73.5 (R and C +20%) | 2.5, 4.5, 10 (project rows) | ring_crossing bench, schematic |
| Divider miscounts, pairs 10/11 to 17/18 alternating | 0 of 35 | 0 of 29 | 0 of 35 | 0 | divider bench, schematic |
| Least closed-loop bandwidth after trim (MHz) | 17.2 | 15.4 | 18.9 | at least 16 | model bench, model |
| Greatest closed-loop bandwidth after trim (MHz) | 21.3 | 21.4 | 23.9 | at most 24 | model bench, model |
| Least phase margin (deg) | 56.6 | 61.5 | 50.9 | at least 50 | model bench, model |
| Largest spur, DWA and swapping on (dBc) | +2.9 | -12.5 | +8.1 | at most -35 | model bench, model |
| Fall of the largest spur with DWA, with swapping (dB) | 0.6, 0.6 | 0.0, 0.0 | 0.7, 0.3 | at least 10 each | model bench, model |
| Supply-induced jitter for 2 mV ripple (ps pp) | 10.3 | 23.4 | 30.1 | at most 80 | model bench, model |
| Lock from reset (us) | 1.37 | 1.56 | 1.29 | at most 2 | model bench, model |
| Deterministic jitter, 100 kHz to 125 MHz, no device noise (ps) | 4.6 | 1.9 | 8.2 | reported | model bench, model |
| Linear against edge-by-edge bandwidth (%) | 14.0 | 15.8 | 9.7 | 5 aimed at | model bench, model |
| Logic bench failed cases | 0 of 55 | | | 0 | logic bench, behavioural plant, no corner |
| Outputs unknown after reset | 0 | | | 0 | logic bench, Icarus |
| Box spread on ni and np over k = 0 to 32 (unit boxes) | 0.067, 0.076 | 0.108, 0.099 | 0.168, 0.179 | target 0.01 | box bench, schematic, worst of three vci points |
| Net charge on np where ni's is zero, lock point (fC a box) | 0.015 | 0.023 | 0.010 | 0.25 | box bench, schematic |
| Closed-loop settling (ns) | not settled: the TIE drifts 83 ppm over the last 80 ns against 10 | starting point only | starting point only | at most 300 | loop bench, schematic |
| Power in lock (mW) | 0.95 | | | at most 32 | loop bench, schematic |
| TIE swing within a reference cycle in lock (ps pp), reference spur of the tail (dBc) | 32.4, -16.4 | | | about 4 aimed at | loop bench, schematic |

The ring, crossing, divider, model, logic and loop figures are from `signoff run signoff/cpll.toml` in the .ci/run of commit 5a2cacb on a clean clone. The ring, crossing, divider, model and logic figures equal those of the standalone runs made while designing (the ring bench at each corner, `benches/ring.py --crossing`, and `signoff sim signoff/cpll.toml model --corner tt,ss,ff` with the trim table 0x87766543). The box figures come from standalone runs of benches/box.py on the final pumps, with the trim of the band that the points lie in. The logic bench's plant reads the ring's tuning at tt from model/cpll/tuning_tt.csv, which `make tuning-table` writes from the final ring.

The ring bench's 30 seeds run at the nominal 4.5 GHz setting with the tail current restored, and a seed whose frequency lands more than 2.5% away is tuned again. Every operating point of the bench starts from its band's balanced operating point at mid-window, and no seed needed tuning again at tt, ss or ff (worst landing 0.95%, `signoff sim` runs beside other simulations). The tuning curves at tt are in doc/plots/ring_tuning_tt.png (ring bench, schematic).

![Tuning of the eight bands at tt](doc/plots/ring_tuning_tt.png)

The loop bench runs the whole transistor deck at tt only. It takes the band and vci of 3.575 GHz from the ring's tuning in the package (band 2, 0.2787 V at tt on the present ring), applies the logic's trim for that band (5), presets vci, releases the reset at 0.67 ns and runs 250 ns at a 3 ps maximum step. In the .ci/run of commit 5a2cacb it drew 0.95 mW against the 32 mW of power, and it did not settle (settle_ns 1e6): the TIE still drifted 83 ppm over the last 80 ns against 10. The run starts 268 ps from lock, and the proportional path brings the phase in within about 60 ns. vci then falls from its preset to 0.2764 V, 2.3 mV lower, because the ring runs slow between boxes (pending: pump_tail), and the integral path makes that step with a time constant near 45 ns. A second run that started 161 ps from lock drifted 81 ppm, so the slow mode comes from the preset's offset and not from the start's phase error (doc/failures.rst, Lock at typical with the balanced pumps). Within each reference cycle the TIE swings 32 ps peak to peak, and the tail's reference spur is -16 dBc. The loop bench prints no agree_pct yet (pending: model_agreement).

![Lock transient at tt](doc/plots/lock_transient_tt.png)

The plot is drawn by benches/loop.py from the loop bench's output in that .ci/run (schematic, transistors with the logic co-simulated).

At a 4 ps step or above the loop deck stops on a NaN. One Newton iterate at a fast edge lands where the device model overflows, and ngspice retries every smaller step from that iterate, because the OSDI devices have no predictor. Seven runs at 4 ps stopped between 14.6 and 102.2 ns, and two at 3 ps reached 250 ns (doc/failures.rst, Loop deck steps and the NaN that ends a run). The logic's bridges now ramp their outputs, which they did not while they drove the inverted level.

Three attempts of the earlier loop design (Ci 1.8, 1.5 and 1.0 pF) are recorded in doc/failures.rst. A two-state model of the loop fitted to them shows why none could settle by the locked definition in 250 ns: with kp = 0.17 and ki = 0.009 a reference cycle, a 150 ps start still drifts 63 ppm over the last 80 ns even from an exact preset, while kp near 0.30 with ki near 0.025 drifts 3 ppm (doc/failures.rst, Loop gain for lock in 250 ns). The present trim table gives kp near 0.34 in band 2 at tt (model), so the proportional gain is now where the plan puts it.

### Maximum step and run time

Every bench prints its own CPU seconds (BENCH_cpu_s, the sum of ngspice's analysis time over its runs, and for the model and logic benches the Python time as well), and .ci/run prints them as a table that includes the planted faults' runs. The figures below are from the .ci/run of commit 5a2cacb on a clean clone on this 8-core machine, in which signoff ran the benches side by side, so each figure is higher than the bench run alone (the ring bench took 5.0 to 6.2 CPU minutes a corner in `signoff sim` runs beside other simulations). That run exited 0 with SIGNOFF OPEN after 85.5 minutes of wall time, with pytest (414 passed, 3 listed misses) beside signoff, and the loop bench alone took 81 minutes of it.

| Bench | Maximum step at tt, ss and ff | CPU minutes tt | ss | ff |
|---|---|---|---|---|
| ring | 4 ps for tuning, 2 ps for the 30 spacing seeds | 10.4 | 12.4 | 12.6 |
| ring_crossing | 4 ps | no run | 1.5 | 1.6 |
| divider | 4 ps | 6.9 | 3.9 | 4.4 |
| model | 4 ps, operating points | 9.2 | 8.3 | 9.7 |
| loop | 3 ps at tt | 80.7 | | |
| logic | no corner | 0.5 | | |
| faults: proportional_mirror (model), logic_comparators_crossed (logic) | as above | 8.0 and 0.6 | 7.3 | 8.7 |
| all | | 186.7 | | |

The whole run stays under the 200 CPU-minute limit, but the loop at tt is twice the 40 minutes aimed at (pending: loop_cpu), and the model bench is over its 6 (pending: model_cpu). The shell's `times` in .ci/run gave 166.5 minutes, because it undercounts the bench processes that signoff starts, so the bench table is the figure held to the limit. .ci/run holds numpy and its maths library to one thread a process, because idle maths threads spin and count as CPU time.

The whole transistor loop at ss and ff (`make loop CORNER=ss`, `CORNER=ff`) was not run on this design, because each takes one to two and a half CPU hours.

## Tools

The project needs ngspice 45 with OSDI and XSPICE, Verilator, Icarus Verilog, Yosys with read_slang, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 with the packages in requirements.txt, and `signoff`, the sign-off command installed on the machine. `signoff run signoff/cpll.toml` judges every row of the specification at the tt, ss and ff corners. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending, the list of open work.

## Commands

Both commands install the Python packages and build the logic first.

| Command | What it does | Time on 8 cores |
|---|---|---|
| `make test` | pytest beside `signoff run signoff/cpll.toml` whole | 85 min, of which the whole transistor loop takes 81 |
| `make loop` | the whole transistor loop at tt with the logic co-simulated, N.f = 14.3, DWA and swapping on: prints settle_ns, tail_drift_ppm, power_mw, tie_pp_ps, ref_spur_dbc and its CPU time, reports the simulated time reached every two minutes on stderr (under signoff, ngspice's log held no progress lines in the CI run, so nothing is reported there), and writes doc/plots/lock_transient_tt.png | about 80 min |

`make loop CORNER=ss` (or ff) runs the whole transistor loop at that corner, which takes one to two and a half CPU hours. Other targets run one bench at one corner (`CORNER=ss` picks a corner): `make ring`, `make divider`, `make model` (the blocks' measurements and the loop model, about 9 CPU minutes), `make logic` (the logic bench, under a minute) and `make box` (the box sweep over k at three vci points, outside CI because the model bench measures the box at the lock point). `make tuning-table` writes model/cpll/tuning_tt.csv, the ring's tuning at tt that the logic bench's plant reads (about 4 CPU minutes), `make ring-temperature` runs the ring's temperature case at tt, `make ring-crossings` runs the ring's tuning at both passive-against-transistor crossings, and `make slice` times 20 ns of the closed loop at tt, ss and ff.

CI (.ci/run) installs the packages, runs `make test`, prints a table of every bench's CPU minutes with their total and the whole run's CPU minutes, and prints signoff/pending.
