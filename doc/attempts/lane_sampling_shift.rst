Sampling shift after a wake
===========================

The lane bench prints ``sampling_shift_ui``: the largest shift of a sampling instant in the first
32 UI after enable from its slicer's settled phase (bits from 64 UI on), each instant taken
against the forwarded clock at the receive pads one clock-path delay earlier. The target is
0.1 UI.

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

1. Diagnosis only (this record). No circuit was changed for the shift yet.

Next steps are a filtered supply that does not move when the path starts (a smaller resistor with
a larger capacitor, so that the path's own step settles before the first judged bit, or a path
that draws its running current while parked just before the wake), and the same filter in the
clock-path decks that feed the logic's plant, so that the trained codes see the settled supply.
