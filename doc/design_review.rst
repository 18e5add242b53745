Design review
=============

The plan was read against the specification before design work, by reviewers who had no part in it,
and again later for the cases in the second table. Each row is a case that was worked through the
plan and failed. The plan was corrected, and no limit was eased. The last column names the run or
test that covers the row, or says plainly that it does not exist yet and which part brings it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The held tail bias leaks through the filter isolation switch. At ss 105 C, 1 nA on 1 pF droops
       50 mV over a 50 us hold, a 200 ns refresh removes less than half of it, and the tail gate
       starts a wake 90 to 130 mV low.
     - high
     - Guarded isolation switch with near zero volts across it in hold, filter sized for 5 mV droop
       over the hold limit at ss 105 C, refresh with a fast-settle loop bias until settled.
     - ``benches/blocks/cm_loop_hold.sp`` (four 50 us holds with refreshes, tail-gate error at each
       wake) at tt, ss and ff: -0.21, -0.74 and -0.16 mV 1 ns after the fourth wake, and within
       2 mV at the four crossed corners (``doc/crossed_corners.rst``). The guard buffer's offset
       over eight mismatch seeds moved the tail gate up to 20.8 mV until the reservoir was moved
       onto the hold, and now moves it by a sigma of 0.058 mV at ss (``doc/mismatch_seeds.rst``).
       A lane wake after a 2 us refresh and a 0.5 us hold at ss had no error in 145 bits
       (``doc/attempts/lane_corners.rst``).
   * - R2
     - The receiver is enabled one flight after transmit enable, about 150 ps before the parked
       clock level arrives. With the clock path's offset of the wrong sign, ck toggles once before the
       first true edge and every later word shifts by 2 UI.
     - high
     - cml2cmos keeps its outputs parked for a fixed interval after enable that covers the arrival
       of the parked level. The transmit clock is released 8 UI after enable.
     - ``benches/blocks/cml2cmos.sp`` counts ck and ckb edges before the first forwarded edge with
       the input offset forced to +3 and -3 sigma. The lane bench compares the word boundary of
       run 0's first burst with that of its wake burst (``alignment_kept``).
   * - R3
     - The trim range was set from the slicer pair alone. Calibration runs with zero input at the
       pads, so the trim must also cancel the preamp offset times its gain, about 78 mV at 3 sigma
       against a +-60 mV range.
     - high
     - The trim covers 4 sigma of every offset ahead of the slicer, about +-105 mV at ss, with a step
       of at most 4 mV at ff.
     - ``benches/blocks/trim_dac.sp``: +-140, +-123 and +-163 mV at tt, ss and ff, largest step
       3.26 mV at ff. The eight-seed slicer bench trims every seed with codes from the logic and
       leaves no code at the end of the range. From the sixteen measured untrimmed offsets
       ``model/cal_faults.py`` draws 100 000 groups of sixteen lanes: at ss the sample sigma is
       26.3 mV and 3.1e-6 of lanes fault (95% upper bound 6.6e-6). Eight seeds bound the sigma
       only to 47.3 mV at 95%, where 1.5% of lanes and 22% of groups would fault, so the rate rests
       on the sample sigma (``benches/slicer.py --corner ss``).
   * - R4
     - The agreement rows compared the model's statistical eye with the noiseless transistor eye,
       so a perfect model differed by about 19%. The 2 dB run had no bit count.
     - high
     - Agreement compares the noiseless model eye on the same bits, window and deskew code.
       Row ``prbs_short_bits`` was added.
     - The lane bench counts ``bits`` for both channels and prints ``eye_error_pct`` against the
       noiseless model eye on each run's own bits. ``tests/test_model.py`` feeds the model the
       pulse response of a stored transistor run (``tests/cases/agreement_*_tt.csv``) and asks for
       agreement within 2%.
   * - R5
     - ngspice caps its step at the output step unless a maximum is given, so 1 us of idle at 1 ps
       is a million points, one to two hours a corner. The idle with running phases also came
       before the parked idle.
     - high
     - The lane deck paces its steps with breakpoints while the lane runs and lets the parked idle
       take coarse steps. The running-phase idle sits just before enable. CPU is logged per segment.
     - The pacing breakpoints were replaced by a step clamp (L1). The lane bench logs time points
       and CPU seconds per segment. The first burst against a 0.5 ps clamp (``make lane-step``)
       has not been run (pending as ``lane_step_check``).
   * - R6
     - REFRESH ran the forwarded clock with the receiver off, and a burst request during REFRESH
       either waited or woke the receiver into a running clock.
     - medium
     - REFRESH runs the drivers with the clock gates parked and the receiver off, and a request
       takes the normal wake from the clock release.
     - Logic bench case ``case_refresh_wake`` (requests at the first, middle and last cycle of
       REFRESH).
   * - R7
     - One calibration engine serves sixteen lanes, and a lane that never settles held it until
       its own time-out, so every lane behind it timed out.
     - medium
     - Fixed budget per lane counted from when the engine takes the lane up. An overrunning lane
       is faulted and the engine moves on. Training alike.
     - Logic bench case ``case_unsettled`` (a lane that never settles faults alone, and the lanes
       behind it train).
   * - R8
     - The forwarded clock reaches cml2cmos as a sinusoid of about 146 mV peak, so 15 mV of offset
       sigma moves the duty cycle 12 ps at 3 sigma. One lane's deskew line also fed the others.
     - medium
     - Duty-cycle trim in cml2cmos, shared distribution buffer at its output, one deskew setting
       per lane after it.
     - ``benches/blocks/cml2cmos.sp`` (duty cycle against the dcc code), and the eight-seed duty
       run before and after trim in ``doc/mismatch_seeds.rst``.
   * - R9
     - With vref at 0.78 vdd the 300 mV swing left 4 mV for the header. Tail current then follows
       the resistor spread.
     - medium
     - vref at 0.75 vdd, header drop budgeted at 25 mV, droop and idle taken from the tail current
       that the loop sets at each corner.
     - ``benches/blocks/cml_driver.sp`` prints tail current, header drop and swing at each corner.
       The lane bench prints the same figures with the loop closed for each burst and compares
       them with the driver deck at the burst's tail gate voltage (``driver_match_pct``).
   * - R10
     - A predriver crossing at mid-rail is 0.33 V at ss, so the common source falls and the tail
       leaves saturation at every transition.
     - medium
     - The predriver crossing is set high enough that the tail stays in saturation.
     - ``benches/blocks/cml_driver_dip.sp`` prints the tail current dip at ss (at most 10%).

Second review
-------------

These cases were found by reading the plan and the specification, with no simulation. Cases 1 to 4
concern the logic. Their rules are written into the logic's description in ``doc/logic.rst``, and
the logic bench has a case for each.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Sixteen per-lane sequencers share one clock lane. Lane 1 going IDLE or REFRESH gates the
       forwarded clock, cml2cmos and clk_dist while lane 0 is still ACTIVE, so lane 0 loses its
       sampling clock in mid-burst.
     - high
     - One mode sequencer for the group. All sixteen data lanes and the clock lane sleep, refresh
       and wake together, and only calibration, training and fault status stay per lane.
     - ``rtl/lane_group.sv`` has one mode sequencer for the group. Every logic bench case runs
       the sixteen lanes through it.
   * - S2
     - A burst request in REFRESH starts the clock at once, while the receiver enabled by the
       sideband at the same moment needs 200 ps and cml2cmos holds its outputs parked. One or two
       8 GHz cycles are swallowed and the words shift by 2 to 4 bits.
     - high
     - On a request in REFRESH the receiver is enabled at once and the clock gates are still
       released 8 UI later.
     - Logic bench case ``case_refresh_wake``.
   * - S3
     - Bursts of 20 ns separated by idles just under the hold limit restart the hold timer each
       time, so REFRESH never comes and the held bias walks away by tens of millivolts.
     - high
     - The hold timer is cleared only after the loop has been closed long enough to settle, and
       otherwise continues from its count.
     - Logic bench case ``case_short_bursts``.
   * - S4
     - Training sweeps the duty-cycle trim of the shared cml2cmos per lane. A lane that times out
       leaves the shared code anywhere, and every lane trained earlier loses margin.
     - medium
     - dcc is trained once for the group and frozen before any deskew sweep. Per-lane training,
       retraining and time-outs change only that lane's deskew code.
     - Logic bench case ``case_shared_dcc``.
   * - S5
     - The hold limit was set from ss at 105 C, but a fast die at 105 C and 0.735 V leaks several
       times more, so the filter droops about 17 mV before REFRESH.
     - high
     - The hold default is set from a cm_loop leakage run at ff, 0.735 V and 105 C with the
       smallest filter capacitor.
     - ``python3 benches/run_block.py benches/blocks/cm_loop_hold.sp --corner ff --temp 105``
       with junction capacitance: after a 0.1 mV step in the first microsecond, as the join switch
       turns off, the held node moves 32 uV from 1 to 50 us (about 0.65 mV in 1 ms), because the
       guarded switch sees almost no voltage, and the tail-gate error 1 ns after the fourth wake
       is -0.18 mV. The hold default is 1 ms, set by the refresh's share of
       the idle current (M6).

Review of the first lane
------------------------

The first transistor lane was read as netlists and run as block decks and short lane transients.
These cases changed the plan. The lane was then rebuilt, and the last column says what covers each
case in the rebuilt lane.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The lane (2 008 devices) cost 18.5 to 29 CPU s a simulated UI, and its time line took 3.5 to
       7 hours a corner.
     - high
     - Fewer devices, no pacing breakpoints, a step clamp inside the running windows, a lean time
       line split over runs side by side.
     - Each lane run prints ``devices``, ``points``, CPU seconds per segment and ``cpu_per_ui_s``.
       ``doc/attempts/prbs_typical.rst`` keeps the measured costs. The first burst against a 0.5 ps
       clamp (``make lane-step``) is not run yet.
   * - L2
     - Both serialiser trees parked with q = qb = 1, so the driver was off and the loop railed.
     - high
     - One tree whose last stage gives q and qb.
     - ``benches/blocks/tx_serializer.sp`` prints ``op_q_qb_diff_mv`` (700 mV at tt). The lane prints
       tail current and swing in the first burst and after the wake, runs the driver deck at each
       burst's tail gate voltage into the lane's channel, and prints the largest difference as
       ``driver_match_pct``.
   * - L3
     - The receive clock crossed about 42 stages, D was 250 to 390 ps at tt and moved 0.44 to
       0.83 ps per mV of supply.
     - high
     - One deskew line and one splitter on an RC-filtered supply (the filter later went, N1).
     - ``benches/blocks/clk_path.sp``: D at code 0 is 173 ps at tt (plan 150, pending as
       ``clk_path_delay``), 239 ps at ss and 134 ps at ff.
   * - L4
     - At ss the deskew line lost the clock at code 63.
     - high
     - Short line in which every code passes a 45 to 55% clock.
     - ``benches/blocks/deskew_line.sp`` fed from cml2cmos and clk_dist at 45% and 55% duty passes
       every edge at codes 0, 31, 32 and 63 at tt, ss and ff.
   * - L5
     - Two separate lines for ck_e and ck_o gave 3.4 to 7.2 ps sigma of even-to-odd spacing.
     - high
     - One line a lane, then a cross-coupled splitter.
     - The eight-seed clock path run is still to come (pending as ``review_r8_seeds``).
   * - L6
     - The wake budget left out D.
     - medium
     - D and the transmit latency are in the budget.
     - The lane prints ``first_bit_ui`` at every corner beside D from ``clk_path.sp``.
   * - L7
     - About 65 level nets carried no wire.
     - medium
     - A wire capacitor on every level net, route estimates on dp/dn and the slicer clocks.
     - ``analog/lane_tx.sp``, ``analog/lane_rx.sp`` and ``analog/rx_deser.sp``.
   * - L8
     - Ten deskew stages need 20 to 25 ps each at ss, with slews longer than a 45% clock's high time.
     - high
     - At most about 10 ps a loaded stage, or bypassed binary sections.
     - ``benches/blocks/deskew_line.sp`` prints the output duty at codes 0, 31, 32 and 63: 40.3 to
       66.0% at ss from 45% and 55% inputs, with every edge passed.
   * - L9
     - With the splitter, the even-to-odd spacing is the line's high time, which varies lane by
       lane and code by code.
     - high
     - A per-lane duty trim in clk_buf, about +-25 ps at ss in steps of at most 2 ps.
     - ``benches/blocks/clk_path.sp`` prints the trim span (-26.8 to +25.7 ps at ss), and
       ``benches/blocks/clk_buf.sp`` a largest step of 1.20, 1.89 and 0.75 ps at tt, ss and ff.
       The deskew engine in ``rtl/`` sets each lane's deskew code and then its duty trim, and the
       lane bench takes them from the logic on a plant measured at its corner. The eight-seed
       spread before and after trim is still to come (``review_r8_seeds``).
   * - L10
     - The device count alone brings the lane to about 12 CPU s a UI, so two runs of 227 UI take
       about 49 minutes.
     - high
     - No flush, a first burst in one run only, bits split over runs.
     - The lane runs' CPU seconds a UI (12 to 13 at tt) are recorded in ``doc/attempts/prbs_typical.rst``.
   * - L11
     - Runs whose PRBS phases differ by an even number of bits put every pattern on the same slicer.
     - medium
     - Phases that continue one another, so every pattern reaches both slicers. One run has a
       first burst of at least 40 UI.
     - The lane prints ``patterns_even`` and ``patterns_odd`` (127 each at every corner, one run
       of 254 consecutive judged bits a corner). Its 72 UI first burst's word boundary is compared
       with the one after the wake (``alignment_kept``).
   * - L12
     - The sampling instant moves 0.26 to 0.9 ps per mV of receive droop.
     - medium
     - An RC-filtered supply for the whole receive clock path, later replaced by the die supply
       with no series element (N1).
     - ``benches/blocks/clk_path.sp`` prints the shift from the path's own start at code 63 (0.24,
       0.30 and 0.20 ps at tt, ss and ff against 6 ps) and the shift under the 35 mV dip as a
       stress. The lane prints ``sampling_shift_ui`` edge by edge (+0.017, +0.043 and +0.016 UI at
       tt, ss and ff in the clean-clone CI of commit 4f264e3).

Review of the lane at three corners
-----------------------------------

The lane that met its rows at tt, ss and ff was read as netlists, benches, model and logic, and
parts of it were run. These cases changed the plan, and the last column says what covers each
now.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - No device carried junction geometry, so no drain or source had junction capacitance.
     - high
     - Every transistor is a wrapper from ``analog/devices.sp`` that gives asej, adej, psej and
       pdej from its fins and fingers.
     - ``tests/test_devices.py`` fails on any kit device in ``analog/`` without the four values
       and rejects the planted ``tests/cases/bare_device.sp``, and checks the wrappers' geometry
       in ngspice against known answers. Every block deck and the lane were rerun with it.
   * - M2
     - One CI run took 116 of 120 minutes, with about twenty simulators on eight cores.
     - high
     - No more simulators at once than cores, lane runs first, the step control chosen by the
       step check.
     - ``benches/slots.py`` (tested in ``tests/test_slots.py``) holds every ngspice and Icarus run
       of every bench to one slot a core. ``.ci/run`` prints each bench's wall time and the whole
       sign-off's. The step check moved the lane runs to ``trtol`` 14
       (``doc/attempts/lane_step_check.rst``). The clean-clone run of commit 4d1f78b took 39
       minutes on 8 cores against 30 (pending ``lane_cost``, three attempts in
       ``doc/attempts/lane_cost.rst``).
   * - M3
     - The first 32 UI after a wake were sampled 0.17 to 0.33 UI from the settled instant.
     - high
     - The shift measured edge by edge, the clock supply steady when the path starts, the first
       forwarded edges centred, D at most 150 ps at tt.
     - The lane prints ``sampling_shift_ui`` (each instant against the edge that made it) and
       ``pad_clock_shift_ui`` (the forwarded edges themselves). In the clean-clone CI run of
       commit 4d1f78b the path's part was +0.015, +0.042 and +0.012 UI at tt, ss and ff and
       -0.007 UI on the 2 dB channel, and the forwarded edges +0.037, +0.046, +0.033 and
       -0.049 UI, with the clock pads parked at 0.585 of their swing by a park pair
       (``doc/attempts/lane_sampling_shift.rst``). The ``clk_path`` deck gives D of 146 ps at
       code 0 at tt and moves its supply 0.67 to 0.97 mV when the path starts from parked.
   * - M4
     - The agreement row fitted each slicer's model phase and offset to the transistor samples, so
       a late sampling instant was copied into the model (10 ps late read 0.22%).
     - high
     - Nothing fitted: both eyes at their own best phases on the same bits, and the model read
       at the phase the codes give as a figure of its own.
     - ``eye.eye_error_pct`` with ``tests/test_model.py``: the transistor eye from the pulse
       scaled by 0.8 reads 25%, the model read 10 ps off its centre reads over 15%, and the
       stored transistor cases agree within 2% at their best phases. The lane prints
       ``eye_error_pct`` and ``codes_eye_error_pct``. At ss the row read 11.2%
       (``doc/attempts/lane_corners.rst``, attempt 2).
   * - M5
     - The slicer bench measured the even slicer only, and its plant trimmed in equal steps, so the
       logic was rerun on thresholds the bench chose until every seed was within a step.
     - high
     - Both slicers measured, each seed's trim transfer handed to the plant as a table, one logic
       run.
     - ``benches/slicer.py`` reads both slicers at words 0, 32, 64, 96 and 127 on paired ramps and
       runs the logic once (``tests/test_slicer_bench.py``). Worst residual of the sixteen slicers
       2.83, 1.82 and 4.09 mV at tt, ss and ff (``benches/slicer.py --corner CORNER`` with four
       simulator slots, 397, 398 and 427 CPU s).
   * - M6
     - The idle figure left refresh out, which adds about 3% of the active current at a 50 us
       hold.
     - medium
     - Refresh counted in the idle figure, the hold default set from the measured droop.
     - The lane prints ``refresh_ma``, ``refresh_duty_pct`` and ``idle_refresh_ua`` from the
       logic's reset values (``register_defaults`` in ``benches/lane.py``, tested in
       ``tests/test_lane_figures.py``). The ``cm_loop_hold`` deck at ff, 0.735 V and 105 C moves
       the held node 30 uV in 50 us, so the hold default is 1 ms and refresh adds 0.2% of the
       time. At ss idle with refresh was 1.19% (``doc/attempts/lane_corners.rst``).
   * - M7
     - The clock runs that feed the plant drove the clock preamp from ideal sinusoids on an ideal
       supply and put the eye centre half a UI plus 5 ps after the crossing.
     - medium
     - The plant's clock runs take the pad clock and the eye centre from the model.
     - ``benches/plant_figures.py`` drives the pads through 50 ohm at the model's clock amplitude,
       on lane_rx's filter, and takes the eye's centre from the model's pulse
       (``tests/test_lane_figures.py``). The lane prints each slicer's instant against its own best
       phase (``sampling_phase_error_ps``, target 3 ps): -2.8, -10.6 and +2.7 ps at tt, ss and ff
       and +4.2 ps on the 2 dB channel in the same CI run (pending ``lane_settled_phase``).
   * - M8
     - The deskew line was not monotonic and its largest step at ss was 5.89 ps.
     - medium
     - The three top code bits decoded to a thermometer, so the groups join in node order next
       to a loaded node.
     - The ``deskew_line`` deck prints every code's delay and checks monotonicity at each corner:
       steps of 0.43 to 2.29 ps at tt, 0.75 to 3.42 ps at ss and 0.25 to 1.94 ps at ff, with
       junctions (``python3 benches/run_block.py benches/blocks/deskew_line.sp --corner CORNER``).
   * - M9
     - ``data_valid`` fell 2^20 cycles into a burst, because the 20-bit compare of the saturated
       mode counter plus one wrapped.
     - high
     - The compare is one bit wider, for the wake and the SETTLE limits.
     - Logic bench ``case_long_burst`` (the counter deposited 100 cycles short of saturation,
       because a real 2^20-cycle burst takes about 16 minutes in Icarus). On the previous RTL it
       saw ``data_valid`` low in 299 of 400 cycles.
   * - M10
     - The error counter stayed armed through a restart, so SETTLE's idle words were counted while
       the lane showed locked.
     - high
     - Arming cleared at SETTLE and on a PRBS order change, flags counted in IDLE, ACTIVE and
       REFRESH only.
     - ``case_restart_errors`` (an order change, then a restart with the same CONTROL bits). On the
       previous RTL it failed five checks, with about 20 000 flags a lane after the restart.
   * - M11
     - The engines kept running when run was cleared and faulted good lanes after the restart.
     - high
     - Clearing run stops both engines, and their writes are taken only in CAL and TRAIN.
     - ``case_restart_training`` (run cleared 800 cycles into lane 3's deskew pass). On the
       previous RTL lanes 3 to 6 ended in FAULT with wrong causes.
   * - M12
     - Two bench checks could not fail: the refresh-wake release gap was read before the gates
       opened, and the FAULT lane's receiver was checked in IDLE.
     - medium
     - Each check reads at the event it judges.
     - ``tests/test_logic_mutants.py`` applies ``tests/cases/logic_mutants/`` to a copy of the RTL:
       a late release at the end of REFRESH fails ``case_refresh_wake`` (1500 ps gap) and a FAULT
       lane's receiver left on fails ``case_saturated``. Both passed the previous checks
       (``doc/logic.rst``).
   * - M13
     - The FIFO overflow flag reached the register read mux without a synchroniser.
     - low
     - A two-flop synchroniser a lane.
     - The reset test forces lane 6's overflow and requires the LANE_STATUS read exactly three core
       edges later (one edge on the previous RTL).
   * - M14
     - The step check judged its first burst against misaligned bits, and the first burst printed
       no first correct bit.
     - medium
     - Bits aligned as the lane bench aligns them, the first burst judged from its own enable.
     - ``make lane-step`` at tt and ss, recorded in ``doc/attempts/lane_step_check.rst``: at
       ``trtol`` 14 the bench's control takes the reference's 72 decisions with the eye within
       0.31 and 0.88 mV. The lane prints ``run0_first_burst_first_bit_ui``.

Review of the clock rework and the cost of CI
---------------------------------------------

The lane with junction capacitance, the reworked receive clock path and the comparisons that fit
nothing was read as netlists, logic and figures, and run: a clean-clone CI of commit 9ce85ff on
8 cores, the tt lane's wake waveforms, and the statistical eye against an estimate kept outside
the project. These cases changed the plan, and the last column says what covers each now.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The receive clock supply filter (1.2 ohm and 1.8 nF in every ``lane_rx``) was 0.09 mm2 of
       MOS capacitance a lane, 28.8 nF over sixteen lanes against the die's own 3 nF, and its bench
       loaded it with one lane's deskew line while sixteen start on it.
     - high
     - The filter is removed. ``clock_rx`` sits on the group's clock supply pin and each lane's
       deskew line and clk_buf on the lane's own clock pin, both on the receive die supply, and
       the benches start sixteen lines and splitters on it together.
     - ``tests/test_passives.py`` sums each level at nominal passives (data lane 13.3 pF against
       50, the group's clock parts 13.1 pF against 200) and fails on the planted
       ``tests/cases/lane_rx_old_filter.patch`` (1 806 pF). The ``clk_path`` deck at tt, ss and ff
       prints the die's own-start move and the sampling shift under the 35 mV dip, and the lane
       prints ``sampling_shift_ui`` and ``pad_clock_shift_ui`` at every corner (README).
   * - N2
     - The clock path's delay drifts 16 to 34 ps over temperature after training, and nothing
       re-centres it.
     - high
     - A re-centring pass of the deskew engine in a scheduled training slot.
     - None yet. It comes with the re-centring pass after the datasheet, with a lane run at ss
       105 C on codes trained at ss 0 C and a logic bench case with a drifting plant.
   * - N3
     - The group's clock parts ran on a data lane's enables, so CAL had no forwarded clock and a
       disabled host lane stopped the group's clock.
     - high
     - The clock lane is its own level on each die, ``clock_tx`` and ``clock_rx``, on
       ``clock_tx_en`` and the logic's new ``clock_rx_en``.
     - ``benches/clock_cal.py --corner tt``: in CAL both slicers clocked at 125.0 ps with the
       data pads 0.015 mV apart, and with the data lane's ``rx_en`` low ck16 still runs at
       8 GHz. The reset test and every logic bench case judge ``clock_rx_en`` by mode, and the
       planted ``clock_receiver_from_lane0.patch`` fails ``case_disabled``.
   * - N4
     - The held tail gate drifts up to 21.4 mV over the 1 ms default hold at ff, 0.735 V and
       105 C, because the guard buffer's offset sits across the off switches.
     - high
     - A hold circuit that leaks about twenty times less across the guard's offset, and the
       hold limit from the worst of the eight seeds at that corner.
     - The two switches that face the guard are sram-threshold PMOS, 29 times less leakage across
       the offset. ``make guard-hold`` (eight seeds at ff, 0.735 V, 105 C over the 1 ms default
       hold, 2026-12-23): worst drift 0.61 mV (s6), worst tail gate error 1 ns after the wake
       0.49 mV, so the default stands; the bench fails a drift beyond 1 mV
       (doc/mismatch_seeds.rst). The idle row at that default comes from the lane at tt, ss and
       ff (README).
   * - N5
     - The clean-clone CI used 270 CPU minutes, about 135 minutes on two cores against CI's 120.
     - high
     - CI at most 180 CPU minutes now and 210 with the flow and every fault: one lane run a
       corner with a 72 UI first burst and a 16 UI tail, the 2 dB lane without a first burst, the
       slicer bench on paired ramps, cheaper plant and reference decks, KLU for the lane runs, at
       most four simulators at once, and slots that start the longest chains first.
     - ``.ci/run`` prints its CPU minutes and each bench's, recorded bench by bench in
       ``doc/attempts/lane_cost.rst`` (174.0 CPU minutes in the clean-clone CI of commit
       4f264e3; 219.3 in that of commit 57acfd1 on a slower day; 161.9 in that of commit
       5efc225 with KLU and four slots).
   * - N6
     - At ss the lane samples about 10 ps after the best phase of its own eye, and the model
       read where the codes sample differs from the lane by 63%.
     - medium
     - The plant must reproduce the lane's settled instant within 3 ps at every corner.
     - ``lane_settled_phase`` and ``codes_eye_error_pct`` in the lane at every corner, three
       attempts in ``doc/attempts/lane_settled_phase.rst``: the plant's clock runs with the levels'
       loads and measured from the pads (the ss lane 10.6 to 2.0 ps); the plant aiming at the
       model eye's tallest phase, the reference the row judges against (2 dB channel 15.9 to
       3.6 ps); and 0.5 fF on the data mux's outputs, because the replica's park gate load made
       the forwarded clock leave 4 to 6 ps after the data (``make tx-skew``). Lane runs on commit
       2b48bec: the worse slicer at +2.66, -2.81 and -2.03 ps at tt, ss and ff and -2.03 ps on
       the 2 dB channel, with the clean-clone CI figures in the README. The forwarded clock's
       duty error, which the plant does not model, is what is left.

Review before the doubled wire
------------------------------

The lane with the clock lane as levels of its own, the sram-threshold hold switches and the
cheaper CI was read as netlists, logic and bench code and run at its corners. These cases changed
the design before the doubled-wire report. The doubled-wire runs are in ``doc/wire_doubling.rst``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The route estimates did not follow the wire parameter, so a doubled-wire run left the
       clock path and the preamp's load at 1x, and the ck16 gate load followed cscale.
     - medium
     - One route factor (``.param route``, the wire against 0.15 fF) multiplies every route
       estimate in the levels, the block decks, the plant's clock runs and the clock lane bench.
       The fifteen deskew inputs on ck16 are gate capacitance outside cscale.
     - ``tests/test_route.py``: every net of every block deck and of the lane has the same total
       capacitance at tt and 1x as the table of commit c69323d
       (``tests/cases/capacitor_nodes_tt.txt``, from ``python3 benches/parasitics.py --table``),
       and at 0.30 fF exactly twice its wire and route part.
   * - P2
     - With doubled wire at ss the cml2cmos park grew from 445 to 544 ps, past the deck's first
       forwarded edge, and codes 0 and 15 of the duty trim lost the clock; at ss_rc_low code 0
       lost it at 1x.
     - high
     - Park timer on five 4-fin l=200n stages between short ones (doubled wire adds about 10% at
       ss), duty-trim units in slvt at l=170n so their span in millivolts stays between 50 and
       71 mV at every case. The deck counts a code that loses the clock.
     - The cml2cmos deck at 1x and 2x at tt, ss, ff, ss_rc_low and ss_cold (design note
       "cml2cmos park and duty trim at doubled wire"): park 409 ps at ss with doubled wire,
       102 ps before the first forwarded edge, no code lost; the doubled-wire lane at ss in
       ``doc/wire_doubling.rst``.
   * - P3
     - With doubled wire at ss the StrongARM resolved 0.6 mV in 72.9 ps against 63.1 ps at 1x
       and its kickback grew, which the 1x slicer bench can't see.
     - medium
     - Measured in the doubled-wire report: the strongarm deck and the slicer bench at tt, ss
       and ff at 2x.
     - ``doc/wire_doubling.rst``, strongarm and slicer rows.
   * - P4
     - The circuit faults as first planned were either costly (trim bits crossed, a slicer
       bench rerun) or not caught (a tail mirror at a tenth of its fins).
     - medium
     - ``preamp_load_decade_low`` (the preamp's loads at 70 ohm, caught on ``eye_long`` by the
       blocks bench at every corner) and ``predriver_skew_reversed`` (caught by the driver's dip
       deck at ss on its own 10% budget, ``run_block.py --judge``).
     - ``signoff run``: faults 3 of 3 caught in the clean-clone CI of commit 0b195ae (the blocks
       bench's eye_long at 21.0, 9.0 and 29.8 mV patched; the dip 96.8% at ss patched).
   * - P5
     - The model's first good bit counted from the driver input, 4 to 6 UI ahead of the lane.
     - medium
     - The model counts from enable: the 8 UI to the clock release, the serialiser's latency
       from a short cut of its block deck (``benches/tx_latency.py``), the channel's cursor and
       the slicer's aperture. The lane bench prints it beside the transistors' first bit.
     - Lane bench, ``model_first_bit_ui`` against ``first_bit_ui`` at each corner: 20.5, 20.8
       and 20.3 UI against 16.5, 17.9 and 16.3 UI in the clean-clone CI of commit 0b195ae, 4.0,
       2.8 and 4.0 UI apart, which misses the 2 UI target (``model_first_bit`` in
       ``signoff/pending``). After a release the tree first sends the six bits
       it held through the park, and in the lane's plan they happen to equal the bits expected
       there, so the lane's count starts up to six bits early (design note "Held bits sent first
       after a release").
   * - P6
     - The bench drove the enables' complements from aligned sources that the logic does not
       make; a local inverter would have put en_b after en, so the wake's boost charge went to
       ground.
     - low
     - ``enable_buf`` in each transmit level makes en_b one inverter ahead of en from the
       logic's one enable, and the lane, clock and loop decks drive only what
       ``rtl/lane_group.sv`` drives.
     - ``tests/test_enable_buf.py``; the cm_loop_hold deck (fourth-wake error -0.40, -0.84 and
       -0.29 mV at tt, ss and ff) and the lane at tt (16.65 UI, 0 errors in 263 bits) on the
       drawn complements.
   * - P7
     - A wake from a burst request inside a refresh was never run, although the clock pads are
       then parked for up to 2 us.
     - medium
     - ``make lane-refresh-wake``: the burst request in the last cycle of a 2 us refresh after
       0.5 us parked.
     - The run at tt on commit 7819235: 0 errors in 263 bits, first bit 19.5 UI (16.5 UI after a
       plain idle), ``pad_clock_shift_ui`` -0.037 UI and ``sampling_shift_ui`` +0.022 UI, both
       within their targets (README).
   * - P8
     - The settled-phase figure and the plant took each slicer's instant as its clock edge less
       a fixed 5 ps, so a change of the real aperture could not show.
     - low
     - The strongarm deck sweeps an 8 GHz input against the slicer clocks and prints the
       aperture; the plant and the lane use the measured one at their corner. The slicer samples
       4.3, 5.8 and 3.2 ps after its clock edge at tt, ss and ff, not 5 ps ahead.
     - ``run_block.py benches/blocks/strongarm.sp`` at each corner; ``slicer_aperture_ps`` in
       the lane bench. With the measured aperture the lane's settled instant lies 5.0, 6.6 and
       3.8 ps from its eye's best phase at tt, ss and ff against the 3 ps target
       (``lane_settled_phase`` in ``signoff/pending``).
   * - P9
     - Sampling edges trail the data 2 to 5 UI, so each wake lost that many bits.
     - high
     - Trailer, byte-behind gearbox and receive framer.
     - ``case_bursts_across_parks``; lane ``wake_flags``.
