Step control of the lane runs
=============================

The lane runs use trapezoidal integration with the step clamped to 2 ps inside the running
windows, ``reltol=1e-3`` and ``chgtol=1e-18``. The step check (``make lane-step``, which runs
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

The bench keeps its control. A charge tolerance of 1e-17 saves a third of the time but moves the
eye by 1.7 mV at tt, and a relative tolerance of 2e-3 saves a sixth and moves it by 1.1 mV at ss.
Neither was run at ff.

Earlier, without junction capacitance, charge tolerances of 1e-16 and 1e-14 stopped with
"timestep too small" at the receive package node within the first nanosecond. With junctions on
every device a run at 1e-16 passed the first 3 ns (``build/stall``, run by a script outside the
bench), so the stall came from nodes that held almost no charge. It was not pursued further,
because 1e-17 already misses the eye criterion.
