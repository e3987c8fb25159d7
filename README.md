# tacit-stride

tacit-stride is a charge-pump fractional-N PLL for the forwarded clock of a die-to-die link. It synthesises 4.0 to 6.0 GHz from a 250 MHz reference on the ASAP7 0.7 V FinFET predictive models, pre-layout. The fractional spur is removed by delta-sigma quantization-error cancellation. A second-order modulator truncates the 20-bit fraction to 1/64, a first-order accumulator requantizes that into a carry of -1, 0 or +1 for the multi-modulus divider, and the accumulator's 6-bit residue drives a digitally controlled delay line (DCDL) between the divider and the PFD. The line's full scale is one VCO period, so the divider's early edge is delayed by exactly the phase that the carry took away. An LMS loop will keep that gain right, and a counter on a divide-by-8 prescaler will monitor the output frequency.

```
 ckref ─┬─► PFD ─up/dn─► CP ─► LF ─vctrl─► VCO ─ckvco─┬─► OUTBUF ─► clkout (20 fF)
        │    ▲                                         ├─► MMD ÷15..25 ─ckmod─► RETIME ─ckdiv─► DCDL ─┐
        │    └──────────────────── ckfb ◄──────────────┼───────────────────────────────────────────────┘
        └─► BBPD (ckref sampled by ckfb, phase window) └─► PRESCALER ÷8 ─ckpre─► logic
 logic (pll_ctrl): DSM2 ─► ACC1 ─► MMD ratio, DCDL code; band, range, gain, sequencer, registers
 BIAS feeds CP, VCO, DCDL and the vctrl preset
```

## Results

Every figure below is from the schematic (pre-layout) netlists with estimated wire loads, at the corners tt (0.70 V, 25 C), ss (0.665 V, 125 C, passives +15 %) and ff (0.735 V, -40 C, passives -15 %). The block figures come from `make bench BLOCK=NAME CORNER=X` on commit 6c389db. The rows of the specification are judged by `signoff run signoff/pll.toml`, and every row that is not met stands in `signoff/pending` with its reason.

| block | figure | tt | ss | ff |
|---|---|---|---|---|
| dcdl | full-scale error after trim at 4 GHz, % (row dcdl_fs_4g, limit 3) | 0.090 | 0.132 | 0.054 |
| dcdl | full-scale error after trim at 6 GHz, % (row dcdl_fs_6g, limit 3) | 0.124 | 0.145 | 0.150 |
| dcdl | INL of the nominal devices, LSB | 0.145 | 0.124 | 0.164 |
| dcdl | full scale over gain and range, ps | 138 to 380 | 151 to 399 | 117 to 324 |
| cp | up and down current at vctrl 0.31 V, uA | 21.35, 21.39 | 24.53, 24.68 | 19.76, 19.79 |
| cp | worst up/down mismatch over vctrl 0.22 to 0.40 V, % | 0.41 | 1.35 | 0.34 |
| pfd | reset pulse, ps | 38.6 | 55.1 | 27.8 |
| bbpd | decision offset against equal pump pulses, ps | -0.81 | -1.24 | -0.72 |
| bias | ib_cp, ib_dcdl, ib_vco, uA | 10.15 | 11.83 | 9.23 |
| bias | vmid, V | 0.307 | 0.310 | 0.303 |
| mmd | wrong ratios of 15 to 25 at 6.25 GHz, and wrong cycles in a 15-16-17-16-15-25-15 sequence | 0, 0 | 0, 0 | 0, 0 |
| retime | setup margin, share of T_VCO | 0.656 | 0.503 | 0.718 |
| prescaler | ratio at 6.25 GHz and at 4 GHz | 8, 8 | 8, 8 | 8, 8 |
| outbuf | 20 to 80 % rise and fall into 20 fF, ps | not run | not run | 6.43, 6.51 |

The PFD's reset pulse misses its 30 to 50 ps target at ss and ff, although no dead zone was seen at +-1 ps. The retimer's setup margin misses 0.6 T_VCO at ss. The pump leaves a net up charge of 0.07 fC a cycle at equal pulse widths, so the loop would lock about 4 ps from the point where the BBPD flips, more than the 2 ps the LMS assumes. The pump's up/down ratio varies by 8.7 % (one sigma) under mismatch at tt, from a 30-seed hand run.

The oscillator rows come from the sign-off run of commit 6c389db in a clean clone. At ff that run was stopped by signoff's 30-minute limit on one run while the machine was fully loaded, so the ff column is from `make bench BLOCK=vco CORNER=ff` on an earlier version of `spice/vco.sp`.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| vco_low, lowest frequency, GHz | 4.0 or less | 3.43 | 3.08 | 3.64 |
| vco_high, highest frequency, GHz | 6.0 or more | 7.92 | 6.58 | 9.37 |
| vco_overlap, smallest band overlap, % | 15 or more | 29.2 | 37.3 | 27.4 |
| Kvco / f at band 3 mid-range, 1/V | | 0.92 | 0.89 | 1.08 |
| control pole from vctrl to the ring rail, MHz | | 337 | 260 | 334 |
| oscillator power at band 3, vctrl 0.31 V, mW | | 3.39 | 2.15 | 5.10 |

The closed loop has not yet completed a run. The settling run of the plan (behavioural oscillator, MMD and prescaler fitted at the corner, every other block on transistors, logic co-simulated) costs about 60 CPU seconds a reference cycle. A 12-cycle trial at tt with earlier drafts of the blocks and a provisional oscillator curve took the PFD phase error from the preset 20 ps to about 4 ps, which shows the sign and pipeline of the loop but is no lock figure. The runs cannot take steps above about 5 ps, because ngspice stops with a time step too small at the edges of kit cells. The closed-loop benches therefore run by hand (`make settle`, `make loop`, `make top`, `make power`) and not in CI yet, and their rows are pending.

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one `.subckt` a block, and `pll_core.sp`, which connects them |
| `bench/` | block testbenches (plain ngspice decks) and the closed-loop bench scripts |
| `rtl/` | the control logic `pll_ctrl` and its co-simulation wrapper |
| `model/` | the behavioural divider of the settling run |
| `measure/` | edge, TIE, frequency and lock measurements |
| `tests/` | pytest known-answer tests and the logic's own testbenches |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table and design failures |

## Use

The project needs ngspice 45 with XSPICE and `vlnggen`, Verilator 5, Icarus Verilog 13, Yosys, Python 3.11 with numpy and pytest, the ASAP7 kit under `$PDK_ROOT`, and the sign-off command `signoff`. `signoff` is the project's sign-off. Only a last line of `SIGNOFF PASS` is signed off, and a last line of `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

| command | what it runs |
|---|---|
| `make check` | the test command: pytest, then `signoff run signoff/pll.toml` |
| `make loop CORNER=ss FCW=20.4375` | the whole closed loop on transistors, with the logic co-simulated through Verilator and d_cosim, from preset codes with a 20 ps phase error |
| `make bench BLOCK=dcdl CORNER=ff` | one block's testbench at one corner |
| `make cosim` | builds the logic and the behavioural divider for ngspice |

`make model`, `make budget`, `make wireload` and `make datasheet` are not built yet and fail with a message. `signoff run signoff/pll.toml -D wire=2` already selects doubled wire loads.
