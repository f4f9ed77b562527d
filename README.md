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
               │   divout │   │ ckr                                                    │
               └──► divider   └────────────── taps (outbuf) ◄──────────────────────────┘
                      ▲ ckd                        vlow, vhigh ──► logic
 bias (beta multiplier) feeds the ring's band legs and transconductor tail, and the preset voltage
 pfd_dac returns div1, the logic's clock
```

| Block | File | Contents |
|---|---|---|
| pfd_dac | circuits/pfd_dac.sp | tri-state PFD whose reset waits for the up state through the delay W, two TSPC retiming flops with swap multiplexers (Div0, Div1), 32 unit cells of two sinks each |
| loop_filter | circuits/loop_filter.sp | up sources of both pumps, Ci, preset switch, pump bias from the summing-node replica with the 4-bit proportional trim, vci window comparators |
| ring | circuits/ring.sp | four pseudo-differential stages on a current-summing node, 3-bit band legs, vci transconductor, replica output |
| divider | circuits/divider.sp | TSPC 2/3-cell multi-modulus chain with range extension, ratios 10 to 18 |
| bias | circuits/bias.sp | beta multiplier with start-up |
| outbuf | circuits/outbuf.sp | inverter chain for one phase with its load, also used for the divider and retiming taps |
| cpll | circuits/cpll.sp | top cell, instances only |
| logic | rtl/ | first-order modulator, requantizer, DWA pointer, swap LFSR, co-simulation wrapper (doc/logic.rst) |

## Results

Every figure below comes from transistor-level (schematic) simulation in ngspice, with the logic co-simulated where the loop runs. The model bench is not built yet, so no figure here comes from the model, and no random jitter figure is given. Open rows and parts are listed in signoff/pending.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Lowest frequency of band 0 (GHz) | 2.04 | 2.38 | 2.04 | at most 2.5 | ring bench |
| Highest frequency of band 7 (GHz) | 6.48 | 5.15 | 7.31 | at least 4.5 | ring bench |
| Least band overlap (%) | 38.1 | 23.2 | 43.1 | at least 10 | ring bench |
| Phase spacing error at 4.5 GHz, worst of 30 seeds (ps) | 2.28 | 2.23 | 2.38 | at most 3 | ring bench |
| Stage delay sigma (ps) | 0.61 | 0.48 | 0.70 | budget 0.6 | ring bench |
| Output buffer chain sigma (ps) | 0.35 | 0.39 | 0.35 | budget 0.25 | ring bench |
| Supply sensitivity at 4.5 GHz (GHz/V) | 0.53 | 3.23 | -0.39 | budget 2 | ring bench |
| Divider miscounts, pairs 10/11 to 17/18 alternating | 0 of 63 | 0 of 52 | 0 of 63 | 0 | divider bench |
| Ring, buffer and bias power (mW) | 0.44, 0.61, 0.02 | 0.45, 0.57, 0.02 | 0.54, 0.75, 0.03 | budget 1.5, 2.0, 0.1 | ring bench |
| Band drift at fixed vci, 0 to 105 °C, worst band (%) | 17.7 | | | reported | ring bench |
| Box spread on ni and np (unit boxes) | 0.68 | not run | not run | target 0.01 | box bench, middle and top vci points |
| Closed-loop settling from a 450 ps start (ns) | 1e6, not settled | slice only | slice only | at most 300 | loop bench |
| Power over the last 80 ns (mW) | 0.94 | | | at most 32 | loop bench |
| Rising Div0 edges per reference cycle | 1 to 1 | | | exactly 1 | loop bench |

The ring and divider figures are from the ring and divider benches in the CI run of this commit (`signoff run signoff/cpll.toml`); the divider runs with a 2 ps step. The box figures are from two of the three vci points: the bottom point finds no operating point. The loop figures are from the loop bench at tt in the CI run of this commit (`signoff run signoff/cpll.toml`), started from band 0 at vci 0.3113 V with trim 15. The TIE of clk0 starts 450 ps from its final value, undershoots by 69 ps at 100 ns and is within 10 ps of its final value from 212 ns, but it still drifts by 177 ppm over the last 80 ns, against the 10 ppm that the settling figure allows, so settle_ns is 1e6 and lock_typical stays open. vci ends at 0.311 V, inside its 0.15 to 0.40 V window. The Div0 count was taken again from the same run's waveforms with windows centred on the reference edges (the run's own printout, with windows starting at the reference edges, gave 0 to 2 during acquisition). The lock transient is in doc/plots/lock_transient_tt.png.

Simulation time, single-threaded ngspice, on an 8-core machine shared with the other benches:

| Run | CPU time | Time steps |
|---|---|---|
| Closed loop at tt, 290 ns, 2 ps maximum step | 60.3 min | 146438 |
| 20 ns slice at ss | no operating point | |
| 20 ns slice at ff (10.8 min), extrapolated to 290 ns | 156 min | 10237 |
| Ring bench at tt, 2 workers | 36.6 min | |
| Divider bench at tt, 2 ps step | 14.6 min | |
| Box bench, two vci points | 59.5 min | |
| Ring tuning inside the loop bench at tt | 14.8 min | |
| Whole CI run (wall) | 73 min | |

The slices were timed while the other benches of the CI run shared the machine, so their CPU times are high. The whole closed loop runs at tt only. At ss and ff the loop bench times a 20 ns slice and fails, because the whole run would take one to two hours of CPU at each corner, and the behavioural settling run that would stand in for it is not built yet. The whole CI run took 73 minutes, over the 60 minutes aimed at, most of it the closed loop at tt.

## Tools

The project needs ngspice 45 with OSDI and XSPICE, Verilator, Icarus Verilog, Yosys with read_slang, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 with the packages in requirements.txt, and `signoff`, the sign-off command installed on the machine. `signoff run signoff/cpll.toml` judges every row of the specification at the tt, ss and ff corners. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending, the list of open work.

## Commands

Both commands install the Python packages and build the logic first.

| Command | What it does |
|---|---|
| `make loop` | closed loop at tt on transistors with the logic co-simulated, N.f = 14.3, DWA and swapping on: prints settle_ns, power_mw and the run's CPU time and writes doc/plots/lock_transient_tt.png |
| `make test` | pytest, the box bench, then `signoff run signoff/cpll.toml` whole |

Other targets: `make ring`, `make divider` and `make box` run one bench (`CORNER=ss` picks a corner), `make slice` times 20 ns of the closed loop at tt, ss and ff, and `make ring-crossings` runs the ring's tuning with the passives against the transistors.

CI (.ci/run) installs the packages, runs `make test` and prints signoff/pending.
