# tacit-stride

tacit-stride is a charge-pump fractional-N PLL for the forwarded clock of a die-to-die link. It synthesises 4.0 to 6.0 GHz from a 250 MHz reference on the ASAP7 0.7 V FinFET predictive models, pre-layout. The fractional spur is removed by delta-sigma quantization-error cancellation. A second-order modulator truncates the 20-bit fraction to 1/64, a first-order accumulator requantizes that into a carry of -1, 0 or +1 for the multi-modulus divider, and the accumulator's 6-bit residue drives a digitally controlled delay line (DCDL) between the divider and the PFD. The line's full scale is one VCO period, so the divider's early edge is delayed by exactly the phase that the carry took away. An LMS loop keeps that gain right, an offset loop keeps the BBPD's decision threshold on the loop's lock phase, and a counter on a divide-by-8 prescaler monitors the output frequency.

```
 ckref ─┬─► PFD ─up/dn─► CP ─► LF ─vctrl─► VCO ─ckvco─┬─► OUTBUF ─► clkout (20 fF)
        │    ▲                                         ├─► MMD ÷15..25 ─ckmod─► RETIME ─ckdiv─► DCDL ─┐
        │    └──────────────────── ckfb ◄──────────────┼───────────────────────────────────────────────┘
        └─► BBPD (ckref sampled by ckfb, phase window) └─► PRESCALER ÷8 ─ckpre─► logic
 logic (pll_ctrl): DSM2 ─► ACC1 ─► MMD ratio, DCDL code; LMS ─► gain; offset loop ─► skew;
                  band search, range, lock, monitor, sequencer, registers
 BIAS feeds CP, VCO, DCDL and the vctrl preset
```

## Results

Every figure below is from the schematic (pre-layout) netlists with estimated wire loads, at the corners tt (0.70 V, 25 C), ss (0.665 V, 125 C, passives +15 %) and ff (0.735 V, -40 C, passives -15 %). The rows of the specification are judged by `signoff run signoff/pll.toml`, and every row that is not met stands in `signoff/pending` with its reason. Unless a figure names another run, it comes from the sign-off run of commit 9da741f in a clean clone (`.ci/run`), with the sign-off run of commit 5570b9a in brackets where the figure moved. The block figures without a row come from `signoff sim signoff/pll.toml NAME --corner X` on commit 9da741f (bbpd, cp), 55bfabc (outbuf, prescaler and oscillator power) or ee12fca (mmd, retime), and from `make bench BLOCK=NAME CORNER=X` on commit 6c389db (bias), whose circuit is unchanged since but for its input buffer, which bench bias reads the same through at the precision shown.

| block | figure | tt | ss | ff |
|---|---|---|---|---|
| dcdl | full-scale error after trim at 4 GHz, % (row dcdl_fs_4g, limit 3) | 0.031 (0.097) | 0.002 (0.084) | 0.119 (0.166) |
| dcdl | full-scale error after trim at 6 GHz, % (row dcdl_fs_6g, limit 3) | 0.092 (0.068) | 0.041 (0.279) | 0.118 (0.034) |
| dcdl | INL of the nominal devices, LSB | 0.175 (0.125) | 0.145 (0.116) | 0.206 (0.119) |
| dcdl | full scale over gain and range, ps | 138 to 381 (121 to 333) | 151 to 400 (134 to 355) | 117 to 325 (100 to 278) |
| cp | up and down current at vctrl 0.31 V, DC, uA | 21.35, 21.39 | 24.54, 24.68 | 19.76, 19.79 |
| cp | worst up/down mismatch over vctrl 0.22 to 0.40 V, % | 0.41 | 1.36 | 0.34 |
| cp | leakage into vctrl with up and dn low, nA; supply power, uW | 0.003; 81.8 | 0.43; 89.4 | 0.002; 79.4 |
| lf | impedance at vctrl at 3 MHz, ohm (row lf_z_3mhz, 2,600 to 4,500) | 3443 | 3927 | 2950 |
| pfd | reset pulse, ps | 42.3 | 58.3 | 31.7 |
| pfd | gain near zero: charge at +-1 and +-2 ps over the slope at +-20 ps (row pump_gain_near_zero, 0.9 to 1.1; sign-off runs of commits 947e0ee and 5168a48) | 1.050 | 1.010 | 1.023 |
| pfd | the pump's up and down current as the PFD drives it, at +-20 ps, uA (sign-off runs of commits 947e0ee and 5168a48) | 21.18, 21.17 | 24.44, 24.26 | 19.64, 19.22 |
| bbpd | decision offset against equal pump pulses at skew mid-code, ps (bench bbpd on commit e864af5) | +0.34 | -0.12 | -0.10 |
| bbpd | phase window, ckfb late and early, ps (bench bbpd on commit e864af5) | 99, 86 | 139, 126 | 72, 60 |
| bbpd | skew trim, flip point's move from mid-code to code 0 and to code 63, ps (row skew_trim_span, at least 25; bench bbpd on commit e864af5) | 56.2, 59.4 | 88.6, 102.9 | 33.6, 32.8 |
| bbpd | skew trim, smallest and largest step of the decision flop's clock delay, ps, and steps of the wrong sign (row skew_trim_monotonic; bench bbpd on commit e864af5) | 1.57 to 2.70, 0 | 2.58 to 6.49, 0 | 0.87 to 1.23, 0 |
| bbpd | supply power at 250 MHz, skew at mid-code, uW (bench bbpd on commit e864af5) | 6.89 | 6.78 | 6.18 |
| bias | ib_cp, ib_dcdl, ib_vco, uA | 10.15 | 11.83 | 9.23 |
| bias | vmid, V | 0.307 | 0.310 | 0.303 |
| mmd | wrong ratios of 15 to 25 at 6.25 GHz, and wrong cycles in a 15-16-17-16-15-25-15 sequence (row mmd_sequence) | 0, 0 | 0, 0 | 0, 0 |
| mmd | the same at the top of band 7: 8.0, 6.7, 9.5 GHz (rows mmd_top_ratios, mmd_top_sequence) | 0, 0 | 0, 0 | 0, 0 |
| mmd | wrong cycles of the same sequence, and wrong periods among the first two of static ratios 16, 17, 20 and 21, at 4.0 and 5.0 GHz, each run from the supply ramp (rows mmd_slow_sequence, mmd_slow_static) | 0, 0 | 0, 0 | 0, 0 |
| mmd | supply power at 5 GHz, ratio 20, uW | 11.76 | 9.90 | 14.73 |
| retime | setup margin, share of T_VCO | 0.655 | 0.503 | 0.717 |
| retime | ckdiv periods off their ckmod periods at the top of band 7 (row retime_top) | 0 | 0 | 0 |
| prescaler | ratio at 6.25 GHz, at 4 GHz and at the top of band 7 (row prescaler_top) | 8, 8, 8 | 8, 8, 8 | 8, 8, 8 |
| outbuf | 20 to 80 % rise and fall into 20 fF, ps | 9.28, 8.90 | 13.99, 12.47 | 6.43, 6.51 |

Every block is drawn at transistor level, the kit's cells included, and no deck carries a node capacitance beyond the wire loads. The delay line's figures are therefore of the circuit that the loop runs, whose full scale is 12 to 16 % longer than with the 0.1 fF node capacitance of earlier runs. The PFD's reset pulse misses its 30 to 50 ps target at ss, because the reset loop is a chain of gate delays that spreads 1.84 times from ff to ss where the window allows 1.67 times, and the sizing that keeps both pulses at the rails at ff is kept (Design failures). The BBPD's window spreads from about 65 to 135 ps, from ff to ss, because its delay chains are not biased. The skew trim's step spreads the same way, from about 1 ps at ff to about 3 ps at ss. The retimer's setup margin misses 0.6 T_VCO at ss. The pump's up/down ratio varied by 8.7 % (one sigma) under mismatch at tt in a 30-seed hand run of the pump before its enable was redesigned, and has not been run again since.

The MMD is a chain of four TSPC divide-by-2/3 cells, and the fourth is bypassed for ratio 15. Its dynamic flops have no unique operating point, so bench mmd starts every run from a supply ramp. The fourth cell's clock stays high for four VCO periods, a nanosecond at 4 GHz, and a dynamic node left floating low through that phase must stay low at 125 C. In every pull-down stack the ratio bit's device therefore sits next to the dynamic node, so a stack whose bit is 0 holds no charge that could raise it (Design failures).

The BBPD's skew trim (`spice/bbpd_trim.sp`) delays the decision flop's clock by a binary-weighted switched load on a node driven by a one-fin inverter, 63 units of 0.26 fF, each with its switch to vdd and its plate wire, merged into one node a bit. Two inverters square the edge up again before the flop. A copy of the trim held at mid-code delays the flop's data, so the decision still flips at the PFD's zero at mid-code, and the window flops, which take the untrimmed clocks, do not move with the code. The dummy gate on the reference buffer is kept at 9 fins, which holds the window where it was, and a 3-fin dummy gate on the trimmed clock brings the flip back within 0.4 ps of the PFD's zero. The trim more than doubles the BBPD's power (2.33 uW at tt before it). A higher code delays the clock and lowers the flip point, so early = 1 comes more often, as the logic's sign table assumes.

Bench bbpd bisects the flip at mid-code to 0.25 ps and the window's edges to 2 ps. For the trim it reads the delay from fbs to the decision flop's clock at each of the 64 codes, one short run a code at 3 ps steps, which agreed within about 0.1 ps with runs at 1 ps. These delays give the steps and their signs. It then bisects the flip at codes 0 and 63 to 0.25 ps in windows placed by the delays, which gives the spans. A bisection at every code would take about 64 x 6 runs of about 1.2 CPU s. Over the whole range the flip moved 3.0, 19.3 and 0.5 ps less than the clock's delay at tt, ss and ff (`trim_delay_error_ps`), because the flop's aperture follows the slope of its clock, so the printed steps are of the delay and stand about 10 % above the flip's at ss. The largest steps fall at the carries into bits 4 and 5 (2.70 ps against about 1.8 at tt, 6.49 against about 3 at ss), where the upper bits weigh a little more than binary. The bench took 72, 80 and 78 CPU s at tt, ss and ff on commit e864af5, against about 10 s before the trim, with other runs sharing the machine. The characterisation searches the flip at codes 0 and 63 as well, five steps each in a window of a fifth of the mid-code trim's delay, and gives the model the mean step below and above mid-code and the sign. With the longer flip runs that the trim needs, its BBPD searches took 33.6, 37.0 and 31.3 CPU s at tt, ss and ff against 14.5 s at tt before the trim (hand runs of `characterise.bbpd_offset` on the cells of commit e864af5 and the searches of the commit after it), about 20 s more in each of the six characterisations of the sign-off run. They gave steps of 1.77 ps below mid-code and 1.92 ps above at tt, 2.74 and 3.32 ps at ss, and 1.06 and 1.05 ps at ff. With the steps of tt on the parameters of bench model at tt on commit 1ba96a9, every model row held (`python3 model/run.py --test all` on commit 6fe01d8: spur_1_64 -45.3, spur_7_16 -57.4 and spur_near_whole -37.7 dBc, no offset_reach, cold_converge or rate_change failure, the skew settling at 44 and 23 with the flip point moved +20 and -20 ps). The settling run now carries the logic's skew bits through bridges into the BBPD, and bench loop at tt on commit 4946b96 met lock (0.642 ps), pfd_lock_pp (0.744 ps) and model_agreement (1.508 %) in 11.6 CPU minutes.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| vco_low, lowest frequency over vctrl 0.22 to 0.40 V, GHz | 4.0 or less | 3.43 | 3.08 | 3.64 |
| vco_high, highest frequency over vctrl 0.22 to 0.40 V, GHz | 6.0 or more | 7.91 | 6.58 | 9.34 |
| vco_overlap, smallest overlap of adjacent bands over vctrl 0.22 to 0.40 V, % of the narrower band (sign-off run of commit 5168a48) | 15 or more | 28.7 | 36.2 | 22.4 |
| Kvco / f at band 3 mid-range, 1/V (sign-off run of commit 5168a48) | | 0.92 | 0.88 | 1.02 |
| control pole from vctrl to the ring rail, MHz | | 337 | 260 | 348 |
| oscillator power at band 3, vctrl 0.31 V, mW | | 3.39 | 2.15 | 5.19 |

### Supply ripple

Bench `tie` runs the oscillator with its bias, the output buffer into 20 fF and the ring's real next stages (the MMD at ratio 20, the retimer and the prescaler) on transistors at 5 GHz, in the band that band search picks at the corner. vctrl sits on the loop filter charged to the lock voltage, with the pump connected and idle, and the oscillator's quiet supply starts at its running level, as in the whole-loop decks. A 10 mV, 50 MHz sine rides on the one supply of every block from 4 ns, once the ring has settled. After one ripple period, the rising edges of clkout and ckvco are timed over two whole ripple periods at 200 steps a VCO cycle. The TIE is what is left of the edge times once the best-fit frequency and phase are removed, peak to peak (`measure.timing.ripple_tie`). Its part at the ripple frequency gives the frequency pushing, positive where the frequency rises with the supply, and how far the TIE lags the ripple. The ripple deck runs at the default reltol, which moved the TIE by 0.3 % against 1e-4 at tt and took a fifth less CPU.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| tie, TIE at clkout, ps p-p (row tie) | 12 | 4.11 | 6.85 | 3.77 |
| TIE at ckvco, ps p-p | | 3.40 | 6.01 | 3.40 |
| frequency pushing, %/V; lag, degrees | | 4.53; -35 | 8.36; -24 | 4.41; -30 |
| band; lock voltage, V; frequency, GHz | | 3; 0.351; 5.025 | 5; 0.315; 5.000 | 2; 0.339; 5.025 |
| CPU, minutes | 6 | 6.28 | 6.09 | 6.64 |

The figures come from the sign-off run of commit 702c766. The output buffer adds 0.37 to 0.84 ps to the ring's TIE. At ff the bench took 6.64 CPU minutes against the 6 that it was allowed, and the ripple run alone took about nine tenths of the bench in hand runs at tt, ss and the crossings.

At the oscillator's two crossings, bench tie read 4.09 ps at ss and -40 C (pushing 3.84 %/V) and 10.37 ps at ff, 125 C and 0.665 V (pushing 15.2 %/V, ckvco 9.97 ps), so the fast, hot, low-supply crossing leaves 1.6 ps of margin. Bench vco there read 3.32 to 8.12 GHz with the smallest overlap 21.4 % and the control pole at 175 MHz at ff, 125 C and 0.665 V. At ss and -40 C two points of its sweep converged only at their retry, which signoff reads as a failure, although every point gave a frequency, from 3.25 to 6.94 GHz. These are `signoff sim ... --at` hand runs on the circuits of commit 702c766, and the retry stands in `signoff/pending` under crossings. At ss and -40 C the delay line's shortest setting is longer than one period at 6 GHz, and at ff, 125 C and 0.665 V its longest is shorter than one period at 4 GHz, so dcdl_fs_6g and dcdl_fs_4g fail at those crossings. Bench mmd read 0 on every row at both crossings (hand runs on commit ee12fca). The other blocks' crossings have not been run.

### Model rows

Bench `model` characterises its corner, measures the noise budget there (below, under Noise budget) and runs the real-number model around the real logic (below) with its noise sized from that budget. Its rows, from the sign-off run of commit 63c14cf in a clean clone, with the sign-off run of commit 5168a48, before the logic's repairs, the 6-bit skew trim and the measured BBPD window, in brackets:

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| bandwidth, closed-loop -3 dB at FCW 20, MHz | 1.5 to 7.5 | 2.58 (2.58) | 4.15 (4.15) | 2.68 (2.68) |
| peaking, dB | 2 or less | 0.82 (0.82) | 0.47 (0.47) | 1.04 (1.04) |
| spur_1_64, largest fractional spur at FCW 20+1/64 after convergence, dBc | -35 or less | -45.2 (-45.2) | -44.5 (-44.1) | -46.1 (-44.9) |
| spur_7_16, the same at FCW 20.4375, dBc | -35 or less | -57.4 (-57.4) | -57.1 (-57.1) | -58.7 (-58.7) |
| monitor_accuracy, worst reading error at FCW 16.3, 20.4375, 23.7, % | 0.1 or less | 0.0073 (0.0073) | 0.0073 (0.0073) | 0.0073 (0.0073) |
| monitor_flag, windows to flag a 0.5 % error applied mid-window | 1 or less | 0.69 (0.69) | 0.69 (0.69) | 0.69 (0.69) |
| cold_start (stretch), reset release to lock over 10 FCW values, us | 10 or less | 10.143 (9.931) | 10.267 (10.515) | 9.591 (9.399) |
| pump_enable_charge, largest charge of the comparison that turns the pump on, beyond its phase error, at vctrl 0.22, 0.31 and 0.40 V, fC (project row) | 0.1 or less | 0.0011 (0.0011) | 0.0014 (0.0014) | 0.0008 (0.0008) |
| model_noise, the model's integrated jitter over the budget's total, less one, % (project row) | 25 or less | 1.12 (1.19) | 0.06 (0.06) | 1.86 (1.86) |
| rate_change_lock, fine commits of +2^-20, +0.05 %, +0.9 % and -0.9 % in lock after which lock fell or the monitor flagged (project row) | 0 | 0 | 0 | 0 |
| offset_reach, runs with the BBPD's flip point moved by +-20 ps that rail the skew or miss the spur limit (project row) | 0 | 0 | 0 | 0 |
| cold_start_converge, cold starts at FCW 16.3, 18.2, 20.4375, 22.3, 23.7 ending with cal_fail, a railed or moving gain, or a full scale over 2 % from one period (project row) | 0 | 0 | 0 | 0 |
| spur_near_whole, largest spur at 20 + 2^-10, 20.001, 22 - 2^-9 and 20 + 1/128 after STATUS reports convergence, dBc (project row) | -35 or less | -37.9 (-37.7) | -35.6 (-34.6, missed) | -38.2 (-38.2) |
| the model's integrated jitter, 1 to 125 MHz, at FCW 20.4375, ps | | 4.000 | 4.340 | 3.643 |
| the noise budget's total at the same corner, ps | | 3.956 | 4.337 | 3.577 |
| converged gain and skew codes at 20+1/64 | | 23, 34 | 35, 35 | 37, 33 |
| converged gain and skew codes at 20.4375 | | 19, 35 | 32, 34 | 34, 34 |
| delay-line trim at FCW 20.4375, range and gain | | 1, 19 | 1, 33 | 1, 34 |
| pump, effective up and down current at vctrl 0.22 V, uA | | 21.4, 21.4 | 24.9, 24.9 | 19.9, 19.8 |
| pump, effective up and down current at vctrl 0.31 V, uA | | 21.2, 21.1 | 24.5, 24.4 | 19.6, 19.6 |
| pump, effective up and down current at vctrl 0.40 V, uA | | 20.8, 20.7 | 23.5, 23.5 | 19.2, 19.1 |
| pump, net charge at zero phase error at 0.31 V, fC |  | +0.013 | +0.022 | +0.005 |
| BBPD flip point, ckfb minus ckref, ps |  | 2.59 | 3.38 | 2.11 |
| BBPD window, ckfb late and early of ckref, ps |  | 102.7, 85.3 | 144.6, 125.4 | 72.7, 59.3 |
| ring settling time constant after power-up, us |  | 0.48 | 0.78 | 0.38 |
| ring frequency 1.0, 1.5, 2.0, 2.5 us after power-up, % of settled | | 87, 96, 99, 100 | 70, 87, 94, 98 | 96, 99, 100, 100 |
| R1, C1, C2 fitted from the lf cell | | 3.50 kOhm, 160 pF, 2.00 pF | 4.02 kOhm, 184 pF, 2.30 pF | 2.98 kOhm, 136 pF, 1.70 pF |

The skew codes are those of the 6-bit trim (mid-code 32, planned step 1.5 ps), in brackets' run those of the 5-bit trim (mid-code 16, 1 ps). The model's window flops now take the window that the characterisation measures in place of the plan's 100 ps, and lock after a cold start, 512 in-window decisions in a row, came 0.2 us later at tt and ff, where the window's early edge is nearer, and 0.25 us sooner at ss, where it is farther.

The spur rows read 0.4 to 4 dB higher than with the plan's noise. At tt, the model on one characterisation gave -61.1 dBc at FCW 20.4375 with the plan's noise and -57.3 dBc with the budget's, which puts 7.5 ps on every feedback edge and 0.57 ps on every reference edge where the plan had 5.1 ps on each (hand runs of the model on the parameters of bench model at tt on commit 4c9f402). With seeds 2 and 3 in place of 1 the same run read -66.6 and -53.8 dBc, so a reading moves by several dB with the seed. Every row is still met with the noise in. Bench model and bench loop take the pump from one deck, the whole analog cell driven as in the loop.

The project's row offset_reach (design review, finding 25) repeats the spur_7_16 run with the BBPD's flip point moved by +20 and by -20 ps, the loop's static phase plus 3 sigma of pump and flop mismatch. It counts the runs whose skew ends at a rail (0 or 63) or whose spur exceeds -35 dBc. In the sign-off run of commit 63c14cf the skew settled at 48, 48 and 47 with the flip point moved +20 ps and at 21 at every corner with it moved -20 ps, against 35, 34 and 34 unmoved, and the spur read -57.4, -57.1 and -58.7 dBc both ways.

The project's row cold_start_converge (design review, findings 22 and 38) starts the loop cold at five FCWs and runs it through LMS convergence. In the same run every start ended in the range that the rule picks, with the gain within 1.6 codes of its trim:

| FCW | tt range, gain (trim), full-scale error | ss | ff |
|---|---|---|---|
| 16.3 | 2, 19.0 (19.8), -0.37 % | 2, 35.0 (35.5), -0.30 % | 2, 35.0 (34.8), +0.15 % |
| 18.2 | 1, 40.7 (40.0), +0.47 % | 2, 13.0 (12.2), +0.38 % | 2, 13.2 (12.5), +0.32 % |
| 20.4375 | 1, 18.6 (19.1), -0.24 % | 1, 32.0 (32.6), -0.33 % | 1, 33.9 (33.8), +0.06 % |
| 22.3 | 0, 54.0 (53.7), +0.19 % | 1, 11.1 (12.6), -0.70 % | 1, 16.0 (15.6), +0.19 % |
| 23.7 | 0, 43.0 (43.3), -0.17 % | 0, 52.4 (53.4), -0.50 % | 0, 57.0 (56.5), +0.29 % |

The project's row spur_near_whole (design review, finding 24) reads the largest spur at four FCWs near a whole number over 65,536 cycles, once STATUS[13] reports a converged gain. The case prints the noise read half a tone's spacing either side of the largest tone, to show what each reading stands on. In the same run: With the skew trim's measured steps in the model (the sign-off run of commit bf73fa1, in brackets in the table) the row misses at ss by 0.36 dB, where the trim's steps of 2.7 to 3.3 ps leave the gain 1.3 codes above its trim at 20+1/128, and it stands in the pending list (Design failures).

| FCW | tt spur, noise beside it, dBc; gain (trim) | ss | ff |
|---|---|---|---|
| 20 + 2^-10 | -39.6, -46.8; 24.7 (23) | -42.7, -50.3; 36.9 (36) | -40.6, -47.3; 38.4 (38) |
| 20.001 | -38.1, -40.2; 23.7 (23) | -40.7, -42.8; 36.3 (36) | -38.7, -41.2; 37.4 (38) |
| 22 - 2^-9 | -44.9, -41.6; 56.8 (56) | -46.1, -42.7; 16.2 (16) | -45.4, -42.5; 19.1 (18) |
| 20 + 1/128 | -37.9, -42.3; 23.9 (23) | -35.6, -46.0; 36.9 (36) | -38.2, -44.1; 38.2 (37) |

At 20.001 and 22 - 2^-9 the reading lies within 2 to 3 dB of the noise beside it, or below it, so there the figure bounds the spur rather than measures it. The tone at 20 + 1/128 stands 4 to 10 dB clear of the noise and sets the row at every corner.

The spur at 20.4375 hardly moves with the flip point, because over the last window the gain sits on one code at ss and ff and on one code but for a few cycles at tt, and the skew acts on the decisions alone.

### Closed loop

Ten reference cycles of the whole transistor loop took 26.6 CPU minutes at tt in the sign-off run of commit 55bfabc, which projects to about 290 minutes for 110 cycles. Bench `loop` therefore settles the loop with a behavioural oscillator fitted at the corner and a behavioural MMD and prescaler, with the bias, PFD, pump, loop filter, delay line and BBPD on transistors and the logic co-simulated through Verilator. The behavioural oscillator follows vctrl through the ring's replica-bias pole, an RC behind a controlled source that copies vctrl, so vctrl carries no load, and the RC starts at the lock voltage, so the run starts settled. The pole is measured at the corner, in the chosen band and at the lock voltage, by bench vco's AC run alone on bench vco's circuit (`characterise.control_pole`, printed as `ctrl_pole_mhz`). The run starts from the band that band search would pick, counted at vmid on transistors, the delay line's trim at FCW 20.4375, both filter capacitors at the lock voltage of the chosen band's curve, and the reference 20 ps ahead of ckfb, and runs 64 reference cycles with both calibration loops held. It then runs the model from the same preset and step (model_agreement). Bench `top` runs the whole transistor loop for 10 cycles at FCW 20.4375 from a +10 ps preset error, and bench `power` runs it in lock at FCW 20 and averages the supply current over three reference cycles after the comparison that turns the pump on. Each closed-loop run first runs the same deck with the pump off until the second ckfb edge after reset (the dry run), to place the reference. Each bench characterises what it needs at its corner, because benches share no results, and only the four bands that band search counts and seven points of the chosen band are run, not bench vco's whole sweep.

Every deck runs the circuit as drawn, with the specification's wire loads and no node capacitance beyond them. The kit's standard cells arrive as extracted networks of tens to hundreds of sub-nodes joined by milliohm resistors, which made the closed-loop decks stiff at ff, and a 0.1 fF capacitance on every node that had been added to get through them slowed those cells five-fold (Design failures). Every gate and flop inside the blocks is therefore drawn at transistor level: the PFD with its flops, reset and enable latch, the BBPD with its flops and delay chains, the pump's switch drive, and every block's input buffers (`spice/inverter.sp`, `buffer.sp`, `nand2.sp`, `nor2.sp`, `pfd_flop.sp`, `pfd_latch.sp`, `bbpd_flop.sp`, `bbpd_delay.sp`). The BBPD alone went from 2,341 nodes and 4,479 devices to 60 nodes and 182 devices. The line, pump and closed-loop decks share one solver setting (`characterise.SOLVER`). A whole loop's operating point is still retried with the pump's drains started 10 mV either side of the lock voltage where it fails, and each run must reach its dry run's ckfb edge within 0.5 ps (printed as `start_shift_ps`), or it is repeated from the next start and fails where no start reaches it, because in the sign-off run of commit 57374b6 a main run settled in another state of the flops than its dry run.

The start voltage of every whole-loop deck comes from its own dry run. The band curve's lock voltage is only the first guess, because the curve is measured with bench vco's lighter load. Each dry run measures ckvco over its last whole divider cycle, which begins after 4 ns, with the pump off. The ring starts from its operating point about a quarter slow and settles within about 3.5 ns. A run of the same deck for 5 ps first gives its own operating point of the oscillator's quiet supply. When the ring starts, the capacitors that couple its nodes to the quiet supply pull it down by about 2 mV, and it would then recover over microseconds with the ring's frequency, so every dry run and the main run start the supply above its operating point by the offset that leaves it settled once the ring runs. That offset comes from two 12 ns runs of bench vco's circuit at the lock point (`characterise.quiet_running`, printed as `quiet_offset_v`). After each dry run, the start voltage is moved by the frequency error over the curve's local slope, the derivative of the parabola through the curve's three points nearest the start voltage, until ckvco lies within 0.005 % of its target (row start_error on bench top), in at most five dry runs. The PFD takes the pump's enable only on ckref's low phase, so the first comparison pumped is the one after the reference edge that raises it. Reset is released just before the reference edge ahead of the preset comparison, so that the enable rises there and the preset comparison is pumped first.

The figures below are from the sign-off run of commit dc3d4cc in a clean clone, after the divider's repair, with the sign-off run of commit 5168a48 in brackets where the figure moved. At ss, hand runs of benches top and loop on commit ee12fca gave the same figures to the last digit. Bench loop's dividers are behavioural, so its figures moved with the changes since commit 5168a48 and not with the divider's repair.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| loop: output TIE over the last 32 cycles, ps p-p (rows lock_typical, lock) | 10 | 0.624 (0.659) | 1.341 (1.369) | 1.283 (1.358) |
| loop: PFD phase error over the last 32 cycles, ps p-p (project row pfd_lock_pp) | 2.6 | 0.724 (0.762) | 2.057 (2.085) | 1.350 (1.400) |
| loop: settled PFD phase error, ckfb minus ckref, ps |  | -2.7 | -1.2 | -2.6 |
| loop: frequency error over the first 10 cycles, % | 0.05 | 0.036 | 0.029 | 0.034 (0.033) |
| loop: model_error_pct (row model_agreement) | 20 | 1.0 (1.7) | 1.4 (1.2) | 1.6 |
| loop: the model's settled PFD phase error, ps |  | -2.7 | -1.1 (-1.0) | -2.6 |
| loop: the pump's up and down currents as the loop drives them, larger over smaller, % (project row pump_updn_match) | 3 | 0.40 (0.41) | 0.17 (0.14) | 0.32 (0.22) |
| loop: the same pump's lock offset, ps |  | -1.5 | -0.2 | -1.0 |
| top: start error of the whole loop's dry run, % (project row start_error) | 0.005 | 0.00066 (0.00075) | 0.00103 (0.00174) | 0.00054 (0.00047) |
| top: wrong VCO counts in 10 cycles (row loop_count) | 0 | 0 | 0 | 0 |
| top: correction flag (row loop_correction) | 1 | 1 | 1 | 1 |
| top: pump balance over the first two comparisons, ps |  | 26.1 (26.0) | 29.5 | 24.4 (24.5) |
| power: supply power in lock at 5 GHz, mW (row power) | 32 | 3.84 | n/a | n/a |
| loop: pump at the lock voltage, up and down current, uA | | 21.30, 21.21 | 24.13, 24.08 (24.12, 24.09) | 19.73, 19.67 (19.73, 19.68) |
| loop: preset band, range, gain; lock voltage, V | | 4, 1, 19; 0.276 | 5, 1, 33; 0.342 | 3, 1, 34; 0.274 |
| top: start voltage at the curve and after refinement, V | | 0.2759, 0.2756 | 0.3419, 0.3405 | 0.2743, 0.2734 |
| top: the quiet supply's start above its operating point, mV | | 1.87 | 1.15 | 2.69 |

`make loop`, the whole transistor loop for 64 cycles from the same start, ends in lock at every corner. At tt, ss and ff its first 10 cycles ran 0.040, 0.026 and 0.034 % off, its output TIE over the last 32 cycles was 7.73, 3.46 and 2.84 ps p-p and its PFD error 7.48, 3.24 and 2.85 ps p-p, settling at -15.0, +5.6 and -5.7 ps (hand runs on commit 947e0ee with the oscillator's bias and quiet-supply nodes saved as well; 41.3, 32.4 and 49.6 CPU minutes in the main run and 47.2, 37.3 and 61.2 for the bench, with up to 11 simulations sharing the 8 cores). On commit c21f8b0, whose pump's dummy capacitor was 160 fF, the same runs gave 7.95, 3.41 and 2.89 ps p-p. At tt the quiet supply still rose 0.47 mV over the run, because the whole loop's drop at the ring's start (2.7 mV) is larger than bench vco's circuit gives (1.9 mV), and the loop was still following it at the end.

The pump deck that benches loop and model share lets ngspice's truncation-error test set its step, at a charge tolerance of 3e-16 C and a largest step of 16 ps, so that each comparison runs at a picosecond or less while the quiet rest of the cycle takes long steps, and a short run of the same deck first places its errors where the fit asks. At the fixed 4 ps step of before it read down 2.82 % stronger than up at ss, from the coarse grid alone (Design failures).

model_agreement now compares the settling run with the model built on bench model's own characterisation, the pump included, with only the oscillator and the noise overridden (below, under Model). The pump of the earlier runs of bench loop, measured at the lock voltage only and with its sources cut while disabled, is gone, and so are the zero INL and zero BBPD offset of the compared model.

### Noise budget

The integrated jitter is an estimate from simulated device noise and sensitivities, because ngspice has no periodic noise analysis and its devices are silent in transient. Bench `budget` measures every source at the corner, at the band and control voltage where the loop locks at FCW 20.4375, and `measure/budget.py` takes each to the output through the loop's transfer functions and integrates it from 1 to 125 MHz. The loop's parameters are measured in the same bench: Icp is the mean of the pump's up and down currents at the lock voltage (DC, from the pump's noise deck), Kvco is the slope of the chosen band's curve at the lock voltage, and R1, C1 and C2 are the lf cell's fitted values. N is 20.4375, and the oscillator's control pole (about 260 MHz) is left out. Flicker noise is at BSIM-CMG's default coefficients, because the ASAP7 model cards set none.

| line | source | to the output |
|---|---|---|
| ring | the ring's devices: each node's short-circuit noise current at 12 bias points of the cycle, fitted as white plus 1/f, weighted by the impulse sensitivity (Hajimiri and Lee), three stages alike | 1 / (1 + G) |
| ring rail | the pmos drivers' noise current, which leaves the rail as it enters a ring node, averaged over the cycle, times df/dI | 1 / (1 + G) |
| oscillator bias | the tail current's noise from the replica amplifier, replica branch, cascode gate, quiet supply and bias cell (design review, finding 29), times df/dI | 1 / (1 + G) |
| pump | the pump's output current noise with both switches on, times the reset pulse over the reference period | (2 pi / Icp) N G / (1 + G) |
| r1 | 4kTR1 at the corner's temperature | through the filter to vctrl, then 2 pi Kvco / s, over 1 + G |
| reference | an assumed floor of -145 dBc/Hz at 250 MHz from 1 MHz up, which a low-noise crystal oscillator meets and which the budget asks of the reference source. It is an input, not a simulated figure | N G / (1 + G) |
| edges | the random jitter of each edge at the PFD, below | -2 pi f_ref N G / (1 + G), on 2 sigma^2 / f_ref |
| quantisation | the second-order modulator's truncation error left after the accumulator and delay line, T (1 - z^-1) q with q uniform over T / 64, times 1.413 for the delay line's gain error and INL (bench dcdl's worst full-scale error after trim, 0.119 %, and INL, 0.206 LSB) | as the edges |

At FCW 20.4375 the fraction 7/16 is exact in 6 bits, so what the line's gain error and INL leave of the residue pattern is periodic and belongs to the spur rows. The quantisation line holds the random part that the modulator's dither brings, and bounds it as if the truncation error were uniform and white.

| line, ps (row jitter at ss, 5 ps; stretch 4 ps; project row jitter_every_corner, 5 ps) | tt | ss | ff |
|---|---|---|---|
| ring | 0.692 | 0.936 | 0.559 |
| ring rail | 0.642 | 0.771 | 0.540 |
| oscillator bias | 3.433 | 3.898 | 3.059 |
| pump | 0.180 | 0.178 | 0.158 |
| r1 | 0.882 | 0.779 | 0.870 |
| reference | 0.111 | 0.103 | 0.107 |
| edges | 1.465 | 1.223 | 1.428 |
| quantisation | 0.053 | 0.042 | 0.054 |
| total | 3.956 | 4.337 | 3.577 |

| figure | tt | ss | ff |
|---|---|---|---|
| L(1 MHz) of the free-running ring's own devices, dBc/Hz | -92.6 | -90.5 | -94.7 |
| L(1 MHz) of the whole free-running oscillator, with its rail and bias, dBc/Hz | -76.2 | -75.7 | -77.4 |
| the oscillator's supply power at the lock point, mW; its figure of merit, L(1 MHz) - 20 log(f / 1 MHz) + 10 log(P / 1 mW), dBc/Hz | 3.22; -145.3 | 2.23; -146.3 | 4.90; -144.7 |
| edge jitter at the PFD, one comparison, fs | 7451 | 6712 | 7576 |
| band; lock voltage, V; Kvco, GHz/V | 4; 0.2759; 5.95 | 5; 0.3419; 4.08 | 3; 0.2743; 6.83 |
| pump up and down at the lock voltage, uA | 21.48, 21.51 | 24.25, 24.44 | 19.89, 19.91 |
| R1, kOhm; C1, pF; C2, pF | 3.500; 160.0; 2.001 | 4.025; 184.0; 2.301 | 2.975; 136.0; 1.702 |
| CPU, minutes | 4.09 | 4.91 | 4.61 |

The figures come from the sign-off run of commit 5168a48 in a clean clone. Since the sign-off run of commit 6d33ef2 only the ring line has moved, by up to 1.1 %, and the total by 0.03 %, because the impulse sensitivity now comes from two kicked runs of ten slots. The row jitter is met at ss, and the stretch row misses (`signoff/pending`). The oscillator's bias holds the budget at every corner. At ss its 3.9 ps alone exceeds the plan's 3.5 ps for the whole ring, and the replica's share of the tail current is the circuit to change first when the budget must shrink. `make budget CORNER=ss` runs the bench, prints its figures and writes the plot below (from the hand run on commit 8c25f85), which needs matplotlib.

![phase noise by source at ss](doc/plots/phase_noise.png)

Bench budget also prints the oscillator-bias line by source (`jitter_bias_<group>_ps`: the ring tail, the replica amplifier, the replica branch, the cascode gate, the quiet supply, the bias input and the bias block, each group's share of the tail current's noise through the same df/dI and loop transfer), and `BUDGET_ONLY=bias` runs only the lock point, the gain runs, the bias deck, the pump and the filter to print that split without the impulse-sensitivity runs. At ss the replica branch holds 3.43 ps of the line's 3.90 and the replica amplifier 1.75 ps (hand run of `BUDGET_ONLY=bias` on commit 395263f). Six redesigns of the bias are recorded under Design failures. The sixth, with the replica as large as the ring tail, the amplifier at 640 uA and a power-down that holds the ring tail's gate at vdd, went through the whole sign-off run of commit 10c7dfd, where bench budget gave 1.878, 2.148 and 1.774 ps in total at tt, ss and ff, with the whole oscillator at -86.8, -84.6 and -88.9 dBc/Hz at 1 MHz and a figure of merit of -152.0, -151.6 and -152.5 dBc/Hz at 7.8, 5.1 and 11.5 mW. That run missed pfd_lock_pp at tt and ff (3.32 and 3.68 ps against 2.6) and bench model's quiet-supply deck stopped at ss, so the oscillator stays as drawn and jitter_stretch stays in `signoff/pending`.

#### The model's noise

Bench model measures the same budget after its characterisation and sizes the model's four seeded sources from it (the model's method is under Model). The model's integrated jitter is read from the output phase of its spur_7_16 run, FCW 20.4375 with both calibration loops converged, over the last 16,384 reference cycles, as a windowed periodogram summed from 1 to 125 MHz (`measure.spectrum.integrated_jitter`). It includes the fractional spurs, which at -57 dBc add about a thousandth. The figures below come from the sign-off run of commit 702c766.

| figure | tt | ss | ff |
|---|---|---|---|
| oscillator's period jitter, fs a cycle (ring, ring rail, bias and R1 lines) | 339.7 | 353.3 | 294.1 |
| feedback edge jitter, fs (the edges' line) | 7451 | 6712 | 7576 |
| reference edge jitter, fs (the -145 dBc/Hz floor) | 566.0 | 566.0 | 566.0 |
| pump charge a comparison, aC | 19.5 | 23.5 | 16.6 |
| the model's integrated jitter, ps | 3.998 | 4.339 | 3.642 |
| the budget's total, ps | 3.955 | 4.337 | 3.578 |
| difference, % (project row model_noise, 25) | 1.08 | 0.05 | 1.79 |

#### Sources

Bench `budget` measures the simulated sources of the noise budget at the lock point of FCW 20.4375, which is the band that band search picks and the lock voltage on that band's curve (`characterise.oscillator_setup`, as bench loop finds them). In every deck vctrl is held at the lock voltage by an ideal source and the bias comes from the bias block. In the transients the ring drives the whole loop's load on ckvco: the output buffer into 20 fF, the MMD at ratio 20, the retimer and the prescaler. The bench writes `budget_sources.json` in its run folder and prints the figures below. ngspice has no periodic noise analysis and its devices are silent in transient, so these are sensitivities and device noise from which the budget estimates the jitter. Flicker noise is at BSIM-CMG's default coefficients, because the ASAP7 model cards set none.

| source | deck | result |
|---|---|---|
| impulse sensitivity | three transients at 200 steps a cycle of ten slots 4 cycles apart: two that share 20 charge kicks of 1 fC into ring1, each a 1.5 ps trapezoid, at phases k/20, kick k in run k mod 2 and so two kicks a slot, and one with the same sources at zero. Every run carries all twenty kicks' breakpoints, so the three share their time steps | Gamma(x) at 20 phases, Gamma_rms, c0, q_max |
| ring devices | `.noise` with ring1, ring2, ring3 and the rail forced at 12 instants of one cycle of the unkicked run, the current into ring1's source as the output, 1 MHz to 1 GHz | current PSD at each instant, in total and for each of ring1's drivers (nring_p3, nring_n3) as thermal and flicker parts |
| oscillator bias | `.noise` with the ring nodes at vdd, so that the ring's pmos devices are off, the rail forced at its running level and the tail current as the output | tail current PSD, in total and by tail, replica amplifier, replica branch, cascode gate, quiet supply and bias block |
| tail current gain | two transients with 50 uA added to and taken from the rail | df/dI |
| pump | `.noise` of the pump and bias block with vctrl forced, both switches on (the reset overlap), up alone and down alone, each after an operating point | current PSD into vctrl, and the up and down currents at the lock voltage |
| loop filter | the lf cell's impedance from 10 kHz to 1 GHz, fitted (`characterise.loop_filter`) | R1, C1, C2 |
| edges | one transient of a comparison and a `.noise` deck for each of the PFD, retimer and delay line (below) | each edge's jitter at the PFD |

A kick's timing shift is the shift of ckvco's rising edges 2 to 4 cycles after it, less the shift before it, against the unkicked run. Its phase x is counted from ring1's rising crossing at mid-swing. Gamma = -2 pi (shift / T) (q_max / q) is positive where a kick advances the edge, and c0 follows Gamma(x) = c0 / 2 + sum of c_n cos(n x + theta_n). q_max is the node's capacitance times its swing, with the capacitance taken as the median of q / dV across the kicks. The bias points of the ring noise deck are phased on the same ring1 edge. The pmos drivers' noise current leaves the rail as it enters ring1, so that part also reaches the frequency through df/dI, as the tail current's noise does. The pump's on-time at lock is the PFD's reset pulse from bench pfd at the corner (sign-off run of commit 9da741f). The table below is of the sources' first version, before the bench fitted the loop filter, when R1 was 3.5 kOhm times the corner's rscale.

The figures below come from `signoff sim signoff/pll.toml budget` at tt and ss on commit 3143431. PSDs are in A^2/Hz, and a ring device's PSD is its mean over the 12 bias points.

| figure | tt | ss |
|---|---|---|
| band; lock voltage, V; ring frequency, GHz | 4; 0.2759; 5.1085 | 5; 0.3419; 5.1038 |
| Gamma_rms; c0; largest Gamma | 0.917; 1.194; 1.554 | 0.830; 0.979; 1.413 |
| ring1 capacitance, fF; swing, V; q_max, fC | 546; 0.402; 219.5 | 415; 0.350; 145.3 |
| nring_p3 at 1 MHz and 100 MHz | 4.89e-22, 4.25e-22 | 3.98e-22, 3.61e-22 |
| nring_n3 at 1 MHz and 100 MHz | 7.03e-22, 6.03e-22 | 5.46e-22, 4.88e-22 |
| tail current, mA; df/dI, GHz/mA | 4.323; 0.831 | 3.190; 1.028 |
| tail current noise at 1 MHz and 100 MHz | 6.67e-20, 2.44e-20 | 4.84e-20, 1.88e-20 |
| replica branch and replica amplifier share of it at 1 MHz | 5.49e-20, 1.00e-20 | 4.02e-20, 6.11e-21 |
| pump, both switches on, at 1 MHz and 100 MHz | 1.90e-23, 1.80e-23 | 2.05e-23, 1.90e-23 |
| pump, up alone and down alone, at 1 MHz | 1.02e-22, 1.12e-22 | 8.62e-23, 9.97e-23 |
| pump on-time, ps; R1, kOhm (nominal times the corner's scale) | 42.3; 3.50 | 58.3; 4.03 |
| CPU, minutes | 3.50 | 3.41 |

The replica branch's noise dominates the tail current, as the design review expects in finding 29. With both switches on, the noise of the bias that the up and down sources share cancels at vctrl, so the overlap is quieter than either side alone. The two transients of the impulse sensitivity take 2.8 of the 3.5 CPU minutes at tt. Doubling the kicks' charge (`BUDGET_KICK_SCALE=2`) doubled the shifts with a fitted ratio of 1.998, and no shift moved more than 0.010 ps from twice its value, against shifts up to 0.22 ps (hand run at tt on commit 3143431). Kicked on ring2 instead (`BUDGET_KICK_NODE=ring2`), with phases counted from ring2's own rising edge, the sensitivity came within 0.05 rms of ring1's at every phase, with Gamma_rms 0.906, c0 1.148 and q_max 216.9 fC (hand run at tt on commit 28fa1bc), so ring1's sensitivity serves all three stages.

#### Edge jitter at the PFD

Bench budget also measures the random jitter that device noise puts on each edge that reaches the PFD (`bench/edges.py`, run alone with `BUDGET_ONLY=edges`). One transient at a 1 ps step times one comparison on the circuit as drawn. The retimer, clocked by a 5.11 GHz ckvco from two inverters and loaded by the output buffer and the prescaler, drives ckdiv into the analog cell, and the reference reaches the PFD through 1 kOhm with 20 ps edges. vctrl is held at 0.31 V. The delay line is held at its longest setting (range 3, gain 63, code 63), whose ramp is the slowest and whose starving current is the smallest, so its figure bounds the line at every trim and code. For each stage that times an edge, the transient gives the instant at which its output crosses mid-swing and the slope there. A `.noise` deck of the stage's block (sparse solver) then holds the stage's input, its output and every other timed node of the block at their levels of that instant, and reads the current in the output's source. Its DC value I is the current that slews the node, and its density S_I is the stage's short-circuit noise current. The charge that S_I leaves on the node over the stage's ramp time t is q^2 = t^2 times the integral of S_I from 1 MHz to 1/(2t), which is S_I t / 2 for white noise. 1/(2t) is the noise bandwidth of an integration over t, and noise below 1 MHz, the lower edge of the jitter row, is left out. The stage's jitter is its noise voltage q/C over its slope, with C = I / slope, which is q / I. For a logic stage, t is half the swing over the slope at mid-swing. For the line's ramp, t is the time from ckdiv's mid-swing crossing to the sense output's, I is the starving current at the ramp's level at that instant, and for white noise the jitter is sigma_t^2 = S_I t / (2 I^2). Stages in series and the three paths add in root sum of squares. The MMD's jitter is removed by the retimer, so the feedback path begins at the retimer's flop. The PFD's figure holds the start and end of the up and down pulses but not the reset chain, whose noise ends both pulses together and cancels in the pump's net charge. The bias block's noise is taken as independent of the pump's and the oscillator's, and flicker noise is at BSIM-CMG's default coefficients.

| path | stages | tt, fs | ss, fs |
|---|---|---|---|
| reference | xinref1, xinref2 to ckref | 55 | 84 |
| feedback, retimer | flop (fy, set), stretcher (holdb), driver (ckdiv) | 145 | 240 |
| feedback, delay line | ramp, sense, latch (fire_b), output (ckfb) | 7447 | 6698 |
| pfd | up and down flops and output inverters, both edges of each pulse | 199 | 343 |
| all, one comparison | | 7451 | 6712 |

| delay line at range 3, gain 63, code 63 | tt | ss |
|---|---|---|
| ramp time, ps; starving current, uA; trip level, V | 492; 18.7; 0.417 | 433; 21.7; 0.412 |
| ramp current noise at 1/(2t), A^2/Hz | 6.31e-23 | 5.96e-23 |
| ramp jitter, white part alone, fs | 6833, 6660 | 5411, 5226 |
| sense output slope, V/ns; current, uA; jitter, fs | 9.19; 2.32; 2649 | 7.24; 1.78; 3577 |
| latch (fire_b) jitter, fs | 1324 | 1669 |

The figures come from the sign-off run of commit 6d33ef2, where bench budget printed the same paths, ramp and sense figures at tt and ss to the last digit shown as the first hand runs of `BUDGET_ONLY=edges` (20.3 and 25.7 CPU seconds). At ff the edges came to 7576 fs in all. The feedback edge holds nearly all of the edges' line, and within it the line's ramp and its sense stage. The ramp's current noise comes from the bias block's beta multiplier (nnp2 and rbeta) and every mirror of the line (nref, nbase, npref, npout, nsource), at 2 to 3 pA/sqrt(Hz) each at 1 GHz (a hand run at ss of the ramp's point of the line's noise deck, at the levels of the edges' transient, on a working tree whose decks are those of commit 8c25f85). The sense inverter trips on a ramp of about 0.6 V/ns with a net current of about 2 uA, so its own noise moves the edge by 2.6 to 3.6 ps. Flicker adds about 3 % to the ramp's jitter.

### Cost of the sign-off run

The sign-off run of commit 63c14cf took 23.1 minutes of wall time for `.ci/run` in a clean clone on a machine of 8 cores, and 151.6 CPU minutes (9,049 s user and 47 s system), with the machine to itself. That of 8cc7ce1 took 26.7 minutes and 176.5 CPU minutes, that of 5168a48 31.0 minutes and 204.9 CPU minutes, that of 5cdaf43 26.8 minutes and 180.9, and that of 6d33ef2 22.3 minutes and 130.5. The CPU minutes of the command benches are their own (`bench_cpu_min`) in the run of dc3d4cc, with the run of bf73fa1 in brackets.

| bench | tt | ss | ff |
|---|---|---|---|
| loop | 13.8 (12.1) | 14.4 (12.2) | 14.7 (12.6) |
| top | 12.9 (11.7) | 10.9 (9.5) | 19.1 (16.1) |
| model | 11.8 (11.0) | 11.6 (10.8) | 12.3 (11.5) |
| power | 10.1 (9.8) | | |
| budget | not run | 3.4 (3.4) | not run |
| tie | 6.8 (5.9) | 6.7 (5.8) | 6.8 (6.1) |

The sign-off run of commit dc3d4cc (the divider's repair and bench mmd's slow runs) took 29.6 minutes of wall time for `.ci/run` in a clean clone on the same machine of 8 cores, and 191.4 CPU minutes (11,428 s user and 55 s system), with one hand run of bench mmd sharing the machine for its first 6 minutes. Bench mmd's single ngspice process ran 294, 294 and 335 s at tt, ss and ff, against 121 s for the bench before its slow runs at ss on an idle machine (hand run on commit c18ada7), so the slow runs add about 3 CPU minutes a corner. The bench now reads the divider's power from its static run at 5 GHz and ratio 20, the same deck as the separate 9 ns run that it replaced, and gives the same power to the last digit. It then took 284, 277 and 284 CPU s at tt, ss and ff (hand runs on the bench of commit 519009a). The clean-clone run of commit 4224df7, which holds that bench, took 29.3 minutes of wall time and 191.9 CPU minutes (11,459 s user and 58 s system) on the same 8 cores with the machine to itself, with bench mmd's process at 296, 291 and 288 s. Its closed-loop figures above and its divider rows are the same as in the run of dc3d4cc. The command benches, whose decks hold the same devices as before, took 7 to 19 % more CPU than in the run of bf73fa1 (bench loop 14 to 17 %, bench tie 11 to 16 %), so the machine ran slower. Scaled by bench loop and bench tie, the run would have taken about 165 to 168 CPU minutes at the speed of the run of bf73fa1, within the 170 that the whole specification may take, which leaves almost nothing for the benches still to come. On a machine of 2 cores it needs about 96 minutes at this run's speed, before the installs and pytest.

The sign-off run of commit bf73fa1 (the skew trim, the control pole and bench budget at ss alone) took 25.6 minutes of wall time for `.ci/run` in a clean clone on the same machine of 8 cores, and 162.1 CPU minutes (9,682 s user and 47 s system), 10.5 more than the run of 63c14cf. The machine ran at the same speed, since bench tie's unchanged decks took 5.88, 5.81 and 6.15 CPU minutes against 5.9, 5.7 and 6.2. Running bench budget at ss alone saved its 7.1 CPU minutes at tt and ff. Against that, bench bbpd's trim search adds about 65 CPU s a corner, the characterisation's flip searches at codes 0 and 63 about 20 s each of its six runs, and bench loop's pole run under a second. The trim's two switched loads and their inverters also enter every deck that holds the analog cell, and those decks ran 10 to 20 % longer: at tt the settling run took 414 CPU s against 370 s in a hand run on commit 7ef891b, the delay line's code deck 94 s against 77 to 85 s, and each pump deck about 50 s against 41 to 45 s. The characterisation came to 6.3 CPU minutes at tt against 5.3 in a hand run of bench model on commit 1ba96a9. On a machine of 2 cores the run of bf73fa1 needs about 81 minutes before the installs and pytest, and the clean-clone run of 9471ab8, whose decks and figures are the same, took 25.0 minutes and 157.7 CPU minutes on the same 8 cores. The circuit fault of bench model, which would rerun it at three corners for about 33 CPU minutes, has not joined the run, since no saving of that size has been found (the maximum-step trials below found none).

In the run of 63c14cf the machine ran faster than for the run of 8cc7ce1. The settling run of bench loop, whose deck is unchanged, took 6.18, 6.06 and 6.30 CPU minutes at tt, ss and ff against 7.24, 7.48 and 7.56, about 17 % less, and bench tie's unchanged ripple run about 22 % less. Scaled by the settling run, the run of 8cc7ce1 would have taken about 147 CPU minutes at this speed, so this landing added about 5. The logic's repairs add four model cases at every corner, which took the model's rows from 0.20 to 1.31 CPU minutes at tt (model runs of 2.5 s for rate_change, 6.5 s for offset_reach, 11 s for cold_converge and 23 s for spur_near_whole a corner, and about 18 s of Python reading spur_near_whole's tones), and the BBPD's window search adds about 8 s to each characterisation, six in the run (benches model and loop). The logic bench runs six more cases, under a minute in all. On a machine of 2 cores the run needs about 76 minutes at this run's speed and about 100 at that of the run of 5168a48, before the installs and pytest.

A second clean-clone run, of commit 5cdaf43, whose decks are those of 702c766, gave every figure to the last digit and took 26.8 minutes and 180.9 CPU minutes (10,802 s user and 50 s system) on the same 8 cores with the machine to itself but for a 25 s hand run. Every command bench took 10 to 28 % more CPU than in the run of 702c766 (bench tie 8.0, 7.5 and 8.4 CPU minutes), so this machine's speed moves by about an eighth from run to run, and a 2-core machine at the slower speed needs about 90 minutes for the run, before the installs and pytest.

Bench model grew by the noise budget that it now measures (4.0, 4.1 and 4.5 CPU minutes of the bench at tt, ss and ff), and bench tie is new (19.0 CPU minutes). Against them the run saved one dry run of bench power and one of bench top at ff, because the start voltage is refined on the curve's local slope and a whole loop's quiet-supply operating point now comes from a 5 ps run of its deck in place of a first dry run. It also stopped the whole-loop runs a tenth of a period past the last edge they read, stopped bench retime's runs after their last edge and started bench dcdl's operating points at gmin stepping. Without bench tie, the run came to 140.7 CPU minutes, within the noise budget's allowance of 5 CPU minutes a corner over the run before it (b7b6510 less bench budget at ss, 130.1), and with it the run stays within the 170 CPU minutes that the whole specification may take.

The deck benches (dcdl, vco, mmd, retime, prescaler, lf, and pfd, which joined the run for the row pump_gain_near_zero at about 1.2 CPU minutes a corner in hand runs) run one ngspice process each, and together took 10.6, 10.8 and 11.5 minutes of wall time at tt, ss and ff in the run of dc3d4cc, bench mmd about half of it. The run costs 37 % less CPU than that of 5570b9a (255.5 CPU minutes), mostly because the kit cells' extracted networks are gone from the closed-loop decks. Bench budget runs at ss alone, for the rows jitter and jitter_stretch. The project's row jitter_every_corner reads the same budget from bench model, which measures it at every corner with the same code (`budget.measure`) to size the model's noise, so bench budget no longer repeats it at tt and ff. Bench budget took 4.07 CPU minutes at ss in a hand run on commit 8c25f85 before it joined the run. Its transients of the impulse sensitivity took about three quarters of it while they were two of twenty slots; they are now three of ten slots, 17 % less simulated time. Each whole-loop bench runs a 5 ps run for the quiet supply's operating point, two or three dry runs to refine its start voltage and two short runs of bench vco's circuit for the quiet supply's offset, and every line, pump and closed-loop deck runs at reltol 1e-4 (Design failures).

The closed-loop and delay-line decks keep their 4 ps maximum step. At tt the settling run missed its dry run's ckfb edge at 8 ps and its figures moved at 6 ps, and the delay line's decks stopped with a time step too small at 8 ps and moved the INL by 0.09 LSB at 6 ps. The whole loop's transistor ring holds its own step below 4 ps, so bench top took the same number of time points at 8 and 16 ps (runs on the working tree of commit a0a6f36, Design failures, under Closed-loop benches).

![tuning curves](doc/plots/tuning.png)

![settling at tt](doc/plots/lock.png)

The plots are generated by `python3 doc/plots.py build/signoff/pll` from the sign-off run of commit 55bfabc.

### Model

The real-number model (`model/`) is SystemVerilog, one module a block, closed around the real `pll_ctrl` and built from source by Verilator (`--binary --timing`, 1 fs time unit) when its runner `model/run.py` first needs it. The PFD and pump give one charge per comparison from the up and down currents and the net charge at zero phase error, each interpolated in vctrl, and the first comparison after the pump turns on adds the measured enable charge. The loop filter integrates its R1, C1, C2 equations exactly between charges, with the preset switch to vmid. The oscillator integrates phase over the band curves, behind the replica-bias pole, and runs slow after power-up as its quiet supply settles. The MMD, retimer and prescaler are the behavioural divider of the settling run. The delay line's delay is delay0 + full scale x (code + INL[code]) / 64, interpolated in gain within each range, and the BBPD decides against its measured flip point moved by the skew trim, at its measured step below or above mid-code and in its measured direction. Noise enters as four seeded sources, sized from the noise budget at the corner (below, under Noise budget), which bench model measures after its characterisation. The edges, the reference and the pump are white once a reference cycle in the budget as in the model, so their sizes are the budget's own: the edges' jitter at the PFD goes on every feedback edge, the reference floor becomes an edge jitter of sqrt(2 L f_ref / 2) / (2 pi f_ref), and the pump's current noise with both switches on, averaged over 1 to 125 MHz, becomes a charge of sqrt(S_I t_on / 2) a comparison. The ring, ring rail, oscillator bias and R1 lines reach the output through the oscillator, with flicker and the filter's C2 pole in their shapes that a white period jitter cannot carry, so the oscillator's period jitter is sized to give their root sum of squares at the output from 1 to 125 MHz through the model's closed loop. The quantisation line has no source, because the model's own modulator and delay line make it.

Bench `model` measures every parameter at its corner from short transistor decks, writes `model_params.json` in its run folder and runs the model's rows:

| parameter | deck |
|---|---|
| band curves and replica-bias pole | bench vco's own sweep, 8 bands x 7 control voltages |
| quiet-supply settling | the quiet supply run for 3 us from a supply ramp with the ring still, then the ring's frequency at the supply of 1.0, 1.5, 2.0 and 2.5 us |
| pump currents, net charge at zero error, enable charge | the whole analog cell driven as in the loop (reference through 1 kohm, ckdiv through the loop's two inverters into the delay line at the trim, 4 ns cycles) with vctrl held at 0.22, 0.31 and 0.40 V: a cycle whose reference edge raises the enable through the logic's bridges, the comparison at +20 ps that the PFD then passes first, and comparisons at 0, +-20 and +-10 ps. Each deck takes the skew between ckdiv and the reference that the deck before it measured |
| BBPD flip point and window edges | bench bbpd's bisections, the flip point to 0.25 ps and each window edge to 2 ps |
| skew trim's steps and sign | the flip bisected at codes 0 and 63, to 1/160 of the mid-code trim's delay (about 1 ps at tt), each span over its 32 or 31 codes |
| R1, C1, C2 | the lf cell's impedance from 10 kHz to 1 GHz, fitted |
| delay-line tables and INL | the line driven as the loop drives it, ends and middle of every range, the gains around the trim, and all 64 codes at the trim |

The line's and the pump's decks run with the closed-loop decks' solver setting, and no deck carries a node capacitance. Every deck keeps only the vectors that it reads (`.save`). The model's bandwidth and peaking come from a 10 ps reference step at FCW 20 with the calibration loops held, read as the output phase over the reference phase. A pytest compares them with the closed-form loop equations at fixed parameters (within 3 % and 0.2 dB). The spurs are read from the output phase spectrum over the last 16,384 reference cycles after 81,920 cycles of LMS and offset-loop convergence.

model_error_pct compares bench loop's settling run with the model started from the same preset and the same 20 ps step. Bench loop builds that model with bench model's own characterisation (`characterise.model_parameters`): the delay-line tables and INL at the trim, the BBPD's flip point, the loop filter's fit and the one pump deck. The pump runs only at the two of its three control voltages that bracket the lock voltage, because the model interpolates the pump linearly between them, so it reads the same pump as bench model's table. Only what the settling run holds differently is overridden, and the bench prints each override: the oscillator is the run's fitted curve of the preset band in every band slot, with the settling run's own control pole and no quiet-supply settling, because the behavioural oscillator starts settled, and the model runs without noise, as the transistor run has none. Each run's PFD phase error (ckfb minus ckref, one value a reference cycle) is taken less its own settled value, the mean of its last 32 cycles. The figure is the RMS difference of the two sequences over the first 40 cycles, over the RMS of the transistor run's sequence, in percent.

At tt the pole came to 289.3 MHz in band 4 at 0.2759 V, and its AC run took 0.2 CPU seconds. The same deck in band 3 at 0.31 V gave 336.661 MHz, which is the figure that bench vco's sweep printed in bench model's characterisation at tt on commit 1ba96a9, to the last digit. With the pole in both the settling run and the model, model_error_pct came to 1.289 % against 1.655 % without it, and the settling run gave an output TIE of 0.630 against 0.659 ps p-p, a PFD error of 0.735 against 0.762 ps p-p, a settled PFD error of -2.737 against -2.733 ps and a start frequency error of 0.036 % in both. The settling run took 369.8 against 380.0 CPU seconds and the bench 10.4 against 11.2 CPU minutes, a difference that lies within the machine's spread, since the unchanged delay-line decks differed by 16 s as well. These are hand runs of `signoff sim signoff/pll.toml loop --corner tt` on commit 7ef891b and, without the pole, on commit 1ba96a9, and the band 3 deck is a hand run of `characterise.control_pole` on the first run's header and netlist.

### Logic

`pll_ctrl` (`rtl/pll_ctrl.sv`) runs on three clocks and one asynchronous reset. ckfb clocks the modulators, the residue pipeline, the offset loop, the gain LMS and lock detection, ckref the register port, sequencer, band search and monitor windows, and ckpre the Gray-coded counter of the monitor and band search, read through a synchroniser. After reset the sequencer waits for an FCW commit, lets the bias settle for 960 reference cycles (five time constants of the oscillator's quiet supply at ss), runs band search with vctrl held at vmid and the pump off, sets the delay line's range from N and the band, and acquires with the gain and skew at mid-code. After 256 reference cycles it tracks, with both calibration loops running. A preset strap takes it from reset straight to acquisition with every state loaded and both loops held, which the closed-loop benches use.

`pll_ctrl` is the top and holds only the connections between one module a block. `rtl/pll_ctrl.f` lists the sources in compile order, and the co-simulation build, the model's runner, bench logic and the tests read it. From reset until the first edge of their clock, the blocks' state registers read the straps in place of their own outputs, and the synchronisers, counters, monitor, dither LFSR and decision registers start from their reset values.

| module | file | clock | function |
|---|---|---|---|
| `pll_ctrl_pkg` | `rtl/pll_ctrl_pkg.sv` | none | sequencer states and the rounding of the FCW to an integer ratio |
| `pll_strap_load` | `rtl/pll_strap_load.sv` | ckref, ckfb | marks the first cycle after reset in each domain, when the registers read their straps |
| `pll_regs` | `rtl/pll_regs.sv` | ckref | register port, staged and running FCW, commit (fine or restart) or refusal, calibration view |
| `pll_sequencer` | `rtl/pll_sequencer.sv` | ckref | sequencer state and cycle count, pump enable, filter preset and bias power-down |
| `pll_band_search` | `rtl/pll_band_search.sv` | ckref | band from the ckpre counts, and the delay line's range from N and the band |
| `pll_monitor` | `rtl/pll_monitor.sv` | ckref | frequency monitor over 8 sub-windows (mon_flag) |
| `pll_sync_ref` | `rtl/pll_sync_ref.sv` | ckpre, ckfb, ckref | Gray-coded ckpre counter, posting of the calibration view, synchronisers into ckref |
| `pll_sync_fb` | `rtl/pll_sync_fb.sv` | ckfb | synchronisers into ckfb, the ckfb copy of the FCW and its ramp, the run and track enables |
| `pll_dsm2` | `rtl/pll_dsm2.sv` | ckfb | second-order error-feedback modulator with LFSR dither |
| `pll_acc1` | `rtl/pll_acc1.sv` | ckfb | first-order accumulator, giving the MMD ratio and the DCDL code |
| `pll_gain_loop` | `rtl/pll_gain_loop.sv` | ckfb | decision and residue registers, gain LMS, range steps, cal_fail and the converged bit |
| `pll_offset_loop` | `rtl/pll_offset_loop.sv` | ckfb | skew trim of the BBPD |
| `pll_lock_detect` | `rtl/pll_lock_detect.sv` | ckfb | lock from consecutive in-window decisions |

Band search counts ckpre over 128 reference cycles (FCW x 16 expected), after 8 cycles of settling at each band. Three binary steps find the bracketing bands and a fourth count measures the upper one, and the nearer is kept. The offset loop adds the registered BBPD decision minus one half into a 15-bit accumulator whose top 6 bits are the skew trim (mid-code 32), so the decision threshold follows the loop's lock phase. The gain LMS moves a 14-bit accumulator, whose top 6 bits drive the delay line's DAC. It is described below. Lock is 512 consecutive in-window decisions, and 4 misses in a row or a monitor flag clear it. The monitor compares the ckpre count of the last 8 sub-windows of 512 reference cycles with FCW x 512 after each sub-window and flags an error above 0.3 %.

Band search picks the delay line's range from N (the FCW rounded to a whole number) and the band it keeps. The rule is taken from the delay-line and band tables of tt, ss and ff (sign-off run of commit 8cc7ce1), so that the line spans one period for every FCW within half a unit of N with the gain at least 1.3 codes from its rails, and 8 codes or more in most places. The tt line is the longest of the three, so tt takes the shorter range where it keeps a band of its own.

| N | 16 | 17 | 18 | 19 to 21 | 22 | 23 | 24 |
|---|---|---|---|---|---|---|---|
| range | 2 | 1 at band 2, else 2 | 1 at bands 2 and 3, else 2 | 1 | 0 at band 5, else 1 | 0 at bands 5 and 7, else 1 | 0 |

| FCW | tt band, range, trim gain | ss band, range, trim gain | ff band, range, trim gain |
|---|---|---|---|
| 16.3 | 1, 2, 19.8 | 3, 2, 35.5 | 0, 2, 34.8 |
| 18.2 | 2, 1, 40.0 | 4, 2, 12.2 | 1, 2, 12.5 |
| 20.4375 | 4, 1, 19.1 | 5, 1, 32.6 | 3, 1, 33.8 |
| 22.3 | 5, 0, 53.7 | 6, 1, 12.6 | 4, 1, 15.6 |
| 23.7 | 5, 0, 43.3 | 7, 0, 53.4 | 4, 0, 56.5 |

The gain update is gain -= sign(e) x sign(r' - 31.5) on every edge, with r' the residue of the decision's own edge. The centre is fixed, because a running mean lags a residue that ramps slowly near a whole-number FCW, and the offset loop already keeps the decisions unbiased. A wrap of r' (a jump of 32 codes or more between edges) also votes when the decision changes across it, weighted by the edges since the previous wrap over 8. Once 256 edges pass without a wrap, the residue is slow. The loop then follows the ramp, and the decisions carry the gain error only in the 20 to 30 edges after a wrap, before the loop responds and overshoots, so a vote over every edge sums to nearly nothing. On a slow residue the update is therefore gain -= 8 x sign(e) x sign(r' - s), in steps of the accumulator's 256 a code, with s a mean of r' over 16 edges, and only on edges where r' lies 16 codes or more from s. DSM2 flips r' back and forth across a wrap up to 6 times at 20 + 2^-10, so the residue is no longer slow only after 15 wraps in a row come less than 256 edges apart. The loop holds while r' spans fewer than 8 codes over a window of 256 edges, as at a whole-number FCW and at 20 + 2^-20.

At a DAC rail the range steps toward it and the gain restarts at the code of the new range whose full scale is the rail just left (11, 25 and 33 stepping up into ranges 1, 2 and 3, and 53, 42 and 35 stepping down into ranges 0, 1 and 2, which agree within 1.3 codes at every corner). The gain must then cross the whole overlap, 11 to 35 codes, before it could rail the other way, and the range never steps against an earlier step of the same acquisition, so it cannot hunt. A rail with no range left in that direction sets cal_fail.

The gain has converged (STATUS[13]) when, over a window of 8192 ckfb edges in which the loop ran on every edge, its code spans no more than 3 codes and ends within one code of where it began. The bit is a ckfb flop with its own two-flop synchroniser into ckref. It reads 0 while the loop holds, so a whole-number FCW never reports a converged gain. A gain that still drifts by less than a code in 8192 edges also reads as converged. Halving the step once the bit was set was tried and left the gain 3 codes off its trim at tt, so the step keeps its size.

The signs of both loops are one table, `rtl/pll_signs.svh`, which the gain and offset loops and the model include:

| sign | value | measured by |
|---|---|---|
| early = 1 means ckfb late | 1 | bench bbpd, decision sense |
| full scale grows with the gain code | 1 | bench dcdl, full scale against gain |
| full scale grows with the range code | 1 | bench dcdl, full scale against range |
| a higher skew code makes early = 1 more likely | 1 | bench bbpd, trim_sign (`signoff sim signoff/pll.toml bbpd --corner tt` on commit e864af5) |
| skew trim's mid-code and step | 32, 1.835 ps | the plan's mid-code, and the mean step of bench bbpd at tt on commit e864af5 (115.6 ps over 63 steps), which the logic keeps as a nominal only |

| address | register | access | bits |
|---|---|---|---|
| 0 | FCW_LOW | rw | staged fcw[15:0] |
| 1 | FCW_HIGH | rw | staged fcw[24:16] in [8:0] |
| 2 | CONTROL | rw | [0] dither, [1] hold offset loop, [2] hold gain loop, [3] commit (write 1) |
| 3 | STATUS | r | [0] lock, [1] cal_fail, [2] mon_flag, [3] FCW refused, [4] commit pending, [7:5] sequencer state, [10:8] band, [12:11] range, [13] gain converged |
| 4 | CAL | r | [5:0] gain, [13:8] skew |
| 5 | MONITOR | r | ckpre count over the last 4,096 reference cycles (FCW x 512 expected) |
| 6, 7 | RUN_FCW_LOW, RUN_FCW_HIGH | r | the running FCW |
| 8 | SEARCH | r | the last band-search count |

A commit moves the whole FCW into the ckfb domain by a toggle handshake, and STATUS[4] reads 1 until the toggle has come back. A commit written meanwhile waits for it. An FCW outside 16.0 to 24.0 is refused, with STATUS[3] set and the running FCW kept. The sequencer states are 0 idle, 1 bias settling, 2 band search, 3 acquisition and 4 tracking. An accepted commit is classed in ckref at the commit by its change from the running FCW:

| change from the running FCW | FCW in ckfb | sequencer, band and range | calibration loops | monitor |
|---|---|---|---|---|
| up to 0.1 %, in tracking | at the next modulator step | kept | run on | windows restarted |
| 0.1 to 1 %, in tracking | ramps by 128 units of 2^-20 each ckfb edge | kept | held through the ramp and 256 edges after it | windows held restarted until the toggle is back |
| beyond 1 %, or outside tracking | at the next modulator step | band search again (after bias settling when idle) | restarted at mid-code in acquisition | windows restarted |

The ramp's slope is 6.0e-6 of the FCW a reference cycle at 20.4375, so 0.9 % takes 1,507 edges, and with its tail the toggle comes back about 1,770 reference cycles after the commit. A type-II loop lags a frequency ramp of a Hz/s by 2 pi a / wn^2 at the output, and the loops hold so that they do not learn that lag as a gain or offset error. Lock detection runs throughout. In the model at FCW 20.4375 the loop lags the ramp by 40, 58 and 29 ps at tt, ss and ff, with about 8.5 ps rms of noise on it (case rate_change at commit 05f779d on the parameters of the sign-off run of commit 8cc7ce1). In the sign-off run of commit 63c14cf the peak phase error after a commit of +0.9 % was 66, 84 and 54 ps and after -0.9 % 70, 85 and 57 ps. Against the window that the characterisation measures (ckfb late by 103, 145 and 73 ps, early by 85, 125 and 59 ps) the nearest approach after the -0.9 % commit left 15.1, 40.8 and 1.9 ps to the early edge, and lock held at every corner, since it needs four misses in a row. At ff the peak margin is thin, while the mean lag there leaves about 25 ps, three times the noise's rms. Neither a refused nor a fine commit holds the sequencer, so a band-search count always spans its 128 cycles.

After a restart clkout is not usable until lock. Band search holds vctrl at vmid with the pump off and steps the oscillator through the bands that it probes, in four counts of 136 reference cycles (three when the third step keeps band 7). clkout then runs at each probed band's frequency at vmid, which lies between 3.4 GHz (band 0 at ss) and 8.7 GHz (band 7 at ff) in the sign-off run of commit 8cc7ce1. The loop acquires at the kept band with the gain and skew at mid-code, tracks after 256 reference cycles and sets lock after 512 in-window decisions. In the logic bench at commit 05f779d, a commit of +5 % from 20.4375 locked again 1,409 reference cycles (5.6 us) after it.

The logic bench (`bench/logic.py`, bench `logic`) runs 19 self-checking cases around the model at the parameters of bench model at tt on commit 33bde4f (`tests/cases/model_tt.json`, copied whole from that run's `model_params.json`), and the Icarus reset test (`tests/rtl/tb_reset.sv`) checks every output bit for 64 cycles after reset. Its cases are the gain LMS at 20.4375 and 20+1/64 from mid-code and from a gain 8 % high (within 0.7 % of one period), FCW 20 and 20 + 2^-20 with no cal_fail, a commit while locked and one in band search, a refused FCW, the offset loop from +-10 ps, a mid-window monitor error, a line that cannot span one period, where cal_fail must be set (also `make model TEST=cal_fail`), and commits in lock at 20.4375 of +2^-20, +0.05 %, +0.9 % and -0.9 %, which must hold lock with no monitor flag and reach 2e-4 of the target within 2,000 reference cycles, and of +5 %, which must lock again, and a cold start at FCW 22, where the gain must hold at mid-code and the range stay as the rule picked, with lock held and no cal_fail.

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one `.subckt` a block, and `pll_core.sp`, which connects them |
| `bench/` | block testbenches (plain ngspice decks), the characterisation (`characterise.py`), and the command benches `model`, `loop` (also `top`, `power`), `budget`, `tie` and `logic` |
| `rtl/` | the control logic `pll_ctrl` (one module a block, listed in `pll_ctrl.f`), its signs table and its co-simulation wrapper |
| `model/` | the real-number model of the loop, its runner, and the behavioural divider of the settling run |
| `measure/` | edge, TIE, frequency, lock, phase-error, loop-response and spectrum measurements |
| `tests/` | pytest known-answer tests, the logic's own testbenches, test inputs in `cases/` and the planted faults in `faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table and design failures |

The planted faults are patches that the sign-off run applies to a copy of the project, each caught by a row:

| fault | slip | row that catches it |
|---|---|---|
| `lms_pairing` | the gain LMS pairs each decision with the residue of the next edge | logic_bench (cal_fail at FCW 20.4375) |
| `lf_r1_tenth` | R1 of the loop filter drawn as 350 ohm | lf_z_3mhz, the filter's impedance at 3 MHz on bench lf (476 / 489 / 485 ohm against 2,600 at least, hand runs of the patched tree of commit ecf2275) |

## Use

The project needs ngspice 45 with XSPICE and `vlnggen`, Verilator 5, Icarus Verilog 13, Yosys, Python 3.11 with numpy and pytest, the ASAP7 kit under `$PDK_ROOT`, and the sign-off command `signoff`. `signoff` is the project's sign-off. Only a last line of `SIGNOFF PASS` is signed off, and a last line of `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

| command | what it runs |
|---|---|
| `make check` | the test command: pytest, then `signoff run signoff/pll.toml` |
| `make loop CORNER=ss FCW=20.4375` | the whole closed loop on transistors, with the logic co-simulated through Verilator and d_cosim, from preset codes with a 20 ps phase error |
| `make settle CORNER=tt` | bench `loop`, the settling run with the behavioural oscillator and dividers |
| `make top CORNER=tt`, `make power` | benches `top` and `power`, the whole transistor loop for 10 and 4 cycles |
| `make bench BLOCK=dcdl CORNER=ff` | one block's testbench at one corner (`BLOCK=tie` for the oscillator and output buffer under supply ripple) |
| `make cosim` | builds the logic and the behavioural divider for ngspice |
| `make budget CORNER=ss` | bench `budget`, the noise budget's table by source, and `doc/plots/phase_noise.png` (`BUDGET_ONLY=bias` or `edges` with `signoff sim` for one source alone) |
| `make model`, `make model TEST=cal_fail` | every model row, or one case, at the parameters of `tests/cases/model_tt.json` (`MODEL_PARAMS=FILE` for another, such as a bench model run's `model_params.json`) |

The model's cases are bandwidth, spur_1_64, spur_7_16, monitor, monitor_flag, cold_start, settle and cal_fail, where the delay line is scaled to 80 % of one period and calibration must set cal_fail. `make wireload` and `make datasheet` are not built yet and fail with a message. `signoff run signoff/pll.toml -D wire=2` already selects doubled wire loads.
