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
                           edge after it rises; at power-up held low until at least 1 us after
                           VDD, VDDML and IBIAS are within their ranges (section 4.4)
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
of the array bench in run D (section 5).

.. table:: Sense steps of a search

   ======  ======================================================================  ===========
   Signal  Event                                                                   tt (ns)
   ======  ======================================================================  ===========
   sld     dummy search line, switched with the key, releases the match-line       0.005
           discharge and starts every ML1 source
   done1   the replica's ML1 crosses its threshold, after every matching ML1       0.837
   lat1    every word's ML1 result is latched                                      0.961
   share   each word that matched in ML1 shares its ML1 charge with ML2 and        1.080
           starts its ML2 source
   done2   the replica's ML2 crosses its threshold, after every matching ML2       1.754
   ======  ======================================================================  ===========

done2 then closes the MATCH latches (lat2), en2 falls after lat2 and stops
every second-segment source, and the match lines are discharged again.
The first-segment sources are stopped by en1_n, which the replica's first
amplifier turns off from its own crossing output rather than from done1's
latch; en1_n turns off 55 ps after done1 at tt in the model bench's search
deck (design notes, section 35). Search delay runs from the first rising
search-line edge of a search to the later of lat2 and its last rising
MATCH flag, and is at most 3 ns at every corner (section 5). The flags of a search are read at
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

4.4 Power-up
------------

RST_N is to be held low from power-up until at least 1 us after VDD and
VDDML are within 1.08 to 1.32 V and 10 uA flows into IBIAS. The first
command is then taken on the third rising CLK edge after RST_N rises, the
first at which READY is high. In the power-up bench, which ramps every
supply and IBIAS from zero in 1 ns and holds RST_N low for 1 us after the
ramp, a search taken there as the first command returned every flag right
within the 3 ns search delay at every corner (section 5).

A fast supply ramp couples vbp and vbpc, the gates of the match-line
sources and their cascodes, up towards VDDML, and only the bias block's
reference legs pull them back; the wake boost acts on wake from sleep, not
after reset. Without the wait the first searches fail: with every supply
and IBIAS ramped from zero in 1 ns and RST_N released 4 ns after the ramp,
the first search at tt read every matching word as a miss and its sense
window never closed (the power-up bench of commit 469e8ac).

5. Results
==========

The figures of this datasheet come from run D, the continuous-integration
run (``bash .ci/run``) of commit 3f49b59 in a clean clone with an empty
HOME, on 2026-12-24. It built everything, ran the tests (216 passed) and
then ``signoff run`` on each configuration in signoff/. The drawn core's
configuration (signoff/sense_core.toml) ended SIGNOFF PASS, with DRC clean,
LVS matched and its function row met at every corner. The macro's
configuration (signoff/topaz.toml) ended SIGNOFF OPEN: its 23 rows and its
3 planted faults passed, and of its 3 goals the two that add the
sequencer to the macro's energy and sleep current are open, as
signoff/pending lists them (below and section 6). The run took 3748 s on
8 cores shared with other work, and 415 CPU minutes (user and system time
of the whole run). The commits after 3f49b59 change the benches' solver
settings and the CI's CPU accounting, not the circuits (design notes,
section 36). Run E, the CI run of commit da4b7db in a clean clone with an
empty HOME, limited to two cores on 2026-12-25, ran them. It passed (rc 0) in 104.6 minutes of wall time (6276 s) and 203.9 CPU minutes, over the budget of 180, which signoff/pending then listed; signoff/sense_core.toml ended SIGNOFF PASS and signoff/topaz.toml SIGNOFF OPEN with the same two goals open. The project's CI then ran commit ef25a9c and counted 172.3 CPU minutes, within the budget, so the row is gone; run F, the same run of commit e70fbe6 on this machine's two cores, counted 213.0 in 110.8 minutes and failed on the budget alone, with every row, fault and figure as in run E (design notes, section 37). Run G, the same run of commit d39618e, whose array and sleep benches were cut again (design notes, section 38), passed every step on two cores in 82.1 minutes (4928 s) and 159.1 CPU minutes, with the same rows, faults and flags; against run D its search delays lie within 3.5 ps, its energy, ML supply ratio and sleep current within 0.16 %, its word-line peaks (corrected measure) within 0.6 mV and its wake within 8.1 ps. The project's CI had counted 249.4 minutes for commit 6b948ba; a CI machine as slow as that one may count this run over 180. Its flags
are those of run D at every corner, and its figures lie within the
tolerances of that section. The word-line row below is run E's, read with
the corrected measure, because run D's figures were a point on each line's
own falling edge.

In run D every macro bench simulates the extracted sensing core of word 15
(its cells.spice holds the netlist extracted by Magic), and the other words
and the replica carry the wiring loads extracted from it. This source is
named "extracted" below, although the run's values.csv names these rows
"schematic". The model's figures come from block decks of the schematic
cells (section 7). The limits are the specification's, and a row is judged
only at the corners that the specification names for it. A blank cell is a
corner at which the row is not judged. The table below gives the figures of
the macro.

.. table:: Results of the macro, run D with the word-line row of run E and the power-up rows of run H, extracted

   ======================================================  =================  =====  =======  ======  ======  =======
   Row                                                     Limit              tt     ss_cold  ss_hot  ff_hot  sf_cold
   ======================================================  =================  =====  =======  ======  ======  =======
   Wrong match flags, 16 writes and 14 searches            0                  0      0        0       0       0
   Search delay, worst search (ns)                         at most 3.0        1.900  2.694    2.629   1.585   2.239
   Energy per search, mean of 8 searches (pJ)              at most 4.0 at tt  2.229
   ML supply energy, all missing in ML1 over all matching  at most 0.5 at tt  0.435
   Word-line peak outside its own writes, run E (mV)       at most 100        10.4   8.0      8.2     15.7    10.2
   Wrong flags of word 15, slice bench                     0                  0      0        0       0       0
   False matches and misses of word 15, 40 samples         0                                  0       0
   Worst window margin of word 15, 40 samples (ps)         reported                           111.6   122.4
   Wrong flags after wake, sleep bench                     0                  0      0        0       0       0
   Wake, wake edge to first correct match vector (ns)      at most 20                13.23    13.27
   Sleep current, data held (uA)                           at most 3                                  1.140
   Sleep current change between two windows (%)            at most 5                                  0.052
   First search after power-up, wrong flags, run H         0                  0      0        0       0       0
   First search after power-up, delay, run H (ns)          at most 3.0        1.717  2.492    2.446   1.340   2.024
   Model's ML supply ratio, all missing over all matching  at most 0.5 at tt  0.399
   Model's energy against the transistors' (%)             at most 15 at tt   0.31
   ======================================================  =================  =====  =======  ======  ======  =======

The power-up rows come from run H, the CI run (``bash .ci/run``) of commit
98f9f0f in a clean clone with an empty HOME, limited to two cores, on
2026-12-26. It passed (rc 0) in 88.6 minutes (5313 s) and 169.8 CPU
minutes: 280 tests passed, signoff/sense_core.toml ended SIGNOFF PASS, and
signoff/topaz.toml SIGNOFF OPEN with its 25 rows and 3 planted faults
passed and the same two goals open. Its search delays, energy, ML supply
ratio, word-line peaks, wake times and sleep current are those of run G to
the digits printed. At the edge of the first search after power-up, vbp
and vbpc stood 1.5 to 1.6 mV and 0.7 to 1.2 mV below the levels that the
sleep bench of the same run read before sleep, at every corner alike and
as at tt, where the bias held in reset had settled within 1 mV of its
final level by 500 ns (design notes, section 39).

The array case holds word 10 with (1,1) in every digit, searched with every
digit masked (a match), and the slice bench writes word 15 with (1,1) in
every digit and searches it fully masked and then with one digit unmasked.
The ML supply ratio is 0.4348, inside the 0.45 that the design keeps below
the specification's limit (design notes, sections 30 and 35). The window
margin's sigma over the 40 samples is 18.1 and 34.3 ps (ML1 and ML2) at
ss_hot and 11.6 and 30.5 ps at ff_hot. The 40 samples of each commit draw
anew, and over 200 fresh seeds the spread equals that of the design before
the compare stacks' order changed, within the sampling error (design
notes, section 34). No sample gave a false flag.

The last two rows are the model's, from its bench in the same run (section
7). The stretch rows, 2 ns of search delay and 2 pJ a search, are not met:
the search delay is above 2 ns at ss_cold, ss_hot and sf_cold, and the
energy is 2.229 pJ at tt.

The energy per search is that of VDD, VDDML and VDDP. The sequencer and the
kit buffers that stand in for the wiring from its outputs run on bench
supplies of their own. The array bench measures those buffers apart: 0.096
pJ a search at tt. The sequencer's own energy is given below.

The sequencer is judged in its own benches. The table below gives its
figures from run D.

.. table:: Results of the sequencer, run D

   ==============================================================  ===========  ======  =========================
   Row                                                             Limit        Value   Source
   ==============================================================  ===========  ======  =========================
   Failed checks of the self-checking bench                        0            0       RTL, Icarus
   Outputs unknown after reset                                     0            0       RTL, Icarus
   Routing DRC violations                                          0            0       routed, OpenROAD flow
   Worst setup slack, slow and fast corners, 5% derate (ns)        at least 0   0.370   routed, OpenROAD flow
   Worst hold slack, slow and fast corners, 5% derate (ns)         at least 0   0.114   routed, OpenROAD flow
   SEARCH after every KEY bit at the routed outputs (ns)           at least 0   0.038   routed, OpenROAD flow
   Sleep current, CLK stopped, ff_hot (uA)                         reported     4.002   routed gates, transistors
   Sleep current change between two windows, ff_hot (%)            at most 5    0.063   routed gates, transistors
   Energy per search, mean of 8 searches, tt (pJ)                  reported     3.519   routed gates, transistors
   ==============================================================  ===========  ======  =========================

The last three rows come from the sequencer bench, which routes the
sequencer with the OpenROAD flow, writes the routed gates as SPICE and
simulates them with the kit's standard-cell netlists, each routed net
loaded by its extracted capacitance and each output by a kit buffer. An
earlier run of the bench (design notes, section 26) also gave 0.076 uA in
sleep at tt and 4.650 pJ a search at ff_hot.

The specification's sleep and energy limits hold for the macro with its
sequencer. The macro's benches run the sequencer as RTL, so their rows give
the array and periphery alone, and the totals with the sequencer are goals
of the sign-off, bounded at the specification's limits. The table below
gives the energy per search at tt with and without the sequencer.

.. table:: Energy per search at tt, run D

   =====================================================  ==========  =====================
   Part                                                   pJ          Source
   =====================================================  ==========  =====================
   Macro without the sequencer (VDD, VDDML, VDDP)         2.229       extracted
   Sequencer, routed gates                                3.519       transistors
   Macro with the sequencer                               5.747       sum
   Buffers standing in for the outputs' wiring (bench)    0.096       array bench
   =====================================================  ==========  =====================

The macro's own energy fell from 2.382 pJ (commit 4dff343) to 2.251 pJ
(run C) with the sense window's energy cut (design notes, section 30) and
to 2.229 pJ (run D) with en1_n turned off from the replica's crossing
(section 35). The table below gives the supply charge of each block and
outcome at tt, from the model's block decks on commit a5282d3 (before the
cut, with the present model code) and in runs C and D.

.. table:: Supply charge of the blocks in one search at tt (fC)

   ===============================================  ==========  ======  ======
   Block and supply                                 Before      Run C   Run D
   ===============================================  ==========  ======  ======
   sense_timing and dummy-line driver, VDDP         743.6       706.8   700.1
   slice, miss in ML1, VDDML                        24.3        22.1    20.7
   slice, miss in ML1, VDDP                         2.6         2.7     2.7
   slice, miss in ML2, VDDML                        79.3        74.4    67.8
   slice, miss in ML2, VDDP                         23.7        23.7    23.5
   slice, both segments match, VDDML                63.9        61.8    59.6
   slice, both segments match, VDDP                 52.3        53.4    55.7
   replica word, VDDML                              62.0        59.8    57.3
   replica word, VDDP                               58.3        62.5    95.2
   ===============================================  ==========  ======  ======

The macro's energy a search is the sum of such measured charges times the
supply voltages and the number of words with each outcome, with the
search-line drivers and the static current added (section 7).

The replica's VDDP rose because it now carries the crossing output and
en1_n's pull-up gate, which sense_timing carried before.

The macro with its sequencer exceeds the specification's 4 pJ, so the
energy limit is not met by the macro as delivered. The total is a goal of
the sign-off bounded at that limit and stands open in signoff/pending, as
does the sleep total of section 6.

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
   Macro without the sequencer, from VDD and VDDML       1.140 uA    extracted          D
   Sequencer, CLK stopped                                4.002 uA    transistors        D
   Macro with the sequencer                              5.143 uA    sum                D
   IBIAS, still flowing from the bias source into VSS    10 uA       set by the bench   -
   Macro with the sequencer and IBIAS                    15.14 uA    sum                D
   ====================================================  ==========  =================  ===

The sequencer's figure comes from the sequencer bench, which simulates its
routed gates at transistor level with the kit's standard-cell netlists. The
kit's standard-cell libraries have no fast corner at 85 C, so this
transient is the only figure of its leakage here. IBIAS keeps flowing in
sleep, because the wake time relies on a biased input diode. The sequencer
alone draws more than the macro's 3 uA limit at ff_hot; its flip-flops
draw 1.89 uA of it (design notes, section 26, from a run with a supply for
each group of cells, not run D).

7. Model
========

A Python model (model/topaz_model.py) predicts the energy per search, the
ML supply ratio, the rise of each match-line segment and the search time,
and the false-match and false-miss rates of the macro. Its inputs come only
from block decks that the model bench runs at the same corner with the
schematic cells. No constant is fitted to a transistor figure.

The model's energy is a sum of measured block charges. Each block deck
gives the supply charge of one sense slice for each outcome (a miss in
ML1, a miss in ML2, a match), of sense_timing, of the replica word, of a
search-line driver for each toggle, and the static current. The model
multiplies them by the supply voltages and by the number of words with
each outcome in the array case. It is therefore an accounting check of
the array bench, not a prediction from capacitance and voltage.

The line equations integrate ML1 and ML2 through the window. The source
current is the DC current against line voltage, times the gain that a step
deck on the search deck's bias load gives through the measured enable
edges. The line capacitance is the AC deck's, with the source's inner
nodes added by their slopes against the line. ML1 rises until en1_n turns
off, ML2 starts from the charge shared through the pass pair, whose
current comes from a DC table of cs_pair, and both lines start from the
levels that the search deck gives them when the window opens. Every moment
(the window's start, en1_n's turn-off, en2, share) is read from the search
deck.

The error rates combine the spread of source current, trip point and a
missing line's hold level over 40 fixed-seed mismatch samples of the
blocks, each taken at its 95 % upper bound from the chi-square
distribution of 40 samples. They are given per search of the whole macro,
16 words and both segments. The noise adds the sense inverter's input noise
from .noise and the source's current noise integrated on the line's
capacitance over its own rise. ngspice has no periodic noise analysis and
its devices are silent in a transient, so both noise terms are estimates.

The model bench runs at tt, where the specification compares the model
with the transistors, and at ss_hot and ff_hot, where the mismatch bench
runs. The table below sets its figures beside the transistors', both from
run D. The model's figures come from the schematic block decks, the
transistors' from the benches with the extracted core.

.. table:: Model against transistors, run D

   ==========================================================  ===========  ===========  ===========
   Figure                                                      tt           ss_hot       ff_hot
   ==========================================================  ===========  ===========  ===========
   Energy per search, array bench (pJ)                         2.229
   Energy per search, model (pJ)                               2.236        1.840        3.017
   Energy per search at 64 random keys, model (pJ)             2.317        1.893        2.988
   ML supply ratio, array bench                                0.435
   ML supply ratio, model                                      0.399        0.419        0.395
   Search time, model and its search deck (ns)                 1.827/1.855  2.563/2.567  1.554/1.542
   ML1 rise, model against its deck (%)                        0.33         1.87         3.50
   ML2 rise, model against its deck (%)                        7.25         3.12         7.35
   Window margin ML1/ML2, model, schematic word (ps)           144/174      215/289      111/168
   Window margin ML1/ML2, mismatch bench, word 15, mean (ps)                243/183      175/188
   Timing sigma ML1/ML2, model, 95 % bound (ps)                22.5/27.8    19.9/27.8    23.3/43.5
   Timing sigma ML1/ML2, mismatch bench, word 15 (ps)                       18.1/34.3    11.6/30.5
   False miss per search, log10, at the bound                  -8.35        -23.60       -3.04
   False miss per search, log10, at the sigma                  -13.96       -38.71       -5.25
   False match per search, log10, at the bound                 -133.6       -70.13       -168.9
   Inverter noise ML1/ML2, estimate (uV rms)                   313/339      463/498      270/272
   Source current noise ML1/ML2, estimate (uV rms)             1361/804     1380/829     1443/865
   ==========================================================  ===========  ===========  ===========

The model's energy at tt is 0.31 % off the array bench's, within the 15 %
that the specification allows. Its ML supply ratio reads 8 % low, because
its matching-word charge comes from a probe word searched with an unmasked
key, while the array's all-match search masks every digit, so its lines
carry no inner node and its second segments stop below the rail once en2
falls (design notes, section 30). The model's window margins are those of a
schematic word, which crosses later than word 15 on the drawn core. At
ff_hot the model's second-segment sigma is wider than the mismatch bench's
and its false-miss rate at the bound is 10^-3.0 a search. The model counts
the word's own first-segment crossing in its second segment's start, since
en2 rises before a matching word's out1, and the cause of the difference
from the mismatch bench has not been found (design notes, section 29). The
transistors' check of these rates is the mismatch bench, in which no false
match or miss occurred in 40 samples at ss_hot or ff_hot.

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

* The window margin's sigma is judged against the earlier design's on
  200 fresh seeds run outside sign-off at ss_hot and ff_hot (design notes,
  section 34). CI runs 40 samples a corner, whose sigma moves from commit
  to commit by more than the design does.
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
  commit 8605716 (corner crossings document, section 7). Three attempts to
  mend the recovery were made and none was taken (design notes, section
  32). After the stack order, the window's energy cut and en1_n's turn-off
  from the replica's crossing, only the word and bias benches were run
  again at the crossings (commit ee99345): the word bench met at every
  one, and the bias bench kept the same two misses (corner crossings
  document, section 5.8).
* The crossings were run with the blocks' shortest benches. The array bench
  was not run there, and the slice bench there simulates the schematic
  core, not the drawn one.
* No block contains a resistor or capacitor of the kit, so the passives
  corner changes no figure.
* The noise of the clocked sense amplifiers is not simulated. The model
  estimates it from .noise (section 7).
* The model's ML supply ratio does not follow the array's all-match
  search, which masks every digit (section 7).
* The model's block decks simulate the schematic cells, without the
  extracted loads of the drawn core.
* The sequencer's sleep current and energy come from its routed gates with
  the routed nets' capacitance, at ff_hot and tt only, and its outputs are
  loaded by kit buffers, not by the array.
* Power-up was run with every supply and the IBIAS current ramped together
  from zero in 1 ns, RST_N released 1 us after the ramp and CLK started two
  cycles before its first edge after the release, at the five corners. The
  stored data were brought up with VDD by switches in the bench, since the
  search is the first command: the cells' own power-up state and a first
  write were not simulated. Slower or staggered ramps and a clock running
  through reset were not run at the corners; held in reset at tt, a clock
  running from the start moved vbp and vbpc by at most 0.7 mV from 250 ns
  after the ramp on (design notes, section 39).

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
   build/signoff/topaz search`` from run D.

.. figure:: corners.png

   Figure 3. Search delay and energy per search at the five corners.
   Energy is judged at tt only; at the other corners the bar is the array
   bench's own print. Made by ``python3 doc/plots.py build/signoff/topaz
   corners`` from run D.

.. figure:: window_margin.png

   Figure 4. Window margin of word 15 over 40 mismatch samples at ss_hot
   and ff_hot. Made by ``python3 doc/plots.py build/signoff/topaz
   margin`` from run D.
