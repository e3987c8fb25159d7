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

Every figure below is from the schematic (pre-layout) netlists with estimated wire loads, at the corners tt (0.70 V, 25 C), ss (0.665 V, 125 C, passives +15 %) and ff (0.735 V, -40 C, passives -15 %). The rows of the specification are judged by `signoff run signoff/pll.toml`, and every row that is not met stands in `signoff/pending` with its reason. The block figures come from `make bench BLOCK=NAME CORNER=X` on commit 6c389db, whose blocks other than the oscillator are unchanged since. The oscillator, outbuf and divider-chain figures come from `signoff sim signoff/pll.toml NAME --corner X` on the sources of commit 55bfabc, and agree with the sign-off run of that commit in a clean clone.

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
| mmd | wrong ratios of 15 to 25 at 6.25 GHz, and wrong cycles in a 15-16-17-16-15-25-15 sequence (row mmd_sequence) | 0, 0 | 0, 0 | 0, 0 |
| mmd | the same at the top of band 7: 8.0, 6.7, 9.5 GHz (rows mmd_top_ratios, mmd_top_sequence) | 0, 0 | 0, 0 | 0, 0 |
| retime | setup margin, share of T_VCO | 0.656 | 0.503 | 0.718 |
| retime | ckdiv periods off their ckmod periods at the top of band 7 (row retime_top) | 0 | 0 | 0 |
| prescaler | ratio at 6.25 GHz, at 4 GHz and at the top of band 7 (row prescaler_top) | 8, 8, 8 | 8, 8, 8 | 8, 8, 8 |
| outbuf | 20 to 80 % rise and fall into 20 fF, ps | 9.28, 8.90 | 13.99, 12.47 | 6.43, 6.51 |

The PFD's reset pulse misses its 30 to 50 ps target at ss and ff, although no dead zone was seen at +-1 ps. The retimer's setup margin misses 0.6 T_VCO at ss. The pump leaves a net up charge of 0.07 fC a cycle at equal pulse widths, and the settling run below locks with ckfb about 4.7 ps ahead of ckref at tt, more than the 2 ps the LMS assumes. The pump's up/down ratio varies by 8.7 % (one sigma) under mismatch at tt, from a 30-seed hand run. The outbuf at ff is from commit 6c389db.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| vco_low, lowest frequency, GHz | 4.0 or less | 3.43 | 3.08 | 3.64 |
| vco_high, highest frequency, GHz | 6.0 or more | 7.91 | 6.58 | 9.34 |
| vco_overlap, smallest band overlap, % | 15 or more | 28.6 | 36.2 | 22.6 |
| Kvco / f at band 3 mid-range, 1/V | | 0.92 | 0.89 | 1.02 |
| control pole from vctrl to the ring rail, MHz | | 337 | 260 | 348 |
| oscillator power at band 3, vctrl 0.31 V, mW | | 3.39 | 2.15 | 5.19 |

### Closed loop

Ten reference cycles of the whole transistor loop took 26.6 CPU minutes at tt (bench `top`), which projects to about 290 minutes for 110 cycles. Bench `loop` therefore settles the loop with a behavioural oscillator fitted to bench vco at the corner and a behavioural MMD and prescaler, with the bias, PFD, pump, loop filter, delay line and BBPD on transistors and the logic co-simulated through Verilator. It starts from the preset band, range, gain and code, with both filter capacitors at the lock voltage of the fitted curve and the reference 20 ps ahead of ckfb, and runs 64 reference cycles. Bench `top` runs the whole transistor loop for 10 cycles at FCW 20.4375 from a +10 ps preset error, and bench `power` runs it in lock at FCW 20. Each bench first characterises its corner (the oscillator's curves, band search, the delay line's trim), because benches share no results.

The figures below come from the sign-off run of commit 55bfabc in a clean clone, where up to eight simulations shared the machine.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| loop: output TIE over the last 32 cycles, ps p-p (rows lock_typical, lock) | 10 | 0.169 | 0.253 | 1.261 |
| loop: frequency error over the first 10 cycles, % | 0.05 | 0.046 | 0.040 | 0.012 |
| loop: CPU minutes of the settling run | | 35.2 | 35.5 | 38.0 |
| loop: preset band, range, gain; lock voltage, V | | 4, 1, 20; 0.276 | 5, 1, 33; 0.342 | 3, 1, 36; 0.274 |
| top: wrong VCO counts in 10 cycles (row loop_count) | 0 | 0 | 0 | 0 |
| top: pump balance over the first two comparisons, ps; correction flag (row loop_correction) | 1 | 40.1; 1 | 35.1; 1 | -0.69; 0 |
| top: CPU minutes of 10 cycles | | 26.6 | 25.9 | 28.5 |
| power: supply power in lock at 5 GHz, mW (row power) | 32 | 3.84 | | |

At tt the PFD phase error falls from the preset 20 ps through zero after about 14 cycles and holds at -4.7 +- 0.4 ps from cycle 28 on, which is the pump's static offset, while the output TIE stays under 0.2 ps because the delay line cancels the divider's quantization (plot below). The row loop_correction is not met at ff and stays pending: the whole transistor loop starts 0.68, 0.96 and 0.12 % slow at tt, ss and ff, because its lock voltage comes from bench vco's curve, and over two comparisons that frequency error outweighs the preset error. At ff, where the runs stopped with a time step too small, they were repeated with a 0.1 fF shunt on every node (see `doc/failures.rst`).

![tuning curves](doc/plots/tuning.png)

![settling at tt](doc/plots/lock.png)

The plots are generated by `python3 doc/plots.py build/signoff/pll` from the sign-off run of commit 55bfabc.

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
| `make settle CORNER=tt` | bench `loop`, the settling run with the behavioural oscillator and dividers |
| `make top CORNER=tt`, `make power` | benches `top` and `power`, the whole transistor loop for 10 and 8 cycles |
| `make bench BLOCK=dcdl CORNER=ff` | one block's testbench at one corner |
| `make cosim` | builds the logic and the behavioural divider for ngspice |

`make model`, `make budget`, `make wireload` and `make datasheet` are not built yet and fail with a message. `signoff run signoff/pll.toml -D wire=2` already selects doubled wire loads.
