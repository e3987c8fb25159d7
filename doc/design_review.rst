Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan. Each finding below was shown on a concrete case, and the plan was changed before any block was drawn. No requirement or limit was eased. The last column names the test or run that covers the case. Parts not built yet stand in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Band search kept the last band whose count at vmid was below FCW x 16. At FCW 21.2 this picks a band that tops out below the target, so vctrl pins at the rail. About three targets in eight fail.
     - high
     - Three binary steps find the bracketing bands, a fourth count measures the upper one, and the nearer band is kept. vmid is 0.31 V, so lock stays in the control window.
     - Bench ``model``: cold start from reset through band search to lock at FCW values between band centres, 19.0 to 19.3, 16.0 and 24.0 at each corner (row cold_start).
   * - 2
     - The LMS waited for lock, while lock waited for short runs of equal BBPD decisions, which a gain error lengthens at FCW 20+1/64. Neither could start.
     - high
     - The LMS starts after a settle count of 256 reference cycles. Lock is a phase window of ckfb within 100 ps of ckref held for 512 cycles.
     - Logic bench: LMS convergence at 20+1/64 from mid-code gain and an FCW commit while locked. Bench ``model``: row spur_1_64.
   * - 3
     - The transistor loop could preset only vctrl, so it started off frequency. Bias settling outlasted the run, and the ACC1 reset residue overwrote the preset DCDL code.
     - high
     - A preset path takes the sequencer from reset straight to acquisition, with band, range, gain, code, residue and modulator state loaded together. C1 and C2 start at the lock voltage measured at that corner.
     - The closed-loop benches (``make settle``, ``make loop``, ``make top``) print the frequency error over the first 10 reference cycles, and a start above 0.05 % fails the run. The logic's own test checks that the preset loads exactly. The closed-loop benches are not in CI yet.
   * - 4
     - The BBPD decision for edge k is read at edge k+1, when the code register already holds the next residue. Pairing with that register turns the correlation negative at FCW 20.4375.
     - high
     - The residue is kept two registers deep and the decision is paired with the residue of its own edge. The flow's constraints give ``early`` and ``in_window`` an input delay on ckfb.
     - Logic bench: LMS convergence at 20.4375 and 20+1/64. The fault ``lms_pairing`` pairs the decision with the next edge's residue and the logic bench must fail. The input delay of the flow's constraints is not built yet.
   * - 5
     - With the C2 pole included, peaking reached 2.2 dB at the fast corner with -15 % passives.
     - high
     - C1 is 160 pF with Icp x Kvco = 100 uA GHz/V, giving 3.3 MHz and 0.66 dB at the typical corner, and both rows hold for a loop gain from 0.5 to 1.75 of nominal.
     - Bench ``model``: rows bandwidth and peaking at each corner, from the pump, oscillator and loop filter measured at that corner. The fault ``lf_r1_tenth`` must fail peaking.
   * - 6
     - A Kvco / f of 0.5 /V left eight bands covering only 1.93x against 2.4x needed.
     - high
     - Kvco / f near 1 /V, bands of about 18 % with 20 % overlap, covering about 3x.
     - Bench ``vco``: rows vco_low, vco_high and vco_overlap at each corner.
   * - 7
     - A 0.5 % error that starts half-way through a fixed 4,096-cycle window is flagged only 1.5 windows later.
     - medium
     - Eight sub-windows of 512 cycles, with the sum of the last eight compared after each one.
     - Bench ``model``: row monitor_flag, with the error applied mid-window. Logic bench: case monitor_mid_window.
   * - 8
     - The whole transistor loop of 110 reference cycles was projected at about 55 minutes a corner, past the 30-minute aim of CI.
     - high
     - The settling run uses a behavioural oscillator and dividers fitted at that corner, and bench ``top`` runs 10 cycles of the whole transistor loop.
     - The CPU time of each closed-loop run, recorded in the README.
   * - 9
     - At the slow corner the ring rail reached 0.5 V, leaving too little headroom for the cascoded tail, and the pump was matched only to 0.465 V.
     - medium
     - The control window is 0.22 to 0.40 V at every corner, and the pump is matched within 3 % over it.
     - Bench ``cp`` (up and down currents over the window) and bench ``vco`` over the same window, at each corner.

Second review
-------------

These cases came from a second reading of the plan and the specification. Each was checked with the shortest simulation that shows it where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - #
     - Case
     - Fix
     - Covered by
   * - 1
     - At a whole-number FCW the residue is constant, so every LMS update has the same sign and a BBPD offset walks the gain to a rail and sets cal_fail on a healthy lock.
     - The LMS must correlate with the residue minus its running mean, and hold gain, range and rail detection while the residue does not move enough to calibrate.
     - Logic bench: cases whole_fcw_20 and fcw_20_plus_lsb, which must lock with the gain held and no cal_fail.
   * - 2
     - At FCW 24 acquisition can start near 6.4 GHz and overshoot to about 6.9 GHz. A divider that misses edges there holds the VCO at the top of its range.
     - The MMD, retimer and prescaler must count up to the highest frequency reachable in search and acquisition, taken as the top of band 7 at vctrl 0.40 V (8.0, 6.7 and 9.5 GHz at tt, ss and ff). The first-cut blocks already do, so no circuit changed.
     - Benches ``mmd``, ``retime`` and ``prescaler`` repeat their counts at that frequency, under the project's rows mmd_top_ratios, mmd_top_sequence, retime_top and prescaler_top.
   * - 3
     - An FCW written after band search has started has no defined way to reach lock.
     - A commit bit must move the whole FCW into the ckfb domain by handshake and restart the sequencer at band search.
     - Logic bench: cases commit_locked and commit_in_search, and refused_fcw for an FCW outside 16.0 to 24.0.
   * - 4
     - Switching from divide-by-15 to 16 leaves the bypassed fourth cell half-way through its count, so the next cycle can end early, and the retimer's stretcher can lose an edge.
     - The fourth cell is held in a defined state while it is bypassed, and the stretcher is cleared from a cell that is active at every ratio.
     - Bench ``mmd``: a 15, 16, 17, 16, 15, 25, 15 sequence switched cycle by cycle on transistors, under the project's row mmd_sequence, and again at the top of band 7 (mmd_top_sequence).
   * - 5
     - The replica-bias loop of the VCO adds a pole inside the PLL that no stability check includes.
     - The VCO bench measures the bandwidth from vctrl to the ring rail, which must lie well above the loop bandwidth.
     - Bench ``vco`` prints the control pole (``ctrl_pole_mhz``), and bench ``model`` measures it at each corner and puts it between vctrl and the model's ring, where it enters bandwidth and peaking. Bench ``loop`` measures it in its own band and at its lock voltage, and its behavioural oscillator and compared model both follow vctrl through it.

Review of the first loop
------------------------

The first loop on transistors was read at its landing, netlists, benches, logic, measurement code and sign-off figures, and its settling waveforms cycle by cycle at each corner. Findings 10 to 19 continue the numbering of the plan's review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The loop locks with ckfb a few picoseconds off ckref from the pump's net charge, so every BBPD decision falls on one side and the gain LMS sees no gradient for gain errors below 2 to 4 %.
     - high
     - An offset loop integrates the decisions minus one half into a 6-bit skew trim of the BBPD, so the decision threshold follows the loop's lock phase.
     - Logic bench: cases offset_plus_10ps and offset_minus_10ps (skew settles 10 ps, about 6.7 codes, either side and the gain still converges within 0.7 % at 20+1/64). The model takes the trim's steps below and above mid-code and its sign from the characterisation's flips at codes 0 and 63, and bench bbpd measures the trim on transistors (rows skew_trim_span and skew_trim_monotonic).
   * - 11
     - The LMS update had no stated direction, and a model written with the same assumption would pass while the logic walked the gain to a rail.
     - high
     - gain -= sign(e) x sign(r' - mean). The signs are one table, ``rtl/pll_signs.svh``, which ``pll_ctrl`` and the model both include, each row naming its bench.
     - Logic bench: LMS cases from a gain 8 % high at 20.4375 and 20+1/64, whose gain must fall to the trim. ``tests/test_rtl.py`` runs the calibration loops with both signs swapped and expects failures. A settling run on transistors with the LMS free was not made.
   * - 12
     - The model's pump offset came from hand runs, while bench cp is a DC sweep.
     - high
     - A transient deck measures the charge per comparison at vctrl 0.22, 0.31 and 0.40 V at every corner, and the charge of the comparison that turns the pump on. It runs the whole pll_analog cell as the settling run drives it (``characterise.pump_charge_in_loop``), because a standalone deck of bias, PFD and pump had put the lock 3 to 6 ps from where the transistor runs settled (sign-off run of commit baa3951). model_error_pct compares each run less its own settled value.
     - Bench ``model`` (pump figures at each corner) and bench ``loop`` (model_agreement).
   * - 13
     - The gain DAC's binary mirror runs in weak inversion, about 2.9 LSB sigma of step error at mid-code, and the range legs leave a gap on about 4 % of parts.
     - high
     - Unary upper bits, a mirror out of weak inversion and overlapping range legs.
     - Not built yet: the 16-seed delay-line run is listed as ``pll:spec:dcdl_inl`` in ``signoff/pending``.
   * - 14
     - The oscillator's quiet supply settles with a time constant near 0.5 us, and band search started 256 reference cycles after reset, with the ring 5 to 15 % slow.
     - high
     - The bias-settling count is 960 reference cycles, five time constants of the quiet supply at ss (0.75 us), measured from a supply ramp in bench model at ss (sign-off run of commit baa3951).
     - Bench ``model``: ring frequency at 1.0, 1.5, 2.0 and 2.5 us after power-up at each corner (``quiet_freq_*``), the settling in the model, and cold start at FCW 19.0 to 19.3.
   * - 15
     - Bench top starts 0.68, 0.96 and 0.12 % slow, and its two-comparison window measures the start, not the preset.
     - high
     - The start voltage of every whole-loop deck comes from its own dry run, with the pump off, refined from the band curve's slope until ckvco lies within 0.005 % of its target over the dry run's last divider cycle, which begins after the ring's start has settled (finding 30).
     - Bench ``top``: the project's row start_error at every corner, and ``start_error_pct`` printed by every closed-loop bench. Each run also reaches its dry run's ckfb edge within 0.5 ps (``start_shift_ps``).
   * - 16
     - A run that stopped with a time step too small was repeated with a 0.1 fF shunt on every node, so ff could trim one circuit and lock another.
     - medium
     - No deck carries a node capacitance (finding 27), and the line, pump and closed-loop decks share one solver setting (``characterise.SOLVER``: trap, KLU, reltol 1e-4 and 1 Gohm from every node to ground) at every corner.
     - pytest ``tests/test_as_drawn.py``: no deck or block carries ``cshunt`` and no block holds a kit cell. Benches ``model``, ``loop``, ``top`` and ``power`` at every corner in the sign-off run.
   * - 17
     - Band search reaches the top of band 7, where ckpre runs at 1.19 GHz and ckfb at about 1.8 ns.
     - medium
     - The ckpre counter is Gray coded and read through a synchroniser, and the flow's constraints take ckpre at 0.84 ns and ckfb at 1.7 ns.
     - The model's cold starts at FCW 24.0 count band 7. The flow's setup slack is not built yet (``pll:spec:setup_slack``).
   * - 18
     - The sign-off run took 50 to 63 minutes, and each closed-loop bench repeated bench vco's whole sweep.
     - medium
     - The closed-loop benches count only the bands that band search visits and run a few points on the chosen band.
     - CPU minutes of each bench at each corner, in the README, which every command bench prints as ``bench_cpu_min``.
   * - 19
     - In lock at ff the PFD error swung 25 ps peak to peak with the residue pattern, because the line in the loop had a full scale 13 % short of the trim deck's (sign-off run of commit 55bfabc).
     - high
     - The settling run at ff had been repeated with the 0.1 fF shunt and the trim deck had not. The trim drives the line as the loop does, and since finding 27 neither runs with a shunt.
     - Bench ``loop``: the project's row pfd_lock_pp at every corner.

Review of the logic and the model
---------------------------------

The logic, the model and their benches were read at their landing, with a clean-clone rerun of the sign-off run and model runs of cases that no bench runs. Findings 20 to 26 continue the numbering.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The model behind the rows and the model that model_agreement compared were built from different pump decks, 25 to 35 % apart in current, and the compared model carried zero INL and no BBPD offset.
     - high
     - One pump characterisation, the whole analog cell driven as in the loop, used by bench ``model`` and bench ``loop``. Bench ``loop`` builds its model with bench ``model``'s own characterisation (``characterise.model_parameters``) and overrides only the oscillator, which its settling run holds as a fitted curve, and the noise, printing each override. The standalone deck's extra quarter of current came from the PFD's runt pulses (Design failures).
     - Bench ``loop``: model_agreement at every corner. Bench ``model``: bandwidth, peaking, spur_1_64 and spur_7_16 on the one pump.
   * - 21
     - Every FCW commit restarts band search, so a fine rate change drops lock for about 5 us.
     - medium
     - A commit in tracking within 1 % of the running FCW keeps band, range and both calibration loops, and the monitor restarts its windows. Up to 0.1 % it is applied at the next modulator step, and above that it ramps (finding 36). A larger commit restarts band search, and the README says what clkout does until lock. A refused or fine commit no longer holds the sequencer for a cycle, which had stretched a band-search count to 129 cycles.
     - Logic bench: cases rate_plus_lsb, rate_plus_0_05_pct, rate_plus_0_9_pct and rate_minus_0_9_pct, which must hold lock with no monitor flag and reach 2e-4 of the target within 2,000 reference cycles, and rate_plus_5_pct, which must lock again. pytest ``tests/test_rtl.py``: the commit classes at their thresholds and a refused commit in band search (``tests/rtl/tb_rate_change.sv``).
   * - 22
     - The delay line's range rule was typed from tt and picks a range that cannot span one period at ss.
     - high
     - The range rule is taken from the delay-line and band tables of tt, ss and ff. At a rail the gain loop steps the range toward it and restarts the gain at the same full scale in the new range, never against an earlier step, and sets cal_fail when no range is left.
     - Bench ``model``: the project's row cold_start_converge at every corner. Bench ``logic``: cal_fail. ``tests/test_rtl.py``: the band-search and range-step cases of ``tb_ctrl_features``.
   * - 23
     - The pump turned its sources off while disabled, so the comparison that turns it on carried 0.2 to 1.3 fC beyond its phase error.
     - medium
     - The sources stay biased while the pump is disabled and steer into the dummy branch.
     - Bench ``model``: the project's row pump_enable_charge at every corner.
   * - 24
     - Near a whole-number FCW the gain loop does not converge, and nothing reports it.
     - high
     - A fixed centre in place of the running mean on a busy residue, and on a slow one a vote on sign(r' - s) with s a 16-edge mean, taken only in the edges after a wrap. STATUS[13] reports a converged gain.
     - Bench ``model``: the project's row spur_near_whole at every corner, read over 65,536 cycles once STATUS[13] is set, and the noise beside its largest tone. Bench ``logic``: whole_fcw_20, fcw_20_plus_lsb and cold_whole_22 for the hold.
   * - 25
     - The model's skew trim spans 16 ps either side of mid, less than the loop's static phase plus mismatch.
     - medium
     - The skew port is 6 bits with mid-code 32. On transistors the flip point moves 56.2 and 59.4 ps from mid-code to codes 0 and 63 at tt, 88.6 and 102.9 ps at ss and 33.6 and 32.8 ps at ff (bench bbpd on commit e864af5, row skew_trim_span at least 25 ps).
     - Bench ``model``: the project's row offset_reach at every corner, the spur_7_16 run with the BBPD's flip point moved by +20 and -20 ps.
   * - 26
     - A clean-clone ``.ci/run`` took 104 minutes and 482 CPU minutes on a slower 8-core machine, with bench loop at 37 to 39 CPU minutes a corner, and the circuit fault rerunning bench ``model`` at every corner.
     - high
     - The fault ``lf_r1_tenth`` is caught by the project's row lf_z_3mhz on bench ``lf``, a run of seconds. Every generated deck saves only the vectors it reads. Bench ``power`` averages three cycles in lock after the comparison that turns the pump on.
     - The README's CPU table, with both clean-clone runs' wall and CPU time.

Review of the one pump
----------------------

The one-pump landing was read with a clean-clone rerun of the sign-off run, runs of bench pfd and of a chain of kit inverters with and without the closed-loop decks' node capacitance, and a run of ``make loop`` at tt read cycle by cycle. Findings 27 to 32 continue the numbering.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - Every closed-loop, trim and pump deck carried 0.1 fF on every node, about ten times the kit cells' own capacitance, so those decks ran a circuit several times slower in its kit cells than the one drawn, and without it the PFD gave runt pulses that the pump's drive had never seen.
     - high
     - Every kit cell inside the blocks is drawn at transistor level (the PFD and its flops, the BBPD and its flops and delays, the pump's drive and every block's input buffers), and no deck carries a node capacitance. The PFD gives full-swing pulses at zero error, loaded by the pump.
     - The project's row pump_gain_near_zero on bench ``model`` at every corner, and every closed-loop row rerun. pytest ``tests/test_as_drawn.py``. Bench ``pfd`` loads the PFD with the pump and prints ``gain_small``.
   * - 28
     - The pump's up and down switches were driven by a NAND2 and a NOR2, so up and down took different paths, and the pin choice moved the lock offset from -0.9 to +13.6 ps.
     - medium
     - The PFD's flops are held in reset while the pump is disabled, released by a latch on ckref's low phase, and four identical inverters drive the four switches. The dummy node carries 320 fF, so that a source switched alone hardly moves it and the other source's drain brings no step into vctrl.
     - The project's row pump_updn_match on bench ``loop`` at every corner, and pump_enable_charge on bench ``model``.
   * - 29
     - The noise budget counted the tail's own devices and not the replica branch and amplifier, whose noise reaches the ring 19.6 times larger in power.
     - high
     - The tail current's whole noise comes from a ``.noise`` deck of the oscillator's bias (replica amplifier, replica branch, cascode gate, quiet supply and the bias cell), times the tail current's measured frequency sensitivity, and is its own line of the budget. It is the budget's largest line at every corner, 3.4, 3.9 and 3.1 ps at tt, ss and ff in the sign-off run of commit 6d33ef2. The replica's share of the current is unchanged, because the jitter row is met at ss.
     - Bench ``budget``: the line ``jitter_oscillator_bias_ps`` at ss, judged through the rows jitter and jitter_stretch. Bench ``model``, which measures the same budget at every corner to size its noise: the line ``budget_oscillator_bias_ps``, judged through the project's row jitter_every_corner. pytest ``tests/test_budget_lines.py``.
   * - 30
     - A start error that meets 0.05 % is 2 ps of drift a reference cycle, twice bench top's preset over its ten cycles.
     - medium
     - The start voltage is refined on the dry run until ckvco lies within 0.005 % of its target, read over the dry run's last whole divider cycle after 4 ns.
     - The project's row start_error on bench ``top`` at every corner.
   * - 31
     - The sign-off run of commit 5570b9a took 216 CPU minutes on 8 cores, about 20 of them in retries, which a 2-core machine could not fit in CI with the benches still to come.
     - high
     - Drawing the kit cells at transistor level removes most of the closed-loop decks' nodes, and with no kit flops the operating points converge at their first start.
     - The README's CPU table at every landing.
   * - 32
     - ``make loop`` at tt started 0.146 % slow from the fitted curve's voltage and was still 39 ps from lock after 64 cycles.
     - high
     - As finding 30, for every whole-loop deck, and each starts the oscillator's quiet supply where it settles once the ring runs (``characterise.quiet_running``).
     - The project's row start_error on bench ``top``, and ``make loop`` at each corner by hand, in the README.

Review of the circuit as drawn and the noise budget
---------------------------------------------------

The landings of the circuit as drawn and of the noise budget were read with a clean-clone rerun of the sign-off run, runs of bench pfd, ``make loop`` at tt and ss, model runs near whole-number FCWs, and a reading that hunted faults in the next steps. Findings 33 to 40 continue the numbering. That of the layout (40) is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - The oscillator's bias held 3.90 of the budget's 4.34 ps at ss, and the whole oscillator was 15 dB noisier at 1 MHz than its ring's own devices, so the stretch row missed.
     - high
     - Not fixed. Six redesigns of the bias are recorded under Design failures. The sixth, with the replica as large as the ring tail, the amplifier at 640 uA and a power-down that holds the tail gate at vdd, brought the total to 1.878, 2.148 and 1.774 ps at tt, ss and ff in the sign-off run of commit 10c7dfd, but that run missed pfd_lock_pp at tt and ff and bench ``model``'s quiet-supply deck stopped at ss, so it is not kept. jitter_stretch and the bias line's target stand in ``signoff/pending``.
     - Bench ``budget``: the bias line at every corner and its split by source (``jitter_bias_<group>_ps``), with the rows jitter and jitter_stretch at ss. pytest ``tests/test_budget.py`` checks the split.
   * - 35
     - pump_updn_match read 2.82 % at ss against 3 %, and why down was the stronger there was not traced.
     - medium
     - Fixed in the deck, not the pump: hand runs of the pump deck at ss and 0.34 V gave 3.32 % at its 4 ps step, 0.31 % at 2 ps and 0.20 % at 1 ps, so the mismatch was the deck's coarse time grid. The deck's step now follows ngspice's truncation-error test at a charge tolerance of 3e-16 C and up to 16 ps, which puts a step of a picosecond or less through each comparison at about the 4 ps deck's cost, and a short run places the first deck's errors. The row read 0.144, 0.411 and 0.219 % at ss, tt and ff (signoff sim of bench loop on commit b84e75a, Design failures). The settling run still takes 4 ps steps.
     - The project's row pump_updn_match on bench ``loop`` at every corner.
   * - 36
     - A fine rate change of 0.9 % applied as a step walks ckfb 36 ps a reference cycle, and the phase error peaks at 374 to 580 ps against a window of 60 to 99 ps, so lock is lost.
     - high
     - A fine commit above 0.1 % ramps the FCW in ckfb by 128 units of 2^-20 an edge, 6.0e-6 of the FCW a reference cycle at 20.4375, so 0.9 % takes 1,507 edges. The gain and offset loops hold through the ramp and 256 edges after it, and the monitor's windows restart when the ramp's toggle comes back to ckref. In the model at FCW 20.4375 (case rate_change at commit 05f779d, parameters of the sign-off run of commit 8cc7ce1) the loop lags the ramp by 40, 58 and 29 ps at tt, ss and ff, and the peak phase error after a commit of +-0.9 % is 70, 85 and 57 ps. The characterisation now measures the window's edges on bench bbpd's circuit (ckfb late by 103, 145 and 73 ps and early by 85, 125 and 59 ps at tt, ss and ff), and the model's window flops use them. Against them the nearest approach after the -0.9 % commit left 15.1, 40.8 and 1.9 ps in the sign-off run of commit 63c14cf, and lock held at every corner.
     - Bench ``model``: case rate_change prints the peak phase error after each commit and its margin to the nearer window edge, and the project's row rate_change_lock counts the commits after which lock fell, at every corner. Logic bench: cases rate_plus_0_9_pct and rate_minus_0_9_pct.
   * - 37
     - The run's CPU with every bench still to come would pass what a 2-core machine can fit in CI.
     - high
     - The whole specification's run is capped at 170 CPU minutes on the machine that measured 130.5, and each landing brings savings before it adds a bench. This one shortened the whole-loop runs' tails, replaced a whole loop's first dry run with a 5 ps run for the quiet supply's operating point, refined the start voltage on the curve's local slope, and ran bench ``tie``'s ripple deck at the default reltol. The next put the impulse sensitivity's kicks into two runs of ten slots against one reference, about 3 CPU minutes over the run, and its run of commit 5168a48 took 204.9 CPU minutes on a machine running 10 to 18 % slower than for the 180.9 of commit 5cdaf43, about 100 minutes on 2 cores, so the next bench needs savings first.
     - The README's CPU table at every landing, with the run's total and its 2-core estimate.
   * - 38
     - The cold-start convergence row included FCW 22, a whole number, where the gain holds at mid-code by design and the 2 % test fails on a healthy part.
     - medium
     - The row takes FCW 22.3 in place of 22, and a whole-number FCW is judged by the hold.
     - Bench ``model``: the project's row cold_start_converge at every corner. Bench ``logic``: cold_whole_22 (gain at mid-code, range as the rule picked, lock held, no cal_fail) and whole_fcw_20.
   * - 39
     - The replica amplifier's input noise reaches the tail unchanged by the replica's share of the current, so that share alone cannot bring the bias line below the ring's.
     - medium
     - The amplifier's current and input devices were among the levers of the five redesigns (Design failures), and the amplifier's part fell from 1.75 to 0.32 ps at ss at 640 uA. That design is not kept (finding 33).
     - Bench ``budget``: ``jitter_bias_replica_amplifier_ps`` at every corner.
   * - 40
     - At 125 C the MMD divided 16 as 16, 8, 16, 8 at 4 GHz from a supply ramp.
     - high
     - The ratio bit's device sits next to each stack's dynamic node.
     - Bench ``mmd``: rows mmd_slow_sequence and mmd_slow_static at every corner.
