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
| Phase spacing error at 4.5 GHz, worst of 30 seeds (ps) | 2.71 | 2.29 | 2.95 | at most 3 | ring bench, schematic |
| Stage delay sigma (ps) | 0.75 | 0.59 | 0.88 | budget 0.6 | ring bench, schematic |
| Output buffer chain sigma (ps) | 0.40 | 0.42 | 0.42 | budget 0.25 | ring bench, schematic |
| Supply sensitivity at 4.5 GHz (GHz/V) | -0.85 | 1.79 | -2.62 | budget 2 | ring bench, schematic |
| Ring, buffer and bias power (mW) | 0.36, 0.64, 0.06 | 0.33, 0.59, 0.04 | 0.43, 0.84, 0.08 | budget 1.5, 2.0, 0.1 | ring bench, schematic |
| Targets that leave the vci window after a move between 0 and 105 °C | | 0 | 0 | 0 (project row) | ring bench, schematic |
| Band drift at fixed vci, 0 to 105 °C, worst band (%) | | -5.1 | +3.8 | reported | ring bench, schematic |
| Crossing: f_low, f_high (GHz), overlap (%) | | 2.02, 5.33, 66.7 (R and C -20%) | 2.04, 6.37, 73.5 (R and C +20%) | 2.5, 4.5, 10 (project rows) | ring_crossing bench, schematic |
| Divider miscounts, pairs 10/11 to 17/18 alternating | 0 of 35 | 0 of 29 | 0 of 35 | 0 | divider bench, schematic |
| Least closed-loop bandwidth after trim (MHz) | 18.13 | 16.07 | 20.53 | at least 16 | model bench, model |
| Greatest closed-loop bandwidth after trim (MHz) | 22.29 | 21.72 | 26.16 | at most 24 | model bench, model |
| Least phase margin (deg) | 56.7 | 61.5 | 51.5 | at least 50 | model bench, model |
| Largest spur, DWA and swapping on (dBc) | 0.00, 8 seeds fail | -8.65 | 0.00, 18 seeds fail | at most -35 | model bench, model |
| Largest fractional tone, reference harmonics left out (dBc) | 0.00 | -41.6 | 0.00 | reported | model bench, model |
| Fall of the largest spur with DWA, with swapping (dB) | 0.00, 0.00 | 0.04, 0.00 | 0.00, 0.00 | at least 10 each | model bench, model |
| Supply-induced jitter for 2 mV ripple (ps pp) | 9.8 | 23.2 | 28.0 | at most 80 | model bench, model |
| Lock from reset (us) | 1.37 | 1.60 | 1.31 | at most 2 | model bench, model |
| Deterministic jitter, 100 kHz to 125 MHz, no device noise (ps) | 3.4 | 2.1 | 8.2 | reported | model bench, model |
| Linear against edge-by-edge bandwidth (%) | 14.7 | 16.3 | 11.8 | 5 aimed at | model bench, model |
| Charge drawn between two boxes at the lock point, ni and np (fC a cycle) | -0.0001, -0.0005 | -0.0001, -0.0003 | -0.0001, -0.0007 | at most 0.05 | model bench, box run on transistors |
| np's charge where ni nets none (its own unit boxes) | -2.02 | -1.27 | -1.55 | reported | model bench, box run on transistors |
| W, the up pulse in lock (ps) | 619 | 761 | 453 | about 1.5 Tvco | model bench, box run on transistors |
| Preset voltage against the window's middle at 0 and 105 °C (mV) | -1.00, -0.37 | -0.85, -0.22 | -0.90, -0.24 | within 10 | make preset, schematic |
| Logic bench failed cases | 0 of 55 | | | 0 | logic bench, behavioural plant, no corner |
| Outputs unknown after reset | 0 | | | 0 | logic bench, Icarus |
| Closed-loop settling (ns) | not settled in 160 ns: the TIE drifts 175.7 ppm over the last 80 ns against 10 | starting state only | starting state only | at most 300 | loop bench, schematic |
| Power in lock (mW) | 0.97 | | | at most 32 | loop bench, schematic |
| TIE swing within a reference cycle in lock (ps pp), reference spur of the tail (dBc) | 8.15, -31.7 | | | 4 and -35 aimed at | loop bench, schematic |

The ring, crossing, divider, model, logic and loop figures are from `signoff run signoff/cpll.toml` in the .ci/run of commit e77d3eb on a clean clone. The model figures equal those of the standalone runs of benches/model.py at each corner made while designing. The preset figures come from `make preset` (model/cpll/preset.py), an operating point of loop_filter on transistors at each corner and both temperature ends, and the model bench prints the same figures at its corner. The model's spur figures read 0.00 dBc where a seed fails by name, and the failing seeds at tt and ff overflow the box or have a pump replica node within 50 mV of vss, because the pumps' ratios are not calibrated and W does not track the VCO period (doc/model.rst). The logic bench's plant reads the ring's tuning at tt from model/cpll/tuning_tt.csv, which `make tuning-table` writes from the final ring, and its preset voltage from model/cpll/preset.csv, which `make preset` writes.

The table above is the .ci/run of commit e77d3eb, before the pumps were calibrated. Since then each pump's up source carries a ten-leg Fibonacci trim that the start-up sequence sets by successive approximation against an auto-zeroed comparator, the unit sinks are 2 um long, W comes from a delay starved like the ring, and the logic sets the proportional trim from a counted frequency shift (doc/logic.rst). Standalone runs of this design give the following. The calibration bench (benches/calibration.py, transistors of pfd_dac and loop_filter, three seeds a corner) leaves a worst residual ratio error of 0.34, 0.20 and 0.21% at tt, ss and ff (signoff run of commit 9cdbcb2), from raw ratios spread by 8.6% (ni) and 11.7% (np) in ln r at tt. The W delay stays within 1.32 to 1.56 Tvco from 2.5 to 4.5 GHz at the three corners (the chain alone against the ring's tuning), and the box run at tt reads W at 1.45 Tvco. In the signoff run of commit 9cdbcb2 the model bench fails no seed and counts no box past W at tt, ss and ff, and gives bw_min_mhz 17.26, 17.39 and 18.08, bw_max_mhz 22.03, 23.20 and 22.78, pm_min_deg 57.65, 63.19 and 48.25, lock_us 1.72, 1.96 and 1.65, and spur_dbc -23.83, -27.20 and -23.55 dBc, the fractional tone at fraction 0.0013 that the box's bent per-code charge leaves (signoff/pending). The figures of the .ci/run of this commit are in its report (build/signoff/cpll/report.json).

The ring bench's 30 seeds run at the nominal 4.5 GHz setting with the tail current restored, and a seed whose frequency lands more than 2.5% away is tuned again. Every operating point of the bench starts from its band's balanced operating point at mid-window, and no seed needed tuning again at tt, ss or ff (worst landing 0.95%, `signoff sim` runs beside other simulations). The tuning curves at tt are in doc/plots/ring_tuning_tt.png (ring bench, schematic).

![Tuning of the eight bands at tt](doc/plots/ring_tuning_tt.png)

The loop bench runs the whole transistor deck at tt only. It takes the band, vci and summing-node voltage of 3.575 GHz from the ring's tuning in the package (band 2, 0.2787 V and 0.2591 V at tt), applies the logic's trim for that band (5), and starts from a defined state without an operating point: the pump and bias nodes of pfd_dac and loop_filter from the box deck's operating point at that vci and summing-node voltage, the transconductor's reference at its divider's voltage, the ring in one of its running states and every other node at 0 V. It releases the reset at 0.67 ns and runs 160 ns at a 3 ps maximum step. No deck carries rshunt or cshunt (tests/test_no_aids.py).

In the .ci/run of commit e77d3eb the loop started 128.7 ps from lock, drew 0.97 mW against the 32 mW of power, and did not settle (settle_ns 1e6): the TIE still drifted 175.7 ppm over the last 80 ns against 10. A standalone 250 ns run of the same deck drifted 32.3 ppm, with vci ending 0.4 mV above its preset, because the integral path's slow mode has a time constant of 45 to 55 ns after the acquisition (doc/failures.rst, Lock at typical with the steered pumps). A drift under 10 ppm needs about 300 ns, which costs about 90 CPU minutes against the loop bench's share of 50, so the run is 160 ns (45.6 CPU minutes with the tuning) and lock_typical stays open. Between boxes the pumps draw no charge (model bench, under 0.001 fC a cycle), and within each reference cycle the TIE swings 8.15 ps peak to peak with a -31.7 dBc reference spur (13.4 ps and -25.3 dBc before the dummy switches, 32 ps and -16 dBc with the earlier pumps). What is left is the steering switches' channel charge within the box and the sinks stopping after the up source (pending: pump_ripple). The loop bench prints no agree_pct yet (pending: model_agreement).

![Lock transient at tt](doc/plots/lock_transient_tt.png)

The plot is drawn by benches/loop.py from the standalone 250 ns run of the loop deck at tt (schematic, transistors with the logic co-simulated), whose first 160 ns match the .ci/run's figures.

A 6 ns slice of the loop deck took 113.4 CPU-s at a 3 ps step and 87.9 s at 4 ps, and at 5 ps it stopped on a NaN at 0.69 ns. Earlier 4 ps runs of the whole loop stopped between 14.6 and 102 ns, because the kit's BSIM-CMG has no Newton voltage limiting and an iterate at a fast edge can overflow the model, so the loop stays at 3 ps and its cost is cut by its length (doc/failures.rst, Loop deck step).

### Maximum step and run time

Every bench prints its own CPU seconds (BENCH_cpu_s, the sum of ngspice's analysis time over its runs, and for the model and logic benches the Python time as well), and .ci/run prints them as a table that includes the planted faults' runs. The figures below are from the .ci/run of commit e77d3eb on a clean clone on this 8-core machine, in which signoff ran the benches side by side, so each figure is higher than the bench run alone. That run took 58 minutes of wall time, with pytest (501 passed, 3 listed misses) beside signoff.

| Bench | Maximum step at tt, ss and ff | CPU minutes tt | ss | ff |
|---|---|---|---|---|
| ring | 4 ps for tuning, 2 ps for the 30 spacing seeds | 9.3 | 10.5 | 11.1 |
| ring_crossing | 4 ps | no run | 1.5 | 1.3 |
| divider | 4 ps | 6.2 | 3.1 | 3.8 |
| model | 4 ps, operating points | 10.9 | 9.5 | 12.7 |
| loop | 3 ps at tt, 160 ns | 45.6 | | |
| logic | no corner | 0.5 | | |
| faults: proportional_mirror (model), logic_comparators_crossed (logic) | as above | 8.5 and 0.5 | 7.3 | 11.3 |
| all | | 153.7 | | |

The whole run stays under the 200 CPU-minute limit, and the loop is within its 50, but the model bench is over its 5 a corner (pending: model_cpu). The shell's `times` in .ci/run gave 135.0 minutes, because it undercounts the bench processes that signoff starts, so the bench table is the figure held to the limit. .ci/run holds numpy and its maths library to one thread a process, because idle maths threads spin and count as CPU time.

The whole transistor loop at ss and ff (`make loop CORNER=ss`, `CORNER=ff`) was not run on this design, because each takes one to two and a half CPU hours.

## Tools

The project needs ngspice 45 with OSDI and XSPICE, Verilator, Icarus Verilog, Yosys with read_slang, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 with the packages in requirements.txt, and `signoff`, the sign-off command installed on the machine. `signoff run signoff/cpll.toml` judges every row of the specification at the tt, ss and ff corners. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending, the list of open work.

## Commands

Both commands install the Python packages and build the logic first.

| Command | What it does | Time on 8 cores |
|---|---|---|
| `make test` | pytest beside `signoff run signoff/cpll.toml` whole | about 60 min, of which the whole transistor loop takes 48 |
| `make loop` | the whole transistor loop at tt with the logic co-simulated, N.f = 14.3, DWA and swapping on: prints settle_ns, tail_drift_ppm, power_mw, tie_pp_ps, ref_spur_dbc and its CPU time, reports the simulated time reached every two minutes on stderr (under signoff, ngspice's log held no progress lines in the CI run, so nothing is reported there), and writes doc/plots/lock_transient_tt.png | about 50 min for 160 ns |

`make loop CORNER=ss` (or ff) runs the whole transistor loop at that corner, which takes one to two and a half CPU hours. Other targets run one bench at one corner (`CORNER=ss` picks a corner): `make ring`, `make divider`, `make model` (the blocks' measurements and the loop model, about 9 CPU minutes), `make logic` (the logic bench, under a minute) and `make box` (the box sweep over k at three vci points, outside CI because the model bench measures the box at the lock point). `make preset` prints the preset voltage at every corner and both temperature ends and writes model/cpll/preset.csv, which the logic bench's plant reads, `make tuning-table` writes model/cpll/tuning_tt.csv, the ring's tuning at tt that the logic bench's plant reads (about 4 CPU minutes), `make ring-temperature` runs the ring's temperature case at tt, `make ring-crossings` runs the ring's tuning at both passive-against-transistor crossings, and `make slice` times 20 ns of the closed loop at tt, ss and ff (benches/slice.py takes --length and --step).

CI (.ci/run) installs the packages, runs `make test`, prints a table of every bench's CPU minutes with their total and the whole run's CPU minutes, and prints signoff/pending.
