Cost of the lane runs in CI
===========================

CI runs four lane benches (the 7 dB channel at tt, ss and ff and the 2 dB channel at tt), each
with two transistor runs side by side, beside the blocks, slicer and logic benches. The lane
runs take most of CI's CPU time, so CI's wall time is about their CPU time over the eight cores.
Each run simulates about 260 UI with edges in flight: run 0 a 96 UI first burst, its park and a
wake with 32 UI to the first-bit limit, its share of the judged bits and a 24 UI tail, and run 1
a wake with the rest of the bits. The step is set by error control near 0.4 ps while edges are in
flight, and device loading takes about 80% of each Newton iteration.

Attempts
--------

1. Simulator slots. Every ngspice and Icarus run takes one of eight machine-wide slots
   (``benches/slots.py``), the lane runs first and the plants beside them, and ``signoff run``
   starts every bench at once. A clean-clone CI of commit 5d02c29 took 63 minutes, with the
   blocks and logic benches starved behind the lanes. With the short benches given slots beside
   the lanes' plants, the clean-clone CI of commit ee04b42 passed in 2 723 s (45 minutes). With
   eight runs side by side a lane run cost 7.9 to 9.1 CPU s a simulated UI at tt and ff, against
   about 5 alone, and the ff lane bench took 51 minutes of the 63.

2. Truncation tolerance. The step check at tt and ss (``doc/attempts/lane_step_check.rst``)
   takes the reference's decisions at ``trtol`` 14 with the slicer-input eye within 0.31 and
   0.88 mV, with 22 and 20% fewer points and 24 and 16% less time than at 7. The bench now runs at
   ``trtol`` 14. At 28 the eye moved by 1.6 and 2.5 mV.

3. KLU. ngspice's KLU solver now finds the lane's operating point (it failed with a singular
   matrix before ``rshunt`` and the present netlists), in 704 iterations against Sparse 1.3's
   3 117, but it lands the two slicer outputs at a metastable 0.37 V where Sparse puts them at
   vdd. The same first bursts as the step check, at ``trtol`` 14 with the same codes, gave at ss
   the same 72 decisions as the reference with the eye 0.90 mV from it, in 442 s against 608 s
   with Sparse. At tt the run slowed to a crawl 0.6 ns after the first burst's clock gating: it
   made no progress past 206.6 ns for 11 minutes at full CPU, where the whole Sparse run took
   835 s, and it was stopped. KLU is not used.

Where it stands
---------------

The clean-clone CI of commit 4d1f78b, at ``trtol`` 14, took 39 minutes, 38.6 of them in the
sign-off. Eight lane runs side by side cost 5.8 to 6.7 CPU s a simulated UI at tt and ff and 3.9
to 4.2 at ss, and the lane benches took 27 (ss) to 38 minutes (ff), 4 to 5.5 of them for their
plants and codes. CI stays above its 30 minute target and within its 45 minute limit. Reaching 30
would need the lane runs' CPU time cut by about a third again: fewer simulated UI a run (the
96 UI first burst and the 56 UI around each wake), or KLU once its stall after the clock gating is
understood.

