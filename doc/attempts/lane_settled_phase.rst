Settled sampling phase
======================

The lane prints each slicer's settled sampling instant, taken 5 ps (the plant's slicer aperture)
ahead of its clock edge, against the best phase of its own eye on the slicer-input waveform
(``sampling_phase_error_ps``, the worse slicer). The target is 3 ps at every corner. The codes
come from the logic's deskew engine on a plant whose clock-path figures are measured on
transistors at the corner, so the figure shows how well the plant's clock runs reproduce the
lane's clock path.

Before the attempts
-------------------

The clean-clone CI of commit 9ce85ff gave -2.8, -10.6 and +2.7 ps at tt, ss and ff on the 7 dB
channel. The lane at ss still decided 282 bits without an error, with deskew code 17 and duty
trim 15. With the clock lane split out, the receive clock path on the die supply and the plant's
even slicer moved off the enable net, the logic set deskew code 18 and duty trim 17 at ss, and the
ss lane gave 2 errors in 273 bits with the instant 10.6 ps late (first clean-clone CI of commit
06fa85b, whose tt lane stopped at its operating point).

Attempts
--------

1. The plant's clock runs against the lane, part by part, at ss with deskew code 18 and duty
   trim 17. In the lane the clock preamp took 2.8 ps from the pads' crossing to its own, and
   ck_e came 111.2 ps after the pads' crossing (modulo a period). The plant's clock run put ck_e
   102.2 ps after the clock preamp's crossing, so it missed the preamp's 2.8 ps, because it
   measured from the preamp's output while the model's eye centre is referred to the pads, and
   6.2 ps more, because its slicer clocks drove neither the deserialiser nor the levels' wire and
   route estimates, and its slicers hung on the clock preamp's outputs. The plant's clock runs now
   measure from the pads and carry the slicers, the deserialiser and the wire of ``clock_rx`` and
   ``lane_rx``, and put ck_e 109.8 ps after the pads' crossing, 1.4 ps short of the lane.
   The clean-clone CI of commit 4f264e3 then gave +4.2, -2.0 and +4.2 ps at tt, ss and ff with deskew
   codes 10, 14 and 33 and duty trims 16, 16 and 15, and +15.9 ps on the 2 dB channel. The ss lane
   decided 264 bits without an error, and the model read where the codes sample differs from the
   lane's eye by 3.4, 5.4 and 9.5% (63.3% at ss before). The ss instant now lies within the 3 ps
   target, and tt and ff lie 4.2 ps before their best phases, so the row stays pending. The 2 dB
   channel's instant lies 15.9 ps before its best phase, where the eye is wide open and the
   lane makes no error; its plant takes the centre of a statistical eye that stays open across
   most of a UI.
