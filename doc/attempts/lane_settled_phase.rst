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

2. The plant's target in the model's eye. The plant aimed the codes at the middle of the model's
   statistical eye's opening at 1e-12, while the row judges the instant against the tallest phase
   of the lane's own eye. In the model's eye the middle of the opening lies 5.6, 4.9 and 5.8 ps
   before its tallest phase at tt, ss and ff on the 7 dB channel and 14.4 ps before it on the
   2 dB one (``eye.open_interval`` and the statistical eye's phase on the lane bench's pulses at
   each corner), close to the +4.2, +4.2 and +15.9 ps of the clean-clone CI of commit 4f264e3 at
   tt, ff and on the 2 dB channel. The plant now aims at the tallest phase of the model's eye at
   1e-12, the phase with the lowest error rate for its noise and jitter (``eye.tallest_window``,
   a flat top taken at its middle), with the distance to the nearer closing phase as its eye
   half-width (14.0, 14.0 and 13.9 ps on the 7 dB channel, 9.7 ps on the 2 dB one). Lane runs on
   commit e36bbf0 at ss and ff and on commit fcd6b23 at tt, the same circuits with the
   operating-point guess stepping from 10 Mohm (``python3 benches/lane.py --channel long --corner
   CORNER`` and ``--channel short --corner tt --first-bits 0``, 2026-12-23) set deskew
   codes 14, 16 and 38 and 19 on the 2 dB channel, and gave, even and odd slicer:

   ==========  ===========  ===========  ===================
   channel     corner       even (ps)    odd (ps)
   ==========  ===========  ===========  ===================
   7 dB        tt           -4.38        -0.47
   7 dB        ss           -6.72        -1.25
   7 dB        ff           -3.59        -0.47
   2 dB        tt           -3.59        -2.81
   ==========  ===========  ===========  ===================

   Every lane decided its bits without an error (263, 264, 263 and 261). The 2 dB channel came
   from +15.9 to -3.6 ps, and both 7 dB slicers now sample late in their eyes. The even and odd
   slicers differ by 3.9, 5.5 and 3.1 ps at tt, ss and ff, and that split is what the plant
   cannot show: on the lane's waveforms the forwarded clock's rising crossings at the receive
   pads came 4.21, 6.95 and 2.73 ps after the data's crossings and its falling ones 1.49, 1.15
   and 1.27 ps after them (5.36 and 3.37 ps on the 2 dB channel; ``measure.clock_lags`` over the
   last 12 ns), where the plant's forwarded clock crosses with the data. Less these lags every
   slicer's error lies within 1.8 ps (tt -0.17 and +1.02, ss +0.23 and -0.10, ff -0.86 and
   +0.80, 2 dB +1.77 and +0.56 ps). The eye of the model and the plant's clock path are right,
   and the transmitter launches the clock late.

3. The clock launched with the data. The transmit skew bench (``python3 benches/tx_skew.py
   --corner CORNER``) found the clock 4.8 and 3.5 ps behind the data at the transmit pads at tt
   (rising and falling crossings), 6.5 and 3.0 ps at ss and 3.7 and 3.3 ps at ff, most of it
   already at the serialiser's outputs, because the replica that makes ckq and ckqb also drives
   the clock lane's park gate. Extra capacitance on the data mux's q and qb moves the data about
   4.9, 7.9 and 3.1 ps a fF at tt, ss and ff (runs at 1, 1.2, 2, 3.5 and 5 fF). The even and odd
   slicers' errors at attempt 2 less that slope times the capacitance put the worst slicer
   lowest at 0.5 fF, and ``lane_tx`` now carries 0.5 fF on q and on qb (commit 2b48bec). The
   forwarded clock then lags the data by +2.31 and +1.00 ps at tt, +2.46 and -1.05 ps at ss and
   +2.14 and +1.69 ps at ff at the transmit pads. Lane runs on commit 2b48bec (the commands of
   attempt 2, 2026-12-23), with the codes unchanged (deskew 14, 16, 38 and 19 on the 2 dB channel):

   ==========  ===========  ===========  ===================
   channel     corner       even (ps)    odd (ps)
   ==========  ===========  ===========  ===================
   7 dB        tt           -2.03        +2.66
   7 dB        ss           -2.81        +2.66
   7 dB        ff           -2.03        +1.09
   2 dB        tt           -2.03        +0.31
   ==========  ===========  ===========  ===================

   Every slicer now lies within the 3 ps target, the worst at ss by 0.19 ps. Each lane decided
   its bits without an error (263, 264, 263 and 261). The model read where the codes sample
   differs from the lane's eye by 15.6, 14.5 and 8.8% at tt, ss and ff and 4.1% on the 2 dB
   channel. What is left is the forwarded clock's duty error, which the plant does not model
   and which splits the even and odd slicers by 4.7, 5.5 and 3.1 ps at tt, ss and ff; at ss it
   leaves the even slicer 2.8 ps late and the odd one 2.7 ps early, so the margin there is small.


With the measured aperture
--------------------------

The three attempts took each slicer's instant as its clock edge less 5 ps. The strongarm deck
now sweeps an 8 GHz input across the slicer clocks, and the slicer samples 4.3, 5.8 and 3.2 ps
after its clock edge at tt, ss and ff (``python3 benches/run_block.py
benches/blocks/strongarm.sp --corner CORNER``). So every figure above was read about 9 ps off:
at tt the real instant of the attempt 3 codes lay about 6.7 ps after the eye's best phase. The
plant and the figure now both take the measured aperture, the logic sets deskew 8, 11 and 32 at
tt, ss and ff, and in the clean-clone CI of commit 0b195ae the worse slicer lies 5.0, -6.6 and
3.8 ps from its eye's best phase, and -5.9 ps on the 2 dB channel. Every lane still decided its
bits without an error. The row stays unmet after the three attempts and stands in
``signoff/pending`` with these figures.
