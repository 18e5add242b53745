Lane logic
==========

The logic runs at 1 GHz with sixteen bits a lane for sixteen lanes. It is not built yet. This page
holds the rules that it must follow, so the logic bench can check each one when it is written.

Sequencing
----------

One mode sequencer serves the group. All sixteen data lanes and the clock lane sleep, refresh and
wake together, because they share one forwarded clock driver, one cml2cmos and one clk_dist. Only
calibration, training and fault status are kept per lane.

Wake from IDLE turns the header and tail on, enables the receiver through the sideband one flight
time later, and releases the clock gates at the 2 GHz boundary 8 UI after enable. A burst request
in REFRESH enables the receiver at once and still waits the full 8 UI before the clock gates are
released, because the receiver needs that time to settle.

The hold timer is cleared only after the loop has been closed for long enough to settle (five time
constants). After a shorter burst it continues from its previous count, so short bursts can't hold
off REFRESH. The hold default is set from a cm_loop leakage run at ff, 0.735 V and 105 C with the
smallest filter capacitor.

Training
--------

The duty-cycle trim of the shared cml2cmos is trained once for the group and frozen before any
lane's deskew sweep. Per-lane training, retraining and time-outs change only that lane's deskew
code. The calibration and deskew engines take the lanes in turn with a fixed budget per lane,
counted from when the engine takes the lane up. A lane that overruns is faulted and the engine
moves on.
