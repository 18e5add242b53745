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

Floating load nodes in idle
   ngspice stopped with "timestep too small" because the OTA's load nodes floated in idle and were
   kicked below ground by the enable edges. They are parked now, and the one-shot that sets the
   fast bias holds still through idle.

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

Lane bench
----------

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

KLU
   With ``.options klu`` the lane's operating point fails with a singular matrix, also with a
   1 Tohm shunt, and in the first lane the transient stalled at the first gating edge. The lane
   runs on Sparse 1.3.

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

A failed transient that exits 0
   A lane deck whose transient failed ("Transient solution failed", with NaN on the supply) still
   exited 0 and printed only its operating point. The bench runner now fails on that message.
