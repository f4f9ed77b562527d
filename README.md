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

RESULTS_TABLE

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
