Sampling shift after a wake
===========================

The lane bench prints ``sampling_shift_ui``: the largest shift of a sampling instant in the first
32 UI after enable from its slicer's settled phase (bits from 64 UI on). The first attempt took
each instant against the forwarded clock at the receive pads a fixed 250 ps earlier. Since the
second, each instant is taken against the forwarded edge that made it, and the forwarded edges'
own shift is printed apart (``pad_clock_shift_ui``). The targets are 0.1 UI for the sampling
instants and 0.05 UI for the forwarded clock's first edges.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - ss
     - ff
   * - 7 dB channel, codes from bench searches (earlier netlists)
     - +0.196 UI
     - -0.139 UI
     - +0.173 UI
   * - 7 dB channel, codes from the logic
     - +0.195 UI
     - -0.328 UI
     - +0.173 UI
   * - 2 dB channel at tt, codes from the logic
     - -0.033 UI
     -
     -

The second and third rows come from ``signoff sim signoff/lane.toml lane --corner CORNER`` (and
``lane_short``), judged again with ``benches/lane.py --reuse``.

Where the shift comes from
--------------------------

The lane runs save the clock path's nodes (clock preamp output, ck, ckd, ck_e, ck_o and the
filtered supply ``vdd_ckf``). Each stage's delay was taken edge by edge after the wake of run 1
(a short script reading the run's ``lane.raw``, not part of the repository):

.. list-table::
   :header-rows: 1

   * - Stage
     - tt, first edges
     - tt, settled
     - ss, first edges
     - ss, settled
   * - pads to clock preamp output
     - 1.7 ps
     - 1.7 ps
     - 1.9 ps
     - 1.9 ps
   * - cml2cmos
     - 31.4 ps
     - 32.4 ps
     - 42.6 ps
     - 44.5 ps
   * - clk_dist and deskew line (folded by the period)
     - 11.8 ps
     - 16.4 ps
     - 33.5 ps
     - 46.2 ps
   * - clk_buf to ck_e
     - 53.4 ps
     - 53.8 ps
     - 71.6 ps
     - 80.4 ps
   * - ck_e to ck_o
     - 68.9 ps
     - 60.5 ps
     - 83.2 ps
     - 55.8 ps

The filtered supply starts at the die supply, because the parked path draws almost nothing, and
falls about 9 mV as the path starts to toggle: at tt from 700.0 mV at the wake to 696.0 mV 2 ns
later and 691.4 mV after 12 ns, at ss from 665.0 to 661.8 and 656.3 mV. The filter is 10 ohm and
200 pF (2 ns, 2.6 ns at ss), so the path's own current step moves its supply through the first
judged bits and on into the settled ones. Over that time the path slows by about 6 ps at tt and
about 20 ps at ss, most of it in the deskew line and clk_buf, the slowest stages. At ss this
accounts for the first instants coming early. At tt the figure reads 12 ps late while the path
runs 6 ps fast at the start, so the correction by the pad clock's early edges needs a closer look
there. The even-to-odd spacing also starts long and settles short (a UI is 62.5 ps).

The ``clk_path`` block deck's wake shift (2.5, 4.5 and 1.4 ps at code 63) is small because it dips
the die supply behind the filter with the path already running, and never starts the path from
its parked state.

Attempts
--------

1. Diagnosis only (the record above). No circuit was changed for the shift.

2. Measurement edge by edge, with junction capacitance on every device. The bench now pairs each
   sampling instant with the forwarded clock edge at the receive pads that made it (the even
   slicer with rising and the odd one with falling crossings, the first instant with the first
   edge of the clock's train), and prints three figures. ``sampling_shift_ui`` is the clock
   path's part, the largest change of an early instant's delay from its settled delay.
   ``pad_clock_shift_ui`` is the line's part, the largest shift of an early forwarded edge from
   the settled pad clock. ``sampling_shift_grid_ui`` is the instants against their own settled
   grid, both parts together. The first lane at tt with the logic's codes (``signoff sim
   signoff/lane.toml lane --corner tt``, clock path before its rework for junctions, 10 ohm and
   200 pF filter) gave -0.057 UI for the path, +0.159 UI for the line and +0.163 UI together, with
   a settled delay of 236 ps at deskew code 8. The path's own part is within the 0.1 UI target at
   tt. The line's part misses the 0.05 UI target for the forwarded clock's first edges.

   The model shows where the line's part comes from. Superposing the 7 dB channel's pulse at the
   pads (``model_pulses`` at tt) for a clock parked at full differential and then released gives
   the first eight edges at +8.1, -4.2, +3.0, -2.1, +1.7, -1.3, +1.1 and -0.9 ps from the settled
   grid, so the first edge comes late by about 0.13 UI and the error halves every edge or two. On
   the 2 dB channel the first edge is 0.8 ps late. Edges from the third on are within 0.05 UI.
   The analysis was a short script over the model, not part of the repository.

   So a preamble of two clock cycles ahead of the first data bit would bring every edge that
   samples data within 0.05 UI on the 7 dB channel. The clock gates release on the 2 GHz grid, so
   the forwarded clock would have to be released one 2 GHz cycle (four clock cycles) ahead of the
   data tree, which needs its own gate enable in the serialiser, the lane level and the logic's
   sequencer, and a check that the receive park still passes a fixed number of edges. Parking
   the clock line at zero differential leaves the first edge without a defined crossing, so the
   receive park would have to swallow it. Neither is built yet.

3. Clock parked at part of its swing, with the receive clock path reworked for junction
   capacitance (D of 146 ps at tt at code 0) on a 1.2 ohm and 1.8 nF filter that its own start
   moves by under 1 mV. ``make clock-park`` superposes the 7 dB and 2 dB pulses for a line that is
   off, then parked at a share of the full differential for 4 or 8 UI, then released. The first
   edges stay within 0.05 UI on both channels for a park between about 0.5 and 0.7 of the swing,
   where a full park leaves the first edge 8.2 ps late on the 7 dB channel. A quarter-size park
   pair on the clock pads now steers against the clock driver until the first clock cycle
   (``analog/clk_park_pair.sp``, ``analog/clk_park_gate.sp``), and the pads park at 0.585 of the
   running swing at tt (``benches/blocks/clk_park.sp``). The lane gave:

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss
        - ff
        - 2 dB, tt
      * - ``pad_clock_shift_ui`` (target 0.05 UI)
        - +0.037 UI
        - +0.046 UI
        - +0.033 UI
        - -0.049 UI
      * - ``sampling_shift_ui`` (target 0.1 UI)
        - +0.015 UI
        - +0.042 UI
        - +0.012 UI
        - -0.007 UI
      * - ``sampling_shift_grid_ui``
        - +0.042 UI
        - +0.073 UI
        - +0.037 UI
        - -0.053 UI

   The figures come from the clean-clone CI run of commit 4d1f78b (``signoff run
   signoff/lane.toml``, the ``lane`` bench at each corner and ``lane_short`` at tt, ``trtol`` 14).
   The forwarded clock's first edges now meet 0.05 UI at every corner on the 7 dB channel and on
   the 2 dB channel, where the first edge comes 3.1 ps early. The same netlists at ``trtol`` 7
   (``signoff sim signoff/lane.toml lane_short --corner tt``) gave -0.051 UI there, so that figure
   sits within about 0.1 ps of its target. The ``clk_park`` deck, with no channel, shows 3.2 ps at
   the driver itself: about 1.7 ps from leaving a part park, which the superposition includes,
   0.6 ps from the serialiser's own first edge and about 1.4 ps from the main pair's gates, which
   cross early on the first edge. A higher park share would give the 2 dB edge more margin but
   move the 7 dB one later, about 2.3 ps for each tenth of the swing against 0.7 ps on the 2 dB
   channel.
