Cost of CI
==========

CI is budgeted in CPU minutes, because a CI machine may have only two cores and a run stops at
120 minutes there: at most 180 CPU minutes without the flow bench, and 210 with the flow bench and
every fault. ``.ci/run`` prints each bench's wall and CPU time (each bench prints
``bench_cpu_s``, its own CPU with every simulator it waited for) and, at its end, the CPU minutes
of the whole run from bash's ``times``.

Most of the CPU goes into the lane runs, whose cost is their simulated UI with edges in flight.
The step is set by error control near 0.4 ps while edges are in flight, and device loading takes
about 80% of each Newton iteration, so a run's cost follows its UI and its device count, and grows
by 15 to 40% when eight simulators share eight cores.

Before
------

The clean-clone CI of commit 9ce85ff used 270 CPU minutes (16 233 s of user time for the whole
``.ci/run``, 37.5 minutes on 8 cores):

================================  ============  ==========================================
bench                             CPU minutes   what it simulated
================================  ============  ==========================================
lane, 7 dB, tt                    44            two runs, a 96 UI first burst, 256 bits
lane, 7 dB, ss                    29            the same
lane, 7 dB, ff                    49            the same
lane, 2 dB, tt                    40            the same
slicer, three corners             63            both slicers of 8 seeds at 5 trim words
plants, blocks, logic and tests   45
================================  ============  ==========================================

The first bursts took 37 of the 162 lane minutes. Each run simulated about 260 UI: run 0 a 96 UI
first burst with 32 UI of gating and parking after it, and each run a wake with 32 UI to the
first-bit limit, its share of the judged bits and a 24 UI tail.

Attempts
--------

1. Simulator slots. Every ngspice and Icarus run takes one of the machine-wide slots
   (``benches/slots.py``), and ``signoff run`` starts every bench at once. A clean-clone CI of
   commit 5d02c29 took 63 minutes, with the blocks and logic benches starved behind the lanes.
   With the short benches given slots beside the lanes' plants, the clean-clone CI of commit
   ee04b42 passed in 2 723 s.

2. Truncation tolerance. The step check at tt and ss (``doc/attempts/lane_step_check.rst``)
   takes the reference's decisions at ``trtol`` 14 with the slicer-input eye within 0.31 and
   0.88 mV, with 22 and 20% fewer points than at 7. The bench runs at ``trtol`` 14. At 28 the
   eye moved by 1.6 and 2.5 mV.

3. KLU. KLU finds the lane's operating point but lands the slicer outputs at a metastable 0.37 V,
   and at tt the run made no progress for 11 minutes after the first burst's clock gating. KLU is
   not used.

4. One run a corner and a shorter first burst. Each lane bench now runs one transistor run of
   254 judged bits, because a second run repeats about 56 UI of wake and tail and 40 CPU s of
   settle and parked idle. The first burst is 72 UI. Its words are read until the receiver turns
   off, because the last decisions before the gating leave the deserialiser a word later, and the
   word search spans 12 bits either side (the lag found at tt was one bit), so 72 UI leave the
   search 24 bits of overlap at ss with margin. A 64 UI burst judged until the gating left 56
   decisions at tt, exactly what a 16-bit search needs. The 2 dB lane runs without a first burst,
   because the word boundary across a wake is compared on the 7 dB channel at every corner. A
   4 ns step cap outside the running windows in place of 1 ns saved 20 CPU s a run in the parked
   idle, and stopped at tt with "timestep too small" at the receive enable, so it was dropped.

5. The slicer bench on paired ramps. Both slicers of a seed are read on one deck at every stage,
   the source taking each slicer's level before its own clock edge, and 10 interleaved decisions
   a direction replace 20. The bench took 397, 398 and 427 CPU s at tt, ss and ff in place of
   about 21 CPU minutes a corner, with its residuals within 0.6 mV of the earlier ones
   (``doc/design_notes.rst``).

6. Slot ranks. The lanes' plants and the short benches take slots first, then the lane runs,
   then the slicer bench, whose many short decks fill the end of a two-core run where a lane run
   started last would leave a core idle for twenty minutes.

The first clean-clone CI with all of this (commit 0ad8424 with the plant's clock runs as in
``doc/attempts/lane_settled_phase.rst``) ended ``SIGNOFF OPEN`` in 2 639 s of sign-off and used
189.5 CPU minutes, over the budget:

================================  ============
bench                             CPU minutes
================================  ============
lane, 7 dB, tt                    42.7
lane, 7 dB, ss                    32.4
lane, 7 dB, ff                    46.1
lane, 2 dB, tt                    33.4
slicer, three corners             21.0
blocks, three corners             4.2
logic and its fault rerun         8.0
tests, set-up and the rest        1.8
================================  ============

The lane runs themselves took 116 of the 155 lane minutes (4.5, 3.1 and 5.0 CPU s a simulated UI
at tt, ss and ff and 4.2 on the 2 dB channel, with up to eight simulators side by side). The rest,
about 9.5 CPU minutes a lane bench, went into the plant (the model's pulses, the slicer's trim
range, seven clock-path runs and the logic's codes) and the driver reference decks.

7. Shorter tails and cheaper references. The first burst's bench phases now stop as the
   transmitter turns off, 16 UI after the gating, in place of 16 UI later; its words are read
   until then, as before. The tail after the last judged bit is 16 UI, one word less, which
   leaves about 262 judged bits. The driver reference deck, which compares tail current and pad
   levels, and the plant's clock runs take their step cap at 1 ps in place of 0.25 and 0.5 ps.
   The clock runs then cost about 25 CPU s in place of 44 at ss and put ck_e 0.2 ps later. At most
   six simulators run at once on a larger machine, because eight side by side cost about 15% more
   CPU each than six.

After
-----

The clean-clone CI of commit 4f264e3 (with every lane run starting from its operating point at a
100 Mohm shunt, ``doc/design_notes.rst``) ended ``SIGNOFF OPEN`` with only the flow rows open, in
2 596 s of sign-off and about 46 minutes in all on 8 cores, and used 174.0 CPU minutes:

================================  ============  ============
bench                             CPU minutes   before
================================  ============  ============
lane, 7 dB, tt                    37.5          44
lane, 7 dB, ss                    30.0          29
lane, 7 dB, ff                    43.3          49
lane, 2 dB, tt                    28.3          40
slicer, three corners             20.8          63
blocks, three corners             4.1
logic and its fault rerun         8.1
tests, set-up and the rest        2.0
all                               174.0         270
================================  ============  ============

A lane run now simulates about 440 UI with edges in flight at 4.4, 3.4 and 5.2 CPU s a UI at tt,
ss and ff, and the 2 dB run about 318 UI at 4.1. Each lane bench also spends 6 to 7 CPU minutes on
its plant, its codes and its driver references. On two cores the 174 CPU minutes would take about
90 minutes (an estimate; CI was not run on two cores), with the plants and short benches first, the four lane runs two at a time, and the
slicer bench's short decks last. Room for the flow bench and two more fault reruns within 210 CPU
minutes is about 36 CPU minutes, so those must be short: a circuit fault aimed at the blocks bench
costs about 4 CPU minutes over three corners, one aimed at the slicer bench about 21.

A slower day
------------

The clean-clone CI of commit 57acfd1 (sram-threshold hold switches, codes aimed at the model eye's
tallest phase, 0.5 fF on the data mux's outputs, the operating-point guess stepping from 10 Mohm)
ended ``SIGNOFF OPEN`` with only the flow rows open, in 3 378 s of sign-off and about 58 minutes
on 8 cores, and used 219.3 CPU minutes, over the 180:

================================  ============  ============
bench                             CPU minutes   4f264e3
================================  ============  ============
lane, 7 dB, tt                    47.6          37.5
lane, 7 dB, ss                    35.9          30.0
lane, 7 dB, ff                    56.0          43.3
lane, 2 dB, tt                    36.9          28.3
slicer, three corners             27.2          20.8
blocks, three corners             4.6           4.1
logic and its fault rerun         8.9           8.1
tests, set-up and the rest        2.2           2.0
all                               219.3         174.0
================================  ============  ============

Every bench rose, the slicer bench by 31% with circuits that did not change, and the lane runs
took 5.6, 4.1 and 6.7 CPU s a simulated UI at tt, ss and ff against 4.4, 3.4 and 5.2. Three short
ss lane runs side by side right after that CI (``python3 benches/lane.py --channel long --corner
ss --bits 40 --first-bits 0 --codes 64,64,7,16,16``, on commit cb3e57a, before any of this
session's changes, and on commit 2b48bec, and on 2b48bec with deskew code 14) spent 71, 66 and
71 CPU s a simulated ns over the same part of the wake (stopped there, 2026-12-23), so the changes
did not make the lane dearer, and the same circuits cost about a quarter more CPU on this
machine than in the CI of commit 4f264e3. The CPU budget is not met on this run, and CI was not
run again on a quieter machine.


Attempts after the slower day
-----------------------------

8. KLU for the lane runs. The run's own operating point starts from the Sparse 1.3 guesses'
   nodesets, and the transient then runs on KLU (``doc/design_notes.rst``). In the CI of commit
   b00835d the tt run spent 377 of its 2 233 CPU s factoring and 82 solving. A short tt run
   (``benches/lane.py --channel long --corner tt --bits 40 --codes 64,64,7,14,16``, 72 UI first
   burst, parked idle and a wake) took 650 CPU s on KLU and 817 on Sparse, side by side, with the
   same points and iterations. The same short runs on KLU at ss, ff and on the 2 dB channel ran to
   their ends. For the slicer bench's small decks KLU was slower (6.9 CPU s a deck against 6.2),
   so they stay on Sparse, and the plant's clock runs, which gained 14%, also stay on Sparse for now.

9. Four simulators at once. One lane deck (the settle and 2 ns of the first burst, on KLU) took
   89 CPU s alone, 93 each with two or four side by side, and 97 to 106 with six, on this machine
   on 2026-12-23. The slots now keep at most four simulators running on a larger machine. The four
   lane runs still run side by side, and the slicer bench's decks start as the first lane run ends.

Two other cuts were measured and not taken. The plant's clock runs are held to a 1 ps step, and
a 2 ps step halved their points but moved ck_e by 1.5 ps, about a deskew step. Behavioural sources
(``b`` elements with ``pwl(time, ...)``) in place of the bench's PWL clock, data and neighbour
sources would leave ngspice no source breakpoints (5.3 a UI in the first burst, where 22% of the
points lie within 1 ps after one), but in batch runs without the bench's step clamp the deck
stopped with "timestep too small" before the first burst, and B-source ``pwl`` extrapolates past
its last point, so the sources stay PWL.

With attempts 8 and 9, the clean-clone CI of commit 5efc225 ended ``SIGNOFF OPEN`` with only the
flow rows open, in 2 424 s of sign-off on 8 cores, and used 161.9 CPU minutes, within the 180:

================================  ============  ============
bench                             CPU minutes   57acfd1
================================  ============  ============
lane, 7 dB, tt                    32.7          47.6
lane, 7 dB, ss                    25.5          35.9
lane, 7 dB, ff                    37.9          56.0
lane, 2 dB, tt                    27.2          36.9
slicer, three corners             24.1          27.2
blocks, three corners             4.2           4.6
logic and its fault rerun         8.2           8.9
tests, set-up and the rest        2.1           2.2
all                               161.9         219.3
================================  ============  ============

The lane runs took 3.7, 2.7 and 4.4 CPU s a simulated UI at tt, ss and ff and 3.8 on the 2 dB
channel, and their figures equal those of the Sparse runs of commit 57acfd1 at the README's
precision, but for driver match, sampling shift and the model read at the codes, which moved in
their last printed digit. The two circuit faults and the flow bench still have to fit in the
other 48 CPU minutes of the 210.

With the doubled wire and the circuit faults
--------------------------------------------

The clean-clone CI of commit 0b195ae (the route factor, the drawn enables, the reworked cml2cmos,
the measured aperture, the model's latency cut and both circuit faults) ended ``SIGNOFF OPEN``
with only the flow rows open and printed 223.5 CPU minutes. It shared the 8 cores with the
doubled-wire sweep and three other simulating jobs, up to eleven simulators at once, and each
bench cost about 30% more CPU than in the quiet CI of commit 5efc225:

==============================  ==========  ==========
bench                           5efc225     0b195ae
==============================  ==========  ==========
lane, 7 dB, tt                  32.7        44.3
lane, 7 dB, ss                  25.5        32.3
lane, 7 dB, ff                  37.9        50.3
lane, 2 dB, tt                  27.2        34.5
slicer, three corners           24.1        32.4
blocks, three corners           4.2         7.6
logic and its fault rerun       8.2         11.2
blocks reruns of the preamp     (none)      7.8
==============================  ==========  ==========

The blocks bench now also runs the serialiser latency cut and the aperture sweep (about 30 CPU s
a corner), and the model-row fault reruns it at three corners. Scaled by the 30% the contention
cost, the same CI alone would use about 172 CPU minutes, which is an estimate, not a run.

On the logic's time line
------------------------

The lane bench now follows ``lane_group`` in PRBS7 mode: REFRESH for the settle, a first burst of
10 words and 4 trailer words (224 UI through the gates), the 1 us parked idle and a wake of about
100 judged bits. The clean-clone CI of commit d0b93a7 ran alone on the machine, ended
``SIGNOFF OPEN`` (the flow rows and the model's agreement at ss) with the four faults caught, and
printed 281.6 CPU minutes in 4 230 s of sign-off:

==============================  ==========  ==========
bench                           0b195ae     d0b93a7
==============================  ==========  ==========
lane, 7 dB, tt                  44.3        54.2
lane, 7 dB, ss                  32.3        42.8
lane, 7 dB, ff                  50.3        62.4
lane, 2 dB, tt                  34.5        45.0
slicer, three corners           32.4        37.5
blocks, three corners           7.6         8.5
logic and its fault rerun       11.2        16.6
blocks reruns of the preamp     7.8         8.6
==============================  ==========  ==========

The lane runs cost 5.6, 4.1 and 6.6 CPU s a simulated UI at tt, ss and ff and 6.2 on the 2 dB
channel. The first burst alone took 1 481 of the tt run's 2 336 CPU s in a run of the same bench
beside four other lane runs (``signoff sim signoff/lane.toml lane --corner tt``).

