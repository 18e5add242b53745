Design notes
============

Each entry is a design failure met while building the lane: what failed, why, and what fixed it.

Channel
-------

Dielectric fit above 30 GHz
   The skin and dielectric branches of the ladder were first fitted from 0.1 to 30 GHz. The
   dielectric loss was then 10 to 35% off between 30 and 50 GHz, which left a 1.5% floor and about
   1 ps of error in the pulse and 0.06 dB of loss at 8 GHz. The fit now runs to 100 GHz with extra
   weight at 8 GHz and four dielectric branches, and the floor is 0.25%.

Peak of the short channel's pulse
   The 2 dB pulse has a flat top, so the ladder's slightly slower edge moved its peak by 2.5 ps even
   with 20 sections. The generator now picks the fewest sections that keep the pulse within 3.5%
   and the peak within 1.25 ps of the distributed line (34 sections for 2 dB, 45 for 7 dB).

Transmit driver
---------------

Tail out of saturation at ss
   With a 300-fin pair and a 360-fin tail the common source sat at 0.20 V, below the tail's 0.23 V
   knee at ss, and the tail current dipped 12% at each transition. A 480-fin pair and a 540-fin tail
   give 0.275 V against a 0.177 V knee, and the dip is 2.6%.

Predriver crossing too high
   Skewing all three predriver stages put the gate crossing at 0.97 vdd, so both pair devices were
   on for about 10 ps at each transition and the common source spiked. Only the last stage is
   skewed now, which puts the crossing near 0.85 vdd.

Forwarded clock parked at full differential
   The forwarded clock waited at full differential for 6 to 8 UI after the header turned on, and
   the 7 dB line's slow tail moved its first crossings at the receive pads 0.159 UI from their
   settled instants at tt. Superposing the channel's pulse (``make clock-park``) puts every
   first edge within 0.05 UI on both channels for a park at 0.5 to 0.7 of the full swing. A park
   pair, a quarter of the clock driver on the same pads and tail gate, now steers against the
   main pair until the first clock cycle, so the pads park at 0.585, 0.587 and 0.582 of the
   running swing at tt, ss and ff (``benches/blocks/clk_park.sp``).

Park pair gates crossing late
   Behind the park gate's pass gates, a predriver scaled to a quarter (2, 4, 14 and 4 fins) put the
   park pair's gate crossings 3.5 ps after the main pair's at tt. The pass gates took 2 ps, and the
   2-fin first stage, loaded mostly by its own wire, took the rest. At size 0.35 the first stage has
   3 fins and the skew is 1.0, 1.9 and 0.3 ps at tt, ss and ff.

Common-mode loop
----------------

OTA feeding the parked tail gate
   With the OTA source-gated off, its input pair still fed the pulled-down tail gate from the
   mirror (13.5 uA, tailg stuck at 38 mV). A PMOS header on the load side and a park device on that
   node cut the path.

Leaky isolation switch
   An NMOS isolation switch on the held node leaks about 1 pA per fin through GIDL with its gate at
   0 V. The hold side is now a PMOS switch guarded by a follower, so it sees almost no voltage.

Refresh left the hold low
   The fast-settle mode settled to a different systematic offset than the slow mode, so every
   refresh left the hold 9 to 10 mV low at ss. The fast mode now switches in loads five times
   larger with its five-times tail, which keeps the current density and the offset the same.

Pull-up capacitor precharged to vdd
   A pull-up capacitor precharged to vdd can't track the corners, and the restore step alone was
   -35 mV at ss. A 1 pF reservoir on the guard node, held at the filter voltage by the buffer and
   joined through a low-resistance switch, brings the error 50 ps after wake under 6 mV at every
   corner. Note that its 19 fF pull-up capacitor is tuned to the 540-fin tail of the driver and
   must be retuned with it.

Guard buffer offset carried into the wake
   Over the slicer bench's eight mismatch seeds, six put the tail gate more than 2 mV off 1 ns
   after a wake, up to -20.8 mV at ss (``python3 benches/guard_seeds.py --corner ss``). The 1 pF
   reservoir sat on the guard node, so the buffer charged it to the hold plus its own offset, and a
   third of that reached the tail gate at the wake. Larger buffer devices did not help. The
   reservoir now sits on the hold through a 2-fin switch in idle and joins the guard through a
   64-fin switch at the wake, so no buffer offset is stored. Every seed is now within 0.06 mV of
   the others (``doc/mismatch_seeds.rst``).

Restore step short with low passives
   With ss devices and passives at 0.85 the tail gate was -2.37 mV off 1 ns after the fourth wake,
   with the held value only 0.22 mV off, because the pull-up capacitor follows cscale and the tail's
   gate charge does not. The pull-up went from 21 to 35 fF, which gives -1.92 mV there, +1.11 mV
   with ff devices and passives at 1.15, and -0.21, -0.74 and -0.16 mV at tt, ss and ff
   (``python3 benches/run_block.py benches/blocks/cm_loop_hold.sp --case CASE``).

Floating load nodes in idle
   ngspice stopped with "timestep too small" because the OTA's load nodes floated in idle and were
   kicked below ground by the enable edges. They are parked now, and the one-shot that sets the
   fast bias holds still through idle.

Two bias modes with two offsets
   Scaling the loads with the fast tail still left each mode with its own offset, and no refresh
   was long enough for the slow burst mode to remove what the fast refresh mode left. At ss the
   tail gate was still 2.72 mV low 1 ns after the fourth wake. The loop now has one 12 uA bias for
   bursts and refreshes, sized for five time constants within a 400 ns refresh at ss, and the
   one-shot is gone. The hold switch went from 8 to 24 fins, so the reservoir joins faster. The
   error 1 ns after the fourth wake is now about -0.6 mV at tt and ff and -1.05 mV at ss.

Held tail gate leaking across the guard's offset at ff 105 C
   Over the 1 ms default hold at ff, 0.735 V and 105 C the held tail gate drifted up to 21.4 mV
   (seed s4, guard offset 41.6 mV) against 1 mV, and 18.5 mV of it reached the tail gate 1 ns
   after the wake. The guard buffer's offset sat across the two lvt switches that face the guard
   (88 fins), and at that corner an lvt fin leaks 0.51 pA at 40 mV. Both switches are now
   sram-threshold PMOS, which leak 0.015 pA a fin there, and the worst of the eight seeds drifts
   0.61 mV over the hold (``make guard-hold``, doc/mismatch_seeds.rst). The earlier seed runs
   idled 1 us at the locked corners, where the leakage is hundreds of times smaller.

Complements from the bench
   ``lane_tx`` and ``clock_tx`` took ``tx_en_b`` and ``clock_tx_en_b`` from bench sources aligned
   with their enables, while the logic drives only ``tx_en`` and ``clock_tx_en``. A plain inverter
   from the enable would put en_b one stage after en, so at a wake the tail pull-down would still
   be on while the charge-balanced pull-up and the isolation switch close, and the boost charge
   would go to ground. Each transmit level now feeds its one enable into ``enable_buf``, which
   makes en_b with one inverter and en from en_b with a second, so en_b switches first on both
   edges. Its two 4-fin stages are the inverters the loop decks always drove the loop through,
   and the 35 fF pull-up was balanced with their lead. In the ``cm_loop`` deck en_b leads en by
   13, 17 and 11 ps at a wake at tt, ss and ff, and the tail gate error 1 ns after the fourth wake
   is -0.40, -0.84 and -0.29 mV (``benches/run_block.py benches/blocks/cm_loop_hold.sp --corner
   CORNER``), as before. Both loop decks now drive the loop through the same cell. The lane at tt
   (``benches/lane.py --channel long --corner tt``) gives 0 errors in 263 bits, its first correct
   bit at 16.6 UI, idle at 1.52% and droop at 11.0 mV, with the burst's tail gate 0.13 mV from the
   settled loop. The wake fit of the blocks bench restores 20 ps later at tt (63 ps in place of
   43 ps), because the driver's header now turns on two inverters after the enable.

Serialiser
----------

Both trees parked high
   With two full trees, one for q and one for qb, the operating point came up with q = qb = 1,
   so both pair devices of the driver were off and the loop railed its tail gate. One tree now
   carries the data and only its last 2:1 stage gives q and qb, from the same latch nodes, so the
   two differ in every state. The lane lost 272 devices with it.

Output stack ratio
   With equal-fin output stacks in the last stage, q rose in 8.7 ps and fell in 5.9 ps at tt and
   the q/qb skew reached 2.27 ps, because the stacked pull-up is the weaker side. Stacks of 3:2
   P:N fins give 6.1 and 6.6 ps edges and at most 1.25 ps of skew.

Gated clock duty cycle
   The gated 8 GHz clock ran 60.3 ps low and 64.7 ps high at tt, because the series pull-down of
   the gating NAND made ck fall about 2 ps late. A 5-fin pull-down and a 2-fin pass gate in the phase
   splitter fixed it, and the ck/ckb skew fell from 2.3 ps to under 1 ps.

Serialiser deck stopped at the clock release
   Once every device carried its junction geometry, the serialiser deck stopped with "timestep
   too small" at 2.37 ns, where the clocks are released, at tt, ss and ff. The deck still ran with
   ngspice's default charge tolerance of 1e-14 C. It now sets ``chgtol=1e-18`` like the lane and
   the flip-flop decks. On the netlists without junctions that setting gives the same bits and
   q/qb skew as before (1.25, 1.24 and 1.21 ps), so the 1.73, 1.82 and 1.62 ps the deck now
   prints at tt, ss and ff come from the junctions.

Forwarded clock launched after the data
   With the codes aimed at the model eye's tallest phase, the even slicer sampled 4.4, 6.7 and
   3.6 ps late in its eye at tt, ss and ff and the odd one about 1 ps late. At the receive pads
   the forwarded clock's rising crossings came 4.2, 7.0 and 2.7 ps after the data's and its
   falling ones 1.2 to 1.5 ps after, where the plant's forwarded clock crosses with the data. The
   serialiser's replica drives the clock lane's park gate as well as the clock predriver, about
   1 fF that the data mux's q and qb do not carry, and at about 5 ps a fF (8 at ss) on those
   nodes the clock left the transmit pads 4.8 and 3.5 ps late at tt, 6.5 and 3.0 at ss and 3.7
   and 3.3 at ff (``make tx-skew``). The data lane's q and qb now carry 0.5 fF each, which leaves
   the rising edge 2.1 to 2.5 ps and the falling edge -1.1 to +1.7 ps behind the data at the
   transmit pads. The rest is the clock's own duty error, the rising lag less the falling one:
   1.3, 3.5 and 0.5 ps at the transmit pads and 2.7, 5.8 and 1.5 ps at the receive pads before the
   mend. The plant's forwarded clock has none, so the codes put the even and odd slicers the same
   distance from their edges, and the split stays in the row ``lane_settled_phase``.

Held bits sent first after a release
   The tree keeps bits 2 to 7 of the last byte it took before the gating and sends them in the
   six slots after a release, ahead of the byte launched at the release edge. That byte reaches
   q 533, 547 and 525 ps after the release at tt, ss and ff (``benches/tx_latency.py``, a 0.86 ns
   cut of the block deck). The held bits are the next bits of the logic's stream, the end of the
   trailer word that straddles the park (see "Bits lost at every wake" under Logic). The lane
   bench compares them as sent, so the lane's first correct bit falls on the first held bit that
   a slicer decides, about 4 UI ahead of the first bit of the byte launched at the release, from
   which the model counts. The lane prints the two side by side.

ck8 gate taking a release one period late
   With every local wire doubled at ss the serialiser deck had 39 of its 80 bits wrong at q and
   at qb (``benches/run_block.py benches/blocks/tx_serializer.sp --corner ss --wire 0.30f``), and
   the release cut found the word's bits 2 and 3, (0, 1), in slots 6 and 7. The tree itself was
   on time. On the cut at ss, a0, b0 and q crossed at 585, 613 and 633 ps with 1x wire and at 594,
   622 and 639 ps with 2x wire, and the block deck's 2:1 stage samples b0 71 ps after its
   crossing. The ck8 gate passed the release a whole ck8 period late instead, so ck8 and ckq first
   fell at 313 ps rather than 184 ps, and counting slots from ckq's first edge put the data 2 UI
   early.

   The gate's enable latch takes en while ck_in is high. Its pull-down is a three-high stack on
   ck_in, ckd and en, so it conducts only from ckd rising to ck_in falling, about 48 ps in the ck8
   gate, and en arrives 20 ps before ck8_in rises. With 1-fin devices enl crossed mid-rail 18.6 ps
   before ck8_in fell at tt with 1x wire and only 2.1 ps before at ss. With 2x wire at ss, enlb had
   come down to mid-rail when ck8_in fell, and the keeper pulled it back up. The ck2 and ck4 gates
   see the same en with windows of about 230 and 110 ps, so they never missed.

   The release stack is now 3 fins wide and the gating stack 2 fins. At ss with 2x wire enl crosses
   13.9 ps before ck8_in falls. The gates only load ck_in a little more, so q against ckq at tt with
   1x wire moved from 0.957 to 0.956 ps (``q_ckq_mean``) and the data lane's 0.5 fF match on q and
   qb stands. The block deck with the new gate gives:

   ======  ====  ============  =============  ==============  ======
   Corner  Wire  q errors      qb errors      q/qb skew (ps)  CPU s
   ======  ====  ============  =============  ==============  ======
   tt      1x    0             0              1.73            271
   ss      1x    0             0              1.82            229
   ff      1x    0             0              1.62            267
   tt      2x    0             0              1.83            250
   ss      2x    0             0              2.15            256
   ff      2x    0             0              1.69            229
   ======  ====  ============  =============  ==============  ======

   The release cut (``tx_latency.measure_latency('ss', folder, '0.30f')``) now gives 552.7 ps at ss
   with 2x wire (18 CPU s), against 546.7 ps with 1x wire.

Receiver front end
------------------

Slicer memory offset
   With a NAND SR latch driven straight from the StrongARM's output nodes, the slicer showed 10 to
   20 mV of offset that followed its last decision, because the latch gates loaded the two nodes
   differently in each state. Inverter buffers between them and a NOR latch bring the offset under
   0.6 mV.

One-sided trim
   Raising one gate of the auxiliary trim pair from a fixed base gave a square-law trim, with
   6.8 mV steps near the top of the range at ff. The pair is now driven differentially around a
   fixed common mode from two complementary ladders.

Preamp gain at ss
   The first preamp (48-fin pair at 0.53 mA) reached a gain of only 1.82 at ss. The gain is gm/Id
   times the 0.2 V load drop, so the pair was doubled to 96 fins at the same current. Note that this
   is more than the 16 fins of the plan's offset budget, and its offset at the slicer (about 14 mV
   sigma after the gain) replaces the budget's 21 mV.

Trim step across zero
   With 2-fin leg drivers in the smaller trim DAC, the step across zero was 1.16 to 1.22 times the
   mean, because the fixed MSB legs and the ladder terminations see no driver resistance. 4-fin
   drivers keep every step within 0.91 to 1.11 times the mean.

Slicer deck stuck at the threshold
   The slicer deck's 0.8 mV input sat at the threshold at tt and ff, because code +0 puts the trim
   half a step (0.9 to 1.1 mV at the slicer) above zero, so the decisions never toggled. The deck
   now finds the threshold first and centres its input on it.

Trim range and step at ss
   With 1-fin leg drivers and a divider scale of 0.5, the range at ss was only +-108 mV and the
   ladder's middle step shrank to 0.27 LSB. Two-fin drivers and a scale of 0.55 give +-121 mV at
   ss and a smallest step of 0.64 LSB.

Trim range short at ss for a large seed
   In the eight-seed slicer bench at ss (``benches/slicer.py --corner ss``), seed s3 has an
   untrimmed offset of -84.7 mV at the slicer input and needs trim word 127, the end of the range.
   Its residual there is -0.24 mV, but the calibration engine treats the code as saturated and
   faults the lane. Two causes add up. The draw is large: with mismatch on one part at a time at
   tt, the preamp pair alone gives -43.5 mV (about 3.3 sigma of the pair) and the strongarm alone
   -45.4 mV, of which -31.3 mV comes from the regeneration pair that the offset budget did not
   count. The trim also falls short of the planned +-105 mV at ss, because its step shrinks toward
   the ends, from about 1.57 mV near mid-scale to about 1.34 mV on average up to word 127, so the
   last word reaches about 85 mV. The ladders' divider scale went from 0.45 to 0.56 around the same
   0.64 vdd, so the trim deck now gives +-123 mV at ss and a largest step of 3.26 mV at ff, within
   the 4 mV limit (``benches/run_block.py benches/blocks/trim_dac.sp`` at tt, ss and ff). The
   offset budget must still count the latch pair.

Slicer residual from the plant's equal trim steps
   With the trim codes taken from the logic on a plant fed with each seed's threshold at word 64,
   seed s3 was left at -15.7 mV at tt, -12.5 mV at ss and -16.5 mV at ff, against the 8 mV limit.
   The plant trims in equal steps of the nominal range, while the widened trim_dac moves the
   threshold in steps of 1.8 to 2.9 mV at tt, and s3's own trim gain is lower again: its threshold
   moved 74.3 mV over 40 codes where the plant assumed 89.8 mV. The slicer bench now measures each
   seed's residual at the logic's code, and a seed more than one step off is run through the logic
   again with its threshold set on the line through its last two measured codes (at most two more
   logic runs). s3 then ends within 1.8 mV at every corner. A plant that follows the measured trim
   law would need no second run.

Slicer bench stopped at the threshold
   With a 2 ps maximum step the eight-seed slicer bench stopped with "timestep too small" at ff
   with trap and at tt and ff with gear, each time as the latch flipped for an input a fraction
   of a millivolt from its threshold. ``rshunt=1e9`` did not help. Gear with a 1 ps maximum step
   ran every deck at all three corners, at about 1.7 times the cost.

Slicer ramps with junction capacitance
   With junctions on every device the ss lane bench stopped while measuring its plant, because
   the nominal slicer's finest ramp at code +0 read slicer inputs that were not monotone. The
   decision's kickback pulled the input sampled 5 ps before the next edge back by about 0.3 mV,
   more than the ramp's 0.13 mV step. The ramps are now ordered by their source, which is monotone
   by construction, and the flip is still read as the slicer input on either side of it. Judged
   again on the same waveforms, the ss slicer's offset at code +0 is 1.0 mV and its trim range
   +-122 mV.

Slicer bench cost
   The eight-seed slicer bench took about 21 CPU minutes a corner, 63 of the 270 CPU minutes of a
   clean-clone CI run. Each slicer's trim words ran on decks of their own with 20 decisions a
   direction, and a deck's cost follows its simulated time at the 1 ps step. Reading both slicers
   from one ramp would not have helped much, because their thresholds lie up to about 60 mV apart
   at the source and one ramp over both needs as many decisions again. The bench now pairs the
   ramps on one deck. The source takes the even slicer's level before each ck_e edge and the odd
   slicer's level before each ck_o edge, so each slicer walks through its own window at the same
   trim word. The source moves 20 ps after an edge, once the slicer has taken its decision, and
   the preamp settles within about 30 ps of a 100 mV step, ahead of the next edge. The falling
   levels sit half a step between the rising ones, so the mean of the two flips is found to half
   a step, and 10 decisions a direction do the work of 20 on the single ramps.
   At tt seed s1 then read within 2.3 mV of the single ramps at every word and got the same codes,
   and the input at zero read at the first edge lay within 0.03 mV of the second edge's. The bench
   now takes 397, 398 and 427 CPU s at tt, ss and ff (``benches/slicer.py --corner CORNER`` with
   four simulator slots), and its worst residuals are 2.83, 1.82 and 4.09 mV. Note that the
   interleaved levels read a hysteresis smaller than half the last step as about plus or minus
   half a step (0.3 to 0.7 mV at the slicer input).

Slicer aperture with the wrong sign
   The plant and the lane's settled-phase figure took every slicer to sample 5 ps ahead of its
   clock's rising crossing, a figure that nothing had measured. The strongarm deck's sweep, an
   8 GHz input walking 1 ps a cycle across both slicers' edges, shows that the StrongARM takes
   its input 4.3, 5.7 and 2.8 ps after the crossing at tt, ss and ff, and 6.2 ps after it at ss
   with 0.30 fF of wire (``python3 benches/run_block.py benches/blocks/strongarm.sp --corner
   CORNER``). The codes therefore put the real instant about 9 ps late in the eye. The plant
   and the lane now run the sweep at their corner and use the aperture it gives.

Deserialiser and flip-flop
--------------------------

Step control at clock edges
   Any transient with a maximum step above about 1 ps stopped at the first clock edge with
   "Timestep too small". ngspice's default charge tolerance (1e-14 C) is far above the charge on
   ASAP7 nodes, so its step control failed at edges. Every deck that takes long steps sets
   ``chgtol=1e-18``, which allows 50 ps steps through long parks.

Word clock racing the even register
   With each slicer's shift register on its own clock, the word clock edge raced the even
   register. The even decision is now taken on ck_e and every later shift runs on ck_o, half a
   period away from the word clock edge.

Floating output of the light flip-flop
   The TSPC flip-flop's qb has no DC path while its clock is low. With the lane's 1 Gohm shunts
   the lane's operating point failed at ss, and at ff the lane stopped with "timestep too small"
   about 120 ns into the parked idle. A three-device keeper now holds qb while the clock is low,
   and it is clocked off while the stage writes. With it the ss operating point converges and the
   ff run passed 300 ns into the parked idle, so the floating node was the likely cause of both.

Light flip-flop losing its one through a park with the clock high
   Every lane run on the logic's own time line stopped with "timestep too small" 85 to 89 ns into
   the parked idle after the first burst (301.7, 304.9 and 306.1 ns at tt, ss and ff), with the
   receive lane's supply current rising from 68 to 93 uA before it. The first even flip-flop
   parks with ck_e high and a one at its input. Its precharged y then has no driver, and the
   precharge stage's leakage took it to mid-rail, so the output stage drew current until qb
   flipped. One flop alone reproduced it: at ff y fell from 0.735 to 0.38 V in 100 ns with 10 to
   25 uA through the output stage, and ngspice stopped as qb flipped. The runs before the
   trailer passed the idle only because their flops parked on other bits.

   A keeper now holds y while x and qb are both low (two minimum rvt devices in series, the x
   device on y's side). A keeper on qb alone slowed the falling q from 18.4 to 25.0 ps at tt,
   and with the x device on the supply side yk's charge still slowed it to 21.2 ps; the final
   order gives 19.4 ps. ``benches/blocks/dff_tspc_park.sp`` parks a one and a zero for 1 us with
   the clock high: q moves at most 0.04 mV and each flop draws at most 54 nA (ff at 105 C)
   (``python3 benches/run_block.py benches/blocks/dff_tspc_park.sp --corner CORNER`` and
   ``--case ff_hot``). Without the keeper q moved 665 mV at ss and the ff run stopped with
   "timestep too small"; the fault ``tspc_y_keeper_removed`` plants that.

Receive clock path
------------------

Too few deskew stages
   With 16 loaded nodes the clock vanished at ss above code 31, because each stage (about 25 ps)
   was too slow for the 62.5 ps half period. The line now has 32 loaded nodes.

Shared double cells in the deskew line
   A double cell with one switch and one bottom net came out 2.5 times a unit, because the wire on
   the bottom net does not double, and the step at code 31 to 32 was 14 ps. Every weight is now
   made of separate unit cells.

Load on the deskew output node
   A unit on the output node added only about 60% of the delay of an internal one. The last two
   stages are left unloaded.

cml2cmos idle current
   Pulling one amplifier output low in idle left a 34 uA path through the input pair. Every
   amplifier node is now pulled high in idle and the cross-coupled pair is gated by a NAND on en,
   so the two never fight.

Starved duty-trim bit
   With 1-fin steering switches the most significant trim bit was starved, and code 7 to 8 was not
   monotonic at ss. The switches now scale with the bit (1, 1, 2 and 4 fins).

Park timer too long
   Ten slow stages gave a 469 ps park after enable. Seven stages with a NOR release give 260 to
   448 ps across the corners, which still covers the arrival of the parked level.

Trim plates pumped on the first edge
   An off trim capacitor of clk_buf whose plate rested at vss, on a node parked high, was pulled
   below vss on the first falling edge after a park. Its switch then conducted and the first odd
   edge came 3 to 5 ps late. Each plate now switches to the rail its node rests at while parked.

Single-node duty trim
   One slow edge on one node could not carry 54 ps of trim inside a 56 ps half period. Either the
   reset came too late or it ate the odd clock's pulse. The trim is spread over five equal nodes of
   about 10 ps each at ss.

Duty trim range read from the wrong amplitude
   The cml2cmos deck drove +-amp on each side, 292 mV differential, but turned duty into offset as
   if the differential peak were 146 mV, so the trim seemed to cover only +-34 to 41 mV. Measured
   against a forced input offset, it covers at least +-58 mV at every corner, with no circuit
   change.

Deskew search folded by a period
   The lane bench took the deskew line's span as the shift of ck_e between codes 0 and 63 within a
   window, which folds it by the 125 ps clock period (137 ps read as 15 ps at tt). It now pairs
   edges over two half spans, each shorter than a period.

Duty-trim carry into bit 4 at tt
   The 32-code sweep at tt gave a 3.15 ps step from code 15 to 16 against a 1.15 ps mean. A rerun
   of that pair with a 0.1 ps maximum step gave 3.18 ps, so the error was in the circuit. Twelve of
   bit 4's sixteen units sat on o2 and o4, which are pulled down on the measured edge, while every
   other bit sat on pulled-up nodes, and a pulled-down piece weighs about 20% more at tt than at ss
   against a pulled-up one. Sizes that were binary at ss were therefore heavy at tt. Bits 2 to 4
   now keep three eighths to a half of their units on o2 and o4, with complements for dcl2 and dcl3
   as well as dcl4.

Duty-trim pieces that moved with the other bits
   At ss the step from code 23 to 24 was 4.5 ps while the step from 7 to 8 was 1.5 ps. With one fin
   a unit, the plate switch hid part of each piece on fast edges, and that share fell whenever
   other pieces on the same node slowed the edge, so bit 3 weighed 32% more with bit 4 on. Three
   fins a unit cut that gain from 38% to 11% at ss. The sizes were then fitted to the ss and tt
   sweeps together, and the even-chain loads went from 1.65 to 1.75 fF to keep code 16 near the
   high time. The ss step still varies from 1.6 to 1.9 ps, because the heaviest nodes stop short of
   the rails at high codes, which leaves about 0.1 ps of margin on the 2 ps step.

Clock path too slow with junction capacitance
   With junction capacitance on every device, D at deskew code 0 grew from 173 to 216 ps at tt
   against the 150 ps of the plan. The duty trim of clk_buf sat on one chain, so the other chain
   carried 1.75 fF dummy loads (about 29 ps) to match it, and cml2cmos had two NAND stages a side
   before its output gates. clk_buf now trims both chains, the even one below code 16 and the odd
   one above it, so code 16 loads neither and no dummy is needed. cml2cmos keeps one NAND a side,
   sized so that the clock's duty stays near 51%, and clk_dist's driver was doubled for the 4-fin
   line inputs. D is 146, 195 and 117 ps at tt, ss and ff.

Clock-path decks lost at ss
   With junction capacitance the cml2cmos park timer took 512 ps at ss, past the first forwarded
   edge 500 ps after enable, and the cross-coupled pair after the amplifier held the clock back at
   the outer duty-trim codes. The decks then measured outside their windows. Six slow stages and
   one short stage park for 445 ps at ss, the pair is gone, and the duty-trim tail devices are
   100 nm long, so every code keeps a clock at ss. The same late release falls after the first
   forwarded edge of the ss lane's wake, while the first burst starts with the path already
   running, which would move the word boundary across the wake at ss only.

Deskew steps by neighbourhood
   The deskew line's binary groups had different neighbourhoods, so a unit's delay depended on
   which other groups were loaded, and steps were -0.23 ps at tt and 5.89 ps at ss. The three top
   bits are now decoded to a thermometer, and the groups join in node order next to a loaded
   node. The line is monotonic at every corner, with steps of 0.43 to 2.29 ps at tt, 0.75 to
   3.42 ps at ss and 0.25 to 1.94 ps at ff.

Clock supply pulled down by the path's own start
   The 10 ohm and 200 pF filter let the path's own 0.7 to 1.1 mA start pull its supply down about
   9 mV over 2 ns, the whole judged span. The filter is now 1.2 ohm and 1.8 nF (2.2 ns), and the
   path's start moves its supply 0.75, 0.67 and 0.97 mV at tt, ss and ff at code 63. The price is
   the capacitor, 1.8 nF a lane, against the 3 nF that serves a whole die's supply.

A clock supply filter larger than the die's decoupling
   That 1.2 ohm and 1.8 nF filter sat in every ``lane_rx``. At about 20 fF/um2 it is 0.09 mm2 of
   MOS capacitance a lane, or 28.8 nF over sixteen lanes against the die's own 3 nF, and a filter
   that also rejects the 460 MHz package ring needs about 2 ns, which nothing within the budget of
   passives gives. We removed the filter. ``clock_rx`` now sits on the group's clock supply pin and
   each lane's deskew line and clk_buf on the lane's own clock pin, both straight on the receive die
   supply, so the path's start sees only the die's impedance. The ``clk_path`` deck starts the path
   and sixteen lines and splitters together through the package model. At code 63 the die moves
   1.8, 1.5 and 2.2 mV at tt, ss and ff, and the first sixteen sampling edges move 0.24, 0.30 and
   0.20 ps. Under the 35 mV ringing dip they move 7.3, 9.8 and 4.9 ps (2.2 ps at tt behind the old
   filter), but the lane's receive die dips only about 1 mV at a wake, so the dip stays a reported
   stress. Local decoupling is not added, because 200 pF would not change the ring and the path's
   own start already moves the instant by well under a picosecond.

Clock lane on the data lane's enables
   ``lane_tx`` ran the clock driver, its loop and the park pair on ``tx_en``, and ``lane_rx`` ran
   the clock preamp and cml2cmos on ``rx_en``. CAL turns the data drivers off and keeps the clock
   on, so as drawn no clock was forwarded in CAL, and disabling the lane that hosted the clock
   receiver stopped the group's clock. The clock lane is now a level of its own on each die,
   ``clock_tx`` and ``clock_rx``, on ``clock_tx_en`` and ``clock_rx_en``. The 8 GHz replica stage
   stays in the host lane's serialiser, because it runs on the group's gated ck8 and never on
   ``tx_en``, and taking it out would need a second clock gate that moves the data tree's ck8 load.
   Each of the four levels keeps its own reference, because the pad hold resistors return their
   charge to vref at every gating and ``Cdec_ref`` is sized for one lane's pads. That costs one
   more reference on each die in the idle figure, which went from 0.98 to 1.56% in the tt lane
   (``benches/lane.py --channel long --corner tt --codes 64,64,7,13,16``). With the four levels
   and the pads alone at tt (``benches/clock_cal.py``), CAL clocks both slicers with the data pads
   0.015 mV apart, and with the data receiver off ck16 still runs at 8 GHz.

Park timer nodes held by leakage
   At ss and 0 C the cml2cmos deck's operating point diverged to NaN on every node. With en low each
   of the park timer's six slow stages leaves one node between two off 80 nm devices, held only by
   leakage, and the OSDI model adds no gmin. The decks now start those nodes from the levels that
   leakage settles them to (20 mV from their rail). The lane bench's 1 Gohm shunts pull them to
   ground instead, which at ss made the park 485 ps in place of 445 ps, 15 ps before the first
   forwarded edge. A keeper on these nodes would remove both effects and is not built yet.

Trims at low passives
   With ss devices and passives at 0.85 the cml2cmos deck loses its clock at duty trim code 0,
   because every trim unit mirrors a reference that rises as the resistor falls, and the clk_buf
   duty trim spans only -20.0 and +19.1 ps against 25 ps, because its capacitors shrink while the
   stages they load do not. Neither is mended yet. Both stand in ``signoff/pending`` with
   ``doc/crossed_corners.rst``.

cml2cmos park and duty trim at doubled wire
   With every local wire doubled at ss the park timer took 544 ps, past the first forwarded edge
   500 ps after enable, and the 146 mV sweep lost ck at duty trim code 0 and ckb at code 15. At
   ss_rc_low the clock was lost at code 0 with 1x wire. Each of the six stacked 1-fin stages carried
   wire on three nets, and wire was about a fifth of a stage's charge, so doubling it added 22%. One
   long device a side on its own did not help (390 to 486 ps at ss), because the output net's wire
   dominates. The timer is now a short input stage, five stages of 4-fin l=200n devices and a short
   output stage. A stage's own gate and junction charge now outweighs its wire, so doubling adds
   10% at ss, and no node is left between two off devices in idle. The deck's ``.ic`` on those nodes
   is gone with them.

   The lost codes came from the span of the trim in millivolts. The lvt units mirrored the tail at
   a fixed ratio (0.185 to 0.192 at every case), but the offset that a steered current makes is
   that current over the pair's gm, and the pair's I/gm rises with heat and with current. The span
   ran from 50.6 mV at ff_rc_high to 88 mV at ss_rc_low, where code 0 pulls oa onto its floor near
   0.2 V (the tail node) and a2 no longer crosses. The units are now slvt at l=170n on the lvt diode.
   Their ratio to the tail falls with heat and with a larger reference (0.65 at ff_rc_high to 0.49
   at ss_rc_low at l=100n), which cancels most of that rise, so the span stays between 50 and 71 mV
   at every case. The deck now counts a code whose ck or ckb stops toggling as lost and prints it,
   instead of stopping on a failed measure, and its range points moved from 45 and 75 mV to 45 and
   60 mV. At 75 mV the 85 mV clock at ss with doubled wire lost its clock on the 25 mV left over
   beyond the trim.

   Figures of ``benches/run_block.py benches/blocks/cml2cmos.sp`` at each case, with ``--wire
   0.30f`` for 2x (the route estimates follow the wire):

   =========== ==== ========== ============== ================= ================ ==============
   Case        Wire Park (ps)  Margin to the  Offset covered    Duty, codes 0    Delay, code 8
                               first edge     +/- (mV)          and 15           (ps)
   =========== ==== ========== ============== ================= ================ ==============
   tt          1x   281        233            59.5 / 59.6       0.340 / 0.650    29.9
   tt          2x   301        213            62.2 / 61.6       0.320 / 0.659    32.8
   ss          1x   373        137            58.4 / 63.5       0.306 / 0.688    37.2
   ss          2x   409        102            59.7 / 65.7       0.238 / 0.725    41.2
   ff          1x   239        278            60.6 / 58.6       0.346 / 0.643    25.2
   ff          2x   250        266            62.9 / 59.9       0.335 / 0.648    27.2
   ss_rc_low   1x   364        147            69.3 / 55.7       0.275 / 0.656    36.4
   ss_rc_low   2x   390        120            70.7 / 56.9       0.223 / 0.670    39.6
   ss_cold     1x   312        200            66.4 / 61.4       0.305 / 0.663    35.7
   ss_cold     2x   343        169            69.7 / 64.6       0.255 / 0.685    39.8
   ff_hot_low  1x   316        199            50.0 / 68.3       0.365 / 0.677    27.0
   ff_rc_high  1x   243        274            56.1 / 64.5       0.355 / 0.657    26.6
   =========== ==== ========== ============== ================= ================ ==============

   No code lost its clock in any of these runs, the duty rises with the code at every case (largest
   step 0.082 at ss with doubled wire), and no run gave an edge before the first forwarded edge. The park ends 69 ps after the parked level has settled at ff, the shortest
   case. In the lane the first forwarded edge comes 560 to 580 ps after the receive enable, about
   60 ps later than in the deck.

Lane bench
----------

Operating point lost after the reservoir move
   With the loop's reservoir joined to the guard node through its own switch, the 2 dB lane's first
   run at tt failed at its operating point (singular matrix at internal nodes of the deskew line's
   MOS capacitors, gmin and source stepping and the transient operating point all failing). The
   same deck with the previous loop converged, and so did the deck with a ``.nodeset`` of both
   loops' reservoirs near the settled tail gate, which the lane deck now carries.

Idle figure without refresh
   The idle figure averaged the parked idle only. With a 50 us hold and a 2 us refresh that runs
   both transmit tails, refresh alone came to about 3% of the active current. The held tail gate
   at ff, 0.735 V and 105 C moves 30 uV in 50 us with the smallest filter capacitor
   (``python3 benches/run_block.py benches/blocks/cm_loop_hold.sp --corner ff --temp 105``), about
   0.6 mV in 1 ms, so the hold default is now 1 ms. The lane bench reads the hold and refresh
   defaults from the logic's reset values and adds the transmit supplies' settled current at that
   duty (0.20%) to the idle figure. At ss the refresh current is 9.99 mA and adds 20 uA.

Serialiser parked from the operating point
   With the clock gates closed at the operating point, the serialiser's latches came up with
   q = qb = 1 and the loop railed its tail gate at 0.64 V. An ``.ic`` on q and qb did not survive
   the first clock edges. The one-tree serialiser fixed it in the circuit.

Cost of the whole lane
   Breakpoints every 2 ps made ngspice cut its step to a tenth after each one, so the lane took
   three time points a picosecond, about 14 CPU s a bit. The pacing source is gone. Steps now come
   from error control, clamped to 2 ps inside the running windows by the shared library's
   synchronisation callback. The record is in ``doc/attempts/prbs_typical.rst``.

No operating point for the whole lane
   The lane's operating point failed (gmin and source stepping both failed), and starting from
   zero instead stopped a few nanoseconds later with "timestep too small" at the package node.
   The cause was nodes with no DC path, the plates of switched capacitors whose switch is off and
   the inner nodes of the dynamic flip-flops, where the OSDI model adds no conductance. Every lane
   deck sets ``rshunt=1e9``. A 100 Mohm shunt also converged but moved the held tail gate by 7 mV,
   and 10 Gohm did not converge.

Judging stopped at the last point
   ngspice ends a transient a hair short of its final time, so every window that closed at the
   plan's end lay outside the waveform and the tt lane's judging stopped after both runs had
   finished. Every window now closes at the last time point.

Driver deck with a lumped load
   At ff the lane's pad swing missed the driver deck's at the same tail gate voltage by 9.5%,
   while the tail currents matched within 0.4%. The deck loaded its pads with a lumped termination,
   whose impedance follows ``rscale`` while the channel's does not. The driver deck now drives the
   lane's own channel and termination, and the ff first burst then matched within 0.8%.

Slicer bench beside the lane benches
   In a whole CI run the slicer bench hit its 20-minute limit at all three corners, although it
   takes about 12 minutes alone. CI runs it beside the eight lane processes on eight cores, so it
   got about a third of a core a thread. Its limit is now 60 minutes.

Word search in short bursts
   With a 96 UI first burst the lane still printed no word boundary for it, because the word search
   took four words either side of the slicer decisions and kept only 20 bits at its furthest lag.
   The run that carries the first burst also judges about 60 bits after its wake, and there the
   same search kept 32 to 35 bits against the 40 it asked for, so every corner's bench stopped after
   its runs had finished. The first burst is now searched two words either side, and both bursts of
   that run are aligned on 24 bits. Every run's waveforms were judged again with ``--reuse``.

Eye width open past half a UI
   The model's eye width at 1e-12, which feeds the logic's plant, scanned half a UI either side of
   the cursor. On the 2 dB channel the eye was still open there, so the lane_short bench stopped
   before its runs. The scan now reaches a whole UI either side, where the next bit closes it.

One model phase for two slicers
   With the codes from the logic the ss lane's odd slicer sampled about 7 ps early against the even
   one, and the model, which fitted one sampling phase to both slicers' samples, missed the
   transistor eye by 36%. Each slicer now gets its own phase and offset, as each has its own clock
   phase and trim in the lane, and the error at ss fell to 19.4%.

KLU
   With ``.options klu`` the lane's operating point fails with a singular matrix, also with a
   1 Tohm shunt, and in the first lane the transient stalled at the first gating edge. The
   operating-point guesses now run on Sparse 1.3, and the lane run takes KLU from their nodesets.
   Short runs with a 72 UI first burst, the parked idle and a wake (``--bits 40``, codes
   64,64,7,14,16) went through the gating and the wake at tt, ss and ff and on the 2 dB channel.
   At tt KLU took 85 446 iterations on 27 618 points against 85 476 on 27 602 with Sparse, 650
   CPU s against 817, and the slicer input differed from the Sparse run by at most 0.5 mV.

Step check on misaligned bits
   The step check read an eye of about -115 mV at every step control, the 0.5 ps reference
   included, on the same 55 decisions. It judged the first burst from time zero and aligned the
   bits on every decision, the wake's unsettled ones too, so the search settled on a wrong lag.
   A first burst is now judged from its own enable, 8 UI before its clock release as for a wake,
   and aligned on the decisions after the first-bit limit. The same fix gave the first burst its
   own first correct bit and its errors from that limit on.

A stop time on the 2 GHz grid
   Every first-burst run of the step check stopped at its last time point with "timestep too
   small" and a step of 1e-24 s, once at the park (tt) and once a 2 GHz cycle after it (ss), with
   every point already written. A 20 ns first burst reproduced it with the stop at the park and
   finished with the stop 125 ps or 156 ps later. The whole runs stop half-way between 2 GHz
   edges and never showed it, so the first burst's run now stops 1.5 cycles after the park.

CI on eight cores
   In CI ``signoff run -j 8`` started eight bench-corner jobs at once, and each lane bench added its
   own runs and plant measurements, so about twenty simulators shared eight cores and the longest
   lane run took 100 minutes. Every simulator a bench starts (ngspice in batch or as a library,
   Icarus) now takes one of as many slots as there are cores (``benches/slots.py``, a lock file a
   slot in one folder for the machine, so that the fault reruns in a copy share it too), lane runs
   first and their plant next. CI starts every bench at once and the slots keep the simulators to
   the cores. The logic bench's seven cases, which ran one after another, now run side by side.

Operating point lost with the neighbours' clock pins
   Once the deskew line and clk_buf moved onto the lane's own clock pin, the fifteen other lanes'
   lines and splitters were first a current-controlled source on that pin's ammeter. The second
   tt run (its data lines start from other levels) and the first ff run then lost the transient's
   operating point in gmin and source stepping, singular in the deskew line's devices, while a
   plain ``op`` of the same deck converged. The neighbours' share is now a behavioural source held
   at zero in the operating point and ramped in over the settle's first nanosecond, and both runs
   start at tt, ss and ff with the codes that the logic set for the tt lane (64, 64, 7, 13, 16).

Model
-----

Preamp compression in the superposed pulse
   Superposing the slicer-input pulse directly missed the 7 dB transistor eye by 5.6% at tt and
   6.6% at ss at the eye centre, and by up to 25% 10 ps off it. The preamp compresses, with its
   knee at about 110 mV at the pads against pad levels of about 143 mV. Pulses are now superposed
   at the receiver pads and the sum passes through a tanh curve and a pole fitted from the same
   run, which brings the error under 1%.

Ill-posed wake fit
   The first wake fit started when the tail current reached half its settled value and fitted a
   swing step after a release that came long after the tail had settled. The fit returned a step
   of -3e9 and a first good bit of 31 UI. Fitting the tail from 90% of its settled value captures
   the overshoot and its decay and gives a 64 ps time constant at tt.

Jitter grid cut short
   The jitter grid first stopped at 6.5 sigma, which dropped the 1e-12 tail (7.1 sigma two-sided)
   and read the eye high. It now reaches 8 sigma, and a known-answer test covers it.

Pulse deck step
   At a 1 ps maximum step the 7 dB eye read 1.2% below a 0.25 ps run at tt. At 0.5 ps it is within
   0.3%, so the pulse decks use 0.5 ps.

Agreement that copied the sampling error
   The agreement row fitted each slicer's model phase and offset to the transistor samples, so a
   lane that sampled late got a model that sampled late too. Moving the transistor instants 10 ps
   late dropped the transistor eye from 378 to 310 mV while the row still read 0.22%. The model
   now picks its own best phase, the transistor eye is taken at each slicer's best phase on the
   saved waveform, and nothing of one side goes into the other. The phase that the codes give is
   judged on its own (``codes_eye_error_pct``). A test with the transistor eye made from the
   pulse scaled by 0.8 reads 25%, and one with the model read 10 ps off its centre reads over 15%.

First bit counted from the driver input
   The model's first good bit read 12.2, 12.4 and 12.2 UI at tt, ss and ff against the lane's
   16.6, 18.0 and 16.4, because it counted from the driver input to the pad cursor. It now
   counts from enable: 8 UI to the clock release, the serialiser's latency to the first new word
   at q, the pulse deck's 13 to 15 ps from its bench source to the driver input taken off, the
   cursor, and the slicer's aperture to its clock edge. That gives 20.5, 20.8 and 20.3 UI on the
   7 dB channel (``benches/blocks.py``), 3 to 4 UI behind the lane, which reads the serialiser's
   held bits as good (see the serialiser's entry above).

Agreement at ss past 20% with both bursts judged
   On the logic's time line both bursts give the model agreement, and at ss it read 20.26%
   against the 20% limit (``signoff sim signoff/lane.toml lane --corner ss``), where the wake
   alone had given 18.1%. The data crossings at the transmit pads lie about 57.7 and 67.3 ps
   apart at ss, so one slicer's bits are short, while the model's UIs are equal: the odd
   slicer's samples read 3 to 6% below the model's, and up to 18% on a lone one after zeros. The
   first burst holds the worst of those patterns. No fix yet; the row is pending, with the
   analysis in ``doc/attempts/lane_agreement.rst``.

Logic
-----

Engine writes on the wrong lane
   The calibration engine registered its code and result writes on the same edge that moved its
   lane index on, so each lane's final trim and status were stored in the next lane. Every lane
   kept its last check code, three steps above its result (about -4 mV of residual offset), and
   lane 0 took lane 15's code. Both engines now register the lane with each write.

Last words held in the receive pipeline
   The forwarded word clock stops when the gates park, so the last words of a burst sat in the
   receive gearbox and the FIFO write stage until the next burst. The receivers were also switched
   off in the same cycle as the gates, so the last byte came in as zeros. Every way into IDLE from
   a mode with open gates now sends trailer words with the gates open (four since "Bits lost at
   every wake"), parks the gates, and only then turns drivers and receivers off.

Bits lost at every wake
   The forwarded clock and the data leave the transmitter together, because the clock replica
   sits on the data tree's gated ck8, but the receive clock path (preamp, cml2cmos, clk_dist,
   deskew line and clk_buf) delays each sampling edge 2.5 to 5.3 UI more than the data. The
   first bits sent after each release therefore passed the slicers before the first sampling
   edge, and as many decisions before each park read the parked line after the last bit. The
   lane bench did not show it, because it drove the serialiser with a PRBS of its own, aligned
   each burst with its own lag search and judged the first burst apart from the wake. Run on the
   logic's own time line with the codes of the clean-clone CI of commit 0b195ae
   (``benches/lane.py --codes ... --bits 96``), the lane left 2, 3 and 2 sent bits undecided at
   each wake at tt, ss and ff, and the logic's checker counted 3 flags across the wake at ss. At
   tt and ff the parked line's level happened to equal the lost bits. In payload mode the flush
   words covered the loss only while it stayed within the bits the tree holds through the park,
   six on the bench and four when the gate flop releases ck8 one period late.

   We now frame every park in the logic (``doc/logic.rst``). A trailer of four words (a MARK and
   three idle words) goes out before the gates park, the transmit gearbox sends the stream one
   byte behind the word grid so that the last trailer word straddles the park, and a receive
   framer drops the four trailer words at the gap that the park leaves in the receive stream.
   Every lost or junk bit then lies in trailer words for a receive lag of 0 to 8 bits, and the
   first data bit leaves 8 bits after the held ones. A whole idle word after each release would
   have covered the lost bits too, but it would have put the first data bit about 36 UI after
   enable, past the 32 UI row. With the byte-behind gearbox the deskew engine's first slip
   measurement came one cycle too early on a lane whose word boundary lies at slip 0, so the
   engine now waits 16 cycles before it.

   The lane runs on the logic's time line with the framing then stopped 85 to 89 ns into the park
   (see "Light flip-flop losing its one through a park with the clock high"). With the flop's y
   keeper, ``signoff sim signoff/lane.toml lane --corner CORNER`` gives no flag of the logic's
   checker across the wake at tt, ss and ff, no error in 302, 304 and 302 bits, 2, 3 and 2 sent
   bits that no slicer decides at each release, all of them trailer bits, and the first PRBS bit
   28.5, 28.9 and 28.3 UI after enable. The first correct bit stays at 16.5, 17.9 and 16.3 UI,
   because it falls on the trailer bits that the tree held through the park.

Error counter armed on leftover words
   The error counter armed after any four words in ACTIVE. At the first burst those were idle
   words still leaving the pipeline, so it counted flags while the checker locked onto the PRBS.
   It now arms only after four words in a row without a flag, and a status bit shows whether it
   has locked, so a lane that never locks can't pass as error-free.

Word-clock domain never reset in simulation
   The receive gearbox and the FIFO write side run on the word clock, which does not run during
   reset, so they rely on reset being asserted asynchronously. The harness started the reset at 0
   with no edge, and those flip-flops stayed unknown. The harness now starts the reset unknown, and
   the reset test asserts it from unknown, as at power-up.

Operating point refused on small pivots
   The first clean-clone CI with the clock lane split out lost the tt lane's operating point, with
   the codes that the logic set there (64, 64, 7, 13, 17), while ss, ff and the 2 dB lane started.
   Dynamic and true gmin stepping and source stepping all failed, with singular-matrix warnings
   on the internal drain and thermal nodes of the deskew line's gate-load devices. Those devices
   have source, drain and body on one rail, so at the low end of gmin stepping their internal
   nodes carry almost no conductance, and Sparse 1.3 refused them as pivots below its default
   pivtol of 1e-13. Which deck failed followed tiny changes of the matrix, such as the neighbours'
   source on the lane's clock pin, a duty code or the shunt resistance, so the operating point
   was on a knife edge rather than wrong. With pivtol at 1e-20, and so with pivrel at 1e-6,
   dynamic gmin stepping completes and finds the same tail gates (413.64 and 388.09 mV) as the
   runs that had converged. Raising itl1 to 500, 100 gmin and source steps, gmin at 1e-10 or a
   pseudo-transient operating point of 4 ns did not help, and a shunt of 500 Mohm in place of
   1 Gohm converged but leaks the held bias twice as fast. The lane deck now sets pivtol to 1e-20.
   The next clean-clone CI then lost the ff lane's operating point (codes 64, 64, 7, 33, 15) the
   same way, so pivtol alone only moved the knife edge. Each lane run now first finds its
   operating point with a 100 Mohm shunt in a batch run of its own (14 s at ff and 28 s at tt, by
   gmin and by source stepping), and the deck takes every node of that solution as a
   ``.nodeset``. From there the 1 Gohm deck converges in plain Newton steps, with the tail gates
   at 409.5 mV at ff and 413.64 mV at tt, the latter the same as the runs that had converged
   alone. With the codes moved to the model eye's tallest phase (deskew 14 at tt, 19 on the 2 dB
   channel) the 100 Mohm point failed in its turn at tt on both channels, after 7 minutes of gmin
   and source stepping. At 10 Mohm it converged in source stepping in 28 s, and the 100 Mohm
   point from that solution in 3 s, so every run now steps from 10 Mohm to 100 Mohm to the deck.

Plant clock path lighter and shorter than the lane's
   The first clean-clone CI with the clock lane split out gave 2 errors in 273 bits at ss, where
   the lane sampled 10.6 ps after the best phase of its own eye with the codes that the logic set
   (deskew 18, duty 17). At those codes the plant's clock run put ck_e 9.9 ps earlier after the
   pads' crossing than the lane did. Its delay was taken from the clock preamp's output, so the
   preamp's 2.8 ps were missing, while the model's eye centre is referred to the pads. Its
   slicers hung on the clock preamp's outputs, and ck_e and ck_o drove neither the deserialiser
   nor the levels' wire and route estimates, which took another 6.2 ps. The plant's clock runs
   now measure from the pads' crossing and carry both slicers, the deserialiser and the wire of
   ``clock_rx`` and ``lane_rx``. At ss, deskew code 18 and duty 17 they put ck_e 109.8 ps after
   the pads' crossing (modulo a period) against the lane's 111.2 ps. Each clock run then cost
   44 CPU s at ss in place of about 25, and with its step capped at 1 ps in place of 0.5 ps it
   costs about 25 again and puts ck_e 0.2 ps later (110.0 ps).

Clock receiver on a data lane's enable
   The logic had no enable for the group's clock receiver, so the clock preamp and cml2cmos took
   one lane's ``rx_en``, which drops for a lane that is disabled or in FAULT. On the bench, with
   the enable taken from lane 0's ``rx_en`` and lane 0 disabled, the group had no forwarded clock
   in CAL, which lasted 42 093 cycles, and every other lane ended in FAULT with cause 3. The
   sequencer now drives ``clock_rx_en`` in the receiving modes whatever the lanes' states, and the
   bench's plant gives no decisions without it.

Bench tools
-----------

Steps stuck at PWL corners
   The driver deck stopped with "Timestep too small" at PWL corners. Taking the complement from the
   same PWL and a step grid that every corner falls on made every run pass.

Batch decks with only a .tran line
   An ngspice batch deck with a .tran line and no .meas or .control block ran no analysis. Every
   deck now has a .meas line or a .control block that writes its vectors.

Start-up file rewritten under a running deck
   The trim search, the deskew search and the block decks all wrote the shared start-up file
   each time they started, so a deck starting at that moment read it empty and stopped with
   "Unable to find definition of model pmos_lvt". The file is now replaced whole, and only when
   its text differs.

Start-up file written by threads of one process
   On a machine where the start-up file did not yet exist, the guard-seed bench's nine threads
   each wrote it under a name made from the process number alone, so one thread renamed a file
   another had already moved and the bench stopped. The partial file's name now carries the
   thread as well.

A failed transient that exits 0
   A lane deck whose transient failed ("Transient solution failed", with NaN on the supply) still
   exited 0 and printed only its operating point. The bench runner now fails on that message.

Edge flags from vector(n)
   In an ngspice control block vector(n) holds 0 to n-1, not zeros, so the clk_park deck's flag
   of rising gate crossings marked every crossing after the first as rising, and the falling
   skew had no edges to average. The flags now start from 0 * vector(n).

Slicer output on the enable in the plant's clock runs
   The plant's clock-path run wired the even slicer's second output to the enable net of the clock
   preamp and cml2cmos. It now drives a net of its own. At tt, code 16 and a 75 mV clock the delays
   to ck_e and ck_o moved by under 0.05 ps, so the plant's earlier figures stand.

A zero source that moved the strongarm figures
   A sine source of zero amplitude added in series with the strongarm deck's input, for the
   aperture sweep, changed the figures of the earlier analyses at tt (resolve time 44.9 to
   45.1 ps, differential kickback 0.67 to 2.08 mV) through its extra node alone. The sweep now
   alters the deck's own pulse source, and every earlier figure is as before. The kickback figure
   is that sensitive to the time grid, so it should be read with care.

Doubled-wire runs sharing a folder
   The first doubled-wire sweep ran a deck's 1x and 2x cases side by side, and both wrote their
   deck and log into run_block's default folder, which names the corner but not the wire. Both
   then simulated whichever text was written last, so the preamp's bandwidth read the same at 1x
   and 2x. Each run of ``benches/wire_doubling.py`` now has a folder of its own, and every run
   records the digest of what it read, so a run on a netlist that has changed since is a failed
   row of the report.

Serialiser latency cut too short at doubled wire
   The blocks and lane benches at ss with doubled wire stopped in the serialiser's latency cut,
   which ended 720 ps after the release and so before the eighth slot it reads. It now runs
   840 ps. The same cut then showed the first new word two UI late against the replica clock,
   which was the ck8 gate taking the release a period late (note "ck8 gate taking a release one
   period late").

Lane at doubled wire
   With every local wire and route estimate doubled, the lane erred at tt and ss on the 7 dB
   channel and at tt on the 2 dB one, and at ff its settled instant lay 16.1 ps from its eye's
   best phase (3.8 ps at 1x). The plant's clock runs and the model's pulses were run at the same
   doubled wire, so the plant's sampling instant at the codes no longer matches the lane's clock
   path at 2x. The cause is not found yet and the lane is not mended for doubled wire
   (``python3 benches/wire_doubling.py``, ``doc/wire_doubling.rst``).

Behavioural clock stalled at the enable
   With the clock lane split out, the behavioural ``clock_rx`` first drove ck16 from a switched
   source straight onto the group's load capacitance, and the transient stopped advancing after
   the receive enable. The comparator now drives ck16 through 50 ohm, and the deck runs a 20 ns
   settle in 0.3 s.

