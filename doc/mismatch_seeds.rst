Mismatch seeds of the clock duty and the guard buffer
=====================================================

Two circuits of the lane turn a device offset straight into a timing or bias error. The forwarded
clock reaches cml2cmos as a sinusoid, so an offset at its input moves the duty cycle of ``ck`` and,
through the deskew line and ``clk_buf``, the spacing of the even and odd sampling clocks. In the
transmit common-mode loop the guard buffer holds the guard node at the held tail gate voltage in
idle, and its offset is what that node carries into the wake. Both are run here over the slicer
bench's eight seeds (``s1`` to ``s8``, seeds 1 to 8), with the offset drawn by ``with_mismatch`` in
``benches/mismatch.py``: a threshold shift on every device with sigma = 30 mV / sqrt(nfin * l / 20 nm).

Runs were made on 2026-12-22 with two simulator slots, on the netlists of commit e5dffa5 and, for
the figures marked as after the mend, with the ``analog/cm_loop.sp`` described below.

Clock duty and even-to-odd spacing
----------------------------------

``benches/duty_seeds.py`` builds the receive clock path as the logic's plant measures it: the
forwarded clock from 50 ohm a side into the pads and termination, the clock preamp, cml2cmos and
clk_dist on the receive clock supply, one lane's deskew line at the lane bench's code (13, 17
and 36 at tt, ss and ff), clk_buf, both slicers and the deserialiser as loads. The tt table below
was run again with the path straight on the supply, as ``clock_rx`` and ``lane_rx`` now draw it;
the ss and ff tables come from the earlier runs behind the 1.2 ohm and 1.8 nF filter and were not
run again. Every device of
preamp, cml2cmos, clk_dist, deskew_line and clk_buf draws its own shift (358 devices). The clock's
amplitude at the pads is the model's over the 7 dB channel at the corner, from the pulse run of
the blocks bench, and it was 80.6 mV at tt. Each run lasts 2.15 ns, and edges are taken after
1.5 ns.

The duty error is the median high time of ``ck`` less half the period, and the spacing error is
the median delay from a ``ck_e`` rise to the next ``ck_o`` rise less 62.5 ps. Before trim the codes
are at mid range (dcc 8, dcl 16). The dcc code is then searched for the duty error nearest zero,
and the dcl code at that dcc for the spacing error nearest zero, each from the line through the
nearest measured codes. The bound is the one-sided 95% chi-square upper bound of sigma over seven
degrees of freedom (1.80 times the sample sigma). The target is 2 ps after trim.

``python3 benches/duty_seeds.py --corner tt --workers 8`` on the netlists of commit 2e76217
(52 runs, 2 328 CPU s). The figures moved by at most 0.03 ps from the run behind the filter:

=====  ====================  ===================  =======================  ======================  ===  ===
seed   duty error, mid (ps)  duty error, trimmed  spacing error, mid (ps)  spacing error, trimmed  dcc  dcl
=====  ====================  ===================  =======================  ======================  ===  ===
s1     +1.29                 +0.37                +1.87                    -0.23                   7    15
s2     +3.94                 -0.81                +7.10                    +0.24                   5    14
s3     +3.42                 -0.46                +1.65                    +0.32                   5    19
s4     -1.76                 +0.05                -6.28                    -0.27                   9    20
s5     +8.48                 -0.30                +6.28                    +0.43                   2    19
s6     +9.67                 -0.22                +7.07                    -0.54                   2    18
s7     +0.98                 +0.98                -0.48                    -0.48                   8    16
s8     +5.76                 -1.15                +3.35                    +0.38                   3    20
sigma  3.88                  0.67                 4.54                     0.40
bound  6.97                  1.20                 8.15                     0.72
=====  ====================  ===================  =======================  ======================  ===  ===

Every seed ends within 2 ps on both figures, and no search reached the end of its trim. The worst
duty error after trim (s8, -1.15 ps) is set by the dcc step, which is about 1.5 ps a code away from
the middle and 3.7 ps between codes 7 and 8 (s7, where code 7 gave -2.68 ps). The untrimmed duty
errors correspond to input offsets of -9.8 to +52.7 mV at the cml2cmos input, where the clock is
about 218 mV peak.

At ss and ff the eight seeds were run at mid codes only (``python3 benches/duty_seeds.py --corner
CORNER --untrimmed``, 687 and 539 CPU s), with clock amplitudes of 73.7 and 86.2 mV at the pads:

=====  ===============  ==================  ===============  ==================
seed   ss duty (ps)     ss spacing (ps)     ff duty (ps)     ff spacing (ps)
=====  ===============  ==================  ===============  ==================
s1     +2.30            +4.93               +1.10            +3.12
s2     +6.00            +11.91              +3.64            +5.90
s3     +2.03            -0.47               +4.50            +2.17
s4     -1.78            -8.88               -1.66            -4.18
s5     +12.55           +10.86              +7.79            +4.91
s6     +15.52           +13.72              +8.03            +5.27
s7     +2.37            +0.48               +0.70            +0.45
s8     +10.22           +10.05              +4.63            +4.12
sigma  6.03             7.80                3.41             3.31
bound  10.83            14.01               6.13             5.94
=====  ===============  ==================  ===============  ==================

At ss the worst seed (s6) reads as 65 mV of offset at the cml2cmos input for an ideal comparator,
against the 71 mV that the dcc covers at ss on the ``cml2cmos`` deck's 146 mV clock.

The two worst seeds at ss were then trimmed (``python3 benches/duty_seeds.py --corner ss --only
s5,s6 --amplitude 0.0737``, 14 runs, 1 398 CPU s):

=====  ====================  ===================  =======================  ======================  ===  ===
seed   duty error, mid (ps)  duty error, trimmed  spacing error, mid (ps)  spacing error, trimmed  dcc  dcl
=====  ====================  ===================  =======================  ======================  ===  ===
s5     +12.53                +0.88                +10.85                   +0.24                   3    18
s6     +15.51                -1.01                +13.71                   -0.13                   2    19
=====  ====================  ===================  =======================  ======================  ===  ===

Both end within 2 ps, with s6 two dcc codes from the end of the trim.

Guard buffer of the common-mode loop
------------------------------------

``benches/guard_seeds.py`` runs the circuit of ``benches/blocks/cm_loop.sp`` (driver, loop,
reference and far end) with its idle stretched from 100 ns to the lane's 1 us, so the guard node
has settled to the buffer's offset before the wake. Only the guard buffer's eight devices
(``Xbias_i``, ``Xbuf_*``, ``Xguard_*``) draw a shift. The error is the tail gate 1 ns after the
enable rises, less its value at 2.9 ns, just before the gate. The guard offset is the guard node
less the hold, 1 ns before the wake. The limit is 2 mV.

Before the mend (``python3 benches/guard_seeds.py --corner CORNER`` on the netlists of commit
e5dffa5, about 220 CPU s a corner):

=======  ==============  ===============  ==============  ===============  ==============  ===============
seed     tt error (mV)   tt offset (mV)   ss error (mV)   ss offset (mV)   ff error (mV)   ff offset (mV)
=======  ==============  ===============  ==============  ===============  ==============  ===============
nominal  -0.77           +0.9             -1.19           +0.1             -0.80           +1.6
s1       +8.18           +29.3            +10.40          +28.2            +6.83           +30.0
s2       +9.97           +35.1            +12.31          +32.9            +8.28           +35.9
s3       +4.68           +18.1            +4.56           +14.0            +4.60           +21.7
s4       +11.78          +40.9            +14.93          +39.3            +9.83           +41.7
s5       -9.34           -25.4            -12.01          -25.2            -7.98           -25.1
s6       -15.98          -45.1            -20.78          -45.0            -13.34          -44.5
s7       +1.07           +6.7             +1.10           +5.6             +0.75           +7.4
s8       +1.08           +6.7             +1.07           +5.5             +0.77           +7.4
sigma    9.68            30.0             12.34           29.2             8.14            30.3
bound    17.39                            22.17                            14.63
=======  ==============  ===============  ==============  ===============  ==============  ===============

Six seeds of eight were beyond 2 mV at every corner. The cause is the reservoir. The 1 pF that
holds a copy of the held value for the wake step sat on the guard node, so the buffer charged it
to the hold plus its own offset (30 mV sigma, from 2-fin input and 1-fin load devices). At the
wake that charge is shared with the hold and the tail gate, and 0.33, 0.43 and 0.27 of the offset
reached the tail gate at tt, ss and ff. Larger buffer devices did not help. With the input pair at
128 or 256 fins (l = 100 nm) and the loads at half that, the same command at ss left the nominal
guard offset at 9.2 and 15.7 mV and seven and eight seeds beyond 2 mV. We did not trace why the
nominal offset grew with the devices.

The mend takes the offset out of the reservoir instead. In idle the reservoir sits on the hold
through a 2-fin PMOS (``Xreservoir_hold``), and at wake a 64-fin PMOS (``Xreservoir_join``) joins
it to the guard, beside the hold switch. The guard node now carries only its own wire and
junctions. With the guard node lighter, the pull-up capacitor went from 19 to 21 fF. In runs of the
``cm_loop`` deck, 19 fF left the tail gate 11.7 mV low 50 ps after the wake at tt, and 23 fF
overshot by 6.6 mV at 80 ps at ss. The buffer itself is unchanged.

After the mend (same command):

=======  ==============  ===============  ==============  ===============  ==============  ===============
seed     tt error (mV)   tt offset (mV)   ss error (mV)   ss offset (mV)   ff error (mV)   ff offset (mV)
=======  ==============  ===============  ==============  ===============  ==============  ===============
nominal  -0.95           +0.9             -1.05           +0.1             -1.16           +1.6
s1       -0.92           +29.3            -0.98           +28.2            -1.14           +30.0
s2       -0.92           +35.2            -0.96           +33.9            -1.13           +35.9
s3       -0.93           +26.5            -1.00           +21.3            -1.14           +27.5
s4       -0.91           +40.9            -0.94           +39.3            -1.12           +41.7
s5       -0.98           -25.7            -1.09           -26.4            -1.19           -25.1
s6       -0.99           -45.1            -1.11           -45.1            -1.21           -44.6
s7       -0.94           +6.7             -1.04           +5.6             -1.16           +7.4
s8       -0.94           +6.7             -1.04           +5.5             -1.16           +7.4
sigma    0.027           30.6             0.058           29.9             0.029           30.7
bound    0.048                            0.104                            0.053
=======  ==============  ===============  ==============  ===============  ==============  ===============

The nominal decks after the mend, against the block table of the README (``python3
benches/run_block.py benches/blocks/cm_loop.sp --corner CORNER`` and the same for
``cm_loop_hold.sp``, with the hold deck's before rows rerun on commit e5dffa5):

=====================================================  ===================  ===================  ===================  ==============
Figure                                                 tt                   ss                   ff                   Deck
=====================================================  ===================  ===================  ===================  ==============
Loop tail gate at the operating point (README)         0.414 V              0.418 V              0.410 V              ``cm_loop``
Loop tail gate at the operating point, after           0.414 V              0.418 V              0.410 V              ``cm_loop``
Loop settling to 2 mV (README)                         0.23 us              0.39 us              0.13 us              ``cm_loop``
Loop settling to 2 mV, after                           0.23 us              0.39 us              0.13 us              ``cm_loop``
Tail gate error 1 ns after the fourth wake (README)    -0.68 mV             -1.22 mV             -0.68 mV             ``cm_loop_hold``
Tail gate error 1 ns after the fourth wake, before     -0.67 mV             -1.22 mV             -0.68 mV             ``cm_loop_hold``
Tail gate error 1 ns after the fourth wake, after      -0.83 mV             -1.04 mV             -1.06 mV             ``cm_loop_hold``
Held value against the operating point, before         +0.13 mV             +0.12 mV             +0.17 mV             ``cm_loop_hold``
Held value against the operating point, after          +0.46 mV             +0.43 mV             +0.56 mV             ``cm_loop_hold``
=====================================================  ===================  ===================  ===================  ==============

The held value now starts about 0.3 mV higher, because the join switch is wider than the hold
switch and its channel charge lands on the reservoir and hold when it turns off at the gate. After
that step the hold stays put. Between 1 us and 50 us after the gate at tt it moved +6.7 uV before
the mend (+7.3 uV with s1) and 0.0 uV after it (+1.4 uV with s1), in the nominal and s1 runs of
``python3 benches/guard_seeds.py --corner tt --idle 50e-6 --max-step 0.5n --seeds 1``.

The first tens of picoseconds of the wake changed as well (``cm_loop`` deck, 100 ns idle, the before
figures on commit e5dffa5):

=======================================  ===================  ===================  ===================
Figure at the wake, before / after       tt                   ss                   ff
=======================================  ===================  ===================  ===================
Tail gate error 50 ps after              -3.7 / -7.2 mV       -9.3 / -17.0 mV      -5.5 / -7.9 mV
Tail gate error 200 ps after             -2.0 / -1.5 mV       -0.1 / +1.4 mV       -2.3 / -2.3 mV
Tail gate error 1 ns after               -1.23 / -1.35 mV     -1.41 / -1.30 mV     -1.25 / -1.55 mV
Tail current error 50 ps after           +8.5 / +6.1%         +6.9 / +2.1%         +5.6 / +3.6%
Tail current error 80 ps after           +4.0 / +4.3%         +8.4 / +8.1%         +1.1 / +0.4%
=======================================  ===================  ===================  ===================

The tail gate is further off 50 ps after the wake, while the tail current, which sets the driver's
swing, is nearer at 50 ps and about the same at 80 ps. The lane bench has not been run with the mend,
and the first-bit rows of the README still come from the loop before it.

Pull-up at 35 fF
----------------

The crossed corners then showed the restore step short with passives at 0.85, and the pull-up
went from 21 to 35 fF (``doc/crossed_corners.rst``). The guard seeds were run again at ss with
it (``python3 benches/guard_seeds.py --corner ss``, 2026-12-22, 301 CPU s): no seed is beyond
2 mV, the worst is s6 at -0.098 mV, and the sigma is 0.058 mV (bound 0.105 mV). The larger
pull-up lifts the tail gate early in the wake (``python3 benches/run_block.py
benches/blocks/cm_loop.sp --corner CORNER``): 50 ps after the wake it is +15.6, +1.8 and +15.7 mV
off at tt, ss and ff, and the tail current 80 ps after the wake is 20% above its held value at tt
and ss and 13% at ff. By 1 ns the gate is within 0.6 mV. The data starts at the clock release 8 UI (500 ps)
after the wake, so the lane bench judges what is left of it.

The hold at ff, 0.735 V and 105 C
---------------------------------

The guard seeds above idle 1 us at the locked corners. Over the whole default hold (1 ms, the
logic's reset ``HOLD_LIMIT``) at the leakiest end of the range, fast devices at 0.735 V and
105 C with passives at 0.85 (``--case ff_hot``), the guard buffer's offset sits across the two
off switches that face the guard node, ``Xiso_hold`` (24 fins) and ``Xreservoir_join`` (64 fins),
and their leakage moves the 3 pF of hold and reservoir. The drift is the hold 1 ns before the
wake less its value 1 us after the gate; the error is the tail gate 1 ns after the wake less its
value before the gate. The hold may move 1 mV (the bench fails beyond it).

Before the mend (``python3 benches/guard_seeds.py --case ff_hot --idle 1e-3 --max-step 20n
--workers 8`` on the netlists of commit cb3e57a, 2026-12-23, 265 CPU s):

=======  ================  ===============  ================
seed     drift (mV)        error (mV)       offset (mV)
=======  ================  ===============  ================
nominal  +0.67             +0.84            +2.3
s1       +10.94            +9.50            +30.1
s2       +14.71            +12.58           +35.2
s3       +6.40             +5.66            +21.3
s4       +21.39            +18.48           +41.6
s5       -2.85             -2.17            -24.5
s6       -3.94             -3.21            -42.7
s7       +1.85             +1.56            +7.6
s8       +1.92             +1.63            +7.9
=======  ================  ===============  ================

At 40 mV across it an lvt PMOS fin leaks 0.51 pA there, an rvt fin 0.069 pA and an sram-threshold
fin 0.015 pA, with the source at 0.42 V and the gate at the supply (operating point of 200-fin
devices, so that the currents stand clear of the solver's resolution); with no voltage across it,
the junctions alone leak 0.029, 0.015 and 0.0094 pA a fin. An sram-threshold fin passes 10 mV
with 20.2 kohm against 11.5 kohm for lvt. The mend makes both switches that face the guard
sram-threshold PMOS (``psram``) at the same fins. The buffer, the hold capacitance and the default
hold are unchanged.

After the mend (``make guard-hold``, that is ``python3 benches/guard_seeds.py --case ff_hot
--idle default --max-step 20n``, here with ``--workers 8``, 2026-12-23, 281 CPU s):

=======  ================  ===============  ================
seed     drift (mV)        error (mV)       offset (mV)
=======  ================  ===============  ================
nominal  -0.41             -0.34            +2.3
s1       -0.03             +0.19            +30.4
s2       +0.10             +0.29            +35.7
s3       -0.14             -0.09            +21.6
s4       +0.31             +0.48            +42.5
s5       -0.55             -0.49            -24.5
s6       -0.61             -0.47            -42.8
s7       -0.35             -0.28            +7.7
s8       -0.34             -0.27            +8.0
=======  ================  ===============  ================

The worst seed drifts 0.61 mV (s6) and the worst error 1 ns after the wake is 0.49 mV (s5), both
within 1 mV, so the 1 ms default stands. The part that follows the offset (s4 less the nominal
loop) fell from 20.7 to 0.72 mV, 29 times less. The nominal loop now drifts down 0.41 mV where it
drifted up 0.67 mV; the leakage that is left was not traced to a device.

The slower switches change the nominal decks a little (``python3 benches/run_block.py
benches/blocks/cm_loop.sp --corner CORNER`` and the same for ``cm_loop_hold.sp``, before on commit
cb3e57a, 2026-12-23):

=====================================================  ===================  ===================  ===================
Figure, before / after                                 tt                   ss                   ff
=====================================================  ===================  ===================  ===================
Tail gate error 50 ps after the wake (``cm_loop``)     +15.6 / +11.6 mV     +1.8 / -3.1 mV       +15.7 / +11.6 mV
Tail gate error 80 ps after the wake                   +21.4 / +20.4 mV     +23.6 / +22.1 mV     +12.8 / +11.5 mV
Tail gate error 1 ns after the wake                    -0.37 / -0.47 mV     -0.28 / -0.34 mV     -0.52 / -0.64 mV
Tail current error 80 ps after the wake                +19.6 / +18.8%       +20.5 / +19.6%       +13.0 / +11.9%
Loop settling to 2 mV from a grounded tail gate        0.23 / 0.27 us       0.40 / 0.43 us       0.13 / 0.17 us
Held value against the operating point (hold deck)     +0.46 / +0.26 mV     +0.43 / +0.26 mV     +0.56 / +0.31 mV
Droop over a 50 us hold (hold deck)                    +0.10 / +0.05 mV     +0.14 / +0.07 mV     +0.07 / +0.03 mV
Tail gate error 1 ns after the fourth wake             -0.21 / -0.40 mV     -0.74 / -0.85 mV     -0.16 / -0.28 mV
Tail current error at the last wake's read             -0.15 / -0.29%       -0.46 / -0.53%       -0.12 / -0.21%
=====================================================  ===================  ===================  ===================

The settling from a grounded tail gate is the start-up, not the refresh, which starts from the
held value; the refresh charge is unchanged (2.44 nC at tt before and after).

At the locked corners with the lane's 1 us idle the seeds were run again with the sram-threshold
switches (``python3 benches/guard_seeds.py --corner CORNER`` on commit 57acfd1, 2026-12-23, about
260 CPU s a corner): no seed is beyond 2 mV 1 ns after the wake, and the worst is s6 at -0.062,
-0.103 and -0.217 mV at tt, ss and ff, with sigmas of 0.025, 0.018 and 0.026 mV.
The ``cm_loop_hold`` deck at the four crossed cases of ``doc/crossed_corners.rst`` (``python3
benches/run_block.py benches/blocks/cm_loop_hold.sp --case CASE`` on commit 57acfd1, 2026-12-23)
leaves the tail gate -0.85, -0.71, -1.81 and +0.85 mV off 1 ns after the fourth wake at ss_cold,
ff_hot_low, ss_rc_low and ff_rc_high, against -0.78, -0.50, -1.92 and +1.11 mV with the lvt
switches in that table, all within 2 mV.

What the figures mean
---------------------

The clock path needs its trims on every part. Before trim the duty error reached 9.7 ps and the
spacing error 7.1 ps at tt, with sigmas of 3.9 and 4.5 ps, and after the dcc and duty trims the
sigmas are 0.67 and 0.40 ps with bounds of 1.20 and 0.72 ps, inside the 2 ps target. What is left
is the size of the trim steps, the dcc step around code 8 above all. At ss the untrimmed sigmas
are 6.0 and 7.8 ps, and the worst seed trims to -1.0 ps two codes from the end of the dcc, so the
dcc range has little margin left at ss.

The guard buffer's offset (30 mV sigma) no longer reaches the tail gate. One nanosecond after the
wake the seeds spread by 0.03 to 0.06 mV sigma, and the error is that of the nominal loop. The
offset still sits across the two switches at the hold in idle, and at ff, 0.735 V and 105 C it
moved the hold 21 mV in 1 ms through lvt switches; with sram-threshold switches the worst seed
moves it 0.61 mV.
