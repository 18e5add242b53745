Step control of the lane runs
=============================

The lane runs use trapezoidal integration with the step clamped to 2 ps inside the running
windows, ``reltol=1e-3``, ``chgtol=1e-18`` and ``trtol=14``. The step check (``make lane-step``, which runs
``benches/lane.py --step-check``) simulates the 96 UI first burst after SETTLE at each candidate
step control and at the reference, gear with a 0.5 ps clamp. A candidate passes when the slicers
take the same decisions as in the reference and the slicer-input eye is within 1 mV of it. Both
are taken on the decisions from 32 UI after the burst's enable, which the bench places 8 UI before
the clock release as it does for a wake, and the bits are aligned by the lane bench's own search.

The first records of this check judged every decision from time zero against bits aligned on all
of them, so every control, the reference included, read an eye of about -115 mV on the same 55
decisions. The burst is now judged from its own enable, as the lane bench judges a wake.

Runs
----

Netlists with junction geometry on every device, before the receive clock path was reworked for
it. The codes were given (``--codes``), so every candidate ran with the same ones: trim words 64
and 64, dcc 7, deskew 31 and duty 16 at tt, and 64, 64, 8, 21 and 15 at ss. The CPU seconds are
ngspice's elapsed time for the whole run (operating point, 200 ns of parked settle and the
burst), on a machine running eight simulators.

.. list-table::
   :header-rows: 1

   * - Corner and control
     - Points
     - Seconds
     - Decisions differing (of 72)
     - Eye (mV)
     - Eye against reference (mV)
   * - tt, gear, 0.5 ps clamp (reference)
     - 25 553
     - 987
     -
     - 323.2
     -
   * - tt, trap, 2 ps, reltol 1e-3, chgtol 1e-18 (the bench's)
     - 16 692
     - 712
     - 0
     - 322.9
     - 0.23
   * - tt, trap, 2 ps, chgtol 1e-17
     - 10 098
     - 474
     - 0
     - 324.9
     - 1.70
   * - tt, trap, 2 ps, reltol 2e-3
     - 13 130
     - 602
     - 0
     - 323.6
     - 0.41
   * - ss, gear, 0.5 ps clamp (reference)
     - 20 742
     - 651
     -
     - 173.2
     -
   * - ss, trap, 2 ps, reltol 1e-3, chgtol 1e-18 (the bench's)
     - 12 410
     - 452
     - 0
     - 173.5
     - 0.30
   * - ss, trap, 2 ps, reltol 2e-3
     - 9 973
     - 385
     - 0
     - 172.1
     - 1.13

Commands: ``benches/lane.py --channel long --corner tt --step-check --codes 64,64,7,31,16`` and
``benches/lane.py --channel long --corner ss --step-check --step-cases bench,trap_reltol2m
--codes 64,64,8,21,15``, each judged again with ``--reuse`` after the runs. The first burst's own
first correct bit was 20.4 UI at tt and 22.9 UI at ss in every run of a corner.

Choice
------

The bench kept its control then. A charge tolerance of 1e-17 saves a third of the time but moves the
eye by 1.7 mV at tt, and a relative tolerance of 2e-3 saves a sixth and moves it by 1.1 mV at ss.
Neither was run at ff.

Earlier, without junction capacitance, charge tolerances of 1e-16 and 1e-14 stopped with
"timestep too small" at the receive package node within the first nanosecond. With junctions on
every device a run at 1e-16 passed the first 3 ns (``build/stall``, run by a script outside the
bench), so the stall came from nodes that held almost no charge. It was not pursued further,
because 1e-17 already misses the eye criterion.

Truncation tolerance
--------------------

ngspice's ``trtol`` (7 by default) scales the local truncation error that sets the step. The
check was run again with the receive clock path reworked for junction capacitance (D of 146 ps at
tt), before the clock park pair, at ``trtol`` 7, 14 and 28. The codes came from the logic on
each corner's plant, the same for every run of a corner. The reference stopped with "timestep too
small" exactly at its final time, 1.5 cycles of the 2 GHz clock after the park, which lies on a
bench clock edge, so the first burst now stops half a UI later. Its waveform was complete, and
every run was judged again from its saved waveform.

.. list-table::
   :header-rows: 1

   * - Corner and control
     - Points
     - Seconds
     - Decisions differing (of 72)
     - Eye (mV)
     - Eye against reference (mV)
   * - tt, gear, 0.5 ps clamp (reference)
     - 27 579
     - 1 456
     -
     - 366.17
     -
   * - tt, trap, 2 ps, trtol 7
     - 18 091
     - 1 105
     - 0
     - 366.34
     - 0.17
   * - tt, trap, 2 ps, trtol 14
     - 14 123
     - 835
     - 0
     - 365.87
     - 0.31
   * - tt, trap, 2 ps, trtol 28
     - 11 003
     - 696
     - 0
     - 364.56
     - 1.62
   * - ss, gear, 0.5 ps clamp (reference)
     - 21 469
     - 964
     -
     - 240.05
     -
   * - ss, trap, 2 ps, trtol 7
     - 13 032
     - 720
     - 0
     - 240.06
     - 0.01
   * - ss, trap, 2 ps, trtol 14
     - 10 431
     - 608
     - 0
     - 239.17
     - 0.88
   * - ss, trap, 2 ps, trtol 28
     - 8 481
     - 506
     - 0
     - 237.54
     - 2.51

Commands: ``benches/lane.py --channel long --corner CORNER --step-check --step-cases
bench,trap_trtol14,trap_trtol28`` with ``trtol`` 7 in the bench's control, run with eight
simulators on the machine. The first correct bit of the first burst was 20.6 UI at tt and
20.9 UI at ss in every run. The bench now runs at ``trtol`` 14, which takes the reference's
decisions with the eye within 0.31 mV at tt and 0.88 mV at ss and saves 24% of the time at tt
and 16% at ss. At 28 the eye moves by more than 1 mV at both corners. Neither was run at ff.

