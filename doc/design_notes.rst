============================
topaz-match design notes
============================

Each entry records a design failure or a sizing decision that a run forced:
what was seen, its cause and the fix, with the run that showed it.

1. Storage device length and sleep leakage
==========================================

The plan assumed that a minimum-length 6T bit leaks about 6 nA at ff_hot
and that longer devices would be needed to meet the sleep-current limit.
One bit of tcam_cell was simulated alone at ff (1.32 V, 85 C) with both bit
lines and the word line at 0 V, from a 40 ns transient (mean over 20 to
40 ns). All six devices were given the same length.

.. table:: Bit leakage against device length (ff, 1.32 V, 85 C)

   =========  ==============  ===================
   L (um)     supply (nA)     bit line (nA)
   =========  ==============  ===================
   0.13       1.72            0.42
   0.20       3.89            1.47
   0.30       7.70            3.27
   =========  ==============  ===================

Leakage rises with length on this kit's lv devices (the halo implant raises
the threshold of short devices), so every storage device stays at the
minimum length of 0.13 um. The 512 bits then draw about 0.9 uA in sleep.

2. Periphery leakage read from settling nodes
=============================================

The first sleep-leakage reading of the search-line driver, taken a few
nanoseconds after vddp fell, gave 167 nA at tt. Inner nodes left floating
by the collapsed supply were still discharging, so the reading was not
leakage. The unit benches now start in sleep from a settled state and meter
only the pins held at vdd. The same cause drives the two-window rule of the
sleep bench.

3. Metastable cells in the decoder bench
========================================

Cells given no initial state started at their metastable point and resolved
about 0.6 ns into the run. The swing coupled into the word lines and the
clamp pin, and the clamp leakage read -5 nA at ff_hot. One node of every
bit now gets an initial condition.

4. Wide single-finger devices in the kit model
==============================================

A 30 um single-finger PMOS gave about 15 times less off current and 1.7
times less drive than the same width in 3 um fingers. The first header
therefore looked like 29 nA of leakage but woke in 2.77 ns at ss_cold. The
header, the vddp decoupling and the pull-down are now drawn in fingers (ng),
which gives the real 239 nA of header leakage at ff_hot and a 1.66 ns wake
at ss_cold (benches/unit/sleep_switch.sp).

5. Weak vddp pull-down
======================

A 4 um pull-down took more than 12 ns to bring vddp below 50 mV at ss_cold.
At 16 um it takes 8.2 ns (benches/unit/sleep_switch.sp, ss_cold).

6. Supplies cut off the words on long instance lines
====================================================

The first array run at tt drew no current from vdd or vddml through any
word. A word's instance line holds more than a hundred nodes, and ngspice
replaced every node past the hundredth whose name equals a parameter
(vdd, vddml) with the parameter's value, so those ports became new,
unconnected nodes. A ten-line deck with a 110-port subcircuit showed the same
loss, and showed that a subcircuit's own port list is not affected. Every
composite now lists its supplies first, and tools/make_netlists.py writes
them first on every long line.

7. Operating point of the full macro
====================================

A 3 ns run of the array deck at tt took 87 s, of which 48 s went to the
operating point (dynamic gmin stepping) and most of the rest to the sparse
solver. With KLU the same 3 ns took 44 s in all. The array and sleep decks
select KLU. KLU is not used for .noise, which it breaks.

8. Sequencer ports in d_cosim
=============================

The first wrapper passed the sequencer's inputs and outputs as two wide
vectors, and ngspice's Icarus shim moved at most 32 bits through one port.
The wrapper now cuts each vector into ports of 32 bits or fewer, declared in
the order of the bracketed node lists. The d_cosim model's own output delay
of 1 ns also stood in for a clock-to-output time five times longer than the
kit flops'. The benches set it to 150 ps.

9. Measures that the control section could not read
===================================================

The mismatch bench first measured in the netlist. Its results were not
visible to the control section's let and print, so the window margin could
not be formed from them. Every measure now runs in the control section,
where a failed measure leaves its vector undefined and the following let
stops the run with an error.

10. Cost of the array bench
===========================

Each Newton iteration of the full macro loads about 6000 PSP devices and
takes about 45 ms at tt, so the array bench's CPU time follows the number of
iterations. Runs of the first 45 ns of the array deck at tt (reset and four
writes) gave the figures below.

.. table:: CPU time of the first 45 ns of the array deck at tt

   =====================================  ==========  ==========  ========
   Variant                                Accepted    Iterations  CPU (s)
   =====================================  ==========  ==========  ========
   maximum step 20 ps, reltol 1e-4        3125        9735        517
   maximum step 100 ps, reltol 1e-4       1691        6983        385
   maximum step 100 ps, reltol 1e-3       1029        4186        267
   100 ps, 1e-4, .ic on every cell        1704        7455        778
   =====================================  ==========  ==========  ========

Setting both nodes of every storage bit by .ic made the operating point
take about 390 s against 16 s without, although the iterations hardly
changed. The array bench therefore sets no initial state: the cells start at
the operating point's balanced solution, which draws 3.6 mA, and resolve
within the first 2.5 ns, long before the first write at 27.5 ns. No word
line rose above 5 mV before the first write in that run. A .nodeset on the
same nodes did not move the operating point away from the balanced
solution. The sleep bench keeps .ic, because its data must be held from the
start.

11. Lost writes from a clock read as X
======================================

The first full array run at tt (signoff sim, array bench, tt) gave four
wrong flags, all on word 5, and words 5 and 14 were never written: their word
lines never rose. The clock reached the sequencer through an analog-to-digital
bridge with two thresholds, 0.45 and 0.55 of the supply. A time point that
fell between them read as X, and the flops took 1 to X and X to 0 as two
edges, so the write toggle flipped twice and its word-line pulse shrank to a
few picoseconds. Whether a time point fell in that band depended on the
solver's steps, so only two of the sixteen writes were hit. The bridge now has
one threshold at half the supply. A deck holding only the sequencer, its
commands and the output bridges then gave sixteen 2.5 ns word-line pulses
and ten search pulses.

The same deck showed that d_cosim places its output events on the analog
time points. With no maximum step every pulse collapsed to about 10 ps, at
1 ns the widths were off by up to 60 ps, at 0.5 ns by at most 8 ps and at
100 ps by at most 5 ps. Every deck that runs the sequencer therefore sets a
maximum step: 100 ps in the array bench, and 0.5 ns in the sleep bench,
whose wake row spans 20 ns.

12. Word-line peak read on the own pulse's tail
===============================================

The same run reported a word-line peak of 0.48 V outside the own write.
The word line falls about 0.5 ns after the next CLK edge, because wl_en
closes on that edge and the decoder holds the address back until the line
is low (design review, R4). The measure's fixed window ended at the edge plus
0.5 ns and so caught the falling edge of the line's own pulse. The measure now
removes the line's own excursion, the samples above a fiftieth of the supply
that hold the middle of the second half of the write cycle, and takes the
peak of everything else. On the same waveforms the peak became 17.6 mV, the
own pulse's tail just under the cut.

13. Match-line energy ratio at tt
=================================

The same run gave an energy ratio of 0.505 against the limit of 0.5: 0.692 pJ
from vddml with every word missing in ML1 and 1.370 pJ with every word
matching. Every ML1 source runs until the replica crosses, and done1 came
1.14 ns after the first search-line edge, because the replica's four source
units against a word's six left 0.42 ns of margin at tt. The replica's ML1
source now has five units. The mismatch bench at tt (signoff sim, 40
samples) then gave a worst window margin of 213.96 ps (sigma 20 ps), with no
false match or false miss.

14. Bias still settling after wake
==================================

The sleep bench at tt (signoff sim, sleep bench, tt) met every row, but at
the first search after wake vbp stood at 0.294 V against 0.523 V before
sleep, and vbpc at 0.586 V against 0.260 V. Sleep had pulled both nodes to
vddml. On wake only the cascode-bias leg's third-unit sink and its 8x boost
copy, about 3 uA in all, could pull vbpc down across the gates of every
cascode, and the reference loop held vbp low to keep its current through a
starved cascode. The searches stayed correct because the replica shares the
bias, but every source ran hot for tens of nanoseconds.

Sleep now parks vbpc at vss, where the diodes of its leg charge it up fast,
and a switch opens the leg's diode so that no current flows in sleep. The
cascode boost copy runs at 32 times its leg's current. The ml_bias unit bench
(benches/unit/ml_bias.sp, run by tools/handrun.py) gave the errors below,
10 ns after the end of sleep, against the levels before sleep.

.. table:: Bias error 10 ns after wake, ml_bias unit bench

   ========  ====================  ====================
   Corner    Before (vbp, vbpc)    After (vbp, vbpc)
   ========  ====================  ====================
   tt        -65 mV, +175 mV       -12 mV, -8 mV
   ss_cold   -49 mV, +87 mV        -17 mV, +48 mV
   ff_hot    -86 mV, +251 mV       -14 mV, -84 mV
   ========  ====================  ====================

The cascode copy still settles away from its leg's level at the slow and
fast corners, where the legs' sinks run at different drain voltages, and
vbpc takes tens of nanoseconds more to reach its level. vbp, which sets the
source current, is within 17 mV.

15. First run over every corner
===============================

The first CI run over all corners (commit 8918547, 3649 s wall time on 8
cores) met every locked row that is built. Three figures are close to their
limits or pass only because of where the row is judged, and are recorded here
for the next design step.

* The search delay at ss_cold is 2.930 ns against 3.0 ns. Of that, 1.26 ns
  passes before the replica ends the ML1 window and 2.68 ns before it ends
  the ML2 window, so the replica margins and the ML2 source are where time
  can be won.
* The match-line energy ratio, which the specification sets at tt (0.461),
  is 0.536 at ss_cold, 0.524 at ss_hot and 0.513 at sf_cold, because the ML1
  window takes a larger share of the cycle there.
* The worst window margin over 40 mismatch samples is 171.1 ps at ff_hot
  (sigma 17.8 ps) and 245.2 ps at ss_hot (sigma 23.3 ps), so the five-unit
  replica keeps more than 9 sigma.

Each array run took between 2276 and 2413 CPU seconds and each sleep run
between 1381 and 1585, so the benches' time-outs are 90 and 60 minutes.

16. CPU time missing from the mismatch log
==========================================

The mismatch deck asked for its CPU time with the resource name totcputime,
which ngspice 45 does not know and answers with nothing, so no mismatch log of
the first CI run held its CPU time. The deck now asks for the resource time,
which prints the total analysis time as the other decks do.
