Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan. Each finding below was shown on a concrete case, and the plan was changed before any block was drawn. No requirement or limit was eased. The last column names the test or run that covers the case, or the part that will cover it once it is built; parts not built yet stand in ``signoff/pending``.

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
     - Band search is not built yet. The model's cold start swept over FCW values between band centres will cover it.
   * - 2
     - The LMS waited for lock, while lock waited for short runs of equal BBPD decisions, which a gain error lengthens at FCW 20+1/64. Neither could start.
     - high
     - The LMS starts after a settle count of 256 reference cycles. Lock is a phase window of ckfb within 100 ps of ckref held for 512 cycles.
     - Lock detection and the LMS are not built yet. The logic bench case at 20+1/64 from mid-code gain and the model's spur_1_64 row will cover it.
   * - 3
     - The transistor loop could preset only vctrl, so it started off frequency. Bias settling outlasted the run, and the ACC1 reset residue overwrote the preset DCDL code.
     - high
     - A preset path takes the sequencer from reset straight to acquisition, with band, range, gain, code, residue and modulator state loaded together. C1 and C2 start at the lock voltage measured at that corner.
     - The closed-loop benches (``make settle``, ``make loop``, ``make top``) print the frequency error over the first 10 reference cycles, and a start above 0.05 % fails the run. The logic's own test checks that the preset loads exactly. The closed-loop benches are not in CI yet.
   * - 4
     - The BBPD decision for edge k is read at edge k+1, when the code register already holds the next residue. Pairing with that register turns the correlation negative at FCW 20.4375.
     - high
     - The residue is kept two registers deep and the decision is paired with the residue of its own edge. The flow's constraints give ``early`` and ``in_window`` an input delay on ckfb.
     - The pairing registers are built and tested in the logic's own test. The LMS convergence cases at 20.4375 and 20+1/64 will cover the update when it is built.
   * - 5
     - With the C2 pole included, peaking reached 2.2 dB at the fast corner with -15 % passives.
     - high
     - C1 is 160 pF with Icp x Kvco = 100 uA GHz/V, giving 3.3 MHz and 0.66 dB at the typical corner, and both rows hold for a loop gain from 0.5 to 1.75 of nominal.
     - The model's bandwidth and peaking rows at each corner, from the Kvco measured at the lock voltage. The model is not built yet.
   * - 6
     - A Kvco / f of 0.5 /V left eight bands covering only 1.93x against 2.4x needed.
     - high
     - Kvco / f near 1 /V, bands of about 18 % with 20 % overlap, covering about 3x.
     - Bench ``vco``: rows vco_low, vco_high and vco_overlap at each corner.
   * - 7
     - A 0.5 % error that starts half-way through a fixed 4,096-cycle window is flagged only 1.5 windows later.
     - medium
     - Eight sub-windows of 512 cycles, with the sum of the last eight compared after each one.
     - The monitor is not built yet. The model's monitor_flag row with the error applied mid-window will cover it.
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
     - The LMS is not built yet. Logic bench cases at FCW 20 and at a near-integer FCW are listed as pending.
   * - 2
     - At FCW 24 acquisition can start near 6.4 GHz and overshoot to about 6.9 GHz. A divider that misses edges there holds the VCO at the top of its range.
     - The MMD, retimer and prescaler must count up to the highest frequency reachable in search and acquisition, taken as the top of band 7 at vctrl 0.40 V (8.0, 6.7 and 9.5 GHz at tt, ss and ff). The first-cut blocks already do, so no circuit changed.
     - Benches ``mmd``, ``retime`` and ``prescaler`` repeat their counts at that frequency, under the project's rows mmd_top_ratios, mmd_top_sequence, retime_top and prescaler_top.
   * - 3
     - An FCW written after band search has started has no defined way to reach lock.
     - A commit bit must move the whole FCW into the ckfb domain by handshake and restart the sequencer at band search.
     - The sequencer and register block are not built yet, and the case is listed as pending.
   * - 4
     - Switching from divide-by-15 to 16 leaves the bypassed fourth cell half-way through its count, so the next cycle can end early, and the retimer's stretcher can lose an edge.
     - The fourth cell is held in a defined state while it is bypassed, and the stretcher is cleared from a cell that is active at every ratio.
     - Bench ``mmd``: a 15, 16, 17, 16, 15, 25, 15 sequence switched cycle by cycle on transistors, under the project's row mmd_sequence, and again at the top of band 7 (mmd_top_sequence).
   * - 5
     - The replica-bias loop of the VCO adds a pole inside the PLL that no stability check includes.
     - The VCO bench measures the bandwidth from vctrl to the ring rail, which must lie well above the loop bandwidth.
     - Bench ``vco`` prints the control pole (``ctrl_pole_mhz``). The model and the behavioural oscillator do not include it yet, and that is listed as pending.
