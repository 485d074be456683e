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
