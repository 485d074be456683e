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

17. Replica lag trimmed before drawing
======================================

At commit 0c11cec the search delay at ss_cold was 2.930 ns, and the window
margin over 40 mismatch samples had a mean of 306 ps with a sigma of 23.3 ps
at ss_hot (worst 245.2 ps), and 220 ps with a sigma of 17.8 ps at ff_hot
(worst 171.1 ps), about 12 sigma. Most of the delay was the replica's lag.
The replica's ML1 source was raised from five to five and a half units and
its ML2 source from seven to nine and a half, with the cascodes scaled to
keep their density. The mismatch deck at nominal, schematic, ss_cold (signoff
sim, samples 0, timing measures added to a copy of its control section) gave
the times below after the first search-line edge.

.. table:: Sense steps at ss_cold on the schematic (ps after the sl0 edge)

   ==============================  =======  ===========
   Step                            Before   Trimmed
   ==============================  =======  ===========
   done1, replica ML1 crossing     1353     1283
   lat1 closes                     1561     1490
   done2, replica ML2 crossing     2727     2455
   lat2 closes                     2976     2703
   ML1 margin of word 15           311      239
   ML2 margin of word 15           503      244
   ==============================  =======  ===========

lat2 closed 273 ps earlier. An array run of this state at ss_cold was
started but not finished, so no array figure of it exists. Twelve mismatch
samples at ff_hot (tools/handrun.py, seeds 1 to 12) gave an ML1 margin of
143 ps (sigma 14 ps) and an ML2 margin of 115 ps (sigma 13.5 ps, worst 81
ps). The design then moved to the drawn core (sections 19 and 20), and the
trim was set again there.

Two other ways to shorten the step from done2 to lat2 were simulated and not
taken. A larger output inverter or transmission gate in the replica's sense
amplifier made it slower, because its own input load grew, and larger lat1
and lat2 drivers in sense_timing gained nothing.

18. Second-segment sources after the answer
===========================================

At ss_cold a word that matches in ML1 and misses in ML2 keeps its ML2 source
on against its pull-down until en2 falls. en2 falls after lat2 has closed and
its hold has run, so the latch cannot be disturbed (design review, R3). The
mismatch deck at ss_cold gave, after lat2 closes, 127 ps to the delayed lat2,
67 ps to the window-end gate, 180 ps to runn and 289 ps to the fall of en2,
and dis rose 106 ps later. The hold from lat2 to the end of en2 is 555 ps at
ss_cold and 244 ps at ff_hot. A 3.6 um window-end inverter moved the fall of
en2 78 ps earlier at ss_cold, but it shortens the hold at ff_hot in the same
proportion, so it was not taken. The time spent is part of the cycle after
the answer is latched and not of the search delay. Its energy is in the
measured energy per search at every corner.

19. Drawn sensing core
======================

layout/sense_core.py draws the core in rows of kit PCells with a Metal2
channel between each pair of rows (section 10 of the architecture). The
sixteen mirror source units stand in a 4 by 4 common-centroid array inside a
ring of twenty dummy units whose gates, drains and sources are tied to
vddml. Four layout faults were met while drawing it.

* The compare stacks' inner nodes first had their own contacts and wiring,
  which put 5.5 fF on nodes that the stack must discharge, and ML1 of a
  mismatching word fell too slowly. The stacks are now drawn on one active,
  with the inner node internal.
* The first placement wired the latch nodes across the whole core. Word 15's
  match path was about 675 ps slower at ss_cold than on the schematic.
* The first core gave ML1 6.2 fF against the 4 fF estimate.
* The wide wake-boost device (xmwnb) broke the row height and is drawn in
  four fingers.

The first core passed DRC and LVS at 4817 um2, but its extracted wiring put
the macro over the search-delay limit (section 20). The core was then
compacted to 1678 um2, and signoff run signoff/sense_core.toml ended SIGNOFF
PASS (DRC clean, LVS matched, 147 devices in the layout, row core_function
met at every corner). The table below gives the total extracted capacitance
of the nets that set the sense timing, from signoff extract of both cores.

.. table:: Extracted wiring capacitance (fF)

   ===========================  ===========  ==========
   Net                          First core   Compacted
   ===========================  ===========  ==========
   storage nodes (d1, d2)       6 to 12      2.0 to 3.1
   out1                         7.1          3.8
   en2_n                        7.1          3.3
   ml1                          6.2          6.9
   ml2 inside the core          7.4          5.2
   sense nodes (s), ML1 / ML2   3.2 / 4.0    2.3 / 2.5
   latch nodes (y), ML1 / ML2   about 4      2.3 / 2.6
   ===========================  ===========  ==========

ML1 grew slightly with the compaction, because its line now runs past the
charge-share pair to the amplifier's input. tools/extracted_loads.py takes
the capacitance of ML1, ML2, both sense nodes and both source nodes to the
nets that hold still in a search from the extracted netlist (section 20
gives the reason) and writes it to benches/lib/wire_loads.sp, which loads
the replica and the fifteen undrawn words. The table below gives those
loads beside the estimates that the schematic carried before.

.. table:: Loads of the replica and the undrawn words (fF)

   ===========================  ==========  =========================
   Node                         Estimate    From the compacted core
   ===========================  ==========  =========================
   ML1                          4.0         4.57
   ML2 inside the core          none        2.15
   sense node, ML1 / ML2        none        0.55 / 0.64
   source node, ML1 / ML2       none        5.76 / 8.88
   ===========================  ==========  =========================

The ML2 load outside the core stays at its estimate of 9 fF.

20. Replica against the extracted core
======================================

With the first core and its loads on the replica, lat2 closed 3119 ps after
the sl0 edge at ss_cold (mismatch deck at nominal), over the 3.0 ns limit
before the array's own delays. More replica ML1 units did not help, because
word 15's slow latch path delayed its own ML2 start and ate the ML2 margin
(6.5 units gave lat2 at 2973 ps with 117 ps of ML2 margin, and 7 units 2899
ps with 63 ps). After compaction the core's own path was fast again. The
replica was first trimmed against word 15 alone, with the timing measures of
the mismatch deck at nominal, and with the total extracted capacitance of
ML1 (6.9 fF) and of the sense nodes (2.3 and 2.5 fF) on the replica and the
fifteen schematic words.

.. table:: First trim against word 15, margins and lat2 (ps)

   ================  ===========  ===========  ===========  ===========  =============
   ML1 / ML2 units   ff_hot m1    ff_hot m2    ss_hot m1    ss_hot m2    ss_cold lat2
   ================  ===========  ===========  ===========  ===========  =============
   5.5 / 9.5         364          312          441          446          3050
   8 / 11            154          122          223          183          2736
   9 / 10            102          121          172          198          2740
   8.5 / 10          126          140          196          214          2764
   ================  ===========  ===========  ===========  ===========  =============

Forty mismatch samples of 8.5 and 10 units gave word 15 at least 5.8 sigma
at ss_hot and ff_hot, and the array bench met every row at ss_cold (2.726
ns), ss_hot, tt and sf_cold. At ff_hot it gave 32 wrong flags, and the sleep
bench 18, every matching schematic word latched as a miss. A copy of the
mismatch deck with a schematic word beside word 15 showed the cause: at
ff_hot the schematic word crossed 206 ps after word 15, 80 ps after the
replica. Two parts of the drawn word's wiring had been carried over wrongly.

* Lumped to vss on word 15's ML1 in place of its extracted wiring, the whole
  6.9 fF delayed the first-segment crossing by a further 98 ps. Much of the
  total couples ML1 to nets that switch with it (ML2, en2_n, the sense
  amplifier's own nodes), so a lumped total overstates the load.
* The mirror drains of the drawn sources (sa) carry 8.7 and 13.1 fF of
  wiring. They sit near vddml before the window and pass that charge to the
  line when the enable opens, which the schematic words lacked.

The include now takes each node's capacitance to the nets that hold still in
a search (supplies, bias lines, word and bit lines and storage nodes), the
source nodes included, and the replica and the schematic words carry the
same loads. The schematic words still cross about 70 ps after word 15 at
ff_hot and 30 ps at ss_cold, so the replica was trimmed again against them,
with word 15 measured beside them.

.. table:: Trim against the schematic words, margins and lat2 (ps)

   ================  ==========  ==========  ==========  ==========  =============
   ML1 / ML2 units   word 15 m1  word 15 m2  schem. m1   schem. m2   ss_cold lat2
   ================  ==========  ==========  ==========  ==========  =============
   7 / 9             91          89          19          39          2663
   6.5 / 8.5         121         132         49          94          2727
   6 / 8.5           169         161         97          134         2775
   6 / 8             169         195         97          168         2818
   ================  ==========  ==========  ==========  ==========  =============

The margins in the table are at ff_hot, where they are smallest. Six ML1
units and eight and a half ML2 units were taken. The 40-sample runs of that
design (signoff sim, mismatch bench, extracted core) gave word 15 the
margins below.

.. table:: Window margin of word 15 over 40 mismatch samples (ps)

   ========  =======  ======  =====  ======  =======  =====  ======  =======
   Corner    ML1      sigma   worst  sigmas  ML2      sigma  worst   sigmas
   ========  =======  ======  =====  ======  =======  =====  ======  =======
   ss_hot    232.9    17.9    204.8  13.0    219.8    25.7   174.8   8.6
   ff_hot    172.6    13.9    148.3  12.5    175.4    18.2   148.4   9.6
   ========  =======  ======  =====  ======  =======  =====  ======  =======

The sigmas column is the mean over the sigma. No mismatch run was made on a
schematic word. Taking word 15's spread for them, their nominal margins at
ff_hot (97 ps on ML1 and 134 ps on ML2) are 7.0 and 7.4 sigma. At nominal the
steps at ss_cold compare with the design before the trim as below. The
trimmed figures come from the mismatch deck with a schematic word added
beside word 15, which loads the search and timing lines by one more word.

.. table:: Sense steps at ss_cold (ps after the sl0 edge)

   ==============================  ======================  ======================
   Step                            0c11cec, schematic      trimmed, extracted core
   ==============================  ======================  ======================
   dis falls                       343                     345
   word 15 sense node, ML1         1042                    1012
   schematic word sense node, ML1  -                       1042
   done1                           1353                    1237
   lat1 closes                     1561                    1448
   share rises                     1745                    1635
   word 15 sense node, ML2         2224                    2308
   schematic word sense node, ML2  -                       2242
   done2                           2727                    2522
   lat2 closes                     2976                    2775
   dis rises                       3745                    3550
   ==============================  ======================  ======================

Delay is worst at ss_cold, where the 40-sample runs are not taken. Twelve
samples there (signoff sim, mismatch bench, ss_cold, samples 12, outside CI)
gave word 15 an ML1 margin of 225.1 ps (sigma 18.2 ps, worst 205.0 ps) and
an ML2 margin of 222.8 ps (sigma 38.4 ps, worst 175.2 ps), 5.8 sigma, with
no false match or false miss. The ML2 spread at ss_cold is the widest of the
three corners.

21. Planted faults of the core and the slice
============================================

The circuit fault first tried on the slice bench took share from lat1's near
end. It was not caught at any corner, because en2 rises with the window and
a matching word's ML2 source starts from its own first-segment crossing, so
the share step is not on the path that the flags depend on. The fault that
is kept closes lat2 with done1 in place of done2 (tests/faults/
lat2_on_done1.patch). The slice bench then latches word 15 as a miss in its
matching searches, two wrong flags at every corner. The layout fault ties
the dummy ring's gates to vbp (tests/faults/dummy_gate_on_vbp.patch), which
LVS reports as an extra device.

22. Delay of a search with every digit masked
=============================================

Once the search delay was taken over every search of the array case, the
first array runs over the added searches ended without figures: the
measurement timed each search from the first search-line crossing in its
cycle, and in the search with every digit masked no line rises, so it picked
the fall of the previous search's lines, after sld had risen. The delay is
now timed from the first rising search line, and a search in which none
rises has its flags and energy judged but no delay.

23. Sleep bench at sf_cold with the extracted core
==================================================

The CI run of commit 75db0bf (5334 s wall time on 8 cores) met every other
locked row at every corner on the extracted core, but the sleep bench at
sf_cold stopped at its operating point, so the sleep_errors row had no value
there. Its log shows direct Newton, dynamic gmin stepping, true gmin
stepping and source stepping all failing, after 2272 s, with every node at
NaN and node ibias named as the trouble.

The operating point of that run's deck at sf_cold was then run by hand on
copies of it (tran 10p 20p, scratch folders, outside CI):

.. table:: Operating point of the sleep deck at sf_cold

   =========================================  ======================================
   change to the deck                         result
   =========================================  ======================================
   none                                       every homotopy fails, as in CI
   .ic on the stored data removed             dynamic gmin stepping converges, 41 s
   .ic made .nodeset                          converges in 81 s, but word 0 digit 0
                                              loses its data (d1 at 0 V, not 1.08 V)
   itl1=500, gminsteps=50, srcsteps=50        every homotopy fails
   hints on the 13 ml_bias nodes only         dynamic gmin stepping converges, 502 s
   hints on every node, from the tt solution  direct Newton converges, 56 s
   tran with uic (no operating point)         runs, but vbp starts from 0 V and at
                                              ff_hot is still 0.24 V off its settled
                                              value at the first search (27.5 ns),
                                              so lat2 never closes there
   =========================================  ======================================

The runs point at ml_bias. With the stored data held by .ic, no homotopy
reaches its operating point at the slow-NMOS, cold corner, while hints on its
13 nodes alone are enough. The other corners, and the array deck, which has
no .ic, converge without hints. The uic run also shows that
ml_bias started from 0 V with no wake boost takes well over 25 ns to settle.
That start is not a real power-up (every supply is at full value at once),
so it is recorded here and not judged.

Fix: the sleep deck gives ml_bias's nodes .nodeset hints near their tt
operating point, written in terms of vdd where the node sits below a
supply. They are starting guesses only, and the stored data stay on .ic.
The hints of the table above were the tt values scaled to 1.08 V. With the
committed hints the sleep bench found its operating point by dynamic gmin
stepping at every corner and returned every flag (signoff sim at the five
corners on the decks of commit 8e636f3, then the CI run of commit 4dff343).
They name the extracted core's flat nodes, so a run on the schematic core
ignores them with a warning.

24. CI time and the truncation-error factor
===========================================

The CI run of commit 75db0bf took 5334 s, over the 75 minutes that CI may
take. Its array runs took 3358 to 3548 CPU seconds a corner and its sleep
runs 1263 to 1713 (2272 at sf_cold, where the operating point failed), so
the array runs alone set the wall time. Both decks hold an XSPICE device
(the sequencer through d_cosim), and with one ngspice tightens the
truncation-error factor trtol from its default of 7 to 1 for the whole
circuit, which shortens every step that the error control takes. The
sequencer's edges are bounded by the maximum step (100 ps in the array deck,
0.5 ns in the sleep deck), not by trtol, so the control variable xtrtol can
set the factor without moving them.

The array bench was run by signoff sim at each corner with xtrtol at 7
(tt and ss_cold on commit 057febd with only that line changed, the other
three corners on the decks of commit 8e636f3), and at ss_cold with 3. The
table below sets them against the CI run of 75db0bf, which used trtol 1.
CPU times at 7 and 3 were taken with eight runs on the eight cores.

.. table:: Array bench by truncation-error factor

   =======  =================  =================  ==============  ==============  =============
   Corner   delay, 1 / 7 (ns)  delay, 3 (ns)      wl peak, 1 / 7  wl peak, 3      CPU, 1 / 7 / 3
                                                  (mV)            (mV)            (s)
   =======  =================  =================  ==============  ==============  =============
   tt       1.960 / 1.958      -                  22.8 / 23.6     -               3396 / 1516
   ss_cold  2.759 / 2.763      2.760              21.3 / 13.6     20.2            3430 / 1481 / 1998
   ss_hot   2.694 / 2.698      -                  20.5 / 18.2     -               3358 / 1527
   ff_hot   1.632 / 1.628      -                  26.1 / 21.4     -               3548 / 1767
   sf_cold  2.308 / 2.307      -                  19.5 / 16.1     -               3414 / 1606
   =======  =================  =================  ==============  ==============  =============

At 7 the search delay moved by at most 4 ps and the energy at tt by 0.03 %,
but the word-line peak, a short coupled glitch, read up to 7.7 mV low
because the wider steps stepped over it. At 3 it came within 1.1 mV of the
trtol 1 figure at ss_cold. The array deck therefore runs at xtrtol 3. The
sleep bench measures no peak; at 7 its sleep current at ff_hot (1.1259 uA),
window change (0.055 %) and wake times (13.24 ns at ss_cold, 13.29 ns at
ss_hot) matched the 75db0bf run to the last digit printed there, or within
0.01 ns, in 901 to 1066 CPU seconds a corner, so the sleep deck runs at 7.
The CI run of commit 4dff343, with the array deck at 3 and the sleep deck at
7, took 3076 s on 8 cores. Its array runs took 2133 to 2330 CPU seconds and
its sleep runs 991 to 1188. Against the 75db0bf run, the search delay moved
by at most 3.5 ps and the word-line peaks by -3.1 to +1.1 mV (sf_cold read
16.4 mV against 19.5 mV), every one far inside the 100 mV limit.

25. Model of search time and energy
===================================

The model (model/topaz_model.py) takes its inputs from six block decks that
model/blocks.py writes and the model bench runs at tt (signoff sim of the
model bench on the working tree after commit dd541f4). Its energy per
search came to 2.364 pJ against the array bench's 2.382 pJ (CI run of
commit 4dff343), 0.8 % low, and its ML supply ratio to 0.429 against 0.431.

Its first search time was 1.424 ns against 1.921 ns in its own search deck.
The model took each line's crossing of the sense inverter's DC trip point as
the end of that segment, but done1 and done2 rise 0.25 and 0.26 ns later,
because the inverter slews slowly through its trip point and the latch adds
its own delay. Both delays are now read from the search deck (the replica's
line crossing the trip point to done1 and done2), and the model gives
1.939 ns.

The line capacitance from the AC deck rose sharply at 0.65 V, the trip point
at tt, because the inverter's gain multiplies its gate-to-drain capacitance
there. The capacitance is integrated only up to the trip point, so the deck
now stops at 0.55 V and the model holds the last value above it.

With en2_n no longer gated by the first segment (tests/faults/en2_ungated.patch),
the model bench gave a ratio of 1.056 and an energy of 3.292 pJ at tt, so the
row on the model's ratio catches that slip (signoff sim of the patched copy).

26. Sequencer at transistor level
=================================

The sequencer bench (benches/sequencer_power.py) runs the OpenROAD flow into
its own folder, writes the routed database out as Verilog with supply pins,
turns it into SPICE with Yosys (flow/gate_spice.py) and simulates it with the
kit's standard-cell netlists, each routed net loaded by its SPEF capacitance.

The first netlist failed at the operating point. Yosys, reading the Liberty
cells as black boxes, orders their ports alphabetically, so write_spice gave
dfrbpq_1 as CLK D Q RESET_B against the kit's Q CLK D RESET_B. The black
boxes are now made from the kit's own .subckt lines. A sleep run that ended
exactly at the end of its averaging window read as ending before it in
floating point, so both runs now stop 1 ns after their last window. The
energy run took over 20 minutes over the whole array case at reltol 1e-4;
it now stops after the last counted search and runs at 1e-3, which moved
each cycle's energy by at most 1.2 % (tt, first 50 ns).

With signoff sim at each corner (tree of commit f8bcd0c with the bench
added), the sequencer drew 4.006 uA in sleep at ff_hot with CLK stopped and
0.076 uA at tt, and 3.519 pJ a search at tt (4.650 pJ at ff_hot). A run with
a supply for each group of cells gave the parts below.

.. table:: Sequencer by cell group

   ==========================================  ====================  ===================
   Group                                       sleep, ff_hot (uA)    energy, tt (pJ)
   ==========================================  ====================  ===================
   84 flip-flops                               1.89                  1.87
   clock-tree buffers                          0.34                  1.16
   other logic, enable multiplexers included   0.75                  0.16
   port buffers (71 inputs, 77 outputs)        0.87                  0.33
   ==========================================  ====================  ===================

The macro's sleep limit covers the array and its periphery, which draw
1.126 uA at ff_hot, and its energy limit the macro's own supplies, 2.382 pJ
at tt. The sequencer was not budgeted in either. With it, the macro draws
about 5.1 uA in sleep and takes about 5.9 pJ a search. Every flip-flop is
clocked in every cycle, so clocking sets both figures. Clock gating of the
address, data and key registers and dropping the flow's port buffers are
the changes that would lower them; neither has been made. Both sequencer
figures are reported rows, and the totals are recorded as goals of the
macro's configuration.

27. Model's search deck loaded unlike the macro
===============================================

Reading the model's search deck beside the macro's netlist showed three
differences. The dummy search line carried 17 compare gates and the 27 fF
lumped load, where the macro gives it the 27 fF alone, which stands for its
wire and gates together, so the dummy line was loaded twice over. The
probe words' MATCH outputs had no 10 fF wire load. And the deck held its
own copies of the macro's wire loads (18, 27 and 30 fF), which could drift
from tools/make_netlists.py. The deck now imports the loads from
tools/make_netlists.py, gives the dummy line the lumped load alone and
loads each MATCH with its wire.

With signoff sim of the model bench at tt on the corrected tree, the first
step (search-line edge to en1_n) fell from 0.180 to 0.164 ns, the search
time from 1.939 to 1.923 ns and the energy rose from 2.364 to 2.366 pJ,
0.64 % below the array bench's 2.382 pJ. The ML supply ratio stayed 0.429.

28. Match-line load of a word storing (1,1)
============================================

A word storing (1,1) in every digit and searched with every digit masked
must match, and at ff_hot it was latched as a miss. Each compare stack had
its data device on the match-line side (ML-D1-SLB and ML-D2-SL). A digit
storing 1 or 0 then hung one inner node on the line, X none and (1,1) two,
while the replica carried one a digit, so a word of (1,1) digits carried
more line capacitance than the replica and crossed after done. The slice
bench with the case added (word 15 written again with (1,1) and searched
with every digit masked) gave one wrong flag at ff_hot on the old cells
(commit 8d8951e with the new slice generator, signoff sim at ff_hot). The
same deck on that tree stopped at tt with a time step too small on node
ibias at 0.45 ns, so no tt figure of the old cells was taken.

The stacks are now ML-SLB-D1 and ML-SL-D2. An inner node joins the line
only while its search line is high, which is one node a digit for any
unmasked key and none for a masked one, whatever the cell stores. The
replica cell is two stacks of the same order with their data gates tied to
vss, so it carries exactly the load of a matching word for every key and
each search line still sees one gate a cell. The drawn core follows the cell
(DRC clean, LVS matched, core_function met at every corner, signoff run of
signoff/sense_core.toml on commit a5282d3).

The cost was measured on the stack change alone. The table below compares
the old cells (commit 8d8951e) with the new ones (commit a5282d3).

.. table:: Cost of the stack order

   ==============================================  ===============  ===============
   Figure                                          ML-D-S stacks    ML-S-D stacks
   ==============================================  ===============  ===============
   word bench match delay, ss_cold (ns)            2.429            2.427
   word bench match delay, tt (ns)                 1.780            1.778
   word bench window margin, ff_hot (ps)           98.51            98.17
   mismatch deck at nominal, ff_hot, ML1/ML2 (ps)  171.5 / 169.4    171.2 / 169.7
   mismatch deck at nominal, ss_hot, ML1/ML2 (ps)  231.0 / 213.8    230.4 / 214.0
   model energy per search, tt (pJ)                2.366            2.366
   ==============================================  ===============  ===============

The word bench figures come from tools/crossings.py at the five sign-off
corners on each tree, the mismatch figures from signoff sim with no
mismatch samples, and the energies from the model bench at tt. The change
costs nothing that these runs resolve, because every word in those benches
stores 1 or 0 and sees one inner node a digit in either order. With the new
cells the slice bench returned every flag at the five corners, the (1,1)
searches included (signoff sim on commit 9de57de).

29. Model of the lines through the window
=========================================

The model stopped ML1 at its trip point and charged ML2 alone from done1 to
share. Its search deck shows ML1 rising on to 1.09 V at tt until en1_n
turns off, ML2 at only 0.24 V at share, and the pass pair handing over
about 5 fC before it cuts off near 0.6 V on ML2. The model now integrates
both lines in fixed-count steps with the deck's moments for the start,
en1_n's turn-off, the replica's en2_n and share, and takes the pass pair's
current from a DC table of cs_pair.

Each segment's rise must lie within 10 % of its own block deck. The
attempts are listed below, with the error of ML1 and ML2 at tt, ss_hot and
ff_hot (signoff sim of the model bench at each corner).

.. table:: Modelled segment rise against the search deck (%)

   ==================================================  ==============  ==============  ==============
   Model                                               tt              ss_hot          ff_hot
   ==================================================  ==============  ==============  ==============
   start charge dropped on the line at once            7.3 / 6.7       13.4 / 12.5     0.5 / 12.6
   source from a step deck, inner node a fixed load    12.5 / 11.4     4.8 / 1.1       10.7 / 10.9
   step deck and inner nodes by their DC slopes        3.64 / 7.54     4.56 / 2.92     4.56 / 10.71
   the same, after the window's energy cut             2.76 / 4.22     3.57 / 1.15     4.06 / 18.63
   inner-node load from a ramp deck, not taken         4.33 / 7.81     -               6.26 / 13.44
   lines start from the deck's levels at the start     0.64 / 8.32     1.68 / 3.44     3.84 / 5.64
   ==================================================  ==============  ==============  ==============

The first row came from development trees before commit 1b1ea00, the
second from a hand run of the step deck on development block results, and
the third from the model bench on commits c2ed29f (tt) and ecae1ea (ss_hot,
ff_hot), the fourth on commit 858e432, which holds the energy cut of
section 30, the fifth from hand runs on the block results of commit 82040d6
(ss_hot not run), and the last on commit ba1137e. Taking the line's start at dis's mid-supply crossing instead of a
quarter of the supply had left ML1 13.5 % short at tt.

Hand runs of the ss_hot search deck, with the mirror drains, the bias lines
and the replica's ML1 current saved, gave three causes of the first
model's error. vbp and vbpc droop by about 25 mV when the sources open and
stay down through the window, so every source gives about 11 % above its
DC current. The start charge of the mirror drains arrives over about
150 ps, and part of it goes into the discharge device before dis is off.
At low line levels the enable is saturated, so its inner node barely
follows the line. The model now takes each source's current as its DC
current against line voltage times the gain that a step deck on the search
deck's bias load gives through the measured enable edges, and loads the
line with each inner node's capacitance times its DC slope against the
line.

With the energy cut of section 30, en1_n turns off earlier and the ML2
rise at ff_hot missed by 18.6 %. The model's ML1 at en1_n's turn-off read
0.03 to 0.05 V low and its ML2 at share 0.035 to 0.039 V low at every
corner. Hand runs of the ff_hot search deck, with ammeters in series with
the replica's enable drains and the pass pair, gave the cause. The search
lines couple into both lines while dis is turning off, so neither is empty
when the window opens: ML1 holds 0.044 V and ML2 0.026 V at ff_hot (0.018
and 0.024 V at tt). ML2 carries that offset whole into its level at share.
The model's lines now start from the levels that the search deck gives the
replica and the matching word at the window's start, and every rise lies
within 10 % at the three corners, so both rise rows gate there. Two errors
still cancel in ML1. The model's ML1 source gives about 18 % more charge
than the deck up to en2_n, while its line capacitance with the inner-node
load is about 12 % high.

A word's second source starts when its en2_n (out1 and en2) falls, so the
model takes the later of the word's out1 and en2, both read from the
search deck. In every run en2 rose 0.44 to 0.53 ns before a matching
word's out1, so the word's own ML1 crossing moves its ML2 start, and the
ML1 terms stay in the ML2 sigma (22.5 and 11.2 ps of 32.1 ps at ff_hot on
commit f95bd6a). The model's ML2 sigma is therefore wider than the
mismatch bench's for word 15 (18.2 ps at ff_hot). The cause of that gap has
not been found.

The error rates are given per search of the whole macro (16 words, both
segments) at the two-sided 95 % chi-square bound of 40 samples. The
false-match sigma includes the spread of a missing line's hold level, and
the noise includes the ML source's current noise integrated on the line
over its own rise (1.37 and 0.80 mV at tt) beside the sense inverter's
input noise (0.31 and 0.34 mV). The noise is an estimate from .noise. The
source-noise deck holds vbp and vbpc on 1 nF, because bias noise is common
to the word and the replica.

The model's tests compare energies, charges and times relatively, with no
absolute tolerance, and give known answers for every equation, search_time
and error_rates included. Each slip below was planted by hand in a scratch
copy of the model and failed at least one test (tests/test_model.py): a
doubled slice charge, a doubled line energy, a zeroed static energy, a
flipped charge sign, a dropped latch step, a swapped segment's sigma, a
dropped noise term, a halved noise bandwidth (at the call and in the
equation), en1_n's turn-off ignored, the pair current dropped, one word a
search in place of sixteen, the hold-level spread dropped, a one-sided
sigma bound, the step-deck gain inverted or divided by the wrong current,
the inner-node load kept after en1_n's turn-off, the ramp of the enable
halved, and the later of out1 and en2 taken as the earlier.

30. Energy of the sense window
==============================

At commit a5282d3 the model bench gave 2.366 pJ a search at tt, and the
array bench 2.382 pJ (CI run of commit 4dff343). Of the model's figure,
744 fC came from the VDDP of sense_timing and the dummy-line driver. A copy
of the model's search deck with an ammeter on each timing line and a supply
for each pull-up of sense_timing split one search at tt. Each of the six
lines took 65 to 75 fC, about half of it the 30 fF of wire, and its driver
10 to 15 fC more. The inner nodes of sense_timing took about 210 fC (run 46,
startn 29, runn 24, l2n 24, done1n 20, shn 19 and l1n 18), and the
dummy-line driver 66 fC.

en2 now falls after lat2 closes rather than with the window's end, so the
second-segment sources stop once MATCH is latched. Only dis can disturb a
closed latch, and dis still waits for lat2's far end and the hold time
(design review, R3). A first form gated by done2 loaded the replica's
output, delayed done2 by 37 ps and raised the replica's VDDP charge from 58
to 72 fC, so share gates it instead, which is low at every window start and
is not driven by the replica. en1_n turns off 128 ps after done1 at tt
instead of 235 ps, and 205 ps instead of 368 ps at ss_cold. A matching
word's ML1 then reaches share at 1.061 V instead of 1.068 V at ss_cold, and
the step from share to the word's ML2 crossing grew from 683 to 692 ps. The
discharge devices went from 0.5 to 0.3 um and the en2 PMOS of cs_pair from
0.5 to 0.3 um, and pull-ups that only act at the window's end were halved.
The stand-in gate loads of the benches and the model are now read from the
cells (tools/make_netlists.py), so they follow any later resize.

The following were simulated on the mismatch deck at nominal and not
taken. An enable device of 0.5 um on the ML1 sources delayed word 15's ML1
crossing by 64 ps at ss_cold. cs_pair's NAND pull-downs at 0.4 um started
the ML2 source 23 ps later at ss_cold. A 1.6 um pull-down on en1_n's done1n
input delayed en1_n's fall by 25 ps and MATCH by 39 ps at tt.

The array bench on commit a2e68a0 (signoff sim at tt and ss_cold) gave
2.261 pJ a search at tt, search delays of 1.892 ns at tt and 2.696 ns at
ss_cold, and no wrong flags. The ML supply ratio rose from 0.431 to 0.456,
over the 0.45 that the design keeps below the specification's 0.5. The
array's all-match search masks every digit, so its lines carry no inner
node and reach the rail early, and with en2 falling after lat2 the
matching words' second segments now stop below it. The model puts the
ratio at 0.417, because its matching-word charge comes from a probe word
searched with an unmasked key, and so it does not follow this change.

Three changes to bring the ratio back under 0.45 were run on the array
bench at tt (signoff sim on commit 337588f with sense_timing changed, the
array case of section 28), with the unchanged design beside them.

.. table:: ML supply ratio at tt, array bench

   =====================================================  ======  ===============
   sense_timing                                           Ratio   Energy (pJ)
   =====================================================  ======  ===============
   as of commit a2e68a0                                   0.4563  2.240
   en2 falls from the delayed lat2 (lat2d)                0.4519  2.255
   narrow pull-down through lat2 (0.6 um and 0.6 um)      0.4498  2.251
   lat2d and a faster en1_n (xfp2 8 um, xd1n 2.4 um)      0.4503  2.270
   =====================================================  ======  ===============

A faster en1_n turn-off lowered the all-miss energy by only 2 fJ, because
most of a missing word's first-segment charge flows before done1. The
narrow pull-down was taken, so en2 falls slowly after lat2 and the ratio
sits at 0.4498, with no margin to 0.45. A larger cut of the all-miss energy
needs en1_n to turn off from the replica's sense node rather than from
done1, two gates earlier, which changes the replica's ports and was not
made. The slice bench met at the five corners with the narrow pull-down.

31. Sleep case with the drawn word matching
===========================================

The sleep bench's case never made word 15, the word on the drawn core, a
matching word, so after wake the drawn word was only checked for false
matches. The sleep case now sets word 15's X digits alternately to 0 and 1.
Its data are the key of the search before sleep and of the first search
taken after wake, and the next search misses it on digit 15 alone. The
keys of words 3, 14, 1 and 13 follow as before. On the extracted core
(signoff sim of the sleep bench on commit 7bd9d3a) every flag was correct,
with a wake of 12.31 ns at tt and 13.26 ns at ss_cold.

32. Wide boost copies in ml_bias
================================

The ml_bias bench missed its bias-recovery criteria at two crossings: vbpc
131.7 mV low 10 ns after wake at ff_cold (at most 85.2 mV) and vbp 21.85 mV
low at ss_cold_1v32 (at most 17.4 mV). Each wake-boost copy is one wide
finger, while its leg is built of narrow devices, and in this kit a wide
single finger does not scale from a narrow one by width. While wake_boost
was high, vbpc at ff_cold therefore ended at 195.5 mV against 459.7 mV.

Three attempts were made, each judged first on the ml_bias bench through
tools/handrun.py on commit 7bd9d3a. The table below gives the errors 10 ns
after the end of sleep.

.. table:: Bias error after wake, ml_bias bench (mV)

   ==================================================  ===============  ==================
   Change                                              vbpc, ff_cold    vbp, ss_cold_1v32
   ==================================================  ===============  ==================
   none                                                -131.7           -21.85
   1: cascode-bias copy of 16 fingers of its leg       -18.86           -22.10
   2: reference copy of 8 fingers of its leg           -132.3           -0.01
   3: both                                             -23.43           +3.26
   ==================================================  ===============  ==================

Attempt 3 met at every crossing and sign-off corner (at most 15.23 mV of
vbp and 36.09 mV of vbpc, tools/crossings.py on commit f5753a9). Its drawn
core passed DRC, LVS and the core bench, at 1906 um2 against 1678 um2. The
sleep bench on it (signoff sim at ss_cold and ff_hot) returned every flag,
but at the first search after wake it left vbpc 119.9 mV high at ff_hot,
against 23.5 mV low with the committed copies, and vbp 44.1 mV high at
ss_cold, against 7.7 mV. The unit bench holds every source disabled. In the
macro the sources are disabled only as vddp returns, and the clamps release
as the boost ends, so vbpc rises after the boost, and the mismatched copies
happened to offset part of that rise. Attempt 3 was reverted (commit
272d248), and the two crossings stay listed misses (doc/crossings.rst,
section 5.1). A mend needs a unit bench that drives its loads' enables from
a waking vddp and releases the clamps as the macro does, or a wake boost
held through the clamp release, which costs one cycle of wake.

33. Window margin spread after the stack order
==============================================

The 40-sample mismatch runs of the CI run of commit 203e2a0 gave word 15 a
wider spread of window margin than the design before the stack change. The
table below compares them (mean, sigma and worst in ps).

.. table:: Window margin of word 15 over mismatch samples (ps)

   ===================================  ==================  ==================
   Run                                  ss_hot ML1 / ML2    ff_hot ML1 / ML2
   ===================================  ==================  ==================
   commit 4dff343, 40 samples, sigma    17.9 / 25.7         13.9 / 18.2
   commit 203e2a0, 40 samples, mean     228.7 / 205.5       172.6 / 185.3
   commit 203e2a0, 40 samples, sigma    23.9 / 42.5         17.2 / 31.1
   commit 203e2a0, 40 samples, worst    173.6 / 113.0       130.9 / 127.8
   ===================================  ==================  ==================

No sample gave a false match or a false miss, and the smallest margin is
4.8 sigma of the new spread from the mean (ML2 at ss_hot). Twenty samples
at ff_hot on each side of the stack change alone (signoff sim of the
mismatch bench on commits 8d8951e and a5282d3) gave sigmas of 13.1 / 22.2
ps and 17.4 / 30.8 ps, so the wider spread comes with the stack order and
not with the energy cut of section 30. The mean margins did not move. The
cause has not been found. Each sample draws its mismatch by device order,
so the draws differ between the two netlists, but the rise of the ML2
sigma at 40 samples is far outside the sampling error of the estimate. The
spread stays open in signoff/pending, against the design's aim of a sigma
within 10 % of the earlier one. One candidate cause has not been tested yet.
The search device now sits on the match line, so a search-line edge couples
into the line through its overlap directly rather than through an inner
node, and the window opens from a start level of 0.01 to 0.04 V that the
search-line edges leave behind (section 29). A spread of that level from
sample to sample, through the search-line drivers' edge times and the
discharge device, would add to the crossing time.

Section 34 shows that neither the stack order nor that start level widened
the spread. The rise in these runs came from the draws.

34. Window margin spread by device group
========================================

tools/mismatch_groups.py runs the mismatch deck, as signoff writes it with
the extracted core, with the kit's draws scaled device by device. A device
left out keeps its draw at zero while every other device draws exactly what
it draws in the full run, so the group runs of one seed add up to its full
run (seed 2 at ff_hot: 172.77 / 127.79 ps in full against 171.13 / 177.23
ps at nominal, as signoff gave it). The groups are word 15's compare stacks,
its storage cells, its sense slice and cs_pair, the replica word with its
amplifiers and pair, ml_bias, sense_timing, the search-line drivers and the
deck's stand-in gate loads. The first runs were made with a draft of the
script in which ml_bias and sense_timing formed one group. The table below
gives the sigma of word 15's margins (ML1 / ML2, ps) over seeds 1 to 20 on
commit 4f0e1fa.

.. table:: Window margin sigma by device group, seeds 1 to 20, commit 4f0e1fa (ps)

   ==========================  ==============  ==============
   Mismatch in                 ss_hot          ff_hot
   ==========================  ==============  ==============
   every device                24.97 / 42.06   18.06 / 29.69
   compare stacks              1.11 / 1.84     0.83 / 1.00
   storage cells               0.06 / 0.02     0.00 / 0.00
   sense slice and cs_pair     9.96 / 25.10    7.12 / 13.85
   replica word                18.85 / 26.87   12.57 / 16.17
   ml_bias and sense_timing    4.61 / 5.58     6.09 / 15.37
   search-line drivers         0.07 / 0.05     0.04 / 0.02
   stand-in gate loads         0.03 / 0.12     0.02 / 0.13
   ==========================  ==============  ==============

The sum of the group runs of each seed followed the full run within a few
picoseconds (ML2 sigma of the sums 29.23 ps against 29.69 ps at ff_hot), so
the margin is linear in the draws. The compare stacks, whose order changed,
move the margins by 1 to 2 ps. The same runs on commit 8d8951e, before the
stack order, gave 13.05 / 22.19 ps in full at ff_hot, with 0.67 / 0.62 ps
from the stacks, 8.75 / 15.88 ps from the slice, 10.70 / 14.00 ps from the
replica and 6.41 / 13.45 ps from ml_bias and sense_timing. No group's share
moved by more than the sampling error of 20 samples.

The threshold of each device was then shifted alone by its own sigma on
nominal devices (sensitivity mode of the same draft). On commit 8d8951e the
shifts summed in quadrature to 14.96 / 22.89 ps at ff_hot, on commit
4f0e1fa to 14.82 / 24.77 ps, so the stack order and the energy cut of
section 30 together raised the ML2 sensitivity by 8 % and left ML1 as it
was. The largest terms at ff_hot on commit 4f0e1fa were the NMOS of the
replica's second sense inverter (12.4 ps of ML2), the NMOS of word 15's
second sense inverter (10.2 ps), ml_bias's reference sink xmna (9.9 ps) and
its reference source unit xmra (9.3 ps), and the NMOS of word 15's first
sense inverter (6.9 ps of ML1). Every 0.5 by 0.13 um sense NMOS carries a
threshold sigma of 15 mV.

Each netlist change renumbers the devices, so seeds 1 to 40 draw anew for
every commit. The spread was therefore sampled again on seeds that no
earlier run had used. The table below gives the sigma of word 15's margins
(ML1 / ML2, ps). The runs of seeds 1 to 100 were made with signoff sim
(--samples 100), those of seeds 101 to 300 with the samples mode of
tools/mismatch_groups.py (its draft for the ff_hot runs of commits 8d8951e
and 4f0e1fa).

.. table:: Window margin sigma over fresh seeds (ps)

   ======================================  ==============  ==============
   Commit and seeds                        ss_hot          ff_hot
   ======================================  ==============  ==============
   8d8951e, seeds 1 to 100                 -               14.4 / 21.2
   4f0e1fa, seeds 1 to 100                 -               16.5 / 29.8
   8d8951e, seeds 101 to 300               23.38 / 36.39   16.90 / 26.30
   4f0e1fa, seeds 101 to 300               23.67 / 34.46   16.27 / 24.66
   ee99345, seeds 101 to 300               23.67 / 35.97   16.69 / 28.22
   ======================================  ==============  ==============

Over 200 fresh seeds the spread after the stack order equals the spread
before it at both corners, within the 5 % sampling error of such a sigma.
Seeds 1 to 100 split the two commits by more than that error, and seeds 1
to 40, which CI uses, by more still. The 40-sample sigmas that section 33
compares are such draws, and the wider spread is not a property of the
design. The design's aim, a sigma within 10 % of the earlier one, is judged
on the 200 fresh seeds and met at both corners by every commit in the table.
On commit ee99345, which holds the crossing output of section 35, the ML2
sigma at ff_hot is 7 % above that of commit 8d8951e, with the mean margin
12 % higher (193.7 against 172.2 ps), and every other sigma is below it or
within 2 %.
The margin itself still stands at 5 to 7 sigma on ML2, which the sense
inverters and the bias reference above set.

The CI run of commit 3f49b59 (the design of ee99345, seeds 1 to 40) gave
word 15 a sigma of 18.1 / 34.3 ps at ss_hot and 11.6 / 30.5 ps at ff_hot,
with worst margins of 111.6 ps (ML2, ss_hot) and 122.4 ps (ML2, ff_hot)
and no false flag.

35. en1_n turned off from the replica's crossing
================================================

en1_n turned off 128 ps after done1 at tt and 205 ps at ss_cold, against the
design's aim of 0.1 ns. done1 is the output of the replica's latch, a
0.8 um inverter that drives done1's whole load (lat1's gate, the replica's
pair and en1_n's inverter), so it rises slowly (169 ps from 10 to 90 % at
tt) and en1_n's gates wait for its late part. Five changes were simulated on
the mismatch deck at nominal devices (hand runs with the cells of commit
4f0e1fa changed). The table below gives en1_n's turn-off after done1, and
en1_n and done2 after the search edge, at tt and ss_cold (ps).

.. table:: en1_n's turn-off against done1

   ========================================================  ===========  ===========  ===========
   Change                                                    after done1  en1_n        done2
   ========================================================  ===========  ===========  ===========
   none                                                      128 / 205    1187 / 1635  1948 / 2720
   1: en1_n pull-up 8 um, done1n inverter 3.0 / 0.3 um       102 / 170    1173 / 1620  1968 / 2754
   2: replica latch output 2.4 / 1.2 um                      112 / 174    1201 / 1650  1965 / 2739
   3: crossing output from the latch node                    59 / 98      1143 / 1569  1970 / 2745
   4: crossing output from the sense node, first form        51 / 81      1117 / 1523  1951 / 2713
   5: as 4, held once lat1 has closed (taken)                57 / 91      1127 / 1537  1954 / 2717
   ========================================================  ===========  ===========  ===========

Changes 1 and 2 only move done1, so the sources run as long as before. The
replica's first amplifier now has a crossing output of its own: a
high-threshold gate on its sense node and a strong inverter that drives
en1_n's NAND in sense_timing in place of done1n. done1 keeps its latch and
still closes lat1 and starts the replica's second source. Change 3 loaded
the latch node, which delayed done1 by 26 ps and done2 by 21 ps at tt. The
sense node is driven by the sense inverter itself, so change 4 costs 7 ps of
done1 and 2 ps of done2 at tt and gains 10 ps of done2 at ss_cold.

The first form of change 4 took the crossing from the sense node alone. The
model bench at ff_hot then gave 3.297 pJ a search against 3.020 pJ before,
with the first-segment charge of a missing word up from 22.4 to 29.5 fC and
sense_timing's from 809 to 894 fC. share pulls the replica's ML1 back under
its trip point, so the sense node rose again, the crossing output released
en1_n and every first-segment source ran again until the window's end. The
mismatch deck at nominal showed en1_n falling a second time 1.51 ns after
the search edge at ff_hot, and not at tt, where the array bench had been
run. The first gate of the crossing output is now a NAND of the sense node
and the latch's latn, so it stays high once lat1 has closed. Holding en1_n
in sense_timing with lat1's l1n as a third input of its NAND instead cost
20 to 38 ps of done2 at tt, because en1_n's fall at the window's start went
through three devices. Change 5 in the table is the form taken.

The table below gives en1_n's turn-off after done1 in the model bench's
search deck, and the supply charge of the blocks in one search at tt from
its block decks, on commit ee99345 (signoff sim of the model bench at each
corner) and before the change (run C, and for ff_hot signoff sim on commit
4f0e1fa).

.. table:: en1_n after done1 and block charges

   ====================================================  ===========  ===========
   Figure                                                4f0e1fa      ee99345
   ====================================================  ===========  ===========
   en1_n after done1, tt / ss_hot / ff_hot (ps)          - / - / 84   55 / 87 / 35
   sense_timing and dummy-line driver, VDDP (fC)         706.8        700.1
   slice, miss in ML1, VDDML (fC)                        22.1         20.7
   slice, miss in ML2, VDDML (fC)                        74.4         67.8
   slice, match, VDDML (fC)                              61.8         59.6
   replica, VDDML (fC)                                   59.8         57.3
   replica, VDDP (fC)                                    62.5         95.2
   model energy at ff_hot (pJ)                           3.020        3.017
   ====================================================  ===========  ===========

The replica's VDDP now carries the crossing output and en1_n's pull-up gate,
which done1n's inverter in sense_timing carried before.

With the earlier turn-off the ML supply ratio comes down from the missing
words, so en2's pull-down through lat2 went back to 2.4 and 1.6 um, and the
matching words' second sources stop promptly after lat2 instead of running
past it to lower the ratio. The array bench on commit ee99345 (signoff sim)
gave 2.2288 pJ a search at tt (2.2511 pJ before), a ratio of 0.4348
(0.4498), a search delay of 1.900 ns at tt (1.888 ns) and 2.694 ns at
ss_cold (2.688 ns), with no wrong flag. The 2.2 pJ aim is missed by 29 fJ.
The CI run of commit 3f49b59, which holds this design, gave the same
figures at tt, 2.694 ns at ss_cold (0.306 ns inside the 3 ns limit), and no
wrong flag at any corner.

36. Regression time on two cores
================================

CI must fit a machine of two cores, on which it stops at 120 minutes. The
CI run of commit 3f49b59 took 415 CPU minutes in all (user and system time
of the whole run, on 8 cores shared with other work). The runs' own
figures then were ngspice's 'Total analysis time', which this build reads
from a wall clock, so they overstated each run's CPU whenever the cores
were shared.

Each run now prints the CPU that the kernel counted for it: a deck ends
with ``shell python3 $ROOT/tools/kernel_cpu.py``, which reads utime, stime,
cutime and cstime of its ngspice process from /proc, and a command bench
prints the same sum for itself and the processes that it waited for.
tools/ci_cpu.py sums the runs a bench at a time, over corners and samples
and the planted faults' reruns, and .ci/run prints that table with the
whole run's CPU at its end. A run without its figure fails CI, and so does
a whole run over 180 CPU minutes unless signoff/pending lists it.

The cut was measured bench by bench with signoff sim, each run timed by the
kernel (/usr/bin/time), against the CI run of commit 3f49b59, whose circuits
are those of the cut. These runs shared the machine's 8 cores with one
another, and the same deck's CPU moved by up to 25 % between repeats under
different load, so the time-point and iteration counts are the steadier
guide. The tolerances are set from each row's margin at the corners where
it is judged: identical flags, search delay within 10 ps, energy and ML
supply ratio within 0.5 %, word-line peak within 5 mV, sleep current within
2 %, wake within 0.1 ns, window margin within 5 ps sample by sample.

Where the time went. On the array bench at tt (reltol 1e-4, 2556 CPU s)
the run took 12984 time points, 3371 of them rejected, and 45140 Newton
iterations of about 56 ms; device evaluation took 90 % of the time. The
sleep bench spent 1195 of its 4288 points at ff_hot in the 600 ns of sleep,
held to 0.5 ns by its step bound, and its operating point took 248 CPU s
at ff_hot and about 620 s at sf_cold, where the plain Newton start failed
after its 100 iterations at every corner before gmin stepping found the
point. The mismatch deck spent 4760 iterations in its transient. The
sequencer bench routed the sequencer at each of its two corners (239 s
each) and ran both its transients at both corners. The model bench at tt
(273 CPU s) spent 74 s in its search deck (1618 time points, 272 of them
rejected, 6403 iterations), 77 s in its capacitance deck, which ran 184
operating points where the model needs 100, and about 2.2 s in each of
its 40 mismatch samples, nearly every point of which sat at the ramp's
200 ps step bound.

.. table:: Changes taken, by bench

   ==========  =======================================================================  ==================
   Bench       Change                                                                   CPU, before/after
   ==========  =======================================================================  ==================
   array       reltol 3e-4; stop 0.5 ns after the last search's close edge (188 ns)     2556 / 1755 s, tt
   array       trapezoidal integration in place of gear, at reltol 3e-4                 1558 / 1184 s, tt
   sleep       sleep windows 255 to 455 ns, from where the bit lines and vddp have      1432 / 684 s, tt
               settled at ff_hot; reltol 1e-3; noopiter; stop at the last read flag;
               only the vectors that the post reads saved
   sleep       step bound 10.05 ns from 60 to 450 ns, by stop and resume, and           972 / 918 s,
               0.5 ns elsewhere                                                         sf_cold;
                                                                                        610 / 562 s, tt
   mismatch    reltol 1e-3; step bound 20 ps (was 10 ps); stop after the last flag      26 / 16.7 s a
                                                                                        sample
   mismatch    .nodeset hints of the state before the first search (supplies,           739 / 599 s,
               word 15's data, the nodes held at a supply while hold is high)           ss_hot; 607 / 561 s,
                                                                                        ff_hot, 40 samples
   sequencer   one routing a run, shared by its corners; sleep run reltol 1e-3 and a    2490 / 798 s,
               5 ns step bound, energy run a 1 ns bound; each case only at the corner   both corners
               where a row judges it (sleep at ff_hot, energy at tt)
   flow        the flow bench takes the sequencer bench's routing (flow/routed.py),     215 / 0 s of
               and whichever of the two runs first routes for both                      routing
   model       search deck on KLU with gmin stepping from the start; sense-node         273 / 182 s, tt
               capacitance only at the two levels around half of VDDML (100 of 184      290 / 197 s, ss_hot
               operating points); mismatch samples stopped at 0.75 of the supply,       315 / 192 s, ff_hot
               above the highest level that they read (0.57), at reltol 1e-3
   ==========  =======================================================================  ==================

.. table:: Figures of the changed benches against the CI run of commit 3f49b59

   ==================================  ======================  ======================  ==========
   Row and corner                      Before                  After                   Tolerance
   ==================================  ======================  ======================  ==========
   array flags, five corners           0 in 14 searches        0 in 14 searches        identical
   search delay tt / ss_cold (ns)      1.90040 / 2.69438       1.89795 / 2.69783       10 ps
   search delay ss_hot / ff_hot (ns)   2.62913 / 1.58502       2.62940 / 1.58372       10 ps
   search delay sf_cold (ns)           2.23949                 2.24165 (+2.2 ps)       10 ps
   energy tt (pJ)                      2.22881                 2.23272 (+0.18 %)       0.5 %
   ML supply ratio tt                  0.434799                0.434499 (-0.07 %)      0.5 %
   word-line peak, five corners (mV)   10.38 7.47 8.12 15.70   10.40 8.04 8.16 15.68   5 mV
                                       10.21                   10.17
   sleep flags, five corners           0                       0                       identical
   wake ss_cold / ss_hot (ns)          13.2295 / 13.2687       13.2469 / 13.3035       0.1 ns
   sleep current ff_hot (uA)           1.1403                  1.1417 (+0.13 %)        2 %
   sleep settled ff_hot (%)            0.0521                  0.0197                  at most 5
   mismatch flags, 80 samples          0                       0                       identical
   window margin, worst change (ps)    -                       +1.71 ss_hot,           5 ps
                                                               -2.79 ff_hot
   sequencer sleep current ff_hot      4.00223 uA              4.00224 uA              2 %
   sequencer energy tt (pJ)            3.51864                 3.52123 (+0.07 %)       0.5 %
   model flags, three corners          0                       0                       identical
   model energy tt (pJ)                2.23573                 2.23573                 0.5 %
   model random-key energy tt (pJ)     2.31744                 2.31744                 0.5 %
   model ML supply ratio tt            0.399395                0.399395                0.5 %
   model ML1 rise error (%)            0.32698 1.86640         0.32698 1.86640         0.5 point
                                       3.49828                 3.49825
   model ML2 rise error (%)            7.25435 3.12323         7.25435 3.12323         0.5 point
                                       7.35077                 7.35056
   model window margin 1 (ps)          214.880 / 110.792       214.880 / 110.778       5 ps
   model window margin 2 (ps)          288.860 / 168.033       288.860 / 168.108       5 ps
   model timing sigma 1 bound (ps)     19.8712 / 23.2773       19.8720 / 23.2796       2 %
   model timing sigma 2 bound (ps)     27.8340 / 43.4687       27.8334 / 43.4695       2 %
   model false-miss bound (log10)      -8.3542 -23.5981        -8.3549 -23.5992        0.1 decade
                                       -3.0450                 -3.0478
   model false-match bound (log10)     -133.619 -70.126        -133.628 -70.126        0.1 decade
                                       -168.903                -168.888
   ==================================  ======================  ======================  ==========

The word-line peaks in both columns are read with the corrected measure
below. The sleep windows' move changes the sequencer bench too, which takes
its windows from the same plan: its sleep current at ff_hot read 3.9899 uA
(-0.31 %) and its window change 0.098 %. At the corners where the sleep
rows are not judged the slow corners have not settled by 255 ns, so the
sleep current there reads higher (tt 0.0191 to 0.0244 uA) and the change
between windows larger (tt 8.5 to 28.1 %); they had not settled at 655 ns
either, and no row is judged there.

The array rows' after column is the trapezoidal rule at reltol 3e-4 (signoff
sim at each corner, in clones of commit 230cad6, whose array circuits are
those of 3f49b59). The array bench's solver was chosen from the runs below,
signoff sim in clones of d4587c4 with the machine's 8 cores busy, so the CPU
figures of one column compare with each other only roughly. Each change is
against the CI run of commit 3f49b59 (gear, reltol 1e-4, trtol 3).

.. table:: Array bench solver settings

   ==============================  =======  ========  ===========  ==========  ===========  ==========
   Setting                         Corner   CPU (s)   Delay (ps)   Energy (%)  Ratio (%)    WL (mV)
   ==============================  =======  ========  ===========  ==========  ===========  ==========
   gear, reltol 3e-4, trtol 3      tt       1558      -5.6         +0.00       -0.18        10.44
   gear, 3e-4, trtol 5             tt       1359      -7.2         -0.03       -0.25        10.43
   gear, 3e-4, trtol 7             tt       1211      -11.2        -0.05       -0.52        10.38
   gear, 5e-4, trtol 3             tt       1320      -7.2         -0.03       -0.25        10.44
   gear, 5e-4, trtol 3             sf_cold  1375      -11.1        -           -            10.20
   gear, 5e-4, trtol 7             tt       1034      -14.1        -0.15       -0.80        10.36
   gear, 3e-4, vntol 10 uV         tt       1610      -6.2         -0.04       -0.18        10.44
   gear, 3e-4, vntol 10 uV,        tt       1571      -6.9         -0.04       -0.18        10.44
   abstol 100 pA
   trap, 3e-4, trtol 3 (taken)     tt       1184      -2.4         +0.18       -0.07        10.40
   trap, 3e-4, trtol 3 (taken)     sf_cold  1135      +2.2         -           -            10.17
   trap, 5e-4, trtol 3             tt       1046      +8.5         +0.21       -0.09        11.35
   trap, 5e-4, trtol 3             sf_cold  1004      +4.7         -           -            10.91
   ==============================  =======  ========  ===========  ==========  ===========  ==========

Every run of the table kept every flag. Gear's error moves the search delay
down as its steps widen, and at sf_cold it had already taken 8 ps of the
10 ps at reltol 3e-4. The trapezoidal rule's smaller truncation error lets
the same reltol take 5330 accepted points against 6873 at tt, with 25243
iterations against 32713, and its figures lie nearer the reference than
gear's at 3e-4. The vntol and abstol runs show that the iterations are not
set by the absolute tolerances. Trap at 5e-4 came within 1.5 ps of the delay
tolerance at tt, too near it for a row judged at five corners.

The model rows compare signoff sim of the model bench on commit d4587c4
(before) with the same on its change (after). Where a row gives three
figures they are at tt, ss_hot and ff_hot, and where it gives two they are
at ss_hot and ff_hot. Every row kept its met or missed state at every
corner. The mismatch samples' trip points, hold levels and source currents
were unchanged to the microvolt by the earlier stop (seeds 1 to 6 at tt),
since the points before it are those of the whole ramp.

The sleep bench's step bound was then lifted in sleep. The bound only
serves the sequencer's edges, which d_cosim places on the analog time
points, and nothing switches once the clock has stopped at 55 ns. The deck
gives tran no tmax, so the bound is its tstep of 0.5 ns. The run stops at
60 ns, where set nostepsizelimit lifts the bound to a fiftieth of the run
(10.05 ns), and resumes. At 450 ns, 7.5 ns before the wake edge, the
variable is unset and the 0.5 ns bound returns. Each stop condition stays
met once reached, so it is deleted before the next resume. The span from
60 to 450 ns then took 46 time points at sf_cold against 780 before, and
the rest of that run changed by at most six points.

The split deck was run by hand with ngspice, each run pinned to one core,
on the signoff run deck of commit d4587c4 with only its control block
changed, and the committed deck by signoff sim at ss_hot and ff_hot, which
gave the same figures. The table below sets it against that deck unchanged
(signoff sim) and the CI run of commit 3f49b59. The CPU at ss_hot and
ff_hot is that of the signoff sim runs, before and after.

.. table:: Sleep bench with the step bound lifted in sleep

   ==================================  ==========  ==========  ==================  ==========
   Row and corner                      3f49b59     d4587c4     Split bound         Tolerance
   ==================================  ==========  ==========  ==================  ==========
   sleep flags, five corners           0           0           0                   identical
   wake ss_cold (ns)                   13.2295     13.2469     13.2472 (+17.7 ps)  0.1 ns
   wake ss_hot (ns)                    13.2687     13.3035     13.3036 (+34.9 ps)  0.1 ns
   sleep current ff_hot (uA)           1.1403      1.14174     1.14176 (+0.13 %)   2 %
   sleep settled ff_hot (%)            0.0521      0.0197      0.0328              at most 5
   CPU tt / sf_cold (s)                -           610 / 972   562 / 918
   CPU ss_hot / ff_hot (s)             -           536 / 594   466 / 513
   ==================================  ==========  ==========  ==================  ==========

The saving is small because the transient spent few iterations in sleep:
at sf_cold the split run took 7334 transient iterations against 8791, and
its operating point, which is unchanged, took about 540 of them.

The mismatch deck's operating point started Newton from zero volts, which
gave NaN at its first iteration in every sample, so every sample went
through dynamic gmin stepping, and samples 1 and 18 at ss_hot through true
gmin and source stepping too (sample 1: 1891 iterations, 10.6 CPU s, op
alone). The generator now gives .nodeset hints for the state that the deck
implies before the first search: the supplies at their own levels, word
15's cells at the data that the write stores, and the nodes that sit at a
supply while hold is high and the search lines are off (the search-line
drivers' inner nodes, sense_timing's window latch and delay chain, dis,
en1_n, crossed_n, the bias, and the sense amplifiers of word 15 and the
replica). The hints are released once the hinted solution has converged,
so each sample still finds its own point. No sample then needed a homotopy
(ss_hot samples 2 and 3: 51 and 54 iterations, 0.8 CPU s). Against the
unhinted deck, sample by sample over 40 samples at each corner (signoff sim
in a clone of d4587c4), every flag was the same and the margins moved by at
most 0.107 ps (margin1) and 0.042 ps (margin2) at ss_hot and 0.054 and
0.028 ps at ff_hot. Note that the supplies' hints are the ones that remove
the NaN.

Candidates that failed, with their cause:

* Array bench at reltol 1e-3 (tt, 1322 CPU s): flags identical and energy
  -0.09 %, but the search delay moved by -13.85 ps and the ML supply ratio by
  -0.73 %, both outside their tolerances. The time steps widened to 4863
  points from 9613. reltol 3e-4 was taken.
* Array bench at reltol 3e-4 with the earlier word-line measure: the peak at
  ss_cold moved by -7.8 mV. The measure was wrong (next item).
* Mismatch deck with the operating point sent straight to source stepping
  (gminsteps=0): the same figures on the samples tried, but 5 of the 40
  samples at ss_hot failed to find an operating point. Source stepping alone
  does not converge for every sample; ngspice's default order was kept.
* Mismatch deck with a 50 ps step bound: sample 1 at ss_hot moved by
  +6.6 ps; a 30 ps bound moved four samples by up to 2.3 ps, too near the
  tolerance over 80 samples. 20 ps was taken.
* Sleep bench with 50 ns windows: not taken, because it halves the span over
  which the settled-current criterion compares two windows.
* Model search deck at reltol 3e-4 (tt, 72 CPU s against 74): window margin 2
  moved by +11.68 ps and the false-miss bound by -0.880 decade.
* Model search deck with a 40 ps step bound (tt, 69 CPU s): the false-miss
  bound moved by +0.124 decade. The deck's time steps are set by its edges
  more than by the bound, so the bound saves little.
* Model ramp decks with a 1 ns step bound (tt, 1.1 CPU s a sample against
  2.2): the trip-point sigmas moved by up to 0.06 mV and the false-match
  bound by +0.821 decade. At a bound near -134 decades a change of 0.04 %
  in the level sigma moves it by 0.1 decade, so the trip points must stay
  as they are to a few microvolts.
* Model capacitance deck on KLU (tt, 28 CPU s against 40): the same
  capacitances at tt, but at ss_hot the operating points found other states.
  The word's ML1 capacitance at 0.5 V fell from 18.93 to 16.66 fF and the
  false-match bound moved by -2.369 decade.
* Sleep bench's operating point by another homotopy, on the deck at sf_cold
  with the transient stopped at 20 ps (user and system time of the whole
  run). The present order (noopiter, then dynamic gmin stepping) took
  636 CPU s and 1206 iterations. With gminsteps=0 source stepping failed
  and the transient operating point took over (1188 s). itl1=400 without
  noopiter found the same solution after 1607 iterations (867 s). With
  gminsteps=10 spice3 gmin stepping and source stepping both failed
  (1284 s).
* Sleep bench's operating point with the sparse solver in place of KLU, at
  tt with the transient stopped at 20 ps: stopped after about 240 CPU s,
  still in gmin stepping, against 184 s for the whole operating point with
  KLU (signoff sim at tt).
* Sleep bench with .ic on d1 and d2 of each cell only, leaving d1b and d2b
  to the cells' inverters. Each .ic node costs every iteration of the
  operating point a search over the whole node list, in which ngspice
  clears that node's row, so an iteration there took about 0.5 s at sf_cold
  against about 0.045 s in the transient. At tt, with the transient stopped
  at 20 ps, the whole run took 161 CPU s, parsing and 445 iterations of the
  operating point included, where the operating point alone had taken
  about 184 s and 407 iterations (signoff sim at tt). The data held, but
  the second sense latch of 11 words settled in its other state (MATCH low
  where it was high), so the waveforms differ from the start.

* Array bench with gear at reltol 5e-4, or trtol 7 at 3e-4, or trap at
  5e-4: outside or too near the delay tolerance (table above).
* Mismatch deck with the same hints but none on the supplies (ss_hot, 40
  samples): flags the same and margins within 0.12 ps, but 35 samples still
  went through dynamic gmin stepping (738.0 CPU s against 738.7). Hints on
  word 15's cells alone, on ibias alone or on the 13 bias nodes alone took
  sample 1 at ss_hot along the same three homotopies (1860 to 1895
  iterations). Hints on every node from sample 2's operating point took 11
  iterations, but they carry one sample's levels into every other.
* Sequencer bench with the trapezoidal rule (ff_hot, signoff sim): the sleep
  run's window change read 298.9 % and its current 0.956 uA against 3.99 uA.
  With 5 ns steps in sleep the rule rings, so gear stays there.
* Sleep bench with the stored data by .nodeset in place of .ic (sf_cold): the
  operating point took about 18 CPU s in place of 635, but 492 of the 1024
  storage nodes came out at the wrong level, and the transient stopped at
  480 ns with a time step too small at ibias. The data must stay on .ic.
* Sleep bench started with uic, the ml_bias hints given as .ic (ff_hot,
  signoff sim): lat2 never closed in the search at 27.5 ns, as in section 23,
  because the bias has not settled from its start by then.

The word-line peak was read from the end of the line's own write pulse.
array_post.py ended the own pulse where the line fell below a fiftieth of
the supply, so the first time point after it, anywhere between that level
and the settled line, was read as a disturbance: every word's peak in the
CI run of commit 3f49b59 was such a point (23.92 mV at tt, just under the
24 mV level), and it moved with the time step. The own pulse now runs on
through its falling edge until the line turns, so the figure is the real
coupling of another word's write (near 109 ns in the case): on the same
waveforms 10.38 mV at tt, 7.47 at ss_cold, 8.12 at ss_hot, 15.70 at ff_hot
and 10.21 at sf_cold. The limit of 100 mV is unchanged.

Open point. The model's capacitance deck found other operating points at
ss_hot when it was put on KLU (failed candidates above), so the
word's capacitance curves at that corner may rest on storage or sense
states that depend on the solver's path, with the default solver kept too.
It is not yet examined.

Not yet tried: fewer .ic nodes in the sleep bench with hints that hold every
sense latch in its present state.

Run E is the CI run of commit da4b7db in a clean clone with an empty HOME,
limited to two cores (taskset -c 0,1) on a machine that ran nothing else. It
took 104.6 minutes of wall time (6276 s) and 203.9 CPU minutes in all, and
passed (rc 0): signoff/sense_core.toml ended SIGNOFF PASS and
signoff/topaz.toml SIGNOFF OPEN, with every row and planted fault passed and
only the two goals that add the sequencer open, as before. The table below
gives its CPU by bench, as .ci/run printed it.

.. table:: CPU by bench in run E, user and system time

   =================================  ====  ===========
   Bench                              Runs  CPU minutes
   =================================  ====  ===========
   sense_core core                       5          1.1
   topaz array                           5        101.7
   topaz flow                            1          3.5
   topaz logic                           1          0.0
   topaz mismatch                       80         22.6
   topaz model                           3          9.7
   topaz sequencer                       2          7.7
   topaz sleep                           5         50.4
   topaz slice                           5          1.9
   topaz fault en2_ungated (model)       1          2.6
   topaz fault key_late (logic)          1          0.0
   topaz fault lat2_on_done1 (slice)     5          1.3
   benches in all                      114        202.5
   outside the benches                              1.4
   whole run                                      203.9
   =================================  ====  ===========

The run stays over its budget of 180 CPU minutes, so signoff/pending lists
it as ci_cpu_minutes, and it came within the 105 minutes of wall time by
only 0.4 minutes. The array bench's five corners take 101.7 of the
minutes and the sleep bench's 50.4, of which the operating point is
about a third (its 1024 .ic nodes, failed candidates above). The levers
left are that operating point, with hints on the supplies and the held
nodes as the mismatch deck now has, and the array bench's time points,
where the truncation error already sets the steps.

37. Regression time, the CI machine and a second cut
====================================================

The project's CI ran commit ef25a9c and failed (rc 1 after 1829 s) on one
check alone: tools/ci_cpu.py found the whole run at 172.3 CPU minutes,
within its budget of 180, while signoff/pending still listed
ci_cpu_minutes, and a listed row that the run meets must be removed. Every
row, fault and test passed there, with the figures of run E. By bench (CPU
minutes, the CI run against run E): array 85.4 / 101.7, sleep 44.3 / 50.4,
mismatch 16.6 / 22.6, model 8.0 / 9.7, sequencer 7.3 / 7.7, flow 3.0 / 3.5,
slice 1.6 / 1.9, sense_core 1.0 / 1.1, faults 3.8 / 3.9, outside the benches
1.3 / 1.4. The same decks thus counted 15 % less CPU on the CI machine
than on this one limited to two cores. On this machine the same mismatch
sample (ss_hot, seed 1) counted 11.9 to 16.3 CPU s in hand runs under
different loads, and 18.5 s in run E, so a run's CPU here moves by tens
of percent with what else the host runs. The row ci_cpu_minutes is
removed, since the CI run meets it.

The mismatch deck now lifts its step bound where no search runs. tran has
no tmax, so the bound is its tstep of 20 ps; set nostepsizelimit lifts it
to a fiftieth of the run (297 ps) from the start to 0.2 ns before the first
key edge, from 2.8 ns after a search edge (the search pulse has fallen at
2.6 ns) to 0.2 ns before the next key edge, and from 2.8 ns after the last
search edge to the end, by stop and resume. A stop takes the first time
point past its moment, which a lifted step may carry past it, but never
past the key edge, whose PWL corner is a breakpoint. A test in
tests/test_bench_decks.py follows the control block's set, unset, stop and
resume lines and checks that no lifted span reaches from a search's key
edge to the end of its search pulse; moved stops and a missing unset each
fail it. Hand runs of ten samples at each of ss_hot and ff_hot from run E's
decks, all three variants side by side on this machine: the deck unchanged
took 264.0 CPU s, tstep 20 ps with no tmax 255.9 s with every figure the
same, and the lifted bound 192.2 s (-27 %), with every flag the same and
the margins within 0.019 ps. Then signoff sim of the mismatch bench on the
change, 40 samples at each corner, against run E sample by sample: every
flag the same, margin 1 within 0.0001 ps at ss_hot and 0.0017 ps at ff_hot,
margin 2 within 0.112 and 0.019 ps, and the worst window margin 112.6786 ps
(112.6774 in run E) at ss_hot. Its CPU read 381.7 and 369.4 s against run
E's 719.0 and 634.5 s, under a different load.

Candidates that failed, with their cause:

* Array bench with the trapezoidal rule's truncation-error factor at 7, the
  ngspice default, in place of 3 (hand runs of run E's decks, each on one
  core, with other runs on the machine). Every flag held, and the CPU fell
  by 26 to 41 % against run E (tt 870.7 s, ss_cold 771.1, ss_hot 755.6,
  ff_hot 850.1, sf_cold 794.6). But the search delay against the CI run of
  commit 3f49b59 moved by +0.9, +5.3, +10.3, +0.5 and +4.0 ps at tt,
  ss_cold, ss_hot, ff_hot and sf_cold: over the 10 ps tolerance at ss_hot.
  At 5 the delay at tt moved by +8.3 ps (1.90871 ns, 947.7 s). The energy
  at tt moved by +0.29 % and the ratio by +0.13 % at 7.
* Array bench with a 200 ps or 400 ps step bound in place of 100 ps (tt):
  4914 and 4736 accepted points against 5330, 24487 and 24036 transient
  iterations against 25243; the truncation error, not the bound, sets the
  steps, and the saving was too small to take.
* Array bench with itl4 at 5 or 30 in place of 10 (tt, the first 45 ns):
  the same 1030 time points, 141 of them rejected, and 3239 iterations in
  all three. No time point failed Newton's limit, so the rejected points
  are the truncation error's.
* Sleep bench with the stored data held by a switch on each storage node
  (ngspice's sw, 1 ohm closed, 1e15 ohm open), closed in the operating
  point and opened after it, in place of 1024 .ic nodes. Each .ic node
  costs every iteration of the operating point a search of the node list;
  with the switches an iteration took about 0.04 s against 0.44 s, and the
  operating point at tt 19 CPU s for 503 iterations against 178 s for 407.
  With the switches opened at 1.5 ps every figure of the bench was the
  same as in run E to four digits or more at tt, ss_hot, ff_hot and
  sf_cold, and with them opened at 100.5 ps at tt, ss_cold, ss_hot and
  ff_hot (signoff sim), and those runs took 314 to 357 CPU s a corner
  against 510 to 890 s in run E. But with the switches opened at 1.5 ps the run at ss_cold stopped
  at 499.04 ns with "Timestep too small ... trouble with node ibias", in the
  last search after wake, and with them opened at 100.5 ps the run at
  sf_cold stopped so at 494.76 ns. At ss_cold the time points of the two
  decks agreed to 0.1 ps up to 499.04 ns, where the .ic deck went on. The
  stop did not move with the switches' open resistance (1e12 or 1e15 ohm),
  their closed resistance (1 or 100 ohm), a 1e-18 F shunt on every node
  (cshunt) or the plain Newton start in place of noopiter.
* Sleep bench with a gmin factor of 100 in dynamic gmin stepping (the
  deck with .ic unchanged). The operating point alone took 302 iterations
  and 135 CPU s at sf_cold against 1206 and 636 s, and 299 and 133 s at tt
  against 407 and 184 s; a factor of 1000 took 419 iterations at sf_cold.
  The whole run at sf_cold then stopped at 483.83 ns, again with the time
  step too small at ibias, in a search after wake.
* Sleep bench with one .nodeset hint on vddp and the plain Newton start
  (sf_cold): Newton still failed and dynamic gmin stepping took over.

Open point. The sleep deck's searches after wake fail at the cold corners
with the time step too small at ibias whenever its early time points or
its operating point change slightly (three variants above, at ss_cold and
sf_cold, at 483.8 to 499.0 ns). The committed deck passes at all five
corners, in run E and in the CI run of ef25a9c, but its pass rests on its
own path. The cause is not found: the failing step is not at a clock,
command or sequencer edge, and neither a shunt capacitance, other switch
resistances nor 100 Newton iterations a time point in place of 10 (itl4,
on both switch decks and the gmin-factor deck) moved it, so Newton fails
there at any step size. A change to any circuit in that deck (the sequencer,
ml_bias, the sense slice) may bring it back.

Run F is .ci/run on a clean clone of commit e70fbe6 with an empty HOME,
limited to two cores (taskset -c 0,1), with nothing else of this project
running on the machine. It failed (rc 1) on the CPU budget alone: 213.0
CPU minutes in all, over 180, in 110.8 minutes of wall time (6649 s), also
over the 105 minutes that a two-core run must keep. 252 tests passed,
signoff/sense_core.toml ended SIGNOFF PASS and signoff/topaz.toml SIGNOFF
OPEN with every row and planted fault passed and only the two goals that
add the sequencer open. Every figure of its table equals run E's (worst
window margin 112.6786 against 112.6774 ps). By bench, run F against run
E (CPU minutes): array 96.3 / 101.7, sleep 60.1 / 50.4, mismatch 15.5 /
22.6, model 13.4 / 9.7, sequencer 11.4 / 7.7, flow 4.8 / 3.5, slice 2.7 /
1.9, sense_core 1.1 / 1.1, faults 6.2 / 3.9, outside the benches 1.5 / 1.4.
The unchanged decks counted from 5 % less (array) to 69 % more (the slice
fault's reruns) than in run E; the sleep bench took 19 % more, the model
38 % and the sequencer 48 %. The CI machine counted the same decks 15 %
below run E, so on this machine the budget cannot be judged to better than
some tens of percent. The mismatch
bench is the one cut of this section. The row ci_cpu_minutes stays out of
signoff/pending, since the project's CI run met it; a two-core run here
within 180 CPU minutes and 105 minutes of wall time is not yet shown.

38. Regression time: the array split, the sleep bench's storage switches
========================================================================

The project's CI ran commit 6b948ba and failed (rc 1 after 2613 s) on the
CPU budget alone: 249.4 CPU minutes, with every row, fault and test passed
and the figures of run F. By bench (CPU minutes, that CI run against run
F): array 125.9 / 96.3, sleep 64.2 / 60.1, mismatch 20.4 / 15.5, model
12.1 / 13.4, sequencer 10.5 / 11.4, flow 4.0 / 4.8, slice 2.6 / 2.7,
sense_core 1.8 / 1.1, faults 5.8 / 6.2, outside the benches 2.0 / 1.5. Its
decks differ from run F's only in comments. The CI run of ef25a9c had
counted the decks of run E at 0.845 of run E's 203.9 minutes; this one
counted run F's decks at 1.171 of its 213.0. The two CI runs shared every
deck but the mismatch bench's, and for those benches they counted 155.7 and
228.9 CPU minutes: 1.47 times apart for the same work, every bench from
1.33 (flow) to 1.8 (sense_core). Both used about 5.7 cores on average, so
the difference lies with the machines or with what else they ran, not with
the load that this project put on them.

This section cuts the array and sleep benches. Commit d39618e also relaxed,
in tools/ci_cpu.py and .ci/run, the rule that removes the row: a listed row
was to go only once a run met the budget times that spread. That left a row listed after a run had
met its figure, which the pending list must not hold, and it loosened a
check. It is undone. tools/ci_cpu.py again fails a run over the budget whose
row is not listed, and a run that lists the row and meets the budget.
ci_cpu_minutes is not listed, since run G below meets the budget. A CI
machine like the one that ran 6b948ba may still count this run over 180
(run G's 159.1 minutes times that CI run's 1.171 against run F is about
186); CI then fails, as it should, and the row comes back with that
figure.

What ngspice reads again at a resume. A stop and resume re-enters the
analysis through its set-up, which copies the options from the task and
reads xtrtol and nostepsizelimit anew: every resume of the sleep bench's
log prints "Override trtol to 7 for xspice 'A' devices" again. An option
set by the option command between stop and resume does not reach the
running analysis: on an RC ladder driven by a 1 MHz sine, reltol 1e-6 set
at the stop left the second half's time points at those of reltol 1e-3
(53 against 59 when 1e-6 held from the start). So the truncation-error
factor and the step bound can change within one run, and reltol cannot.

The array bench, split at 111 ns. Before 111 ns, 1.5 ns before the first
search's edge, the bench resets and writes; no delay, energy or ratio is
read there, only the word-line peak and, through the searches, the data
written. The deck now runs that part at a truncation-error factor (xtrtol)
of 12 with the step bound lifted by set nostepsizelimit, and from 111 ns to
the end at 3 under a 100 ps bound, as before. tran now gives no tmax (it
gave tstep 10 ps and tmax 100 ps) and takes its tstep of 100 ps as the
bound, the form in which the sleep and mismatch decks lift theirs. The
first 111 ns alone, hand runs of run E's deck at tt, each pinned to one
core:

.. table:: Array bench, the first 111 ns (tt)

   =========================================  ==========  ========  ========  ==========
   Setting before 111 ns                      Iterations  Accepted  Rejected  WL (mV)
   =========================================  ==========  ========  ========  ==========
   xtrtol 3, 100 ps bound (run E)             11066       2656      578       10.40
   xtrtol 7, 100 ps bound                     9250        2220      435       11.55
   xtrtol 7, bound lifted                     7802        1674      -         11.51
   xtrtol 12, 100 ps bound                    7970        -         -         10.37
   xtrtol 20, 100 ps bound                    7208        1807      229       13.41
   =========================================  ==========  ========  ========  ==========

At xtrtol 20 the word-line peak read 14.41 mV at ss_cold, 13.46 at ss_hot,
12.62 at ff_hot and 15.13 at sf_cold, against 7.47, 8.12, 15.70 and 10.21 in
the CI run of commit 3f49b59: +6.9 mV at ss_cold, over the 5 mV tolerance,
so 20 is not taken. At 12 it read 8.09 at ss_cold and 8.97 at ss_hot. The
whole run split at 7 (hand runs at all five corners) gave every flag and
search delay of run E, the energy at tt within 0.008 % and the same ML
supply ratio, in 23438 iterations against 25243 at tt.

The committed split (xtrtol 12 and the bound lifted before 111 ns): the tt
deck run by signoff sim in a clone of e70fbe6 with this change, and the
same deck at the other four corners by hand, with only the corner's lines
taken from run F's decks, with up to eight runs on the machine's eight
cores.

.. table:: Array bench split at 111 ns against run F and the CI run of commit 3f49b59

   ================================  =====================  =====================  ===================  ==========
   Row and corner                    3f49b59                Run F                  Split                Tolerance
   ================================  =====================  =====================  ===================  ==========
   flags, five corners               0                      0                      0                    identical
   search delay tt (ns)              1.90040                1.89795                1.89795 (-2.5 ps)    10 ps
   search delay ss_cold (ns)         2.69438                2.69783                2.69779 (+3.4 ps)    10 ps
   search delay ss_hot (ns)          2.62913                2.62940                2.62940 (+0.3 ps)    10 ps
   search delay ff_hot (ns)          1.58502                1.58372                1.58372 (-1.3 ps)    10 ps
   search delay sf_cold (ns)         2.23949                2.24165                2.24165 (+2.2 ps)    10 ps
   energy tt (pJ)                    2.22881                2.23272                2.23244 (+0.16 %)    0.5 %
   ML supply ratio tt                0.434799               0.434499               0.434502 (-0.07 %)   0.5 %
   word-line peak tt / ss_cold (mV)  10.38 / 7.47           10.40 / 8.04           10.13 / 8.13         5 mV
   word-line peak ss_hot / ff_hot    8.12 / 15.70           8.16 / 15.68           8.06 / 15.50         5 mV
   word-line peak sf_cold (mV)       10.21                  10.17                  10.74                5 mV
   iterations tt / ss_cold           -                      25243 / 24171          20792 / 20032
   iterations ss_hot / ff_hot        -                      23115 / 26768          19145 / 22100
   iterations sf_cold                -                      24342                  20271
   ================================  =====================  =====================  ===================  ==========

The iterations fell by 16.7 to 17.6 %. The CPU of these runs (969 to 1077
s) shared eight busy cores and is not compared with run F's.

The sleep bench's failing searches after wake. A run with gmin stepping's
factor at 100 and a shunt of 1e12 ohm on every node (rshunt), which stopped
at sf_cold at 488.83 ns with "Timestep too small ... ibias", was run again
saving every node. Its last accepted points lay inside a search's sense:
lat2 fell from 1.10 to 0.29 V over the last four points, and the first
latch outputs of words 7 and 14 rose from 0.013 to 0.533 V in one step of
71 ps. The steps there were 40 to 120 ps, which the truncation-error
factor of 7 allowed under the 0.5 ns bound, and from the last of them
Newton converged at no step down to 6.25e-22 s. The same stop had come
with the storage switches and with the other homotopy (section 37). The
searches after wake now run at xtrtol 3, set at the 450 ns resume with the
0.5 ns bound's return. Every variant that had stopped then ran through:

.. table:: Sleep bench variants that stopped, at xtrtol 7 and 3 after 450 ns

   ====================================  =======  =====================  =====================
   Variant                               Corner   xtrtol 7 after 450 ns  xtrtol 3 after 450 ns
   ====================================  =======  =====================  =====================
   .ic, gmin factor 100                  sf_cold  stopped at 483.83 ns   ran through
   .ic, gmin factor 100, rshunt 1e12     sf_cold  stopped at 488.83 ns   ran through
   .ic, gmin factor 100, rshunt 1e13     sf_cold  ran through            -
   storage switches opening at 100.5 ps  sf_cold  stopped at 494.76 ns   ran through
   storage switches opening at 1.5 ps    ss_cold  stopped at 499.04 ns   ran through
   ====================================  =======  =====================  =====================

The stops at 488.83, 494.76 and 499.04 ns came again, at the same moments,
when their decks were run here once more; the one at 483.83 ns is section
37's run. A shunt of 1e13 ohm let
the run through at 7 and one of 1e12 did not, so the shunt does not cure
the stop; it only moves the path.

With the factor at 3 after wake, the storage switches of section 37 replace
the 1024 .ic nodes (tools/make_sleep_case.py writes them into
tests/cases/sleep_ic.inc, and the sleep case's tests read the stored words
back from them). The tt deck ran by signoff sim in the clone above, the
other four corners by hand with the corner's lines from run F's decks,
with eight or nine runs on the machine's eight cores:

.. table:: Sleep bench with storage switches and xtrtol 3 after wake, against run F and the CI run of commit 3f49b59

   ==================================  ==========  ==========  ====================  ==========
   Row and corner                      3f49b59     Run F       Switches, 3 after     Tolerance
   ==================================  ==========  ==========  ====================  ==========
   sleep flags, five corners           0           0           0                     identical
   wake ss_cold (ns)                   13.2295     13.2472     13.2371 (+7.6 ps)     0.1 ns
   wake ss_hot (ns)                    13.2687     13.3036     13.2768 (+8.1 ps)     0.1 ns
   sleep current ff_hot (uA)           1.1403      1.14176     1.14176 (+0.13 %)     2 %
   sleep settled ff_hot (%)            0.0521      0.0328      0.0328                at most 5
   time points, tt                     -           1486        1842
   CPU tt / ss_cold (s)                -           670 / 646   511 / 479
   CPU ss_hot / ff_hot / sf_cold (s)   -           620 / 628   477 / 518 / 496
                                                   / 1039
   ==================================  ==========  ==========  ====================  ==========

The operating point now takes about 19 CPU s at tt against 178 s. The
searches after wake take 1242 time points at tt against 904 at a factor of
7, which gives back part of that. The new CPU figures were taken on a
busier machine than run F's and read high against them.

Candidates not taken: xtrtol 20 before the array's searches (word-line peak
above); the sequencer bench's energy run split the same way (not run: the
run took 12640 iterations at tt, 402 s of analysis, and the whole bench
11.4 minutes of run F); xtrtol 5 after wake in the sleep bench (not tried
against the stopping variants, so whether it holds is not known).

Run G is .ci/run on a clean clone of commit d39618e with an empty HOME,
limited to two cores (taskset -c 0,1), with nothing else of this project
running on the machine. Every step in its log passed (its exit status was
not recorded): 261 tests passed, signoff/sense_core.toml ended SIGNOFF PASS
and signoff/topaz.toml SIGNOFF OPEN, with every row and planted fault passed
and only the two goals that add the sequencer open. It took 82.1 minutes of
wall time (4928 s) and 159.1 CPU minutes, within the 105 minutes and the
180 CPU minutes that a two-core run must keep. Its figures are those of the
hand runs above: search delay 2.69779 ns at ss_cold, energy 2.23244 pJ and
ML supply ratio 0.434502 at tt, word-line peak 15.50 mV at ff_hot, wake
13.2768 ns at ss_hot, sleep current 1.14176 uA and window change 0.0328 %
at ff_hot, and the worst window margin 112.6786 ps, as in run F.

.. table:: CPU by bench, run G against run F (user and system time, minutes)

   =================================  ====  ======  ======
   Bench                              Runs  Run F   Run G
   =================================  ====  ======  ======
   sense_core core                       5     1.1     1.1
   topaz array                           5    96.3    81.5
   topaz flow                            1     4.8     3.7
   topaz logic                           1     0.0     0.0
   topaz mismatch                       80    15.5    15.4
   topaz model                           3    13.4     8.8
   topaz sequencer                       2    11.4     7.8
   topaz sleep                           5    60.1    33.7
   topaz slice                           5     2.7     1.8
   topaz fault en2_ungated (model)       1     4.0     2.6
   topaz fault key_late (logic)          1     0.0     0.0
   topaz fault lat2_on_done1 (slice)     5     2.2     1.3
   outside the benches                         1.5     1.3
   whole run                                 213.0   159.1
   =================================  ====  ======  ======

The array bench fell by 15 % and the sleep bench by 44 % (sf_cold 395 CPU s
against 1039). The model, sequencer, flow and slice benches and the faults'
reruns, whose decks did not change, counted 23 to 41 % less than in run F,
which again shows how much one machine's count moves with its load.

Commit d39618e, which run G ran, also held the relaxed removal rule above
(at a spread of 1.39) and listed ci_cpu_minutes; run G's ci_cpu step passed
on that rule. The rule's undoing and the row's removal came after run G,
with the docs; on that commit the ci_cpu step was run again on run G's
output, and make test in a clean clone.

39. First search after power-up
===============================

What failed: no wait was given from the supplies to the first command. In
the power-up bench as first committed (commit 469e8ac), every supply and
the IBIAS current rise from zero in 1 ns, RST_N rises 4 ns after the ramp,
and the sequencer takes the search offered at the first edge that READY
allows, 17.5 ns after the ramp's start. At tt (``signoff sim`` of the
bench) that search read all 8 matching words as misses (8 wrong flags of
16), and lat2 never closed, so no delay could be read.

Cause: the ramp couples vbp and vbpc, the gates of the match-line sources
and of their cascodes, up with VDDML, and only the bias block's reference
legs pull them down (by their sizes, 1.1 and a third of the input diode's
3.3 uA unit). At the search's edge vbp
stood at 0.869 V and vbpc at 0.798 V, against 0.5205 and 0.2495 V settled,
so the sources were nearly off and neither ML1 nor the replica's line
crossed its threshold. The wake boost, which speeds the same nodes on wake
from sleep, is not fired after a reset. No earlier bench ramped the
supplies: each started from an operating point or from sleep.

Runs that set the wait: the bias held in reset from zero supplies for 2 us
(hand runs of the bench's deck at tt with RST_N never released, step bound
lifted, factor 12) gave the table below. vbp undershoots to about 0.30 V
near 105 ns while vbpc is still high, and both reach their settled levels
within 1 mV by about 500 ns. With the clock running from the start, the
same run moved vbp and vbpc by at most 0.7 mV from 250 ns on, and took 1157
CPU s against 31 s with the clock stopped; in reset the clock drives only
the sequencer's digital input, so the bench starts it two cycles before its
first edge after the release.

.. table:: Bias in reset after a 1 ns ramp, tt, clock stopped (V)

   ==========  ======  ======
   Time (ns)   vbp     vbpc
   ==========  ======  ======
   1           0.914   0.740
   20          0.853   0.805
   50          0.565   0.772
   105         0.300   0.487
   175         0.498   0.321
   250         0.519   0.267
   335         0.521   0.253
   500         0.521   0.250
   2000        0.521   0.250
   ==========  ======  ======

The bench at tt with RST_N released 100, 150, 250 and 1000 ns after the
ramp (``signoff sim`` at tt, one clone of the bench each) returned every
flag of the first search right, in 1.6836, 1.6852, 1.7206 and 1.7165 ns.
The delay at 100 ns is shorter than the settled one because vbp is still
below its level there. Those four runs each took 87 to 93 CPU s.

Fix: the datasheet requires RST_N to stay low for at least 1 us after VDD,
VDDML and IBIAS are within their ranges: twice the settling time seen at
tt, since at the slow corners the same small currents are expected to pull
the same gates down across a larger swing (the settling itself was run at
tt only). The bench releases RST_N 1 us after the ramp,
and its rows (powerup_errors, powerup_delay) judge the first search at
every corner. No mend of the circuit or the sequencer was tried: firing
the wake boost after a reset would change the sequencer, its routed flow
and its transistor-level bench, and the wait alone costs a user one
microsecond once per power-up.

Run H is .ci/run on a clean clone of commit 98f9f0f with an empty HOME,
limited to two cores (taskset -c 0,1). It passed (rc 0) in 88.6 minutes
(5313 s) and 169.8 CPU minutes, of which the power-up bench took 7.6 (88 to
96 CPU s a corner); 280 tests passed, signoff/sense_core.toml ended SIGNOFF
PASS and signoff/topaz.toml SIGNOFF OPEN with its 25 rows and 3 faults
passed and only the two goals that add the sequencer open. The figures of
run G listed in section 38 came out the same to the digits printed, so
moving the steady supplies to their own include changed no result. The
table below gives the first search after power-up, with the levels that
the sleep bench of the same run read before sleep beside the bias at its
edge: vbp stood 1.5 to 1.6 mV and vbpc 0.7 to 1.2 mV below them at every
corner, as at tt, where the bias had settled.

.. table:: First search after power-up, RST_N 1 us after a 1 ns ramp, run H

   ========  ======  =========  ======  ======  ===========  ============
   Corner    Wrong   Delay      vbp     vbpc    vbp, sleep   vbpc, sleep
             flags   (ns)       (V)     (V)     bench (V)    bench (V)
   ========  ======  =========  ======  ======  ===========  ============
   tt        0       1.71654    0.5205  0.2495  0.5220       0.2503
   ss_cold   0       2.49214    0.3444  0.1212  0.3458       0.1224
   ss_hot    0       2.44577    0.3586  0.1203  0.3602       0.1215
   ff_hot    0       1.34035    0.7156  0.4201  0.7172       0.4207
   sf_cold   0       2.02447    0.4321  0.1897  0.4335       0.1905
   ========  ======  =========  ======  ======  ===========  ============

Two runs of the project's CI counted the benches that they shared 1.47
times apart (section 38). A CI machine as slow as the slower of them may
count this run over the budget of 180 CPU minutes; the project's CI of
commit 0f21b94 passed.

40. CI over its CPU budget on a wider machine
=============================================

What failed: the project's CI ran commit e154967 and failed (rc 1, after
1909 s) on the CPU budget alone: 204.2 CPU minutes against 180, with every
row, planted fault and test passed. Run H, the same work on this machine's
two cores, had counted 169.8. By bench, the CI run against run H (CPU
minutes): array 96.9 / 80.2, sleep 42.7 / 34.5, mismatch 18.8 / 14.4,
model 11.3 / 9.7, sequencer 9.5 / 8.9, powerup 9.2 / 7.6, flow 4.3 / 3.9,
slice 3.0 / 1.9, sense_core 1.4 / 1.2, faults 5.4 / 6.0, outside the
benches 1.9 / 1.6.

Cause: signoff runs as many benches at once as the cores that the process
may use (its -j defaults to the CPU affinity), and the CI machine ran about
six at a time (204.2 CPU minutes in 1909 s). Each macro deck keeps about
600 MB in use (ngspice reports 677 MB at most for the array deck), nearly
all of it the kit's models, which every transistor instance carries with
it (the array deck expands to 910803 lines), and device evaluation, about
90 % of the array deck's analysis time, reads them at every iteration.
The more such runs share the machine, the more CPU the kernel counts for
the same work. Hand runs of run
H's power-up deck at tt, each pinned to its own core of this machine's
eight, in batches one after another: one copy 112.0 CPU s, two 99.6 and
107.6 s, four 117.1 to 120.2 s, six 117.5 to 137.5 s, and one copy again
124.9 s. A mismatch sample (ss_hot, seed 39) took 20.9 s beside six array
decks and a sequencer run, and 12.4 and 13.1 s alone. In the CI run the
command benches counted least over run H (sequencer 1.07 times, flow
1.10), the macro decks more (array 1.21, powerup 1.21, sleep 1.24) and
the small mismatch samples most (1.31).

Fix: .ci/run gives signoff run the machine's cores but at most two (-j),
as on a machine of this project's kind, and prints how many it runs at
once; on two cores nothing changes. The wall time then stays near half the
CPU time (run H: 88.6 minutes for 169.8 CPU minutes), so a run within its
CPU budget also ends within the 120 minutes. No deck, row or figure
changed.

Attempts to cut the work itself, none taken (hand runs of run H's signoff
run decks, only the control block changed, each pinned to one core with up
to seven other runs on the machine; the iteration counts are exact, the CPU
seconds only rough):

* Array bench with the truncation-error factor at 7 after the split at
  111 ns, in place of 3: 17478 transient iterations against 20792 at tt
  (-16 %) and 15845 against 19145 at ss_hot (-17 %), every flag the same.
  But against run H the worst search delay moved by +10.0 ps at ss_hot and
  one search's delay by +11.7 ps, over the 10 ps tolerance (section 36),
  as section 37's trial found against the older reference. At tt the
  changes were +3.4 ps, energy +0.12 % and ML supply ratio +0.20 %.
* The same factor at 5: 18568 iterations at tt (-11 %), but one search's
  delay moved by +10.8 ps. At 4: 19567 iterations (-5.9 %), delays within
  5.2 ps at tt; too small a saving to be run at the other corners.
* Array bench at reltol 1e-3 before the split: the run stopped at 43.4 ns
  with "Timestep too small ... trouble with node ibias", after singular
  matrix warnings at a bit-line driver's node (xmacro.xbl1_7.we_t).
* Array bench with reltol 5e-4 set by option at the resume, with the factor
  at 7: the same 17478 iterations as the factor alone, so ngspice keeps the
  reltol that it started with.
* Power-up deck with itl4 at 30 or 5, or abstol 100 pA: the same 430
  accepted and 79 rejected time points and 1816 or 1807 iterations, so its
  rejected points are the truncation error's, as section 37 found for the
  array.

Profile of the power-up deck at tt (perf, 200 samples a second, the whole
run of 147 s): the kit's PSP model took 55 % of the samples, the maths
library 11 % and ngspice's own code 21 %. strcmp took 6.7 %, all of it in
the first 30 s, which hold the parsing and the subcircuit expansion (19.9 s
by ngspice's own count); the work there grows with the kit's models that
each device instance carries, which the project does not set.

Run I is .ci/run on a clean clone of commit 17d571f with an empty HOME,
on this machine's eight cores with nothing else of this project running,
signoff two benches at a time. It failed (rc 1) on the CPU budget alone:
207.6 CPU minutes, over 180, in 102.7 minutes of wall time (6159 s). 284
tests passed, signoff/sense_core.toml ended SIGNOFF PASS and
signoff/topaz.toml SIGNOFF OPEN with its 25 rows and 3 faults passed and
only the two goals that add the sequencer open. Every figure that the
array, sleep and power-up posts printed, at every corner, was the same as
in run H but the CPU lines. By bench, run I against run H (CPU minutes):
array 97.4 / 80.2, sleep 43.0 / 34.5, mismatch 21.0 / 14.4, model 11.5 /
9.7, sequencer 9.8 / 8.9, powerup 8.6 / 7.6, flow 3.8 / 3.9, slice 2.3 /
1.9, sense_core 2.0 / 1.2, faults 5.8 / 6.0, outside the benches 2.4 / 1.6.
Two at a time in both runs, the array, sleep and mismatch decks counted
21 to 46 % more a day later, the power-up deck 13 %, the model and
sequencer benches 19 and 10 %, and the flow 3 % less: the host was slower,
as the power-up deck alone had shown before the run (112.0 and 124.9 CPU s
against 88 to 96 s a corner in run H).

The row ci_cpu_minutes is listed in signoff/pending again with run I's
figure. The same work counts from 170 to 208 CPU minutes here with the
host's state, so the budget is met or missed by the host, and the cuts
tried beyond those taken moved a figure past its tolerance, stopped the run
or saved too little (sections 37, 38 and this one). A run that meets the
budget with the row listed fails CI, as the row must then go.

Run J is the same run of commit 438ab9e, which lists the row. It passed
(rc 0) in 106.0 minutes (6359 s) and 215.4 CPU minutes, over 180 and
listed; 284 tests passed and both configurations ended as in run I.
