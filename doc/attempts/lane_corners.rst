Transistor lane at every corner
===============================

The rows ``prbs``, ``prbs_bits``, ``first_bit``, ``idle_current`` and ``droop`` need the lane's
figures at tt, ss and ff, and ``prbs_short_typical`` and ``prbs_short_bits`` the 2 dB lane's at tt.
The tt lane met ``prbs_typical`` first (``doc/attempts/prbs_typical.rst``). This page keeps the
attempts at the other corners and the 2 dB channel.

Attempt 1
---------

Run: ``.ci/run`` on a clean clone, the lane benches at every corner beside each other.

At ss the lane's operating point failed with the 1 Gohm shunts (it converged with 300 Mohm in a
batch run, but the bench keeps 1 Gohm because lower shunts move the held tail gate). At ff run 0, and on the 2 dB channel run 0 as well, stopped
with "timestep too small" at the transmit package node about 120 ns into the parked idle. Run 1
of both passed its idle. No figure came from these benches.

Cause. The TSPC flip-flops of the deserialiser leave qb floating while their clock is low, so
parked states of the deserialiser had no DC solution, and a floating node could move during a
parked stretch taken in 1 ns steps. A three-device clocked keeper now holds qb. With it the ss
operating point converges, and the ff run 0 passed 300 ns into its parked idle in a cut-down run
(the lane deck ended 300 ns after the park).

Attempt 2
---------

Runs: ``signoff sim signoff/lane.toml lane --corner ss`` and the same at ff, each two runs side
by side on a machine shared with other simulations. The netlists had the flip-flop keeper and the
single-bias common-mode loop. The agreement figures come from the same waveforms judged again
with ``benches/lane.py --reuse --codes=-1,-1,8,42,16`` (ss) and ``--codes=-1,-1,8,25,16`` (ff),
because the bench that ran did not yet print ``eye_error_pct``.

.. list-table::
   :header-rows: 1

   * - Figure (7 dB channel)
     - ss
     - ff
   * - errors / bits judged
     - 0 / 282
     - 0 / 286
   * - first correct bit after enable (worse run)
     - 21.8 UI
     - 20.3 UI
   * - idle current against active
     - 0.95%
     - 0.80%
   * - droop, transmit and receive die
     - 8.8 and 0.7 mV
     - 13.6 and 1.3 mV
   * - energy
     - 0.50 pJ/bit
     - 0.86 pJ/bit
   * - slicer-input eye, settled bits
     - 229 mV
     - 418 mV
   * - model against transistors on eye height
     - 8.7%
     - 2.0%
   * - PRBS7 patterns judged by each slicer
     - 127 and 127
     - 127 and 127
   * - codes (trim even, trim odd, deskew)
     - -1, -1, 42
     - -1, -1, 25
   * - CPU s a simulated UI (run 0, run 1)
     - 7.8, 8.9
     - 15.8, 17.6
   * - wall time of the bench
     - 48 min
     - 99 min

Every row is met at ss and ff. The lane's tail current matched the driver deck's at the same tail
gate voltage within 0.3% at ss and 0.4% at ff. Its swing did not at ff (9.5%) while the driver
deck loaded its pads with a lumped termination, because the channel's impedance does not follow
``rscale``. With the lane's channel behind the driver deck the ff first burst matched within
0.8% (``driver_reference`` in ``benches/lane.py``, run by hand at 0.4105 V).

The first burst's words are not judged (``first_burst_bits = 0``): the 48 UI burst gives too few
words for the word search, so the word boundary is not yet compared across the wake.

The same netlists at tt, from ``signoff sim signoff/lane.toml lane --corner tt`` and
``lane_short --corner tt``:

.. list-table::
   :header-rows: 1

   * - Figure (tt)
     - 7 dB channel
     - 2 dB channel
   * - errors / bits judged
     - 0 / 288
     - 0 / 284
   * - first correct bit after enable (worse run)
     - 20.3 UI
     - 18.2 UI
   * - idle current against active
     - 0.81%
     - 0.81%
   * - droop
     - 10.9 mV
     - 10.8 mV
   * - energy
     - 0.651 pJ/bit
     - 0.650 pJ/bit
   * - model against transistors on eye height
     - 3.5%
     - 0.40%
   * - sampling shift of the first 32 UI, against the pad clock
     - +0.196 UI
     - -0.037 UI
   * - CPU s a simulated UI (run 0, run 1)
     - 12.2, 12.9
     - 11.2, 12.3
   * - wall time of the bench
     - 68 min
     - 64 min

On the 7 dB channel the first sampling instants after a wake come late against the settled ones
by 0.196 UI measured from the pad clock, more than the 0.1 UI target, while on the 2 dB channel
they are within 0.04 UI. The cause is not yet known; a first clock of smaller amplitude at the
far end of the lossy channel, which cml2cmos resolves more slowly, would act this way.

Codes from the logic
--------------------

The lane benches now take their trim, dcc, deskew and duty codes from the logic's calibration and
deskew engines, run under Icarus on a plant measured at the bench's corner (``benches/codes.py``).
The trim DAC's range was widened and clk_buf's duty trim resized before these runs. Each corner's
bench ran under ``signoff sim`` on a loaded machine, and its waveforms were judged again with
``benches/lane.py --reuse --codes ...`` after the word search was fixed for short bursts.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - 2 dB, tt
   * - codes (trim words, dcc, deskew, duty)
     - 64, 64, 7, 31, 16
     - 64, 64, 8, 21, 15
     - 64, 64, 7, 25, 15
     - 64, 64, 7, 32, 15
   * - errors / bits
     - 0 / 280
     - 0 / 284
     - 0 / 294
     - 0 / 292
   * - first correct bit after enable (worse run)
     - 19.4 UI
     - 19.4 UI
     - 19.2 UI
     - 17.2 UI
   * - model against transistors on eye height
     - 2.4%
     - 19.4%
     - 0.63%
     - 0.23%
   * - sampling shift of the first 32 UI
     - +0.195 UI
     - -0.328 UI
     - +0.173 UI
     - -0.033 UI
   * - first burst: decisions judged, errors, word boundary kept
     - 79, 1, yes
     - 79, 0, yes
     - 79, 2, yes
     - 79, 1, yes

The first burst's errors are counted from its very first decision, inside the 32 UI that the
rows leave out after a wake, so they are reported and not judged. At ss the lane's sampling
instants sit 9.4 ps late against the best phase of its own eye, and its odd slicer about 7 ps
early against the even one, because the plant's clock-path figures come from decks on an ideal
supply and clock while the lane's filtered clock supply sits about 9 mV low once the path runs.
That is why the ss agreement came out at 19.4%, close to the 20% limit.

Junction capacitance
--------------------

Every device now carries its source and drain junction geometry (``analog/devices.sp``), and the
plant's clock runs drive the clock preamp from the pad clock on the filtered supply with the eye's
centre from the model. The figures below come from the clean-clone ``.ci/run`` of commit 5d02c29.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - 2 dB, tt
   * - codes (trim words, dcc, deskew, duty)
     - 64, 64, 6, 8, 15
     - 64, 64, 7, 19, 15
     - 64, 64, 7, 45, 15
     - 64, 64, 7, 9, 15
   * - errors / bits
     - 0 / 280
     - 0 / 290
     - 0 / 280
     - 0 / 292
   * - first correct bit after enable (worse run)
     - 19.7 UI
     - 22.0 UI
     - 19.5 UI
     - 17.5 UI
   * - model against transistors on eye height
     - 9.2%
     - 28.3%
     - 2.5%
     - 0.11%
   * - slicer-input eye, settled bits (worse run)
     - 307.2 mV
     - 136.6 mV
     - 397.0 mV
     - 585.1 mV
   * - sampling instant against its own best phase (worse slicer)
     - -3.6 ps
     - -9.8 ps
     - -2.0 ps
     - +4.2 ps
   * - word boundary kept across the wake
     - yes
     - no
     - yes
     - yes
   * - CPU s a simulated UI (run 0, run 1)
     - 7.9, 8.3
     - 4.9, 5.3
     - 8.7, 9.1
     - 7.2, 8.0

Attempt 1 for the agreement row at ss: the row missed its limit (28.3% against 20%) on the first
run with junction capacitance, where it had been 19.4% before. The model still fits each slicer's
phase and offset to the transistor samples. At ss the even slicer samples 14 ps after the best
phase of its own eye and the odd one 1.6 ps after it, so the eye the lane opens at ss is smaller
than the model's at its fitted phases. The row stands in ``signoff/pending`` with its figure. Two
more attempts are still to be recorded.

At ss the word boundary after the wake is not the one found in the first burst
(``run0_alignment_kept = 0``). The run's first burst had no error in 60 judged bits. The cause is
not found yet.

Attempt 2 for the agreement row: nothing fitted
------------------------------------------------

The fitted comparison could not show a sampling error, because the model copied it. The row now
compares the model's noiseless eye at its own best phase with the transistor eye at each slicer's
best phase, found by scanning the saved slicer-input waveform in 0.31 ps steps over the same bits
(``eye.eye_error_pct`` and ``burst_figures`` in ``benches/lane.py``). The model is also read
where the trained codes sample (its eye centre plus the plant's sampling error at the codes)
against the lane's decisions at their own instants, printed as ``codes_eye_error_pct``.

Run: ``python3 benches/lane.py --channel long --corner ss --refresh 2e-6 --idle 3e-6 --runs 1
--bits 128 --first-bits 0 --codes 64,64,8,17,15`` (the ss codes of the last clean-clone CI run,
with a refresh ending the idle, see below). No plant is measured when the codes are given, so
this run prints no ``codes_eye_error_pct``.

.. list-table::
   :header-rows: 1

   * - Figure (ss, 7 dB channel)
     - Value
   * - model eye at its best phase
     - 264.9 mV
   * - transistor eye at each slicer's best phase
     - 238.1 mV
   * - ``eye_error_pct``
     - 11.2%
   * - transistor eye at the lane's own instants
     - 145.3 mV
   * - each slicer's instant against its own best phase (even, odd)
     - -14.1 and -12.5 ps

With nothing fitted the row is met at ss (11.2% against 20%). The transistor eye at the lane's
own instants is 39% smaller than at its best phases, because the ss slicers sample 12 to 14 ps
after their best phases. That is the settled-phase error that ``lane_settled_phase`` keeps open,
and ``codes_eye_error_pct`` shows it in the CI runs, where the plant is measured.

Wake after the last hold and refresh
------------------------------------

Review R1 asks for a lane wake after a hold and a refresh at ss, after the ``cm_loop_hold`` deck
ran four holds with refreshes. The run above ends its 3 us idle with a 2 us refresh (transmit
enabled with its clock gates parked and the receiver off, as REFRESH runs it) and a 0.5 us hold,
then wakes.

.. list-table::
   :header-rows: 1

   * - Figure (ss, 7 dB channel, one run)
     - Value
   * - errors / bits judged after the wake
     - 0 / 145
   * - first correct bit after enable
     - 18.1 UI
   * - tail gate at the end of the refresh against the settled loop
     - +0.00004 mV
   * - tail gate in the burst against the settled loop (``wake_tailg_error_mv``)
     - -0.98 mV
   * - tail current and swing in the burst
     - 4.91 mA and 266.7 mV
   * - tail current against the driver deck at the same tail gate
     - 1.12%
   * - pad clock shift and sampling shift of the first 32 UI
     - +0.045 and +0.032 UI
   * - refresh current (transmit supplies) and idle with refresh at the default duty (0.20%)
     - 9.99 mA and 1.19%
   * - CPU s: settle, parked idle, refresh, hold, running idle, wake
     - 49.5, 20.6, 45.2, 17.0, 14.2, 600.2

The wake after the refresh meets every row that the lane bench judges at ss.

Lane with the reservoir joined at the wake
------------------------------------------

After the loop's reservoir moved onto the hold (``doc/mismatch_seeds.rst``), the lane was run at
tt with its plant and codes (``python3 benches/lane.py --channel long --corner tt --runs 1 --bits
96``) and at ss with the codes given (``python3 benches/lane.py --channel long --corner ss --runs 1
--bits 128 --codes 64,64,8,17,15``). Both ran with the 21 fF pull-up, before it went to 35 fF.

.. list-table::
   :header-rows: 1

   * - Figure (7 dB channel, one run)
     - tt
     - ss
   * - errors / bits judged after the wake
     - 0 / 111
     - 0 / 145
   * - first correct bit after enable, wake and first burst
     - 16.6 and 19.6 UI
     - 18.1 and 20.1 UI
   * - word boundary kept across the wake
     - yes
     - yes
   * - tail gate in the burst against the settled loop
     - -0.86 mV
     - -0.89 mV
   * - ``eye_error_pct`` (nothing fitted)
     - 5.6%
     - 12.5%
   * - ``codes_eye_error_pct``
     - 8.0%
     - not computed (codes given)
   * - idle with refresh
     - 0.93%
     - 0.98%
   * - droop
     - 10.8 mV
     - 8.8 mV

2 dB lane operating point
-------------------------

In the clean-clone ``.ci/run`` of commit 595f726 the 2 dB lane at tt (``signoff sim
signoff/lane.toml lane_short --corner tt``) failed: its run 0, with the first burst, stopped at the
operating point with "singular matrix: check nodes n.xrx.xdsk.xg11t4n.nd#t and
n.xrx.xdsk.xg16t7p.nd#di". Dynamic and true gmin stepping, source stepping and ngspice's
transient operating point all failed. Its run 1 and the six 7 dB runs passed. The logic set
deskew code 14, duty trim 15 and dcc 7, the codes that passed in the CI run of commit 4d1f78b, so
the change is in the netlists, and the loop's reservoir switches are the only change in the
lane's cells between the two runs.

The saved deck was run again for its operating point alone (``ngspice -b`` with ``op`` in place of
``tran``) and failed the same way. With ``.options gmin=1e-10``, and with ``pivtol=1e-18`` and
``pivrel=1e-6``, it failed at the same kind of node (the internal nodes of the MOS capacitors
on the deskew line's plates). With the loop of commit e5dffa5 in its place the same deck found
its operating point, so the reservoir switches had tipped it. A ``.nodeset`` of both loops'
reservoirs at 0.59 vdd made the operating point converge, and the lane deck now carries it. In
the clean-clone CI run of commit fc72948 the 2 dB lane had 0 errors in 290 bits and
the model agreed within 0.10%.
