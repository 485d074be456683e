============================
topaz-match datasheet
============================

1. Description
==============

topaz-match is a ternary CAM macro of 16 words by 16 digits on IHP SG13G2,
built from sg13_lv MOS devices for 1.2 V. A search compares a 16-digit key,
in which any digit can be masked, with every stored word at once and
returns one match flag a word. Each stored digit is 1, 0 or X (matches
either key value). Write, search, sleep and wake are run at 200 MHz by a
SystemVerilog sequencer inside the macro, which takes one write or one
search every cycle.

The match line of every word is split into a first segment of four digits
(ML1) and a second segment of twelve digits (ML2). Both segments are sensed
by current race. The lines start at ground and a PMOS cascode source
charges them, so a matching line crosses the sense threshold while a
missing line is held low by its own pull-down stacks. A word whose ML1
matches passes the ML1 charge to ML2 through a charge-share pair, and only
then is its ML2 source enabled. A word that misses in its first segment
therefore never charges its long segment (section 5 gives the match-line
energy of a search in which every word misses against one in which every
word matches).

No fixed delay sets the sense windows. A replica word that always matches,
with as many source units as a word and the same compare load, ends the ML1
window and then the ML2 window of each search, so the windows follow
process, supply and temperature from one search to the next. Each window
closes its latches a fixed number of gate delays after the replica's
crossing, and the time from a word's crossing to that closing edge is the
window margin.

Each compare stack of a cell holds its search device on the match line and
its data device below it. An inner node of a stack therefore joins the line
only while its search line is high, which gives one node a digit for an
unmasked key digit and none for a masked one, whatever the digit stores.
The replica cell is built of the same stacks with their data devices off,
so its line load equals that of a matching word for every key, and no
stored state, a word of (1,1) digits included, loads a line more than the
replica's.

In sleep the periphery supply (VDDP) is switched off by a header and pulled
to VSS, the bias legs are cut and the word, search and match lines are
clamped low. The storage array stays on VDD, so the stored data is held.

The sensing core of word 15 (the bias mirror, both sense amplifiers, the
charge-share pair and the four cells of its first segment) is drawn with
klayout.db (Figure 1 in section 10), is DRC clean and LVS matched, and is
simulated from its extracted netlist in every sign-off bench. The other
fifteen words and the replica word are schematic cells loaded with the
wiring capacitance extracted from the drawn core.

2. Pins
=======

The table below lists the pins of the macro, sequencer included.

.. table:: Pins

   ===========  =========  ======================================================================
   Pin          Direction  Description
   ===========  =========  ======================================================================
   VDD          supply     storage array, always-on clamps and the sequencer
   VDDML        supply     match-line sources and their bias, equal to VDD
   VSS          supply     ground
   IBIAS        input      bias current of 10 uA, sourced into the pin and sunk by an NMOS diode
                           to VSS; it keeps flowing in sleep
   CLK          input      200 MHz clock, may be stopped in sleep
   RST_N        input      reset, asserted low asynchronously, released on the second rising CLK
                           edge after it rises
   OP[1:0]      input      00 idle, 01 write, 10 search, 11 sleep (held for as long as sleep lasts)
   ADDR[3:0]    input      word written
   WDATA[31:0]  input      stored digits, two bits a digit
   KEY[31:0]    input      search key, two bits a digit
   MATCH[15:0]  output     match flags, cleared at the start of each search and held until the
                           next one, low in sleep
   READY        output     high when the macro takes a command, low through reset and wake
   ===========  =========  ======================================================================

Digit i of a word is carried by bits 2i+1 and 2i of WDATA and KEY, as
given in the table below.

.. table:: Digit coding

   =====  ===========================  ===========================
   Digit  WDATA[2i+1], WDATA[2i]       KEY[2i+1], KEY[2i]
   =====  ===========================  ===========================
   1      1, 0                         1, 0
   0      0, 1                         0, 1
   X      0, 0 (matches 1 and 0)       0, 0 (masked)
   (1,1)  1, 1 (misses 1 and 0)        not used
   =====  ===========================  ===========================

A stored (1,1) misses keys 1 and 0 but matches a masked key digit, so it
is not an invalid-entry marker.

3. Operating conditions
=======================

The macro is specified from 1.08 to 1.32 V and from 0 to 85 C, with VDDML
equal to VDD. It is signed off at the five corners below, with the kit's
worst-case passives at the slow corners and best-case passives at ff_hot.

.. table:: Sign-off corners

   ========  =======  ========  ========  ========
   Corner    MOS      VDD (V)   T (C)     Passives
   ========  =======  ========  ========  ========
   tt        tt       1.20      27        typical
   ss_cold   ss       1.08      0         wcs
   ss_hot    ss       1.08      85        wcs
   ff_hot    ff       1.32      85        bcs
   sf_cold   sf       1.08      0         wcs
   ========  =======  ========  ========  ========

Six further crossings of the supply and temperature ranges were run with
each block's shortest bench outside sign-off (section 9 and the corner
crossings document).

4. Operation
============

Every input is registered on the rising edge of CLK. A command presented
while READY is low is ignored. The sequencer was routed and timed with
every input arriving 1.0 ns after a rising CLK edge and every output
required 1.0 ns before the next one (20 % of the 5 ns period), in the kit's
slow and fast standard-cell libraries with 5 % derate, and it met both
(section 5). An input is therefore to be held stable from 4.0 ns before to
1.0 ns after the rising edge that takes it, and READY is valid 1.0 ns
before each rising edge. In the benches the sequencer runs as RTL,
each of its outputs reaches the array through a kit buffer (sg13g2_buf_2)
on a bench supply of its own, and each MATCH output drives a kit inverter.

4.1 Write
---------

A write is taken on the rising edge at which OP is 01. ADDR and WDATA are
registered on that edge, and the word line of ADDR is open from the next
falling edge to the next rising edge. Address and data stay at the array
until the word line has closed, so writes can follow each other on every
edge in any address order.

4.2 Search
----------

A search is taken on the rising edge at which OP is 10. KEY is registered
on that edge and the search lines switch. The sense steps that follow are
timed by the replica word. The table below lists them, with the time of
each after the first search-line edge at tt, the latest over the searches
of the array bench in run R (section 5).

.. table:: Sense steps of a search

   ======  ======================================================================  ===========
   Signal  Event                                                                   tt (ns)
   ======  ======================================================================  ===========
   sld     dummy search line, switched with the key, releases the match-line       0.004
           discharge and starts every ML1 source
   done1   the replica's ML1 crosses its threshold, after every matching ML1       0.846
   lat1    every word's ML1 result is latched                                      0.982
   share   each word that matched in ML1 shares its ML1 charge with ML2 and        1.106
           starts its ML2 source
   done2   the replica's ML2 crosses its threshold, after every matching ML2       1.795
   ======  ======================================================================  ===========

done2 then closes the MATCH latches (lat2), and the match lines are
discharged again. Search delay runs from the first rising search-line edge
of a search to the later of lat2 and its last rising MATCH flag, and is at
most 3 ns at every corner (section 5). The flags of a search are read at
the next rising CLK edge and stay valid until the next search clears them.
A search can be taken on every edge.

4.3 Sleep and wake
------------------

Sleep is entered from idle by holding OP at 11. The table below gives the
steps, counted in rising CLK edges from the edge that takes the command.

.. table:: Sleep entry

   ======  ===============================================================================
   Edge    Event
   ======  ===============================================================================
   0       READY falls, search lines parked low, match lines held discharged
   1       word-line, search-line and MATCH clamps on
   2       header off, VDDP pulled to VSS, bias legs cut
   ======  ===============================================================================

Once the third edge has passed, CLK may be stopped, high or low, and OP
may change while it is stopped. The macro wakes at the first rising edge at
which OP is no longer 11, as given in the table below.

.. table:: Wake

   ======  ===============================================================================
   Edge    Event
   ======  ===============================================================================
   0       header and bias legs on, extra bias current (wake boost) for one cycle
   1       clamps released, search lines enabled, READY rises; the match lines are
           released half a cycle later
   2       first command taken (10 ns after edge 0 at 200 MHz)
   ======  ===============================================================================

The wake time, from edge 0 to the first correct latched match vector, is
given in section 5.

5. Results
==========

The figures of this datasheet come from two runs. Run R is ``signoff run
--release`` on each configuration in signoff/, in a clean clone of commit
b22e7b2 with an empty HOME, on 2026-12-23. The drawn core's configuration
(signoff/sense_core.toml) ended SIGNOFF PASS in 26 s, with DRC clean, LVS
matched and its function row met at every corner. The macro's
configuration (signoff/topaz.toml) ended SIGNOFF PASS in 3350 s on 8 cores,
with its 21 rows, its goal and its 3 planted faults passed. No lock file
lay beside the clone, so the release run compared none; ``signoff lock``
in the working tree ended LOCK PASS.

After run R the model's search deck was corrected to load its lines as
the macro does (design notes, section 27). Run M is ``signoff sim
signoff/topaz.toml model --corner tt`` on the tree of commit abed2a5, on
2026-12-24, and gives every model figure below. The other commits after
b22e7b2 change only the documents, the plots and one Makefile target, so
no other figure moved.

In run R every macro bench simulates the extracted sensing core of word 15
(its cells.spice holds the netlist extracted by Magic), and the other words
and the replica carry the wiring loads extracted from it. This source is
named "extracted" below, although the run's values.csv names these rows
"schematic". The model's figures come from block decks of the schematic
cells (section 7). The limits are the specification's, and a row is judged
only at the corners that the specification names for it. A blank cell is a
corner at which the row is not judged. The table below gives the figures of
the macro.

.. table:: Results of the macro, run R, extracted

   ======================================================  =================  =====  =======  ======  ======  =======
   Row                                                     Limit              tt     ss_cold  ss_hot  ff_hot  sf_cold
   ======================================================  =================  =====  =======  ======  ======  =======
   Wrong match flags, 16 writes and 14 searches            0                  0      0        0       0       0
   Search delay, worst search (ns)                         at most 3.0        1.959  2.760    2.695   1.630   2.306
   Energy per search, mean of 8 searches (pJ)              at most 4.0 at tt  2.382
   ML supply energy, all missing in ML1 over all matching  at most 0.5 at tt  0.431
   Word-line peak outside its own writes (mV)              at most 100        23.9   20.2     20.2    25.5    16.4
   Wrong flags of word 15, slice bench                     0                  0      0        0       0       0
   False matches and misses of word 15, 40 samples         0                                  0       0
   Worst window margin of word 15, 40 samples (ps)         reported                           174.8   148.3
   Wrong flags after wake, sleep bench                     0                  0      0        0       0       0
   Wake, wake edge to first correct match vector (ns)      at most 20                13.24    13.29
   Sleep current, data held (uA)                           at most 3                                  1.126
   Sleep current change between two windows (%)            at most 5                                  0.055
   Model's ML supply ratio, all missing over all matching  at most 0.5 at tt  0.429
   Model's energy against the transistors' (%)             at most 15 at tt   0.64
   ======================================================  =================  =====  =======  ======  ======  =======

The last two rows are the model's, from run M against run R (section 7).
The stretch rows, 2 ns of search delay and 2 pJ a search, are not met:
the search delay is above 2 ns at ss_cold, ss_hot and sf_cold, and the
energy is 2.382 pJ at tt.

The energy per search is that of VDD, VDDML and VDDP. The sequencer and the
kit buffers that stand in for the wiring from its outputs run on bench
supplies of their own. The array bench measures those buffers apart: 0.096
pJ a search at tt. The sequencer's own energy is given below.

The sequencer is judged in its own benches. The table below gives its
figures from run R.

.. table:: Results of the sequencer, run R

   ==============================================================  ===========  ======  =========================
   Row                                                             Limit        Value   Source
   ==============================================================  ===========  ======  =========================
   Failed checks of the self-checking bench                        0            0       RTL, Icarus
   Outputs unknown after reset                                     0            0       RTL, Icarus
   Routing DRC violations                                          0            0       routed, OpenROAD flow
   Worst setup slack, slow and fast corners, 5% derate (ns)        at least 0   0.370   routed, OpenROAD flow
   Worst hold slack, slow and fast corners, 5% derate (ns)         at least 0   0.114   routed, OpenROAD flow
   SEARCH after every KEY bit at the routed outputs (ns)           at least 0   0.038   routed, OpenROAD flow
   Sleep current, CLK stopped, ff_hot (uA)                         reported     4.006   routed gates, transistors
   Sleep current change between two windows, ff_hot (%)            at most 5    0.063   routed gates, transistors
   Energy per search, mean of 8 searches, tt (pJ)                  reported     3.519   routed gates, transistors
   ==============================================================  ===========  ======  =========================

The last three rows come from the sequencer bench, which routes the
sequencer with the OpenROAD flow, writes the routed gates as SPICE and
simulates them with the kit's standard-cell netlists, each routed net
loaded by its extracted capacitance and each output by a kit buffer. The
bench also gave 0.076 uA in sleep at tt and 4.650 pJ a search at ff_hot.

The specification's energy limit covers the macro's array and periphery,
and the sequencer was not budgeted in it. The table below gives the energy
per search at tt with and without the sequencer.

.. table:: Energy per search at tt, run R

   =====================================================  ==========  =====================
   Part                                                   pJ          Source
   =====================================================  ==========  =====================
   Macro without the sequencer (VDD, VDDML, VDDP)         2.382       extracted
   Sequencer, routed gates                                3.519       transistors
   Macro with the sequencer                               5.900       sum
   Buffers standing in for the outputs' wiring (bench)    0.096       array bench
   =====================================================  ==========  =====================

Every one of the sequencer's 84 flip-flops is clocked in every cycle, so
its clock tree and flip-flops take most of that energy (design notes,
section 26). Clock gating of the address, data and key registers would
lower it and has not been made.

6. Sleep current
================

Sleep current is the mean of I(VDD) + I(VDDML) over a 100 ns window
taken from a transient, after VDDP has reached VSS, with the full array
holding data and CLK stopped. The specification's limit of 3 uA covers the
array and its periphery. The table below gives the parts at ff_hot.

.. table:: Sleep current at ff_hot, 1.32 V and 85 C

   ====================================================  ==========  =================  ===
   Part                                                  Current     Source             Run
   ====================================================  ==========  =================  ===
   Macro without the sequencer, from VDD and VDDML       1.126 uA    extracted          R
   Sequencer, CLK stopped                                4.006 uA    transistors        R
   Macro with the sequencer                              5.132 uA    sum                R
   IBIAS, still flowing from the bias source into VSS    10 uA       set by the bench   -
   Macro with the sequencer and IBIAS                    15.13 uA    sum                R
   ====================================================  ==========  =================  ===

The sequencer's figure comes from the sequencer bench, which simulates its
routed gates at transistor level with the kit's standard-cell netlists. The
kit's standard-cell libraries have no fast corner at 85 C, so this
transient is the only figure of its leakage here. IBIAS keeps flowing in
sleep, because the wake time relies on a biased input diode. The sequencer
alone draws more than the macro's 3 uA limit at ff_hot; its flip-flops
draw 1.89 uA of it (design notes, section 26, from a run with a supply for
each group of cells, not run R).

7. Model
========

A Python model (model/topaz_model.py) predicts the energy per search, the
ML supply ratio, the search time step by step and the false-match and
false-miss probabilities of the critical word for the array bench's own
case. Its inputs come only from block decks that the model bench runs at
the same corner with the schematic cells: the supply charge of one sense
slice for each outcome, of sense_timing, of a search-line driver and of the
replica word; the static current; the ML1 and ML2 capacitance; the source
current against line voltage; the sense inverter's trip point; the current
of a single-digit miss; the sense-timing step delays; and the spread of
source current and trip point over 20 fixed-seed mismatch samples of the
blocks alone. No constant is fitted to a transistor figure (design notes,
section 25).

The noise is the sense inverter's input noise from .noise, integrated over
the bandwidth of the sense window. ngspice has no periodic noise analysis
and its devices are silent in a transient, so this noise is an estimate,
not a simulation of the clocked latch.

The model bench runs at tt only, where the specification compares the
model with the transistors. The table below sets the model's predictions
beside the transistors' figures, the model's from run M and the
transistors' from run R (section 5). The
transistor figures come from the array bench with the extracted core; the
model's from the schematic block decks.

.. table:: Model against transistors at tt, runs M and R

   ===============================================================  ==================  ===========
   Figure                                                           Transistors         Model
   ===============================================================  ==================  ===========
   Energy per search, mean of 8 searches (pJ)                       2.382               2.366
   ML supply energy, all missing in ML1 over all matching           0.431               0.429
   Search delay, worst search (ns)                                  1.959               1.923
   done1, after the first search-line edge (ns)                     0.846               0.786
   share (ns)                                                       1.106               1.030
   done2 (ns)                                                       1.795               1.761
   ===============================================================  ==================  ===========

The model's energy is 0.64 % off the transistors', within the 15 % that
the specification allows. Its search times are the replica's, which ends
both windows: the line rises, computed from capacitance, source current and
trip point, added to the logic delays read from its search deck. The
transistors' times are the latest over the array bench's searches.

Its error-rate figures at tt are given in the table below. The window
margin is the time from the critical word's crossing to the closing edge
of its window. The timing spread combines the source current and trip point
spread of the critical word and of the replica.

.. table:: Model's error rates at tt, run M

   ========================================================  ===========
   Figure                                                    Model
   ========================================================  ===========
   Window margin, ML1 and ML2 (ps)                           264, 291
   Timing spread (one sigma), ML1 and ML2 (ps)               12.4, 24.8
   Source current spread (one sigma), ML1 and ML2 (%)        2.56, 2.36
   Trip point spread (one sigma), ML1 and ML2 (mV)           7.9, 9.9
   Sense inverter input noise, estimate (uV rms)             315
   False miss, margin in sigma and log10 probability         11.7, -31.4
   False match, margin in sigma and log10 probability        38.3, -320
   ========================================================  ===========

The transistors' check of these rates is the mismatch bench: 40 samples of
word 15 against the replica at ss_hot and at ff_hot, in which no false
match or miss occurred and the worst window margin was 174.8 ps and
148.3 ps (section 5). The model was not run at those corners, so the two
are not compared corner for corner.

8. Stability and start-up
=========================

No block of the macro contains a feedback amplifier or a self-biased loop,
so no stability or start-up row applies. The bias block is a current
mirror fed from IBIAS, and its recovery from sleep is covered by the wake
row and by the wrong flags after wake.

9. Limits of verification
=========================

The points below were not run, or were run with a narrower scope than the
rows suggest.

* The sleep bench never makes the drawn word 15 a matching word, so after
  wake the drawn core is checked for false matches only. The matching
  words there are schematic words with the extracted loads.
* The mismatch runs cover word 15 against the replica at ss_hot and ff_hot.
  No mismatch run was made on a schematic word, and ss_cold, where the
  search delay is longest, was run with 12 samples outside sign-off only.
* At the corner crossings the bias block's unit bench missed its recovery
  limits after wake at ff_cold (vbpc 131.7 mV low against 85.2 mV) and at
  ss_cold_1v32 (vbp 21.85 mV low against 17.4 mV), and at the sign-off
  corner sf_cold it missed its vbp limit by 0.006 mV. These limits are the
  largest errors once seen at the sign-off corners, not a functional bound.
  The sleep bench, run with the extracted core at both crossings, returned
  every flag and woke in 11.82 and 12.25 ns. The crossings were run on
  commit 8605716 (corner crossings document, section 7).
* The crossings were run with the blocks' shortest benches. The array bench
  was not run there, and the slice bench there simulates the schematic
  core, not the drawn one.
* No block contains a resistor or capacitor of the kit, so the passives
  corner changes no figure.
* The noise of the clocked sense amplifiers is not simulated. The model
  estimates it from .noise (section 7).
* The model bench was run at tt only. Its error rates were not computed at
  ss_hot and ff_hot, where the mismatch runs were made.
* The model's block decks simulate the schematic cells, without the
  extracted loads of the drawn core.
* The sequencer's sleep current and energy come from its routed gates with
  the routed nets' capacitance, at ff_hot and tt only, and its outputs are
  loaded by kit buffers, not by the array.
* Power-up from zero supplies was not simulated.

10. Plots
=========

Every plot below is a generated file. The drawn core is rendered by
layout/plot_core.py from the GDS that ``make layout`` builds, and the other
plots are made by doc/plots.py from the output folder of a sign-off run.

.. figure:: sense_core.png
   :width: 50%

   Figure 1. The drawn sensing core.

.. figure:: search_tt.png

   Figure 2. ML1, ML2 and MATCH[3] of word 3 in the first search of the
   array bench (an exact match of a word with no X digit) at tt, with the
   search line that rises first. Made by ``python3 doc/plots.py
   build/signoff/topaz search`` from run R.

.. figure:: corners.png

   Figure 3. Search delay and energy per search at the five corners.
   Energy is judged at tt only; at the other corners the bar is the array
   bench's own print. Made by ``python3 doc/plots.py build/signoff/topaz
   corners`` from run R.

.. figure:: window_margin.png

   Figure 4. Window margin of word 15 over 40 mismatch samples at ss_hot
   and ff_hot. Made by ``python3 doc/plots.py build/signoff/topaz
   margin`` from run R.
