Design failures
===============

Each entry is a failure met while designing a block, the logic or the closed-loop benches, with its cause and the fix that was kept.

Logic and co-simulation
-----------------------

Straps loaded by asynchronous-load flops
   Loading the preset straps into the registers while ``rst_n`` was low made Yosys infer asynchronous-load flops, which the stock ASAP7 flop mapping leaves unmapped, and turned the hold-only registers into latches. Each domain now reads its straps in place of its registers until the first clock edge after reset, with constant-reset flops.

Straps not loaded in Verilator
   With ``rst_n`` already low at time zero, Verilator saw no reset edge, so the straps never loaded unless a clock edge came during reset. The library is built with ``--x-initial-edge``.

Two co-simulation libraries in one run
   Every library that ``vlnggen`` links exports the same class names, and ngspice crashed with the logic and the behavioural divider in one deck. Each library is relinked with ``-Bsymbolic``, and each d_cosim model has its own ``irreversible`` value.

Ports wider than 32 bits
   The d_cosim shim sets bits with 32-bit shifts, and Verilator orders ports by word size, so a single 77-bit input vector was corrupted. The wrapper has three input ports of 17 to 32 bits, which keep their declaration order.

Pump enabled while reset was held
   With the preset strap set, ``cp_en`` was high during reset, so a preset phase error was pumped before the run was released and the start depended on the reset length. The pump now turns on at the first reference edge after reset.

Delays lost in the model under Verilator
   Verilator dropped the delay of a nonblocking assignment and rounded real delays to whole time units, so the model's edges moved by up to a picosecond and ordered wrongly. The model runs with a 1 fs time unit and blocking delays.

Cold start judged one cycle short
   The model's cold start ran 256 cycles after lock and then checked lock and frequency over the last 256 logged rows, but the row of the cycle that set lock still read it low, so a locked run at FCW 18.53 failed the check (bench model at tt on the working tree of commit afa8f88). One more cycle is run after lock.

Spur near a whole-number FCW with the measured trim step
   With the skew trim's steps measured on transistors (2.74 and 3.32 ps below and above mid-code at ss, against the planned 1.5 ps) the spur at 20+1/128 rose at ss from -35.6 to -34.64 dBc against -35, with the gain resting 1.3 codes above its trim (sign-off run of commit bf73fa1). On the same parameters the planned 1.5 ps step gave -35.87 dBc, and an offset loop slowed by one fraction bit gave -34.58 dBc, so the loop's speed is not the cause. Not fixed yet: the row stands in the pending list.

Gain loop near a whole-number FCW
   Near a whole-number FCW the residue ramps slowly and wraps once in hundreds of edges, and the loop follows the ramp, so the decisions carry the gain error only in the few edges after each wrap. The first attempt put a fixed centre in place of the running mean. The gain then stayed at mid-code at 20 + 2^-10 and 20.001 at tt, 9 codes above its trim (-24.5 and -26.3 dBc), and a one-window gap in the activity test fell on the wraps at 2^-10, because the lagging mean crossed the ramp there. The activity test now reads the residue's span over the window. The second attempt added a vote at each wrap weighted by the edges since the last one, and stopped the centre vote once wraps came 128 edges or more apart. The gain then settled 1 to 5 codes long (-31.4 dBc at 20 + 2^-10 at tt, -30.4 at ss), because the loop's lag on the ramp holds the edges before a wrap off centre. The third attempt votes at a wrap only when the decision changes across it, which gave -33.8, -33.9 and -33.5 dBc at tt, ss and ff (commit 3ea6fbd), the worst at 20 + 2^-10 (tt, gain 26.9 against its trim of 23) and at 22 - 2^-9 (ss and ff). A double weight made the gain wander 5 codes at 20 + 2^-10 under the model's 10 ps of edge noise. Runs with the gain held at fixed codes at 20 + 2^-10 and 22 - 2^-9 at tt then showed that sign(r' - 31.5) gives no gradient there, and that sign(r' - s), with s a 16-edge mean of r' and a dead zone of 16 codes, crosses zero within a code of the trim. The fourth attempt uses that vote on a slow residue, with the slow state held across DSM2's flips at a wrap. The gain then settled within 1.3 codes of its trim at every corner and FCW, and the row read -34.13, -35.78 and -34.86 dBc at tt, ss and ff (commit fd21a95). The largest tone left is at 977 kHz (the fourth harmonic at 20 + 2^-10, the second at 22 - 2^-9 at ff). At 20 + 2^-10 at tt it reads -33.5 and -33.8 dBc with the gain held at 23 and at 19, and -34.0 dBc with the dither on, so the gain loop does not set it. That design is kept. The tone was the reading's own noise. With the model's noise off the same run read -46.0 dBc at 20 + 2^-10, and with the oscillator's period jitter alone -35.0 dBc, because near 1 MHz, about the loop's natural frequency, the loop barely suppresses the oscillator's noise, and a 16,384-cycle window (30 kHz of noise bandwidth through its Blackman-Harris window) reads that noise as a tone. The window is now 65,536 cycles, 64 periods of the slowest tone, and the case prints the noise read half a tone's spacing either side of the largest tone. The row then read -37.9, -35.6 and -38.3 dBc at tt, ss and ff, each at 20 + 1/128, with the noise beside the tone 4.4 dB lower at tt and 10.4 dB lower at ss (hand runs on the parameters of the sign-off run of commit 8cc7ce1 with the measured BBPD window and the 6-bit skew trim, and at tt bench model on commit 33bde4f, which gave the same figures).

Bias settling of 640 reference cycles
   The oscillator's quiet supply settles with a time constant of 0.75 us at ss, measured from a supply ramp (bench model at ss, sign-off run of commit baa3951), so after 640 cycles the ring still ran 2.5 % slow when band search began (hand run of characterise.quiet_supply at ss on the working tree of commit afa8f88). The count is 960 cycles, five time constants at ss.

Blocks
------

MOS gate unit capacitors in the delay line
   The kit's corners change the oxide thickness, so gate capacitance ran from 0.08 to 0.14 fF a fin and the full scale differed by 2x between ss and ff. The unit capacitors are now ideal 0.5 fF scaled by ``cscale``, which leaves a spread of about 1.3x for the trim.

BBPD skew trim driving the flop's clock from its load node
   The first skew trim drove the decision flop's clock with one inverter straight from its switched load node, whose edge slows with the code. At tt the flip at code 63 then lay more than 8 ps further from mid-code than the clock's added delay (51.4 ps and beyond against 43.7 ps), because the flop's aperture follows its clock's slope (bench bbpd on a working tree of commit 1ba96a9). Two more inverters now square the edge up, and the flip moves within 3.0, 19.3 and 0.5 ps of the delay over the whole range at tt, ss and ff (bench bbpd on commit e864af5).

BBPD offset balanced on the reference buffer's dummy gate
   With the trim and its mid-code copy in place the decision flipped 3.7 ps towards a late ckfb at tt. Cutting the dummy gate on the reference buffer from 9 to 5 fins brought the flip to +0.13 ps (with units of 0.22 fF, a working tree of commit 1ba96a9) but moved the window flops' edges by 5 to 6 ps (92.6 and 92.2 ps against 98.7 and 86.2 ps at tt), since they share that buffer. The dummy gate stays at 9 fins, and a 3-fin dummy gate on the trimmed clock, which only the decision flop sees, brings the flip to +0.34, -0.12 and -0.10 ps at tt, ss and ff with the window where it was.

Unloaded dummy gate on the trimmed clock
   The 3-fin dummy gate on the trimmed clock drove only its wire, and at ff its output switched in well under a picosecond. The delay line's decks, which load ckfb with the BBPD, then stopped with a time step too small at every shifted start, and benches model and loop failed at ff in the clean-clone sign-off run of commit 2cbaa14. The dummy's output now carries 1 fF for its missing next stage. The line's delays at codes 1 and 63 came out the same to the femtosecond, and bench bbpd at ff gave an offset of +0.35 ps against -0.10 ps, with the trim's span at 32.7 ps (commit 2cbaa14 with the change).

Gain DAC compressed at ss
   With the DAC on the diode side behind cascodes, the cascodes carried unequal currents and the span fell to x1.29 at ss. The DAC legs now sit on the mirror output at one drain voltage.

Delay-line switches conducting below vss
   NMOS bottom-plate switches to vss conducted when the falling ramp pushed open plates below vss, which gave 1.3 LSB of INL at ss and a 15 ps memory of the previous code. The switches are PMOS to vdd and stay off while the ramp falls.

Second edge on ckfb
   A code written while the ramp sat low kicked the ramp and could re-trip the sense inverter. An output latch holds ckfb until ckdiv falls, and a rearm PMOS restores the ramp right after the edge.

TSPC output glitch
   A TSPC output that stays high dips at each clock edge and could clock the next divider cell. The flop polarities were chosen so that cell outputs, modulus outputs, the retimer flop and the prescaler toggles never rest high.

Floating divider cell outputs
   Clock feedthrough drove floating cell outputs to -0.17 V and 0.8 V, and divide-by-17 alternated with divide-by-9. Every cell output now has a weak keeper (l = 80 nm), which also gives the dynamic flops a defined operating point.

Ratio register too slow to simulate
   Kit flip-flops and then TSPC flops as the ratio register cost over 10 minutes for 20 ns. Pulsed transmission-gate latches replaced them, with pulses long enough to overwrite the keepers.

Divider miscounting at 125 C
   Each cell's swallow stack had the modulus device next to the first stage's dynamic node and the ratio device to ground. With the ratio bit at 0 the stack's middle node floated, charged whenever the modulus and the dynamic node were high together, and shared that charge onto the dynamic node when the modulus rose while the node floated low in a clock-high phase. At 125 C the node's rise let the evaluate device discharge the second stage, so the fourth cell, whose clock stays high for four VCO periods, toggled twice in a period. A static 16 at 4 GHz at ss counted 16, 8, 16, 8 from the supply ramp. Bench mmd ran only at 6.25 GHz and above, where the clock-high phase is too short, and bench top starts the divider from the whole deck's operating point, not from a ramp, and its count at ss was right (row loop_count). The ratio device now sits next to the dynamic node in every swallow stack and in the fourth cell's modulus stack, and bench mmd runs the switched sequence and static ratios 16, 17, 20 and 21 from the supply ramp at 4.0 and 5.0 GHz (rows mmd_slow_sequence and mmd_slow_static). On the old stacks those runs counted 2 wrong cycles and 7 wrong periods at ss, and at ff, 125 C and 0.665 V the divider failed at 6.25 GHz and at the top of band 7 as well. On the new ones every row of bench mmd reads 0 at tt, ss and ff and at that crossing (commits 96b6ddf and ee12fca). At a 5 ps step the 4 GHz runs stopped at ff with a time step too small on the old stacks and the new alike, so the slow runs step at most 4 ps. The new stacks moved the retimer's setup margin by under 0.0002 of a VCO period and its delay by under 0.01 ps at every corner (bench retime on commits 96b6ddf and ee12fca), so the behavioural divider of the settling run, which counts whole VCO periods, is unchanged.

Down current of the pump at half value
   The replica amplifier's fixed share was an NMOS sink that pulled current out of the down diode. It is now a PMOS source from the up bias.

PFD reset overlap near 100 ps
   The kit DFFASRHQNx1 takes about 70 ps from RESETN to QN, so the up and down pulses overlapped for about 100 ps. The outputs are now cut by a delayed AND through NOR gates, which gives 28 to 55 ps.

BBPD offset of 4 to 9 ps
   The kit flop's setup time moved the decision away from the PFD zero. A weaker clock buffer with a small gate load on the data side brings the flip within 1.3 ps of equal pump pulses at every corner.

Shifted PFD zero in its testbench
   Unequal clock loads moved the PFD zero by 4 ps in the testbench. The loads are balanced.

Oscillator gain of 6 to 8 /V
   A first ring whose supply rail followed vctrl through the replica amplifier gave Kvco/f of 6 to 8 /V, because the ring's speed rose with the square of its supply. The ring is now fed from a cascoded PMOS tail current set by the replica loop, with a triode replica load, which gives 0.89 to 1.02 /V at band 3 mid-range.

Band capacitors returned to vdd
   Band capacitors returned to vdd put the supply ripple straight onto the ring nodes, about 21 ps of TIE at ckvco. They return to quiet_vdd, which an RC filter takes from vdd.

quiet_vdd low at ss
   At 125 C the leakage of the slvt filter capacitor and band switches pulled quiet_vdd tens of millivolts low. The filter capacitor and the switches are rvt.

Replica 30 mV above vctrl
   At ss and vctrl 0.22 V the replica amplifier's tail ran out of headroom and the replica sat 30 mV above vctrl. The tail is rvt, which leaves it in saturation.

Time step too small at the unloaded output
   The kit inverter on the oscillator output, unloaded, gave a node with a sub-picosecond time constant and a time step too small. The output net carries its wire load.

Operating point lost with a ring node held low
   Holding a ring node low for the start collapsed the rail and the operating point failed to converge at ff. The start holds ring1 high and the rail near its running value, with nodesets near the running bias and a 1 GOhm shunt on every node; the closed-loop decks start the oscillator the same way.

False operating point from a nodeset above vdd
   A nodeset of quiet_vdd above vdd converged to a false point with quiet_vdd high, which read as a wrong frequency. The nodeset is vdd - 5 mV, and bench vco rejects a point whose quiet_vdd drifts 10 mV or whose replica sits 20 mV off vctrl and retries it.

Measure printouts read as figures
   ngspice prints every ``meas`` result as name = value, so signoff read intermediate times and averages of bench vco as figures. Those printouts go to /dev/null and only the named figures are echoed.

Newton iterations on picoampere nodes
   With the default 1 pA current tolerance, off switches and dynamic nodes took 12 to 30 Newton iterations a step. Benches and the loop decks use ``abstol`` of 1e-10 to 1e-11 A.

Both pump switches of a pair off at once
   The first transistor-level PFD made upb through a pass gate from up and took the reset from the flops' wide outputs. While a pair swapped, its main and dummy switches were both briefly off, so sp rose to 0.64 V and sn fell to 0.07 V, which gave +0.13 fC of charge at zero error, a zero 6.9 ps off, 9.9 % between up and down and a 68 ps reset at tt (hand runs of bench pfd on the working tree of commit 004921a). Each flop now gives a wide pulse (y) and a narrower one inside it (q). The wide pulse drives up and dnb and the narrow one upb and dn, so a source always has a switch on.

Narrow pulse cut before it rose
   With the reset taken from the wide pulses, the reset cleared the narrow pulse before it rose, and dn reached only 0.39 V and upb fell only to 0.36 V. The reset is a NAND of both narrow pulses, so each reaches its rail first.

Pump current a sixth below DC as the PFD drives it
   With 10 fF on the dummy node, dum moved about 30 mV while one source switched alone, and the effective currents at +-20 ps came 16 % below the DC currents with 3.2 % between up and down at tt. The dummy capacitor is 40 fF, which leaves them about 9 % below DC and within 1.9 % of each other (bench pfd at tt, ss and ff on the working tree of commit 004921a).

PFD operating point at ff and -40 C
   The PFD drawn at transistor level did not find its operating point at ff and -40 C, alone in its bench, with abstol, gmin, KLU or nodesets changed. A 1 GOhm shunt on every node (``rshunt``), which the closed-loop decks already carry, finds it.

PFD reset pulse at ss
   The reset loop is a chain of gate delays, which spread 1.84 times from ff to ss, while a 30 to 50 ps window allows 1.67 times. The kept sizing gives 42, 58 and 32 ps at tt, ss and ff (bench pfd), and both pulses reach the rails at every corner, which is what the window is for.

Enable released on the edge that raised it
   The logic raises cp_en a few picoseconds after the PFD's buffered ckref edge. A PFD whose flops are held in reset while the pump is disabled would let them go in the middle of that comparison, so ckfb alone would start a down pulse lasting a whole reference cycle. The enable reaches the reset through a latch that is open only while ckref is low, so the first comparison pumped is the one after the edge that raised cp_en. The model's PFD does the same, and the closed-loop decks and the model release reset so that this comparison is the one with the preset error.

BBPD decision 5 to 10 ps off the PFD zero
   The first transistor-level decision flops took the data through an inverter or an NMOS pass gate that shared its drive with the clock's edge, which put the flip 6 to 10 ps from the PFD zero. A master gated by the buffered clock flips 4.4 to 6.8 ps the other way and tracks gate delay, so a dummy inverter on the reference side delays refs by the same gate delay and brings the flip within 0.8 ps at every corner (bench bbpd at tt, ss and ff on the working tree of commit 004921a). Its size follows the PFD's zero, which moved by up to 4 ps while the PFD was redrawn, at about 0.85 ps a fin at tt.

Unloaded gates in the benches
   Once drawn at transistor level, gate outputs with no wire load switched in well under a picosecond, and the bbpd and dcdl benches stopped with a time step too small a few picoseconds after a clock edge (named at ckref_in, fb1, dn or ib_dcdl, and 46 times at ff in bench dcdl). Changing the solver or its tolerances moved the failures about. Every net in those benches now carries its wire load, or 1 fF where it stands for a net between blocks.

Oscillator operating point at ff, band 4
   With the band buffers drawn at transistor level in their old order, bench vco's first operating point at ff, band 4, vctrl 0.34 V failed, and its retry converged. The bench's retry cannot make a row pass, because signoff reads the failed attempt's error in the log. The three band buffers are now placed together ahead of the switches, the same circuit in another order, and every point converges at its first attempt at each corner. The retry's fragility remains open.

Replica a tenth of the ring, amplifier at 320 uA
   The oscillator's bias line (3.43, 3.90 and 3.06 ps at tt, ss and ff, sign-off run of 6d33ef2) came mostly from the replica branch (2.94, 3.43 and 2.60 ps) and the replica amplifier (1.72, 1.75 and 1.56 ps), by the split of ``BUDGET_ONLY=bias`` on commit 395263f. The replica was made ten times larger (copy ratio 1.96), the amplifier 16 times (320 uA, input pair 256 fins) and its tail-gate decap 107,000 fins. At ss the line fell to 1.32 ps, with the replica branch at 1.08, the ring tail's own devices at 0.49, the amplifier at 0.44 and the quiet supply at 0.35 ps. Twenty times the replica (copy ratio 0.98) gave 1.07 ps. Both stayed above the ring line (0.93 ps) and were dropped. These and the attempts below are hand runs of ``BUDGET_ONLY=bias`` and bench vco on copies of the working tree of commit 395263f.

Long replica load
   The replica load's flicker noise led the replica branch at 1 MHz, so the load was drawn at 80 nm. At 160 fins with the replica ten times larger the line came to 0.96 ps at ss, but the load carried 30 to 40 % more current than the 40 nm one, so the loop locked in band 0 at ff, vco_low rose to 3.68 GHz at ss and the control pole fell to 146 MHz at ss, because the more linear load lowered the replica loop's gain. At 112 fins the current came 14 % low and vco_high fell to 6.44 GHz at ss. The long load was kept and sized to the ring's current.

Amplifier at 640 uA with a 40 nm decap
   With the replica as large as the ring, the amplifier 32 times its first size (640 uA) and a 150,000-fin decap at 40 nm, bench vco passed at ss (control pole 289 MHz) but failed at tt and ff. A transient's operating point failed at one point of the sweep, with a singular matrix at the decap's nodes, and the retry converged, which signoff reads as a failure. Nodesets moved to the new bias levels did not help. The same gate area drawn at 160 nm in 37,500 fins converges at every point, and a load of 232 fins brings vco_low to 3.82 GHz at ff and vco_high to 6.59 GHz at ss.

Doubled quiet-supply filter
   A filter capacitor of twice the gate area (200,000 fins at 160 nm) and a resistor of two fins brought the quiet supply's share at ss from 0.35 to only 0.31 ps. Bench budget gave 2.14 ps in total at ss, with the bias line at 0.93 ps against a ring line of 0.91 ps, but the ring noise deck lost its operating point at one of its twelve bias points at tt and ff. The filter was put back as drawn before.

Bias line above the ring line, and a bias that bench model cannot start
   The best bias found has the replica as large as the ring tail (copy ratio 0.98, Nreplica_tail and Nreplica_casc of 1840 fins), a replica load of 232 fins at 80 nm, the amplifier at 640 uA (bias mirror and tail of 256 fins, input pair of 512 fins, mirror load of 256 fins) and the tail-gate decap at 160 nm in 37,500 fins. Bench budget on it with the bench code of commit ee498fc gave bias lines of 0.885, 0.955 and 0.710 ps at tt, ss and ff against ring lines of 0.746, 0.915 and 0.569 ps, and totals of 1.874, 2.149 and 1.773 ps (3.955, 4.337 and 3.578 before), so the stretch row would be met at ss, while the bias line still lies above the ring line at every corner. The ring tail's own devices (0.45, 0.48 and 0.36 ps) and the quiet supply through the replica load's gate (0.36, 0.36 and 0.20 ps) stand beside the replica branch (0.63, 0.66 and 0.51 ps), and neither falls with the copy ratio. Bench vco held its rows at every corner with it (vco_low 3.47, 3.03 and 3.82 GHz, vco_high 8.06, 6.55 and 9.74 GHz, smallest overlap 30.9, 40.1 and 21.6 %, control pole 511, 422 and 486 MHz), bench tie read 5.27 ps at ss, and the oscillator drew 7.51, 4.84 and 11.53 mW against 3.39, 2.15 and 5.19 mW. But bench model's quiet-supply deck, which runs the oscillator for 3 us in 1 ns steps with its bias off, stopped with a time step too small at every corner (at the amplifier's bias node amp_bias, vctrl or ib_vco; signoff sim of bench model at tt, ss and ff on commit 7763569), and holding ib_vco at ground did not mend it at tt. The benches that read the oscillator in a loop (power, top, loop, model) were never run on it. The redesign was therefore reverted.

Oscillator started by its own leakage while powered down
   The deck of the entry above failed because the ring started while the bias was off. With ib_vco at zero, the amplifier's tail mirror of 256 fins still passed the leakage of the 256-fin nmos that feeds it, and at a few microamps the amplifier ran the replica loop. As the quiet supply rose and the replica load began to conduct, the loop pulled the tail gate down, the ring tail conducted and the ring began to run slowly under nanosecond steps (at tt the tail gate fell from 0.69 to 0.13 V within 110 ns). The small amplifier of before passed 32 times less leakage and never started the ring within the deck's 3 us. The oscillator now takes the bias block's power-down input, and a pmos of 8 fins holds its tail gate at vdd while pd is set, so the ring stands still. The quiet-supply deck sets pd, as the sequencer does until the supply is up. Runs of ``characterise.quiet_supply`` at band 3 then completed at tt, ss and ff, and bench model at tt, bench loop at ss, bench top at ff and bench power at tt met their rows on the redrawn bias (hand runs on commit 4075ca6). The sign-off run of commit 10c7dfd in a clean clone, with this bias, the power-down and the pump deck of its time, then failed twice. Bench model at ss picked band 5, and its quiet-supply deck stopped with a time step too small at vctrl at 530 ns: at 125 C the amplifier's leakage drove its mirror output hard enough (amp_mirror near 0.2 V) to pull the tail gate to 0.39 V against the 8-fin pull-up, so the ring started again. Bench loop read pfd_lock_pp 3.317, 1.863 and 3.677 ps at tt, ss and ff against 2.6, where the bias of before gives 0.762, 2.085 and 1.400 ps, with the preset moving to band 3 at 0.355 V at tt and band 2 at 0.312 V at ff. That cause was not traced. In the same run bench budget gave 1.878, 2.148 and 1.774 ps in total, bench tie 5.15, 5.27 and 5.07 ps, the oscillator's figure of merit -152.0, -151.6 and -152.5 dBc/Hz at the lock point, and power 7.93 mW at tt. The oscillator was therefore put back as drawn before (commit 5168a48). A power-down that also shuts the amplifier's mirror, so that the leakage cannot reach the tail gate, and a trace of the PFD error at tt and ff are the next steps.

Closed-loop benches
-------------------

Steps held at 1 ps
   ``tran 1p 16n`` with no maximum step made ngspice take 1 ps steps throughout, 16,000 steps for 16 ns of the delay-line trim. Every transient now gives its maximum step explicitly.

Operating point solved for every trim setting
   One transient a delay-line setting repeated an operating point of about 50 s each time, and a measure result did not survive into the next analysis. The trim now steps the codes between ckdiv pulses in one transient and prints each delay, and the full scale is computed in Python.

Oscillator characterised in one stepped transient
   Stepping band or vctrl inside one transient gave frequencies up to 18 % low, because the ring's filtered tail node and bias slew slowly after a large step. Each oscillator point now starts from its own operating point. Small steps in lock are not affected.

Kit buffer input driven through 100 ohm
   A pulse source through 100 ohm into a kit buffer input gives a node with a sub-picosecond time constant, and the transient stopped with a time step too small on that node. Clock sources now drive kit inputs through 1 kohm, which still gives edges of a few ps.

Steps of 5 ps and more in the closed loop
   With a maximum step of 6, 8, 10, 20 or 50 ps the split loop stopped with a time step too small at the first divider, feedback or reference edge after a long step, with no device named as the cause. Gear integration, a looser truncation tolerance (``xtrtol``), a tighter ``reltol``, more Newton iterations and reversible logic models all stopped the same way. The loop decks keep a 4 ps maximum step and use KLU, which cuts a run's CPU time by about a quarter.

KLU's operating point
   With KLU the operating points of the delay-line trim deck and the split loop ended in NaN, where the sparse solver solved them slowly. Holding the clocks while the operating point is found (below) lets KLU converge there. The whole loop still fails with KLU and uses the sparse solver, and every deck that starts with KLU repeats a run with the sparse solver where KLU's operating point fails.

Kit buffer input driven through 1 kohm at ff
   The delay-line trim deck, with ckdiv driven through 1 kohm into a kit buffer, stopped at ff with a time step too small on the buffer's input, with or without a 1 fF wire load on it. ckdiv now comes through a pair of kit inverters driven straight from the source, as in bench dcdl, in the trim deck and in the split loop.

Milliohm nodes of the kit cells at ff
   The kit cells' extracted networks join each transistor drain to its wire through resistors of a few milliohm, with no capacitance on the drain node. At ff the delay-line trim deck stopped with a time step too small on such a node of a kit inverter, with trap or gear and with 2 or 4 ps maximum steps. A shunt of 0.01 fF from every node did not help and one of 0.1 fF did. The characterisation and loop decks repeat a run that stops so with the 0.1 fF shunt (``cshunt``), so only the runs that need it carry the extra load, and the supply of the trim deck ramps up from 0 so that its operating point converges at ff.

Operating point with the clocks free
   With the oscillator loaded by the outbuf, MMD, retimer and prescaler, and in the whole loop, the operating point failed to converge (NaN in the replica amplifier) in most bands and corners, with the bias block or an ideal mirror feeding the oscillator. During the Newton iterations ckvco swung between the rails and flipped the flops, latches and dynamic stages it drives, and ckref and ckfb did the same to the PFD, BBPD and logic bridges. The decks hold ckvco at 0, its DC level, and the whole loop holds every net between blocks at its level in reset while the operating point is found, with the sparse solver. The behavioural oscillator of the settling run is fitted to bench vco itself.

Pump balance of bench top dominated by the start frequency
   In the sign-off run of commit 55bfabc, bench top at ff printed correction_ok 0, with a pump balance of -0.69 ps over the first two comparisons after a +10 ps preset, where tt and ss gave +40 and +35 ps. The whole transistor loop started 0.68, 0.96 and 0.12 % slow at tt, ss and ff, because the lock voltage comes from bench vco's curve, with its ideal bias and lighter load. Over two comparisons that frequency error outweighs the preset, so the row is not yet a test of the preset's sign. Not fixed yet: the window should cover the first comparison alone, and the start voltage should come from the oscillator as the whole loop loads it.

The 0.1 fF shunt in the closed loop
   In the settling run at ff the PFD error swung 25 ps peak to peak with the residue pattern, because the line's full scale in the loop was 13 % short of one period. The ff run had stopped with a time step too small and was repeated with ``cshunt`` of 0.1 fF on every node, while the trim deck ran without it. The line's full scale is a ratio of sub-femtofarad capacitances, and 0.1 fF on each unit's bottom plate cuts the switched capacitance by about 14 % (197.1 ps without, 169.5 ps with, at ff, range 1, gain 36, hand runs of the trim deck of commit df5a533 at ff). Driving the line as the loop does (ckdiv period and high time, codes written right after each ckfb edge through the bridges, the PFD and BBPD as load) changed nothing else by more than 0.1 ps. Every closed-loop deck and every deck of the delay line now runs with the shunt at every corner, so the trim and the loop are one circuit.

What the shunt does to the kit cells
   The kit cells are extracted into many small sub-nodes, and 0.1 fF on each slows them badly. In hand runs of the pump and BBPD decks at tt on the working tree of commit afa8f88, the PFD's reference buffer output arrived 90 ps late, the pump's charge per comparison fell by 23 % (26.9 to 20.5 uA of effective current), and the BBPD's flop updated on the falling clock edge. Bench ``model`` therefore measures the oscillator, pump, BBPD and loop filter without the shunt, and only the delay line with it, as the closed-loop decks run it. The closed-loop benches hold both calibration loops, so the BBPD's decision does not act in them.

Time step too small at ff without the shunt
   Without the shunt the split loop and the delay-line decks at ff stopped with a time step too small and no node named. At a fast internal edge a 4 ps step took Newton's iterates on a few kit-cell nodes of a few hundredths of a femtofarad to NaN, and the OSDI devices evaluate every shorter retry from those iterates. A ``chgtol`` of 1e-17 with the sparse solver ran every corner without the shunt, but took 2.2 to 2.6 times the CPU at tt and ss in hand runs of the split deck for 4.5 reference cycles on the working tree of commit baa3951, which the sign-off run cannot afford. The closed-loop decks keep KLU and the shunt, and the shunt retry is gone from ``run_converged``.

Delay line without the shunt at ss
   In hand runs of characterise.dcdl_map at ss on the working tree of commit eeddf91, without the shunt the delay-line map read a full scale of 130.44 ps and then 129.47 ps for the same setting measured twice, over its 0.3 ps settling check, with power-up times of 1, 2 and 4 ns and with a second dropped pulse. The line's decks run with the shunt, where both readings agree.

Pump offset of the standalone deck against the loop
   In the sign-off run of commit baa3951, bench ``loop`` at tt, with the shunt, settled at +4.0 ps (ckfb late), while the model built from the standalone pump deck with the same shunt settled at +0.05 ps. model_error_pct compares each run less its own settled value, so the 20 ps step counts as 16 ps in one and 20 ps in the other, and the figure came to 33.5 % against 20 (first attempt: the model's pump from the standalone deck).

   Second attempt: the pump measured in the loop's own circuit. A deck of the whole pll_analog cell, driven as the split deck drives it (reference through 1 kohm, ckdiv through the loop's two kit inverters into the delay line at the preset trim, the BBPD on the clocks, 4 ns cycles, the shunt, a 4 ps step) with only vctrl held, put the lock at +4.8, +11.3 and +0.4 ps at tt, ss and ff (hand runs on the circuit of commit edc32e1), against +4.0, +11.2 and -0.8 ps in that commit's sign-off settling runs. The standalone deck stayed at +1.1 to +1.2 ps at tt with 4 ns cycles, with a 4 ps step, or with the whole BBPD on the clocks. Leaving the lf cell out of the new deck moved it by 0.1 ps; with the PFD's ckfb taken from three kit inverters while the line ran into a dummy load, it came to about +2.3 ps (fitted from errors of 35 to 75 ps). So the line's drive of ckfb accounts for about half of the difference, and the rest was not pinned down. Replayed through the model against the transistor sequences of the edc32e1 sign-off run, model_error_pct came to 8.2, 8.8 and 23.0 %.

   Third attempt: the comparison that turns the pump on. Reconstructing the charge per cycle of the edc32e1 settling runs from vctrl and the filter's R1 and C1 showed the first pumped comparison carrying 0.83 fC at tt and 1.67 fC at ff, two to four times its 20 ps of pump current. The likely path, read from the pump's netlist and not probed node by node: while the pump is off, its enable devices hold the sources' gates at the rails and turn off the dummy buffer's tail, so the sources' drains float, and the first pulse after ``cp_en`` rises shares their charge with vctrl. Both pump decks now turn the pump on at a reference edge through the logic's bridges, as the logic does, and report the charge of that comparison beyond the fit; the model adds it to the first comparison after the pump turns on. The in-loop deck gave +0.56, +0.19 and +1.28 fC at tt, ss and ff, and the replay came to 7.5, 8.7 and 6.7 %. The sign-off run of commit 244f96f gave the same 7.5, 8.7 and 6.7 %, and the row is met. The kick itself is a fault of the pump's enable, worth 8 to 68 ps of phase error on the first comparison (ss to ff); keeping the pump's sources biased while it is off would remove it, and that redesign is not done.


Pump gain above its DC current
   The standalone pump deck gave an effective current of 26.9 and 26.0 uA up and down at tt, against the 21.35 and 21.40 uA that the pump delivers when held on. Clean pulses from kit inverters gave the pump a slope of 20.7 and 21.0 uA per ps of pulse width, and each switch in the PFD-driven deck passed about its DC current per ps of its gate pulse, so the pump is not the cause. The PFD's reset leaves the later pulse about 41 ps long at the flop outputs, and up and dn leave the pass gates as runts of 0.53 to 0.65 V, so the width difference at the switch gates moves by 1.27 ps (up) and 1.21 ps (dn) for each ps of phase error (1.33 and 1.24 at ss, 1.21 and 1.16 at ff, read at vdd/2). The 0.1 fF shunt slows the kit flops until both pulses are about 200 ps long and reach the rails, which brings the pulse gain to 1.00 and the deck to 20.6 and 20.9 uA. The shunted closed-loop decks therefore run the PFD at a lower gain than the circuit has without the shunt. With three HB1 cells in place of one in the reset delay the pulses reached the rails and the deck gave 22.2 and 22.7 uA (hand runs at tt, ss and ff on the circuit of commit ecf2275, vctrl 0.31 V). Bench model and bench loop now take the pump from one deck, the whole analog cell driven as in the loop with the shunt, and the standalone deck is gone. The runt pulses were removed by drawing the PFD at transistor level (under Blocks).

Charge of the comparison that enables the pump
   While the pump was disabled its enable devices pulled the sources' gates to the rails and turned off the dummy buffer's tail, so the sources' drains floated and the first comparison after ``cp_en`` rose shared their charge with vctrl. In the one pump deck this came to -0.03, +0.96 and +2.05 fC at vctrl 0.22, 0.31 and 0.40 V at tt (signoff sim of bench model on the working tree of commit 3ee77d5). The enable devices are gone. The bias, the replica amplifier and the dummy buffer stay on, and each steering switch is driven by one kit gate that combines the PFD output with en (NAND2 for the up main and down dummy switches, NOR2 for the others), so that with en low every switch holds its idle level and no PFD edge reaches a main switch. The same deck then gave +0.003, +0.001 and -0.001 fC at tt (signoff sim of bench model on the working tree of commit 67c5295), and hand runs of it at the lock voltage on the circuit of commit 3a3a29a gave +0.005 and -0.003 fC at ss and ff. Which input pin takes the PFD edge moved the lock offset in the loop deck at tt from -0.9 ps (NAND pin A, NOR pin B, kept) to +5.7, +6.5 and +13.6 ps for the other choices (hand runs at tt on working trees of commit ecf2275 with each choice). The pump now draws its idle 80 uW while disabled. Two side effects remain open: the fitted up and down currents of the loop deck now differ by 5 % at tt and 7.6 % at ff (2 % before, hand runs at the lock voltage on the circuits of commits ecf2275 and 3a3a29a), although bench cp's DC match is unchanged, and the disabled pump's kit gates leave stacked nodes floating, so bench cp needs a 100 Gohm shunt to converge at ff and KLU's operating point of the analog cell found a singular matrix at the down source's drain until the pump's drains were given a nodeset at vctrl.

Operating point in another state than the dry run's
   In the sign-off run of commit 57374b6, bench top at ss placed its reference against the dry run's second ckfb edge after reset, but the main run's operating point had settled in another state of the kit cells' flops: ckfb ran 196 ps later than in the dry run, with an extra ckfb edge at 0.34 ns, and the pump balance over the first two comparisons read 404.7 ps where 8.7 ps was read in the run before. The correction flag still read 1, because the error only grew the right way. The two decks differ only in the reference source, which is 0 V at the operating point in both, so the operating point was found along another path and landed in another state. The dry deck alone held the flops that stop it after its second ckfb edge, so the two decks solved different matrices for their operating point. In the sign-off run of commit acf5c99 the main run missed its dry run's edge at ss and ff, and at ff no other start of the pump's drains reached it. Both decks now hold those flops and solve one matrix, and the dry deck alone stops on them. Every closed-loop run also checks that it reaches its dry run's ckfb edge within 0.5 ps and prints the shift, and a run that misses it is repeated from the next start, failing where none reaches it.

The shunt removed
   Every gate and flop inside the blocks is drawn at transistor level, and no deck carries a node capacitance. The first runs of the line's deck at ff then stopped with a time step too small: the PFD and BBPD that load ckfb there had unloaded outputs, which now carry the pump and 1 fF of wire each as in the loop. It still stopped at 6.4 ns, with the sparse solver or gear too. A dump of every node at the failing step showed the line's control buffers switching their light nets in under a picosecond, with one output 40 mV above vdd, and the whole loop at ff stopped the same way at 37.7 ns on the divider's ratio buffers, with KLU or the sparse solver. chgtol 1e-17 or 1e-16 ran through at 2.5 and 1.4 times the CPU, and so did a 2 ps step, or 1 fF on those nets. Buffers whose nets carry a gate or two now have a 2-fin output stage (``out=2``), and every deck runs at the default charge tolerance (hand runs on the working trees of commits 5b58bc1 and bd5a9cb at ff).

Charge of one comparison scattered at the default reltol
   At the default reltol of 1e-3 and the 4 ps step, the charge of one comparison in the pump deck scattered by 0.010 to 0.017 fC rms about the pump's fit, half a picosecond to nearly a picosecond of pump current. The gain near zero error came out between 0.43 and 1.28 and the up and down currents 8.4 % apart at ff, where reltol 1e-4 gave 0.004 fC of scatter and 18.13 and 18.32 uA (hand runs of the ff pump deck at 0.22 V on the circuit of commit 13e68be). chgtol 1e-16 gave 0.001 fC and a 2 ps step 0.007 fC. Every line, pump and closed-loop deck now runs at reltol 1e-4 (``characterise.SOLVER``). It costs 14 % on the line's deck and 85 % on the whole loop's dry run at ff, and KLU's operating point of the pump deck at ff and 0.22 V fails at it, so that deck runs on the sparse solver after three KLU starts. The gain near zero is taken from bench pfd, which runs the PFD and the pump at a 1 ps step with 0.001 fC of scatter.

Line's memory of its last code at ss
   Without the shunt, the line's map at ss read the first setting's code-63 delay 0.9 to 1.2 ps longer than the same setting's next pulse, over its 0.3 ps settling check, where ff agreed within 0.01 ps (hand runs of the map deck at ss with the supply ramped and held, working tree of commit 5b58bc1). In the settling run at ss, where the code jumps by about 28 each cycle, the PFD error swung 3.1 ps peak to peak against the 2.6 ps of pfd_lock_pp (signoff sim of bench loop at ss on commit 13e68be), and 3.0 ps at reltol 1e-4. The logic writes the next code about 1 ps after the ckfb edge, while the ramp is still low. A unit switched off then keeps about 0.24 V across its capacitor, its bottom plate rises about 0.11 V above vdd when the ramp returns, and it leaks back through its switch over about 3 ns at ss, pulling the next ramps down. A code after code 63 ran up to 4.7 ps short in the map deck's pulse timing and 0.5 ps short in the loop's 4 ns cycles at ss (0.2 ps at tt). The map deck's 200 ps rest also left the ramp short of vdd at ss, because only the 3-fin reset device restores it while ckdiv is low, which read the full scale 1.9 % short of the loop's. Every unit's switch is now held on while ckfb is high, so each plate returns to vdd with the ramp, and the reset device has 8 fins. The memory is under 0.08 ps at every corner in either timing (hand runs of memory decks at ss, tt and ff on a copy of commit 13e68be), and 0.02 to 0.03 ps in the map deck's own pair at tt and ss (bench loop on the working tree of commit 697e93f). At ff that pair still differs by 0.54 ps (sign-off run of commit 9da741f), because its first code-63 pulse follows range 3 at gain 63, so the map checks only its code-0 pair against power-up and prints the code-63 pair's difference as ``dcdl_code_memory_ps``. A series device that cut the ramp's current at the edge removed only part of it and lengthened the full scale by 19 %.

Start voltage from the band curve
   The whole loop ran 0.32, 0.09 and 0.24 % slow at the band curve's lock voltage in the dry runs of bench top at tt and ff and of ``make loop`` at tt, because bench vco loads the ring more lightly. One refinement from the curve's slope left 0.028 and 0.006 %, and a second 0.0021 and 0.0003 % (bench top at tt and ff on commits bd5a9cb and 13e68be, and make loop at tt on commit 1c70bd5), under the 0.005 % of row start_error, so a whole-loop bench runs three dry runs. The chord of the curve's segment that held the start voltage still missed the whole loop's local slope by 3 to 6 %, and the first refinement left bench power at tt 0.0056 % off (hand run on commit 4c9f402), and bench top at ff ran four dry runs in the sign-off run of 6d33ef2. The refinement now takes the curve's local slope, the derivative of the parabola through its three points nearest the start voltage, and one refinement left -0.0034, -0.0008 and +0.0005 % in bench power at tt, bench top at tt and bench top at ff (signoff sim on the working tree of commit adb646e).

Pump mismatch from the pump deck's time step
   The pump deck read down 2.82 % stronger than up at ss (sign-off run of commit 947e0ee), where bench pfd and bench cp read within 0.8 %, because it ran at the loop's 4 ps maximum step. As a switch pair crosses, its source's drain is kicked by 30 to 50 mV through the switches' gates and settles within about 20 ps, and the current into vctrl swings by 10 to 20 uA within a few picoseconds. At 4 ps these transients land on a coarse grid, and a comparison's net charge then moves by up to 0.01 fC with the place of its edges on that grid. That is 2 % of the charge at 20 ps, and the fit's five comparisons turn it into a few percent between up and down, of either sign. Run at 0.34 V at ss with its errors within 0.3 ps of 0, +-10 and +-20 ps, the same deck read up and down 3.32 % apart at 4 ps (23.75 and 24.54 uA), 0.31 % at 2 ps (24.22 and 24.14 uA), 0.20 % at 1 ps (24.22 and 24.17 uA) and 0.19 % at 0.5 ps (24.22 and 24.17 uA). At 4 ps the decks at 0.22, 0.31 and 0.40 V read 1.65, 2.15 and 0.36 % at tt and 1.63, 1.80 and 3.10 % at ff, with up the stronger in five of the six, and at 1 ps they read 0.13, 0.18 and 0.00 % at ss, 0.28 and 0.25 % at tt (0.22 and 0.31 V, the 0.40 V run not made) and 0.81, 0.71 and 0.91 % at ff. These are hand runs of bench model's pump deck on commit 395263f at each corner's trim, with its saved nodes added and ckdiv moved so that the errors land where the deck asks.

   Neither candidate of the design review's finding 35 carries the difference. The dummy follower sits 4.5 mV below vctrl at 0.34 V at ss, and a dummy held at vctrl by an ideal source, with and without that offset, moved only the charge at zero error (0.043 and 0.015 fC) and still read 2.74 and 2.71 % at 4 ps. The dummy node's own movement while one source runs alone, 3.6 mV down at +20 ps and 2.3 mV up at -20 ps, takes about 0.6 % (2.76 % at 4 ps with the dummy capacitor at 1280 fF), so a larger capacitor is no remedy. In DC, down is 0.73 % stronger than up at 0.34 V and 1.36 % at 0.40 V at ss (bench cp at ss on commit 395263f, the sweep printed by hand), which the transient at 1 ps does not show beyond 0.2 %.

   A 1 ps step, with a deck rerun at its measured skew when its errors land more than 1 ps from those asked for, brought the row to 0.18 % at ss (24.13 and 24.08 uA at 0.342 V, model_agreement 1.172 %), and the 1 ps step alone to 0.05 and 0.73 % at tt and ff, with lock and pfd_lock_pp unchanged (signoff sim of bench loop at each corner on working trees of commit 395263f with the deck changed). Each pump deck then took 124 to 142 CPU seconds against 40 to 48 at 4 ps, about 25 to 30 CPU minutes more over the sign-off run, which the run cannot carry beside bench tie within its 170 CPU minutes.

   Three ways of keeping the step fine only where the comparisons fall were tried on the 4 ps deck above at 0.34 V at ss (hand runs of that deck on the circuit of commit c02bc28, its errors again within 0.3 ps of those asked for). Time points forced by a dummy PWL source into 1 kohm, with its corners 1 ps apart from 30 ps before the earlier edge to 150 ps after the later edge of every cycle, read 0.21 % (24.22 and 24.17 uA) but took 13288 time points against 7737 and 85 CPU seconds against 58. After every breakpoint ngspice restarts at first order and cuts the next step to a tenth of the distance to the following breakpoint, so each window took about four steps a picosecond. With the corners 4 ps apart the source cost 60 CPU seconds and read 0.85 %. A transient run in pieces, each with its own maximum step, cannot be had in ngspice 45, because ``resume`` takes the maximum step from the tran job again, and an option set between ``stop`` and ``resume`` changes the default task rather than the task that the control section's ``tran`` made. This was read in ngspice's source (``traninit.c``, ``cktdojob.c`` and ``spiceif.c``) and not run.

   The coarse step came from ngspice's truncation-error test, which never shortened it. Its charge tolerance at the default chgtol of 1e-14 C lies far above the charges on the pump's femtofarad nodes, so the deck ran on its maximum step from end to end (7737 time points in 30 ns). At 1e-16 C and the 4 ps maximum the test shortens the step through every edge, and the deck read 0.25 % (24.225 and 24.166 uA) in 10950 time points, and 0.21 % at 1e-17 C in 14624. The quiet part of each cycle then needs no 4 ps step. At a 16 ps maximum the deck read 0.26, 0.26, 0.20, 0.16 and 0.21 % at 5e-17, 1e-16, 2e-16, 3e-16 and 5e-16 C (up 24.21 to 24.23 uA, down 24.16 to 24.17 uA), where 1e-16, 2e-16, 3e-16 and 5e-16 C took 23324, 20486, 19150 and 17374 Newton iterations against 18467 at 4 ps. The deck now runs at 3e-16 C and up to 16 ps (``characterise.PUMP_CHARGE_TOLERANCE`` and ``PUMP_STEP``), which costs 4 % more iterations than the 4 ps deck. A run's CPU seconds moved by up to a quarter between repeats on the shared machine, so the iterations are the better measure of cost. vmid is now averaged over time, since its samples are no longer evenly spaced.

   The first deck's errors are placed by a short run of the same deck to 2.5 ns, through the first comparison, which measures the skew in place of the guess of 0 ps and costs 3 to 9 CPU seconds. Called as bench loop calls it at ss and 0.34 V, the function measured a skew of 2.48 ps, put every error within 0.1 ps of the one asked for and read 24.227 and 24.163 uA (0.27 %), with the skew run at 5.8 and the deck at 69.0 CPU seconds beside bench loop's run (hand run of ``characterise.pump_charge_in_loop`` on commit b84e75a at the ss trim of the runs above).

   Bench loop then read the row at 0.144 % at ss (24.121 and 24.086 uA at 0.342 V), 0.411 % at tt (21.298 and 21.211 uA at 0.276 V) and 0.219 % at ff (19.725 and 19.682 uA at 0.274 V), against 2.817, 0.334 and 1.764 % in the sign-off run of commit 702c766. model_agreement read 1.172, 1.655 and 1.649 % against 1.829, 1.654 and 1.805 %, and lock_tie_pp_ps (1.369, 0.659 and 1.358 ps) and pfd_lock_pp (2.085, 0.762 and 1.400 ps) did not move (signoff sim of bench loop at each corner on commit b84e75a). There the pump decks took 68.4 and 63.0 CPU seconds at ss, 58.8 and 65.4 at tt and 59.6 and 54.2 at ff, the skew runs 3.2, 6.3 and 8.8 seconds, and the bench 15.3, 15.1 and 13.6 CPU minutes. The machine was loaded by other work during these runs, and the settling run, which is unchanged, took 9.3, 9.3 and 7.9 CPU minutes against 6.3 to 6.8 in the sign-off runs of commits 702c766 and 5cdaf43, where each pump deck took 37 to 52 CPU seconds and the bench 10.8 to 11.2 CPU minutes. Run side by side, bench loop's deck at ss and 0.31 V took 59.3 CPU seconds and 19261 Newton iterations, and the same deck at 4 ps 58.8 seconds and 18448 iterations, reading 0.21 % against 2.51 % (24.451 and 24.401 uA against 23.997 and 24.599 uA, hand runs of the decks of the ss run above). Bench model at ss, run once more to check the shared deck, took 45.5 to 45.9 CPU seconds a pump deck against 39.2 to 45.9 in the sign-off run of 702c766, and its rows moved by little (bandwidth 4.155 against 4.207 MHz, peaking 0.466 against 0.461 dB, cold_start 10.515 against 10.483 us, signoff sim of bench model at ss on commit b84e75a).

   At ff the 1 ps step was not fine enough either. Bench loop's deck at ff and 0.31 V read 19.627 and 19.587 uA (0.20 %) at the new step, 19.487 and 19.652 uA (0.84 %) at a fixed 1 ps and 19.629 and 19.601 uA (0.15 %) at a fixed 0.5 ps, and at charge tolerances of 1e-16 and 3e-17 C it read 19.622 and 19.593 uA and 19.621 and 19.595 uA. So the 0.71 to 0.91 % that the 1 ps runs gave at ff above came from the step as well. At tt the deck at 0.31 V read 21.212 and 21.114 uA (0.46 %) at the new step, 21.193 and 21.139 uA (0.26 %) at 1 ps, 21.198 and 21.143 uA (0.26 %) at 0.5 ps and 21.206 and 21.126 uA (0.38 %) at 1e-16 C, so there the new step leaves about 0.2 % in the row, which a tighter tolerance closes only slowly. These are hand runs of bench loop's decks from the runs above with the step or the tolerance changed.

   The settling run still takes 4 ps steps, so its own pump carries the same error of up to 0.01 fC a comparison, about 0.4 ps of phase at lock.

Pump balance read on the dummy switch's pulse
   The PFD drawn at transistor level drives the down main switch from dnb and the down dummy from dn, whose pulse is narrower, so bench top's balance taken from up and dn read 66.3 ps after a +10 ps preset (bench top at tt on the working tree of commit 5b58bc1). The balance is taken from up and dnb, which drive the two main switches.

Whole loop's start read across the ring's start
   ``make loop`` did not lock at tt or ss from a dry-run start within 0.005 % (hand runs on commit 9da741f). A run of it at tt with the oscillator's nodes saved (hand run on commit 75b43ca) showed ckvco 0.11 % fast in the last cycle before the pump turned on, at the dry run's own start voltage. The ring starts from its operating point 26 % slow and settles in about 3.5 ns at tt, and the dry run read its frequency from 2 ns on, so the refinement had set the start voltage to cancel the ring's start. The dry run now reads ckvco over its last whole divider cycle, which must begin after 4 ns (``measure.timing.divider_cycle_frequency``). With that alone, ``make loop`` started within 0.044, 0.031 and 0.038 % over its first 10 cycles at tt, ss and ff, but its PFD error still ran to -35.5, -10.9 and -26.7 ps by the end and its TIE over the last 32 cycles was 20.8, 8.2 and 16.1 ps p-p (hand runs on commit bc5d0d8), because of the quiet supply below.

Quiet supply drifting after the ring's start
   When the ring starts, its nodes' mean voltages move from their held levels, and the capacitors that couple them to the quiet supply pull it down by about 2 mV at once. The supply then recovers through its filter with a time constant of about 0.5 us, and the ring's frequency rises with it, by about 0.1 % over the 64 cycles of ``make loop`` at tt, which the loop followed as a frequency ramp (quiet_vdd rose 1.25 mV over 260 ns with vctrl falling 1.2 mV, hand run on commit bc5d0d8). The supply's level once the ring runs differs from its operating point by no more than the drop: two 12 ns runs of bench vco's circuit at the lock point, one from the operating point and one started the first run's drop higher, give the level at which it stops drifting (``characterise.quiet_running``; 1.87, 1.15 and 2.69 mV above the operating point at tt, ss and ff in bench top of the sign-off run of commit 947e0ee, with time constants of 0.46, 0.61 and 0.38 us in hand runs of bench loop's whole-loop mode on commit d38a399 and c21f8b0). Every whole-loop deck reads its own operating point of the supply, now from a 5 ps run of the deck in place of a first dry run, and starts every dry run and its main run that far above it. ``make loop`` then locked at every corner (README). At tt the whole loop's drop at the start is 2.7 mV against the 1.9 mV of bench vco's circuit, so the supply still rose 0.47 mV over the run there (hand run on commit 947e0ee); that difference is not yet mended.

Pump currents moved by the dummy node
   The pump's up and down currents as the loop drives them read 3.05 and 3.56 % apart at tt and ss (sign-off run of commit 896ad64), down the stronger. While one source conducts alone, the other source's current flows through its dummy switch into the dummy node, which moves it by about I x dt / C, and that source's drain carries the step into vctrl when its main switch turns on. The step grows with the phase error, so it changes the pump's slope, by about 10 % at 40 fF. On bench pfd at tt and vctrl 0.276 V the dummy capacitor of 40, 80, 160 and 320 fF gave 2.74, 1.33, 0.49 and 0.05 % and currents from 19.3 to 21.3 uA. At ff, 320 fF put up 2.3 % above down at 0.30 V, where 40 fF gave 0.42 %, and 160 fF gave 0.27 to 2.02 % over the three corners between 0.22 and 0.31 V (hand runs of bench pfd's deck on commit 75b43ca with the capacitor and vctrl changed). In the one pump deck, read at the lock voltage as the row reads it, 40 fF had given 3.05, 3.56 and 0.77 % at tt, ss and ff (first attempt, after 10 fF), 160 fF gave 0.86, 3.01 and 1.34 % (second attempt, signoff sim of bench loop on commit c21f8b0), and 320 fF gave 0.34, 2.82 and 1.76 % (third attempt, the same on a copy of c21f8b0 with the capacitor changed). Down stays the stronger at ss, where the deck reads more than bench pfd at every capacitor, and that part was not traced. The dummy capacitor is 320 fF, which meets the row pump_updn_match at every corner with 0.18 % to spare at ss.

Pump current's sign in the budget's noise deck
   Bench budget took Icp from operating points of its pump noise deck, reading the current in the source that holds vctrl, and its first run at ss stopped because the up and down currents came out negative. The sign had been written as the opposite of ngspice's: the source's current counts into its positive node, so the up current reads positive (+24.25 uA with up alone and -24.44 uA with down alone, bench budget at ss on the working tree of commit 974221c). The bench now reads that sign and still stops if either current comes out negative.

Ring noise deck's first operating point at ff
   On the redrawn bias, bench model at ff stopped in the budget's ring noise deck, because the operating point of its first bias point failed through gmin and source stepping at the bias block's resistor node, while the eleven after it converged from their predecessor's solution (signoff sim of bench model at ff on commit bd02654). The ring and bias noise decks now carry nodesets at the levels of a converged operating point at ff. The same deck then ran without an error, and at tt and ss the noise tables came out as without the nodesets.

Longer steps in the settling run and the delay line's decks
   With the kit cells' extracted networks gone from the decks, the 4 ps maximum step was tried longer at tt (runs on the working tree of commit a0a6f36 with the step changed, against bench loop at tt on commit 7ef891b, whose decks are the same). At 8 ps the settling run's main run took 47,189 time points and 257 CPU seconds against 78,318 and 370, but it reached ckfb 0.515 ps from its dry run's edge, outside the 0.5 ps that it must meet. The repeat with the pump's drains started 10 mV higher missed as well, and the one 10 mV lower stopped with a time step too small at 19.8 ns (signoff sim of bench loop). At 6 ps it started 0.464 ps from the edge and took 56,971 time points and 263 CPU seconds, but its figures moved: lock_tie_pp_ps 0.571 against 0.630 ps, pfd_error_pp_ps 0.842 against 0.735 ps, the settled PFD error -2.634 against -2.737 ps and model_error_pct 2.568 against 1.289 %.

   The delay line's decks at 8 ps stopped with a time step too small on ckdiv at 0.18 ns, during the supply's ramp, in the fine-gain deck at each of its five shifted starts, while the map deck before it ran through. At 6 ps they took 97 CPU seconds against 114 but moved the INL by up to 0.094 LSB (code 45), the full scale at the trim by 0.035 % and the code-0 delays by up to 0.23 ps (hand runs of ``characterise.dcdl_model_table`` at tt at each step). The settling run and the delay line's decks keep 4 ps.

   The whole loop saves nothing from a longer step, because its transistor ring holds the step below 4 ps. Bench top's main run took 25,658 time points at 4 ps and 25,666 at 8 and at 16 ps, and read the same figures at each (start error 0.00075, 0.00071 and 0.00071 %, two dry runs, no count errors, correction flag 1, pump balance 26.117 ps), and bench power's main run took 13,272 time points and read 3.837 mW at 4 and 8 ps (signoff sim of benches top and power at tt). Bench top took 9.69 CPU minutes at 8 ps against 10.85 at 4 ps, but that difference was the shared machine's speed. Bench top's second dry run, repeated at 4 and 8 ps side by side on the same machine, took 5,007 and 5,003 accepted time points and 22,875 and 22,850 Newton iterations in 71.4 and 72.2 CPU seconds, where the bench runs had given 86.9 and 71.7. The whole-loop decks keep 4 ps.
