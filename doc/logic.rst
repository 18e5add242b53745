Lane logic
==========

The logic runs at 1 GHz with sixteen bits a lane for sixteen lanes. Its top level is
``rtl/lane_group.sv``, which holds the sixteen lanes, one mode sequencer for the group, one
offset-calibration engine and one deskew engine shared by the lanes, and the registers. Everything
runs on the core clock except three small islands: the transmit gearboxes and the gate flop run on
ck2 (2 GHz, rising edges on the core edges), and each lane's receive gearbox and FIFO write side run
on that lane's forwarded word clock, which stops whenever the forwarded clock is parked.

Data path
---------

On the transmit side each core cycle picks one word per lane from the idle word (``0f0f``), the
PRBS, the alignment word (``0f35``), the port's payload or the trailer's MARK (``f0f0``). The PRBS
(7, 15 or 31) moves on only for data words, which are the PRBS words of ACTIVE and the training
words of TRAIN that go out through open clock gates.

The 16:8 gearbox sends the word stream one byte behind the word grid. On the ck2 rising edge
between core edges it launches the high byte of the previous word and takes in the current one, and
on the next core edge it launches the current word's low byte. The mux tree takes each byte on ck2
falling. The gate flop releases and parks the gates on the mid-cycle ck2 edge, so every word sent
puts exactly two bytes through the gates, the previous word's high byte and then its own low byte,
and a park always begins after a low byte. The word whose low byte goes out last before a park
sends its high byte first after the release, and we call it the straddling word.

Every park from open gates follows a trailer of four words, a MARK and then three idle words, all
sent with the gates open. The last idle word is the straddling one. The MARK is the idle word
inverted, so that no few bit errors turn an idle word into a MARK. The serialiser tree also holds
the last bits of the byte it took through the park (6 bits on the bench, 4 when the gate flop
releases ck8 one period late) and sends them first after the release. Around a park the line
therefore carries the following.

.. list-table::
   :header-rows: 1

   * - Word
     - Before the park
     - After the release
   * - last data word
     - all 16 bits
     -
   * - MARK
     - all 16 bits
     -
   * - first idle word
     - all 16 bits
     -
   * - second idle word
     - all 16 bits
     -
   * - straddling idle word
     - low byte less the held bits
     - held bits, then the high byte
   * - first data word
     -
     - all 16 bits

The first data bit of a burst thus leaves ``h + 8`` line bits after the release, where ``h`` is the
number of held bits. A whole preamble word after the release would instead push the lane's first
correct data bit past 32 UI from enable. With the gearbox in word order the park would begin after a
high byte, and on a lane whose receive clock lags the data by more than ``h`` bits the first bits of
each burst's first data word would be lost.

On the receive side the 8:16 gearbox pairs the deserialiser's bytes (``q0`` earliest) into words on
the word clock. A gray-pointer FIFO with two-flop synchronisers carries them to the core clock, and
the bit slip then picks the word boundary out of the current and previous word. The FIFO's overflow
flag is set on the word clock and reaches the registers through a two-flop synchroniser in each
lane. The pairing flop keeps its state while the word clock is stopped, as the analog dividers do,
and the receive side makes exactly one decision per forwarded edge, so word alignment holds across
bursts. The receive framer (``rtl/rx_framer.sv``) follows the bit slip and takes each trailer out of
the slipped words. The framed words drive ``rx_valid`` and ``rx_payload``, while the calibration
engine reads the raw words and the deskew engine the slipped words.

The framer works on gaps. A gap is ``GAP_CYCLES`` = 3 core cycles in a row without a slipped word.
Every park stops the word clock for at least four core cycles, so it shows as a gap, while inside a
burst the mesochronous crossing can leave a bubble of one cycle and never two. The framer's rule is
as follows.

* A MARK is held, with every word after it, until a gap comes or three more words have arrived.
* If a gap comes first, the last MARK held and the words after it are dropped, and the framer goes
  on dropping words after the gap until ``TRAILER_WORDS`` = 4 words have been dropped counting from
  that MARK. Words held before that MARK were payload and pass on.
* If three more words arrive with no gap, the MARK was payload. It passes on, and the search for a
  MARK goes on in the words held after it.
* A gap with no MARK held drops nothing, so junk then reaches the checkers and shows as flags.

Words leave one a cycle and in order. An ordinary word leaves one core cycle after the bit slip.
Words behind a payload MARK wait until three more words have come, up to three cycles, and keep that
extra latency until the next empty cycle.

Why the rule holds
~~~~~~~~~~~~~~~~~~

Count transmit bits ``t`` from the first byte ever taken, and let ``T`` be the number taken when a
park begins. The straddling word then holds bits ``T - 8`` to ``T + 7``, the two idle words before
it ``T - 40`` to ``T - 9`` and the MARK ``T - 56`` to ``T - 41``. The receive clock path (preamp,
cml2cmos, clk_dist, deskew line and clk_buf) delays each sampling edge by 2.5 to 5.3 UI more than
the data, and we call that whole number of bits ``m``. The logic is held to any ``m`` from 0 to 8.
Decision ``g`` carries bit ``g + m - h`` in every burst, and at a park two sets of bits go wrong.

* The last ``m`` decisions before the park sample the parked line, in place of bits ``T - h`` to
  ``T - h + m - 1``.
* If the deserialiser's flops lost their bits through a long park, the last 14 decisions (6 in
  its chain, 8 in its word register) would go wrong, which carry bits ``T - h + m - 14`` to
  ``T - h + m - 1``. The light flip-flop's keepers hold them, and the rule below is kept without
  them, so the plant drops them on about half its lanes.

For every ``m`` and ``h`` both lie within bits ``T - 20`` to ``T + 3``, inside the second idle word
and the straddling word. The first data word after the park starts at bit ``T + 8`` and is clean.
The framer drops exactly the four trailer words because of the following.

#. The MARK is read before the gap. A word reaches the core only once the FIFO has written its raw
   word, and at a park the receive pipeline holds at most the last 30 decisions (6 in the
   deserialiser's chain, 8 in its word register, and 8 or 16 in the receive gearbox, which holds a
   first byte or a paired word that the FIFO writes on the next tick). The MARK's last bit is
   decision ``T - 41 + h - m``, at least 35 decisions before the park.
#. At most one word after the MARK is read before the gap. The second idle word ends with decision
   ``T - 9 + h - m``, within the last 13 decisions, and the pipeline always holds at least the last
   16 (the word register and one gearbox byte). The straddling word is thus always read after the
   gap.
#. The last MARK held at the gap is the trailer's. Three words would have to follow it to release
   it, only idle words follow it, and at most one of them is read before the gap.
#. No data word sits in the pipeline through a park. The decisions held carry bits ``T - 36`` to
   ``T + 3``, all of them trailer bits.

So the framer drops the MARK, and the first idle word if it came before the gap, and then the rest
of the four after the gap, which are always the idle words left and the straddling word. Every
junk or lost bit lies in a dropped word, and no data word is dropped.

Checkers
~~~~~~~~

Two self-synchronising checkers look at one slicer each, the even checker at the even slicer's bits
and the odd checker at the odd slicer's. This works because every other bit of a PRBS obeys the same
recurrence as the whole sequence. In IDLE, ACTIVE and REFRESH they take the framed words, and in the
other modes the raw words, which is what the engines need. Slipped bit ``k`` came from raw bit
``k + slip``, so on framed words the even slicer's bits sit where ``k + slip`` is even. The trailers
carry no PRBS and the generator does not move on for them, so once they are taken out the checkers
see one unbroken PRBS across bursts. On the transistor lane, with the deserialiser's words fed back
into this path on the logic's own time line, the counter read no flag across a 1 us park at tt, ss
and ff (``signoff sim signoff/lane.toml lane --corner CORNER``).

Each wrong bit raises three flags (the bit and its two taps), and the flags are charged to the
slicer that made the error. The error counter saturates at 65 535 and starts counting once four
words in a row have passed the checkers in ACTIVE. From then on it stays armed through idles, so a
bit lost at a wake shows up as flags in the next burst. A new SETTLE or a change of PRBS order
disarms it, and flags are counted only in IDLE, ACTIVE and REFRESH, so the idle words, slicer
decisions and training words of a restart never count. A lane whose checker has not armed since
then is reported as not locked.

Sequencing
----------

One mode sequencer serves the group. All sixteen data lanes and the clock lane sleep, refresh and
wake together, because they share one forwarded clock driver, one cml2cmos and one clk_dist. Only
calibration, training and fault status are kept per lane. The enables in each mode follow the
architecture's mode table.

The clock lane has enables of its own. ``clock_tx_en`` turns on the clock driver, its loop and
park pair, and ``clock_rx_en`` turns on the clock receiver (termination, preamp, cml2cmos and
clk_dist). Neither follows ``LANE_ENABLE`` or a lane's fault, because CAL runs the clock with the
data drivers off, and a lane that is disabled or in FAULT must not stop the clock of the others.
``clock_rx_en`` is on in exactly the modes where receivers are on and leaves through the same
register stage as ``rx_en``, so the sideband delays both by the same flight time at a wake.

.. list-table::
   :header-rows: 1

   * - Mode
     - tx_en
     - clock_tx_en
     - rx_en
     - clock_rx_en
     - gate_en
     - loop_en
     - fast_settle
   * - OFF (0)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - SETTLE (1)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - CAL (2)
     - 0
     - 1
     - 1
     - 1
     - 1
     - 0
     - 0
   * - TRAIN (3)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 0
   * - IDLE (4)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ACTIVE (5)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 0
   * - REFRESH (6)
     - 1
     - 1
     - 0
     - 0
     - 0
     - 1
     - 1

A set ``run`` bit takes the group from OFF to SETTLE, then to CAL, TRAIN and IDLE as each step
finishes. Each of CAL and TRAIN can be skipped by its register bit, which leaves the codes at their
reset values. Clearing ``run`` takes the group to OFF on the next cycle and stops both engines
wherever they are. The lane codes and states take an engine's writes only in that engine's own mode
(CAL or TRAIN), so nothing left over from a stopped pass can land after a restart.

Wake from IDLE turns the header and tail on, enables the receiver through the sideband one flight
time later, and releases the clock gates at the 2 GHz boundary 8 UI after enable. In the logic the
enables and the gate request leave through one register stage on the same core edge, and the gate
flop on ck2 passes the request on the next ck2 edge, 500 ps later. ``data_valid`` follows two cycles
after the enables and stays up until the burst's trailer. The cycle count of a mode saturates at
2^20 - 1, and its compare with the wake and settle limits is one bit wider, so it can't wrap. A
burst request in REFRESH enables the receiver at once and still waits the full 8 UI before the clock
gates are released, because the receiver needs that time to settle. The driver is already on in
REFRESH, so only the receiver enable and the gates change.

Every park from open gates starts with the trailer, both on the way into IDLE from SETTLE, CAL,
TRAIN or ACTIVE and for a short park in ACTIVE. The four trailer words begin in the cycle after the
sequencer decides to park, which is when it sees the request low in ACTIVE or when SETTLE, CAL or
TRAIN ends on the way to IDLE. ``tx_accept`` and ``data_valid`` are low from then on. The gates then
stay closed for ``PARK_MIN`` = 4 core cycles with the drivers, receivers and loop left as they are.
After those cycles the group goes to IDLE and turns the drivers and receivers off, unless the burst
request has come back during the trailer or the park. In that case the gates reopen in the next
cycle, the group stays in ACTIVE, and ``data_valid`` and ``tx_accept`` return with them. A trailer
and park once begun always run to the end, so a request back after one cycle still waits out all
eight, and the framers see every trailer followed by a gap.

For example, when the request is seen low in cycle ``n``, the word of cycle ``n`` is the last data
word, the trailer goes out in cycles ``n + 1`` to ``n + 4``, the gates are closed for the words of
cycles ``n + 5`` to ``n + 8``, and the group is in IDLE from cycle ``n + 9``. A request seen high
again by cycle ``n + 8`` gives the next data word in cycle ``n + 9``. A wake from IDLE or REFRESH
therefore always finds the gates closed for more than ``PARK_MIN`` cycles.

In CAL the drivers are off, so a trailer at the end of CAL never reaches the line and the framers
drop nothing at that park. Its junk reaches the checkers before they have armed.

The hold timer counts every cycle that the loop is open (IDLE and CAL) and sends the group from
IDLE to REFRESH when it reaches ``HOLD_LIMIT``. It is cleared only after the loop has been closed
for ``REFRESH_LIMIT`` cycles in a row, which is long enough to settle (five time constants). After a
shorter burst it continues from its previous count, so short bursts can't hold off REFRESH. REFRESH
ends when that settle count is reached. The hold default is 1 ms (1 000 000 cycles). At ff, 0.735 V
and 105 C with the smallest filter capacitor the held node moves 30 uV over a 50 us hold, about
0.6 mV in 1 ms (``python3 benches/run_block.py benches/blocks/cm_loop_hold.sp --corner ff --temp
105``). A 2 us refresh every 1 ms takes 0.2% of the time, and at ss it added 20 uA to the idle
current (``python3 benches/lane.py --corner ss --refresh 2e-6 --idle 3e-6``, see
``doc/attempts/lane_corners.rst``).

The refresh default of 2 us is five time constants of the loop at ss, where the cm_loop deck settles
from a grounded tail gate to 2 mV in 2.06 us (about 5.3 time constants). The settle default of 2 us
is the architecture's and sits 3% below that ss settling time.

Calibration
-----------

CAL trims both slicers of a lane with the pads at vref, so a decision of one means that the offset
lies above the trim. The engine takes the enabled lanes in turn. For each lane it runs a seven-step
successive approximation on the even and odd codes together, judging each trial on 32 decisions per
slicer after an 8-cycle wait, and keeps a bit when at least 16 of the 32 decisions are one. It then
checks that at least 24 decisions are one two codes below the result and at most 8 are one three
codes above it, which gives two steps of margin on each side. A lane that fails the check is
searched again within its budget.

The trim codes are sign and magnitude as ``trim_dac`` takes them (bit 6 set is negative), and code
``m`` trims ``(m + 0.5)`` steps. Internally the search runs in offset binary, where code ``u``
trims ``(u - 63.5)`` steps.

Each lane gets a fixed budget (``CAL_BUDGET``, 3 us) counted from when the engine takes it up. A
lane ends in FAULT, with its cause in ``LANE_STATUS``, when its code saturates (the check fails on a
code clamped at either end of the range), when its decisions never turn over within the budget, or
when it is disabled while the engine holds it. In each case the engine moves on to the next lane, so
one bad lane costs the others nothing.

Training
--------

The duty-cycle trim of the shared cml2cmos (dcc) is trained once for the group and frozen before any
lane's deskew sweep. The group pass visits each calibrated lane, finds its even eye with a deskew
sweep on every other code, sets the deskew code at that eye's centre and sweeps dcc over its 16
codes to find the centre of the odd eye. dcc is then set to the rounded mean of those centres and
frozen until the next start. A lane with no eye in the group pass is only left out of the mean. The group pass moves a lane's deskew code only to find its eye, and the lane pass starts
that lane over once dcc is frozen.

The lane pass takes each lane in turn. It sweeps the deskew code (sk) over 64 codes and sets it at
the centre of the even eye, then sweeps the lane's own duty trim (dcl) over 32 codes and sets it at
the centre of the odd eye, then steps the bit slip until four words in a row show the alignment
word. The alignment words take 10 cycles on the bench to come from the transmit word to the bit
slip, so the engine measures the first slip 16 cycles after it starts sending them and each later
one 8 cycles after the slip moves. An eye is the longest run of codes where 32 bits per slicer raise no checker flag. Per-lane
training, retraining and time-outs change only that lane's deskew code, duty trim and slip.
Training always runs on PRBS7 whatever the register asks, because its checker trusts a word one word
after a code change and the engines wait only 8 cycles.

The deskew engine has the same budget rule as the calibration engine (``TRAIN_BUDGET``, 3 us per
visit, counted from when the engine takes the lane up). A lane that overruns in either pass ends in
FAULT, and so does a lane that shows no even or odd eye or never shows the alignment word in the
lane pass. In each case the engine moves on.

Registers
---------

The register port is synchronous to the core clock. A write takes effect on the edge where
``reg_write`` is high, and ``reg_read_data`` shows the register at ``reg_address`` one cycle later.
Addresses are word addresses. Lane ``n`` has its four registers at ``0x40 + 4n`` onwards.

.. list-table::
   :header-rows: 1
   :widths: 10 16 8 66

   * - Address
     - Name
     - Access
     - Fields (reset value)
   * - 0x00
     - CONTROL
     - RW
     - [0] run (0), [1] burst request, ORed with the ``burst_request`` pin (0), [3:2] PRBS
       7/15/31 as 0/1/2 (0), [4] calibrate (1), [5] train (1), [6] PRBS as payload (0), [7] count
       checker flags (0)
   * - 0x01
     - LANE_ENABLE
     - RW
     - [15:0] one bit a lane (ffff)
   * - 0x02
     - STATUS
     - RO
     - [2:0] mode, [3] data valid, [4] calibration busy, [5] training busy, [6] dcc frozen, [11:8]
       dcc, [15:12] lane held by the busy engine, [16] a FIFO has overflowed
   * - 0x03
     - COMMAND
     - WO
     - [0] clear every error counter
   * - 0x04
     - SETTLE_LIMIT
     - RW
     - [19:0] cycles in SETTLE (2000)
   * - 0x05
     - CAL_BUDGET
     - RW
     - [19:0] calibration cycles per lane (3000)
   * - 0x06
     - TRAIN_BUDGET
     - RW
     - [19:0] training cycles per lane and visit (3000)
   * - 0x07
     - HOLD_LIMIT
     - RW
     - [19:0] open-loop cycles before REFRESH (1000000)
   * - 0x08
     - REFRESH_LIMIT
     - RW
     - [19:0] closed-loop cycles that count as settled (2000)
   * - 0x09
     - WAKE_LIMIT
     - RW
     - [19:0] cycles from ACTIVE to data valid (2)
   * - 0x0a
     - HOLD_COUNT
     - RO
     - [19:0] hold timer
   * - 0x40 + 4n
     - LANE_STATUS
     - RO
     - [2:0] state (0 off, 1 waiting, 2 calibrated, 3 ready, 4 fault), [7:4] cause, [11:8] slip,
       [12] FIFO overflow, [13] checker locked
   * - 0x41 + 4n
     - LANE_TRIM
     - RO
     - [6:0] even trim te (0), [14:8] odd trim to (0)
   * - 0x42 + 4n
     - LANE_SKEW
     - RO
     - [5:0] deskew code sk (32), [12:8] duty trim dcl (16)
   * - 0x43 + 4n
     - LANE_ERRORS
     - RO
     - [15:0] checker flags, saturating

.. list-table:: Fault causes in LANE_STATUS
   :header-rows: 1
   :widths: 10 90

   * - Cause
     - Meaning
   * - 1
     - even slicer trim saturated (offset beyond the trim range)
   * - 2
     - odd slicer trim saturated
   * - 3
     - calibration did not settle within its budget
   * - 4
     - lane disabled while an engine held it
   * - 5
     - no even eye in the deskew sweep
   * - 6
     - no odd eye in the duty sweep
   * - 7
     - no word boundary found
   * - 8
     - training budget overrun

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Direction
     - Function
   * - ``clk``, ``ck2``, ``rst_n``
     - in
     - core clock, 2 GHz transmit clock, asynchronous reset (released per domain by two flops)
   * - ``ck_word[15:0]``
     - in
     - forwarded word clock of each lane (``ck_word`` of ``lane_rx``)
   * - ``burst_request``
     - in
     - burst request from the port logic
   * - ``tx_payload[255:0]``, ``tx_accept``
     - in, out
     - sixteen bits a lane, taken in each cycle where ``tx_accept`` is high
   * - ``rx_payload[255:0]``, ``rx_valid[15:0]``
     - out
     - received data words after the bit slip and the framer, in the order they were sent
   * - ``tx_byte[127:0]``
     - out
     - serialiser bytes on ck2
   * - ``rx_byte[127:0]``
     - in
     - deserialiser bytes ``q7..q0`` on each lane's word clock
   * - ``te``, ``to`` (7 bits a lane), ``sk`` (6), ``dcl`` (5), ``dcc[3:0]``
     - out
     - analog codes as ``analog/lane_rx.sp`` takes them
   * - ``tx_en[15:0]``, ``rx_en[15:0]``
     - out
     - driver and receiver enables, off for a disabled or faulted lane
   * - ``clock_tx_en``, ``clock_rx_en``
     - out
     - clock driver and clock receiver of the group, never gated by a lane
   * - ``gate_en``, ``loop_en``, ``fast_settle``
     - out
     - clock gates (ck2 domain), cm_loop closed, cm_loop fast-settle bias
   * - ``mode[2:0]``, ``data_valid``
     - out
     - group mode and data valid
   * - ``reg_address[7:0]``, ``reg_write``, ``reg_write_data[31:0]``, ``reg_read_data[31:0]``
     - in, out
     - register port

Logic bench
-----------

``benches/logic.py`` runs the reset test and eleven cases and prints ``failures`` (failed checks
over every case and the reset test) and ``unknown_outputs``. With ``--rtl`` it runs on another copy
of the sources, such as a patched one. The cases are cocotb tests (``tb/test_lane_group.py``) in
Icarus, closed around the lane plant of ``tb/plant.py``. The plant keeps its parameters in one dict
per corner, taken from the block decks and the architecture's offset budget. Each lane gets slicer
offsets (26 mV sigma at the slicer input), a clock-to-data skew, a lane duty error, park figures
and, for the group, a cml2cmos duty error, all drawn from fixed seeds. A slicer decides one with
probability ``Phi((offset - trim) / 1.5 mV)`` while the driver is off, and a data bit is wrong with
the probability that 1 ps rms jitter takes the sampling instant outside an eye of 16 ps half width.
The bench draws those bits every cycle from a fixed seed, and the harness (``tb/plant_harness.sv``)
carries the transmitted bytes to the receive side. The slicers are clocked only through the clock
receiver. With ``clock_rx_en`` low the harness gives no word clock and no bytes and nothing is
drawn, so calibration and training can't succeed without it. A clock release less than 8 UI after
the receivers or the clock receiver were enabled swallows two bits in every enabled lane, as the
divider would, and the loss stays for the bursts that follow.

The harness models a park with four figures a lane.

.. list-table::
   :header-rows: 1
   :widths: 20 18 62

   * - Figure
     - Values
     - Meaning
   * - ``lookahead`` (``m``)
     - 0 to 8
     - whole bits by which the receive clock path lags the data
   * - ``held_bits`` (``h``)
     - 4 or 6
     - bits of its last byte that the tree holds through a park and sends first after the release
   * - ``byte_phase`` (``r``)
     - 0, 2, 4 or 6
     - the deserialiser's bytes are decisions ``8j + r`` to ``8j + r + 7``
   * - ``park_loss``
     - off or on
     - the decisions in the deserialiser's chain and word register come out as ones after a park

In each gated ck2 cycle the tree sends the bits it held through the last park and then the start of
the byte it takes, so the line is the bytes taken in order behind ``h`` bits of the tree's first
content. Decision ``g`` (one per forwarded edge, eight per gated ck2 cycle, counted across bursts)
samples line bit ``g + m`` when that bit went out in the same burst and the parked line (zero)
otherwise. The harness can only know that once the next ck2 cycle has come, so it makes each cycle's
decisions one ck2 cycle later and ticks the word clock with them. The deserialiser's word register
takes its byte on a word-clock tick and ``rx_byte`` changes just after it, so the receive gearbox
takes each byte one tick after it was captured. An early release moves every later decision two line
bits back. The seeded plant draws ``m`` from 0 to 8, ``r`` and the loss, and holds ``h`` at 6, and a
plant from figures takes the four as optional lists of sixteen (``m`` 0, ``h`` 6, ``r`` 0 and no
loss when they are left out).

The sequencer cases skip TRAIN and so keep slip 0, and their plant sets park figures whose word
boundary lies at slip 0, where ``m - h`` equals ``(8 - r) mod 8``. On other figures the framers
would never find a MARK. The harness also checks the transmit gearbox. At every gated ck2 falling
edge it compares the byte taken with the word it belongs to, the high byte of the word before on the
mid-cycle edge and the low byte of the current word on the core edge, and counts the bytes out of
that order.

Every case also judges ``clock_rx_en`` over its whole run. The harness counts each core cycle under
the mode of the cycle before (the enable leaves one register stage after the mode), and the case
fails if the enable is unknown, off in a cycle of SETTLE, CAL, TRAIN or ACTIVE, or on in any other
mode. Each case names the modes it must have passed through, and ``clock_rx_en_on_in_cal`` or
``clock_rx_en_off_in_refresh``, for example, fail when no such cycle was counted. Lane 0 stands for
the lane whose receiver carried the clock receiver before the group had a clock level, and two
cases take it out.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Case
     - What happens
     - Checks
   * - ``case_normal``
     - sixteen lanes with seeded offsets go through CAL and TRAIN, then carry one PRBS burst
     - every lane READY, residual offset within two trim steps, both samples within a quarter of
       the eye of its centre, dcc within two codes of the plant's group optimum, burst free of
       flags with every word aligned and no FIFO overflow
   * - ``case_saturated``
     - lane 5's even offset is 1.4 times the trim range and lane 0's odd offset -1.4 times, then
       one burst
     - lane 5 in FAULT with cause 1 and lane 0 with cause 2, the others READY, and at the clock
       release of the burst the receivers and drivers of lanes 0 and 5 off while every other lane's
       and the clock receiver are on, which they also are through CAL, TRAIN and ACTIVE with lane
       0 off
   * - ``case_unsettled``
     - lane 9 decides at random
     - lane 9 alone in FAULT with cause 3, CAL lasting one budget and a short search per other lane
   * - ``case_disabled``
     - lane 0 is disabled from the start, lane 3 in the middle of CAL and lane 11 in the middle of
       its lane pass
     - lane 0 off with no cause, lanes 3 and 11 in FAULT with cause 4, the others READY, and the
       clock receiver on through SETTLE, CAL and TRAIN with lane 0 off
   * - ``case_refresh_wake``
     - burst requests at the first, middle and last cycle of REFRESH, each followed by a burst from
       IDLE
     - ACTIVE within one cycle, gates released exactly 500 ps after the receiver enable and the
       clock receiver enable (read at that wake's own release), the bit alignment of every lane
       unchanged, no checker flag, no FIFO overflow
   * - ``case_short_bursts``
     - six 20-cycle bursts 300 cycles apart against a 400-cycle hold, then one burst longer than the
       refresh
     - REFRESH comes during the short bursts and never later than the hold, the long burst clears
       the hold timer, and the next REFRESH waits a full hold
   * - ``case_shared_dcc``
     - lane 7 has no eye and the group duty error is three dcc steps
     - dcc frozen once before the first lane-pass deskew write and never moved after, near the group
       optimum, lane 7 in FAULT with cause 5, the others READY
   * - ``case_long_burst``
     - one burst whose mode count is set 100 cycles short of saturation, then 400 cycles more
     - the count saturated, ``data_valid`` high in every one of the 400 cycles, no checker flag
   * - ``case_restart_errors``
     - checkers armed by a burst, then a change of PRBS order, then ``run`` cleared and set again
       with the same CONTROL bits (SETTLE and CAL), each followed by a burst
     - after the order change and after the restart every checker is not locked and no flag has
       been counted, and the next burst locks every checker with no flag
   * - ``case_restart_training``
     - ``run`` cleared 800 cycles into lane 3's lane pass and set again, lane 10 with no eye
     - both engines idle in OFF, lane 10 in FAULT with cause 5, every other lane READY with no cause
   * - ``case_bursts_across_parks``
     - sixteen lanes whose park figures cover every ``m`` from 0 to 8, ``h`` of 4 and 6, every
       ``r`` and the loss on and off are trained, then carry 60 PRBS7 bursts and 60 payload bursts
       of 1 to 40 words. After each burst the request comes back 1 to 8 cycles after it fell (in the
       trailer or the park) or 0 to 500 cycles into IDLE, and a 400-cycle hold brings some wakes
       from REFRESH. About a third of the payload words are MARKs, with idle and alignment words
       among the rest.
     - every lane READY, no checker flag and every checker locked after the PRBS bursts, every
       lane's framed words exactly the data words sent, every payload word accepted coming out of
       ``rx_payload`` once and in order, every trailer a MARK and three idle words, every park at
       least 4 cycles, each request back in a trailer or park reopening the gates without IDLE,
       ``data_valid`` high only in ACTIVE, a data word first after every release, and every byte
       through the gates in order

A real burst of 2^20 cycles would take Icarus about 16 minutes at 1 100 core cycles a second, so
``case_long_burst`` sets the sequencer's mode count from the testbench instead.

The reset test (``tb/reset_tb.sv``) holds reset with the clocks running, releases it, and runs the
group through every mode with short limits, ending with a 100-cycle burst from IDLE. It counts the
output ports that show an unknown bit at any of about 3 000 checks. It also fails unless the burst
reaches ACTIVE with data valid, unless ``clock_rx_en`` follows the mode table in every cycle after
reset with all seven modes seen, and unless lane 6's FIFO overflow, forced on the word-clock side,
reads in LANE_STATUS exactly three core edges later (two synchroniser flops and the read register).
The harness and the reset test share their clocks, the nets of the group's ports and the clock
receiver count (``tb/lane_group_bench.svh``).

Results
-------

The figures below are from ``benches/logic.py`` (plant at tt) with three simulator slots
(``LANE_SIM_SLOTS=3``), which printed ``failures = 0``, ``unknown_outputs = 0`` and
``bench_cpu_s = 501.2``. It ran in 5 min 31 s of wall time on a shared machine. The sources before
the trailer took 303.1 s of CPU in a run on the same machine shortly before, so the park model and
the framers cost the old cases about a quarter more, and ``case_bursts_across_parks`` adds about two
minutes. Icarus runs the sixteen lanes at about 1 100 core cycles a second while data flows.

.. list-table::
   :header-rows: 1

   * - Case
     - Checks
     - Failed
     - Notes
   * - ``case_normal``
     - 16
     - 0
     - dcc 6 against a plant optimum of 6.19
   * - ``case_saturated``
     - 17
     - 0
     - clock receiver on in 1 905 CAL cycles, every TRAIN cycle and every ACTIVE cycle with lane 0
       in FAULT
   * - ``case_unsettled``
     - 10
     - 0
     - CAL took 4 909 cycles, one 3 000-cycle budget and about 130 cycles per other lane
   * - ``case_disabled``
     - 15
     - 0
     -
   * - ``case_refresh_wake``
     - 25
     - 0
     - gates released 500 ps after the receiver and clock receiver enables in all three positions
   * - ``case_short_bursts``
     - 11
     - 0
     - REFRESH entered at 401 to 402 open cycles against a 400-cycle hold
   * - ``case_shared_dcc``
     - 13
     - 0
     - dcc 4 against a plant optimum of 3.42
   * - ``case_long_burst``
     - 9
     - 0
     - count at ``fffff``, ``data_valid`` low in none of the 400 cycles
   * - ``case_restart_errors``
     - 17
     - 0
     -
   * - ``case_restart_training``
     - 13
     - 0
     - lane 10 in FAULT with cause 5
   * - ``case_bursts_across_parks``
     - 30
     - 0
     - 19 680 PRBS words and 22 528 payload words over 120 bursts, 63 of them reopened from a
       trailer or park, parks of 4 to 505 cycles, 7 937 payload MARKs with 346 of them the last word
       of a burst, 1 317 568 bytes through the gates in order
   * - reset test
     - 3 031
     - 0
     - 3 028 output checks with no port unknown, the burst reached ACTIVE, ``clock_rx_en`` on its
       mode in every cycle, the overflow read three core edges after it was set

The same bench on the sources of commit e5dffa5 (``benches/logic.py --rtl`` on a copy of its
``rtl/``) printed ``failures = 10``. There ``case_long_burst`` saw ``data_valid`` low in 299 of the
400 cycles, ``case_restart_errors`` counted 12 to 21 flags a lane after the order change and about
20 000 after the restart, ``case_restart_training`` found the deskew engine still busy in OFF and
lanes 3 to 6 in FAULT, and the reset test read the overflow one core edge after it was set.

The same case on a copy of ``rtl/`` with the transmit gearbox of commit b9d077d, which sends each
word's low byte first, printed ``failures = 4``. Apart from the byte order check, lanes 1, 7, 8, 9,
12 and 15 counted 105 to 280 checker flags and received wrong PRBS and payload words. These are
exactly the lanes whose lookahead exceeds their held bits. A cycle-by-cycle run of the sequencer
around a burst's end showed that the sources before the trailer raised ``data_valid`` for one cycle
in IDLE after every burst, because in its last cycle before IDLE the sequencer saw the mode still
ACTIVE and no flush to come. It now also asks for the next mode to be ACTIVE, and
``case_bursts_across_parks`` checks that ``data_valid`` is high only in ACTIVE.

Only the tt plant has been run. The ss and ff dicts in ``tb/plant.py`` (``--corner ss`` or ``ff``)
are there for the model to feed, and their cases have not been run.

Every module synthesises on its own with Yosys 0.69 (``read_slang`` and ``synth``). The
sixteen-lane top ``lane_group`` comes to 32 887 generic cells, 8 838 of them flip-flops, against
27 560 and 7 251 for the sources before the trailer, and one lane to 1 715 cells and 484 flip-flops
against 1 393 and 385. The framer alone is 239 cells and 74 flip-flops (three held words, their
MARK flags and counts, and the output register), and the transmit gearbox's held low byte adds 8
flip-flops a lane. The OpenROAD flow has not been run on it yet.

Planted bugs
------------

The logic's planted fault, ``tests/faults/cal_timeout_from_entry.patch``, counts the calibration
time-out from entry to CAL instead of from when the engine takes the lane up. On a copy of the
tree at commit 97bc4d6 with the patch applied (``git apply``), ``benches/logic.py`` printed
``failures = 1``, because in ``case_unsettled`` lane 9 used up the budget and lanes 10 to 15 ended
in FAULT with cause 3 as soon as the engine took them up. The same tree without the patch printed
``failures = 0``.

``tests/test_logic_mutants.py`` applies each patch in ``tests/cases/logic_mutants/`` to a copy of
``rtl/`` and runs it through its case, which must report failed checks.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Patch
     - Bug
     - Caught by
   * - ``late_release_at_refresh_end.patch``
     - a burst request in the last cycle of REFRESH releases the gates one core cycle late
     - ``last_release_8ui_after_enable`` of ``case_refresh_wake`` (gap 1 500 ps)
   * - ``fault_receiver_on.patch``
     - the receiver enables follow LANE_ENABLE alone, so a lane in FAULT keeps its receiver on
     - ``lane5_receiver_off`` and ``lane0_receiver_off`` of ``case_saturated`` (``rx_en`` ``ffff``)
   * - ``clock_receiver_from_lane0.patch``
     - ``clock_rx_en`` is taken from lane 0's receiver enable
     - 8 of the 15 checks of ``case_disabled``. With lane 0 disabled the clock receiver stayed off,
       CAL lasted 42 093 cycles and every other lane ended in FAULT with cause 3
   * - ``framer_drops_three_words.patch``
     - the framer drops three words from each trailer's MARK in place of four
     - 3 checks of ``case_bursts_across_parks``. Every lane received 60 words more than were sent
       (one straddling word a park) and its checkers counted 762 to 940 flags

The first two were not caught by the checks of commit e5dffa5. With the late release applied,
``benches/logic.py --case case_refresh_wake`` of that commit printed ``failures = 0``, because it
read the release gap half a cycle into ACTIVE and so judged the previous release. With the FAULT
lane's receiver left on, ``benches/logic.py --case case_saturated`` of that commit printed
``failures = 0``, because it read ``rx_en`` in IDLE, where every receiver is off.
