PRBS7 on the transistor lane at typical
=======================================

The row ``prbs_typical`` needs errors 0 over at least 254 bits of the transistor lane at tt, over
the 7 dB channel, after a burst, 1 us of parked idle and a wake. It is not met yet. This page keeps
each attempt with the run that was made and what it showed.

Attempt 1
---------

Run: ``.venv/bin/python benches/lane.py --idle 20e-9 --bits 160`` at tt (a shortened idle), and
cut-down copies of its deck run by ngspice in batch mode for 1.2 to 1.5 ns.

The trim search worked. It found the even slicer's decisions turning over between codes -1 and
0 with both pads held at vref. The deskew search did not. It measured 6.6 ps at code 0 and
21.7 ps at code 63 from the clock preamp's crossing to the rising edge of ck_e, and took the
difference as the line's span. The line spans 137 ps at tt (``benches/blocks/deskew_line.sp``),
more than one 125 ps clock period, so the search had folded the span by a period and picked
code 63. It now pairs edges over two half spans, each shorter than a period.

The lane run itself did not finish in 60 CPU minutes and was stopped. The copies of its deck
showed why:

.. list-table::
   :header-rows: 1

   * - Figure (tt, first 1.5 ns, 2 ps pacing)
     - Value
   * - circuit equations
     - 10 750
   * - accepted time points
     - 4 537 (about 3 a picosecond)
   * - Newton iterations
     - 13 195
   * - device load time
     - 335 s of 475 s
   * - cost
     - about 14 CPU s a bit

The pacing breakpoints every 2 ps make ngspice cut its step to a tenth after each one, so the
lane takes three points a picosecond, and each iteration evaluates about 2 000 BSIM-CMG devices.
At this rate the first burst, the wake and the two running idles (about 500 UI) take about two
hours a corner, against the bench's 30-minute limit.

The same copies showed a start-up fault of the bench. From the operating point the serialiser's
latches came up with q = qb = 1 (both trees parked high), so both pair devices of the driver were
off, the pads sat at the header voltage and the common-mode loop railed its tail gate at 0.64 V.
Setting q and qb with ``.ic`` did not last past the first clock edges. Starting the phases high
so that the latches are open at the operating point did not change the state either.

Next steps, not yet run: a parked SETTLE stage (a few nanoseconds of running phases to flush the
tree, then the phases parked with the driver on for about 2 us of coarse steps while the loop
settles), step control by a maximum step inside the bursts instead of breakpoints, and a cheaper
lane (the two trim DACs and the deserialiser's 520 devices are the largest static and clocked
loads).

In the sign-off run (``signoff run signoff/lane.toml``, all three corners) the bench at tt and ff
reached the lane deck and ran into the 30-minute limit. At ss the deskew search stopped before the
lane deck, because the receive clock path loses the clock at code 63 (``benches/blocks/clk_path.sp``
shows the same at ss).
