==============================
topaz-match corner crossings
==============================

The sign-off corners tie process, supply, temperature and passives together:
slow devices at 1.08 V with slow passives, fast devices at 1.32 V and 85 C
with fast passives. The specification's ranges (1.08 to 1.32 V, 0 to 85 C)
also allow combinations that no sign-off corner holds. Before the corners are
closed, each block's shortest bench is run once at six such crossings. The
runs are made outside CI by ``make crossings``, which calls
tools/crossings.py. It runs every deck through tools/handrun.py, two ngspice
processes at a time (``make crossings JOBS=N`` changes that), one thread each,
and judges every log.

1. Crossings
============

The table below gives the six crossings. vddml equals vdd at every crossing.
Passives follow the NMOS corner (bcs with ff and fs, wcs with ss and sf),
except at ss_cold_bcs, which puts fast passives against slow devices.

.. table:: Crossings

   ============  =====  ========  ========  ========
   Name          MOS    vdd (V)   T (C)     Passives
   ============  =====  ========  ========  ========
   ss_cold_bcs   ss     1.08      0         bcs
   ff_hot_1v08   ff     1.08      85        bcs
   ff_cold       ff     1.32      0         bcs
   sf_hot        sf     1.08      85        wcs
   fs_hot        fs     1.08      85        bcs
   ss_cold_1v32  ss     1.32      0         wcs
   ============  =====  ========  ========  ========

2. Benches
==========

Each block is run in the shortest bench that exercises it with its real
load. The table below lists the benches and the blocks that they cover.

.. table:: Benches

   ============  ============================  ==============================================================
   Bench         Deck                          Blocks
   ============  ============================  ==============================================================
   bl_driver     benches/unit/bl_driver.sp     bl_driver, with wl_decoder and tcam_cell
   ml_bias       benches/unit/ml_bias.sp       ml_bias, loaded by every source gate of the macro
   sl_driver     benches/unit/sl_driver.sp     sl_driver, 17 cells on its search line
   sleep_switch  benches/unit/sleep_switch.sp  sleep_switch, with 17 search-line drivers on vddp
   wl_decoder    benches/unit/wl_decoder.sp    wl_decoder, four words of 16 cells
   word          benches/unit/word.sp          tcam_cell, ml_sense, ml_sense2 and cs_pair of one word, against
                                               the replica word under sense_timing
   slice         benches/slice.sp              sense_core (word 15), replica word, sense_timing, ml_bias,
                                               sl_driver
   sleep         benches/sleep.sp              the macro with its sequencer through sleep and wake, at ff_cold
                                               and ss_cold_1v32 only
   ============  ============================  ==============================================================

The word bench prints no figure of its own, so tools/crossings.py adds
measures to its control section. They read the match flag 0.2 ns before each
next search (match, first-segment miss, match, second-segment miss, match),
the window margin of both segments in the three matching searches (the word's
sense node at half the supply to the replica's done signal), and the time
from the first search-line edge of those searches to MATCH at half the
supply. A flag counts as correct when it lies within a tenth of the supply
of its rail, as in the slice bench.

tools/handrun.py runs the schematic cells that a deck includes. sense_core is
therefore simulated from its schematic, which holds none of the drawn core's
wiring, while the replica word and every other word carry the extracted
loads of benches/lib/wire_loads.sp. Words 0 to 14, the word of the word bench
and the replica are schematic cells with those loads added as capacitors.

benches/sleep_post.py prints the figures of the sleep bench, and section 3
gives their criteria. The deck loads the stored data by initial conditions
named as in the extracted core, and ngspice silently ignores an initial
condition on a node that does not exist. For these runs the four
first-segment cells of word 15 were therefore named as in the schematic
core, in a copy of the deck kept with the run. No other line of the deck was
changed.

3. Criteria
===========

A run is met when every criterion below holds. It is missed when a figure
is outside its limit, and it has failed when ngspice exits with an error,
prints an error or a failed measure, or leaves out, repeats or garbles any
figure that a criterion needs, including the figures marked as reported.
Warnings (for example gmin stepping that fails before source stepping
completes) are recorded beside the run and do not fail it. The limits are
the specification's rows where a bench stands for one, and otherwise the
budgets of the architecture (write cycle, search cycle, sleep and wake).
tools/crossings.py holds these criteria, and the table below lists them.

.. table:: Criteria

   ============  ====================  ====================  =======================================================
   Bench         Figure                Limit                 Basis
   ============  ====================  ====================  =======================================================
   bl_driver     data_margin (ps)      at least 150 ps       write cycle, 150 ps at each end of the word-line window
   bl_driver     write_margin (V)      at least 0.9 of vdd   written bits within a tenth of their rails
   bl_driver     keep_margin (V)       at least 0.9 of vdd   other words keep their data, as above
   bl_driver     write_time (ps)       reported              -
   ml_bias       vbp_error_10ns (mV)   size at most 17.4 mV  largest at the sign-off corners (sf_cold)
   ml_bias       vbpc_error_10ns (mV)  size at most 85.2 mV  largest at the sign-off corners (ff_hot)
   ml_bias       vbp_error_90ns (mV)   reported              -
   ml_bias       vbpc_error_90ns (mV)  reported              -
   sl_driver     worst_delay (ns)      at most 0.35 ns       search cycle step 1, 0.35 ns to the far end
   sl_driver     sl_slb_skew (ps)      reported              -
   sl_driver     sleep_leakage (nA)    at most 11.8 nA       sleep budget of the clamps, 0.2 uA for 17 drivers
   sl_driver     wake_peak (mV)        at most 0.1 of vdd    line within a tenth of the supply of vss
   sl_driver     sl_parked (mV)        at most 0.1 of vdd    line within a tenth of the supply of vss
   sl_driver     slb_parked (mV)       at most 0.1 of vdd    line within a tenth of the supply of vss
   sleep_switch  wake_time (ns)        at most 2 ns          wake budget, 2 ns for vddp
   sleep_switch  sleep_leakage (nA)    at most 300 nA        sleep budget of the header and pull-down, 0.3 uA
   sleep_switch  vddp_asleep (mV)      at most 50 mV         vddp at vss in sleep, the pull-down's 50 mV
   sleep_switch  pulldown_time (ns)    at most 10 ns         pull-down sizing, 50 mV in 10 ns
   sleep_switch  droop_pct (%)         reported              -
   sleep_switch  ir_drop_pct (%)       reported              -
   sleep_switch  sl_rise_check (ns)    reported              -
   wl_decoder    hold_margin (ps)      at least 150 ps       write cycle, 150 ps at each end of the word-line window
   wl_decoder    idle_wl_peak (mV)     at most 100 mV        row word_line_disturb
   wl_decoder    wake_wl_peak (mV)     at most 100 mV        row word_line_disturb
   wl_decoder    sleep_leakage (nA)    at most 200 nA        sleep budget of the clamps, 0.2 uA
   wl_decoder    wl_rise_delay (ps)    reported              -
   wl_decoder    wl_fall_delay (ps)    reported              -
   word          wrong_flags (flags)   at most 0 flags       row match_vector
   word          window_margin (ps)    at least 81.5 ps      3.5 sigma of the worst 40-sample spread, 23.3 ps
   word          match_delay (ns)      at most 3 ns          row search_delay
   slice         errors (flags)        at most 0 flags       row slice_errors
   ============  ====================  ====================  =======================================================

The bias errors are the levels of vbp and vbpc 10 ns and 90 ns after the end
of sleep, less their levels before sleep. The first search after wake comes
10 ns after the wake edge. The limits were set when this check was first
run, at the largest errors that the ml_bias bench then gave at the sign-off
corners, where the sleep bench met the wake and sleep_errors rows. They are
kept unchanged, and section 6 gives the present figures at those corners.
The window-margin limit is 3.5 times the largest spread of 40 mismatch
samples (23.3 ps at ss_hot, see the design notes, section 15), the margin
for which the replica was first sized. The leakage limits give every copy of
a block in the macro the whole budget of its group, so they catch a block
that leaks far too much and not one that merely takes more than its share.
match_delay stands in for the search delay row: the word bench drives its
search lines through 1 kOhm rather than through sl_driver, and the row itself
is judged on the array bench.

The sleep bench is not run by tools/crossings.py. Its figures were judged
by hand against the criteria below, which take the wake and sleep_errors
rows at every crossing at which it was run.

.. table:: Criteria of the sleep bench

   ===========================  ===============  ================================
   Figure                       Limit            Basis
   ===========================  ===============  ================================
   errors (flags)               at most 0 flags  row sleep_errors
   wake_ns (ns)                 at most 20 ns    row wake
   first_search_errors (flags)  reported         -
   sleep_current_ua (uA)        reported         row sleep_current, set at ff_hot
   window_change_pct (%)        reported         row sleep_settled, set at ff_hot
   vddp_in_sleep_mv (mV)        reported         -
   ===========================  ===============  ================================

4. Results
==========

The table below gives the verdict of every run. A missed figure is printed in
bold in its bench's table.

.. table:: Verdicts by crossing

   ============  ===========  ===========  =======  ======  ======  ============
   Bench         ss_cold_bcs  ff_hot_1v08  ff_cold  sf_hot  fs_hot  ss_cold_1v32
   ============  ===========  ===========  =======  ======  ======  ============
   bl_driver     met          met          met      met     met     met
   ml_bias       met          met          missed   met     met     missed
   sl_driver     met          met          met      met     met     met
   sleep_switch  met          met          met      met     met     met
   wl_decoder    met          met          met      met     met     met
   word          missed       missed       failed   missed  missed  failed
   slice         met          met          met      met     met     met
   sleep         -            -            failed   -       -       missed
   ============  ===========  ===========  =======  ======  ======  ============

The bl_driver bench gave the figures below.

.. table:: bl_driver (benches/unit/bl_driver.sp)

   ============  ================  ================  ===============  ===============  =======
   Crossing      data_margin (ps)  write_margin (V)  keep_margin (V)  write_time (ps)  Verdict
   ============  ================  ================  ===============  ===============  =======
   ss_cold_bcs   284.4             1.08              1.08             169.3            met
   ff_hot_1v08   326.4             1.08              1.08             98.27            met
   ff_cold       201.7             1.32              1.32             66.13            met
   sf_hot        370.6             1.08              1.08             136.4            met
   fs_hot        337.6             1.08              1.08             122.7            met
   ss_cold_1v32  231.2             1.32              1.32             103.2            met
   ============  ================  ================  ===============  ===============  =======

The ml_bias bench gave the bias errors below.

.. table:: ml_bias (benches/unit/ml_bias.sp)

   ============  ===================  ====================  ===================  ====================  =======
   Crossing      vbp_error_10ns (mV)  vbpc_error_10ns (mV)  vbp_error_90ns (mV)  vbpc_error_90ns (mV)  Verdict
   ============  ===================  ====================  ===================  ====================  =======
   ss_cold_bcs   -15.34               47.43                 -0.7411              2.481                 met
   ff_hot_1v08   -2.238               21.03                 -0.4089              4.823                 met
   ff_cold       -11.38               **-132.7**            2.603                -24.22                missed
   sf_hot        -10.11               38.13                 -0.6033              5.545                 met
   fs_hot        7.067                53.19                 -0.9624              5.294                 met
   ss_cold_1v32  **-21.35**           -35.48                0.5659               -5.305                missed
   ============  ===================  ====================  ===================  ====================  =======

The sl_driver bench gave the figures below.

.. table:: sl_driver (benches/unit/sl_driver.sp)

   ============  ================  ================  ==================  ==============  ==============  ===============  =======
   Crossing      worst_delay (ns)  sl_slb_skew (ps)  sleep_leakage (nA)  wake_peak (mV)  sl_parked (mV)  slb_parked (mV)  Verdict
   ============  ================  ================  ==================  ==============  ==============  ===============  =======
   ss_cold_bcs   0.1903            1.964             0.01129             42.37           0.2348          1.3e-04          met
   ff_hot_1v08   0.1209            1.547             0.2199              56.09           0.08458         5.1e-03          met
   ff_cold       0.08328           1.226             0.2284              38.12           0.01958         2.7e-04          met
   sf_hot        0.1477            1.651             0.02634             61.96           0.02451         2.1e-03          met
   fs_hot        0.157             2.131             0.08738             50.91           0.08623         5.5e-04          met
   ss_cold_1v32  0.121             1.464             0.01586             34.57           2.1e-03         1.3e-05          met
   ============  ================  ================  ==================  ==============  ==============  ===============  =======

The sleep_switch bench gave the figures below.

.. table:: sleep_switch (benches/unit/sleep_switch.sp)

   ============  ==============  ==================  ================  ==================  =============  ===============  ==================  =======
   Crossing      wake_time (ns)  sleep_leakage (nA)  vddp_asleep (mV)  pulldown_time (ns)  droop_pct (%)  ir_drop_pct (%)  sl_rise_check (ns)  Verdict
   ============  ==============  ==================  ================  ==================  =============  ===============  ==================  =======
   ss_cold_bcs   1.658           0.1725              6.4e-06           8.189               4.094          0.398            10.2                met
   ff_hot_1v08   1.36            218.9               0.01013           6.172               4.336          0.3519           10.14               met
   ff_cold       0.9428          9.355               2.4e-04           4.34                4.241          0.2579           10.11               met
   sf_hot        1.494           101.6               5.2e-03           7.08                4.32           0.3766           10.17               met
   fs_hot        1.647           27.84               1.1e-03           7.477               4.33           0.4257           10.17               met
   ss_cold_1v32  1.159           0.437               1.1e-05           5.672               4.205          0.3116           10.14               met
   ============  ==============  ==================  ================  ==================  =============  ===============  ==================  =======

The wl_decoder bench gave the figures below.

.. table:: wl_decoder (benches/unit/wl_decoder.sp)

   ============  ================  =================  =================  ==================  ==================  ==================  =======
   Crossing      hold_margin (ps)  idle_wl_peak (mV)  wake_wl_peak (mV)  sleep_leakage (nA)  wl_rise_delay (ps)  wl_fall_delay (ps)  Verdict
   ============  ================  =================  =================  ==================  ==================  ==================  =======
   ss_cold_bcs   480.6             6.643              50.67              0.03073             424.2               388.4               met
   ff_hot_1v08   511.5             0.5845             51.68              0.7953              276.6               243.8               met
   ff_cold       323.7             0.7641             52.29              1.459               185.5               166.9               met
   sf_hot        568.7             0.5313             62.62              0.11                341.8               297                 met
   fs_hot        544.7             0.6401             50.1               0.4108              343.1               319.2               met
   ss_cold_1v32  368.7             0.6727             56.73              0.1096              260.7               242.9               met
   ============  ================  =================  =================  ==================  ==================  ==================  =======

The word bench gave the figures below. Its failed runs form no figure,
because each figure needs every measure of the bench.

.. table:: word (benches/unit/word.sp)

   ============  ===================  ==================  ================  =======
   Crossing      wrong_flags (flags)  window_margin (ps)  match_delay (ns)  Verdict
   ============  ===================  ==================  ================  =======
   ss_cold_bcs   0                    **-5.277**          2.612             missed
   ff_hot_1v08   0                    **-52.39**          1.848             missed
   ff_cold       -                    -                   -                 failed
   sf_hot        0                    **-41.86**          2.151             missed
   fs_hot        0                    **-5.069**          2.105             missed
   ss_cold_1v32  -                    -                   -                 failed
   ============  ===================  ==================  ================  =======

The slice bench gave the wrong-flag counts below.

.. table:: slice (benches/slice.sp)

   ============  ==============  =======
   Crossing      errors (flags)  Verdict
   ============  ==============  =======
   ss_cold_bcs   0               met
   ff_hot_1v08   0               met
   ff_cold       0               met
   sf_hot        0               met
   fs_hot        0               met
   ss_cold_1v32  0               met
   ============  ==============  =======

The sleep bench gave the figures below. benches/sleep_post.py prints no
wake_ns when no search after wake returns a correct match vector.

.. table:: sleep (benches/sleep.sp)

   ============  ==============  ===========================  ============  =====================  =====================  =====================  =======
   Crossing      errors (flags)  first_search_errors (flags)  wake_ns (ns)  sleep_current_ua (uA)  window_change_pct (%)  vddp_in_sleep_mv (mV)  Verdict
   ============  ==============  ===========================  ============  =====================  =====================  =====================  =======
   ff_cold       **18**          3                            -             0.06264                2.308                  4.9e-03                failed
   ss_cold_1v32  **5**           0                            12.18         0.01136                16.42                  4.3e-03                missed
   ============  ==============  ===========================  ============  =====================  =====================  =====================  =======

5. Misses and failures
======================

No ngspice run of the crossings ended with an error. The word bench missed
at four crossings and failed at ff_cold and ss_cold_1v32, ml_bias missed at
ff_cold and ss_cold_1v32 as in the first run of this check, and the sleep
bench did not meet the sleep_errors row at either crossing at which it was
run. Every other bench met every criterion at every crossing. The word bench
also misses or fails at every sign-off corner (section 6), so its result is
not a property of the crossings.

5.1 Word window against the replica
-----------------------------------

At every crossing the word's first-segment sense node crossed half the
supply after the replica's done1, or at most 0.1 ps before it. Where the
latch still resolved every matching search correctly, the window margin ran
from -5.1 ps (fs_hot) to -52.4 ps (ff_hot_1v08), against at least 81.5 ps.
At ff_cold and ss_cold_1v32 the first segment lagged by 102.3 and 77.5 ps,
and each of the three matching searches latched a miss (3 wrong flags). The
second segment was never enabled and MATCH never rose, so their margins and
delays had nothing to measure and the runs failed.

The word bench was run again at four conditions with two added measures,
the time from the discharge release at the word (dis_f falling) to the
word's sense node and to done1. It was then run with the replica sources of
commit 0c11cec (five ML1 and seven ML2 units, in place of eight and a half
and ten) and nothing else changed. The table below gives the first search.

.. table:: First search of the word bench, ps after dis_f falls

   ============  =============  ==============  ===============  =============  ==============  ===============
   Condition     Word, present  done1, present  Margin, present  Word, 0c11cec  done1, 0c11cec  Margin, 0c11cec
   ============  =============  ==============  ===============  =============  ==============  ===============
   ff_cold       659.3          557.0           -102.3           679.6          920.4           240.8
   ss_cold_1v32  728.1          650.6           -77.5            735.8          1021            285.2
   ff_hot        654.3          556.2           -98.1            671.4          915.0           243.6
   ss_cold_bcs   837.6          837.6           0.1              840.0          1186            345.7
   ============  =============  ==============  ===============  =============  ==============  ===============

The word's own time moved by at most 21 ps, while done1 came between 348 and
370 ps earlier with the present replica. With the 0c11cec sources every flag
was correct at all four conditions, and the smallest margin of either
segment was 240.8 ps. The lost window is therefore the replica trim. The
present trim was set against the extracted word 15 (design notes, section
20). The word of this bench, like words 0 to 14 of the array and sleep
benches, is built from schematic cells with the extracted wiring added as
lumped loads, and with that model it is slower than the replica at every
crossing and corner that was run.

5.2 Slice bench and the schematic core
--------------------------------------

The slice bench met at every crossing and corner, but its word 15 is the
schematic core without wiring (section 2), while the replica carries 6.889 fF
of ML1 wiring and 2.289 and 2.454 fF on its sense nodes. The slice bench was
run again at ff_cold, ff_hot and ss_cold_1v32 with the ML1 margin measured,
first unchanged and then with the loads of benches/lib/wire_loads.sp added
on word 15 as they are on the replica (ML1, the core part of ML2 and both
sense nodes). The table below gives the first matching search.

.. table:: First search of the slice bench

   ============  ======================  =====================  ====================
   Condition     ML1 margin as run (ps)  ML1 margin wired (ps)  errors wired (flags)
   ============  ======================  =====================  ====================
   ff_cold       107.7                   -99.4                  2
   ff_hot        113.3                   -95.3                  2
   ss_cold_1v32  174.5                   -72.7                  2
   ============  ======================  =====================  ====================

With the wiring, both matching searches latched a miss at all three
conditions, so the slice verdicts of this document say nothing about the
drawn word 15. Only signoff simulates the extracted core, and it was not run
for this document.

5.3 Sleep bench at ff_cold and ss_cold_1v32
-------------------------------------------

At ff_cold every word that should have matched read as a miss in every
search, before sleep as well as after wake. That gave three wrong flags in
each of the five searches with the first key and one in each of the three
searches with the other keys, 18 in all. No search after wake returned a
correct match vector, so there is no wake figure and the run failed. The
search before sleep failed in the same way, so this is the window of section
5.1 and not a result of sleep.

At ss_cold_1v32 the search before sleep and the first two after wake were
correct, and wake_ns is 12.18 ns against at most 20 ns. From the third search
after wake, one matching word latched a miss in each search (word 3 twice,
then words 14, 1 and 13), 5 wrong flags in all. The table below gives the
bias and gated-supply levels that benches/sleep_post.py prints, before sleep
and at the first search edge after wake.

.. table:: Levels in the sleep bench (mV)

   ============  ==========  =========  ===========  ==========  ===========  ==========
   Crossing      vbp before  vbp after  vbpc before  vbpc after  vddp before  vddp after
   ============  ==========  =========  ===========  ==========  ===========  ==========
   ff_cold       692.2       689.3      460.6        337.5       1320.0       1320.0
   ss_cold_1v32  581.4       566.6      299.2        265.6       1320.0       1320.0
   ============  ==========  =========  ===========  ==========  ===========  ==========

To separate the window from the bias recovery, the sleep bench was run again
at both crossings with the replica sources of commit 0c11cec. At ff_cold it
returned every flag correctly (errors 0, first_search_errors 0) and gave
wake_ns 12.23 ns, although vbpc was 123.6 mV below its level before sleep at
the first search after wake. The vbpc miss of section 5.4 therefore caused
no wrong flag at ff_cold once the window was wide enough. The run at
ss_cold_1v32 found no operating point (gmin and source stepping failed, then
"timestep too small" at ibias) and gave no figures.

The sleep current was 0.063 uA at ff_cold and 0.011 uA at ss_cold_1v32, far
below the 3 uA that the row sets at ff_hot. The current changed by 2.3 and
16.4 % between the two sleep windows. The row that limits this to 5 % is set
at ff_hot only, and at ss_cold_1v32 the 16.4 % is about 2 nA.

5.4 Cascode bias at ff_cold
---------------------------

At ff_cold vbpc stood 132.7 mV below its level before sleep (459.7 mV) when
the first search after wake is taken, against at most 85.2 mV, and it was
still 24.2 mV low 90 ns after wake. The ml_bias bench was run again at
ff_cold, ss_cold_1v32, ff_hot and sf_cold with the levels of both nodes read
through the wake. The table below gives them, with the times counted from
the end of wake_boost, 5 ns after the wake edge, so that the +5 ns column is
the first search.

.. table:: Bias levels through the wake, ml_bias bench (mV)

   ============  ====  =====  =========  =====  =====  ======  ======
   Condition     Node  Awake  Boost end  +2 ns  +5 ns  +20 ns  +85 ns
   ============  ====  =====  =========  =====  =====  ======  ======
   ff_cold       vbpc  459.7  195.4      315.6  327.2  367.0   435.5
   ff_hot        vbpc  419.9  209.0      327.5  334.1  357.2   399.1
   ff_cold       vbp   690.9  655.9      666.2  679.7  697.3   693.5
   ss_cold_1v32  vbp   578.9  535.6      544.9  557.8  578.0   579.5
   sf_cold       vbp   432.1  402.6      408.0  415.6  428.5   431.8
   ============  ====  =====  =========  =====  =====  ======  ======

While wake_boost is high, the boost copy of the cascode-bias leg holds vbpc
at ff_cold near 179 mV in the middle of the boost and 195 mV at its end,
far below the leg's own level. After the
boost only the leg itself charges the cascode gates of every source, so vbpc
rises slowly. The same behaviour gives the error at ff_hot, and it is larger
at 0 C. vbp, which sets the source current, was 11.4 mV low at the first
search, within its limit. A low vbpc lowers the highest match-line voltage
at which the source cascodes stay saturated by the same amount. In the sleep
bench with the 0c11cec replica (section 5.3) this left every flag correct.

5.5 Reference bias at ss_cold_1v32
----------------------------------

At ss_cold_1v32 vbp stood 21.35 mV below its level before sleep (578.9 mV)
at the first search, against at most 17.4 mV, and it was within 3.6 mV
20 ns after wake. The reference boost copy leaves vbp at 535.6 mV when the
boost ends, 43.4 mV below its final level, after which the reference leg
pulls it back. A low vbp runs every source, the replica's included, hotter
at the first search after wake. In the sleep bench vbp was 14.8 mV low at
the first search after wake, and that search and the next were correct.

5.6 Passives
------------

No block and no bench contains a resistor or capacitor of the PDK. The wire
loads are plain elements with estimated or extracted values, so the passives
corner changes no figure, and ss_cold_bcs gave exactly the figures of ss_cold
for all seven benches (section 6). The crossing of passives against
transistors therefore tests nothing in the present netlists.

5.7 Solver warnings
-------------------

Six runs printed solver warnings and then completed. At ff_cold the slice
bench, and at the sign-off corners the word bench at ss_hot and the slice
bench at sf_cold, failed dynamic and true gmin stepping and found their
operating point by source stepping. The sleep_switch bench reported a
singular matrix at an inner node of a search-line driver whose supply is off
(xs03.sl_n at ff_cold, xs03.slb_n at ff_hot) and then found its operating
point by gmin stepping. The sleep bench at ff_cold reported a singular matrix
at xmacro.bl2b_12 during dynamic gmin stepping, which then completed. These
runs are judged like any other.

6. Sign-off corners
===================

The same benches were run at the five sign-off corners with the same
criteria. The table below gives the verdicts.

.. table:: Verdicts by corner

   ============  ======  =======  ======  ======  =======
   Bench         tt      ss_cold  ss_hot  ff_hot  sf_cold
   ============  ======  =======  ======  ======  =======
   bl_driver     met     met      met     met     met
   ml_bias       met     met      met     missed  met
   sl_driver     met     met      met     met     met
   sleep_switch  met     met      met     met     met
   wl_decoder    met     met      met     met     met
   word          missed  missed   missed  failed  missed
   slice         met     met      met     met     met
   ============  ======  =======  ======  ======  =======

The ml_bias bench gave the errors below at the sign-off corners. The limits
of section 3 came from the largest sizes in the first run of this check,
17.31 mV of vbp at sf_cold and 85.13 mV of vbpc at ff_hot, rounded up. The
present sizes are 16.54 mV and 85.95 mV, so ff_hot now misses the vbpc limit
by 0.75 mV. With the replica sources of commit 0c11cec the same bench gave
84.42 mV at ff_hot, so the gates of the present replica sources add about
1.5 mV to the error there.

.. table:: ml_bias (benches/unit/ml_bias.sp)

   =======  ===================  ====================  ===================  ====================  =======
   Corner   vbp_error_10ns (mV)  vbpc_error_10ns (mV)  vbp_error_90ns (mV)  vbpc_error_90ns (mV)  Verdict
   =======  ===================  ====================  ===================  ====================  =======
   tt       -11.12               -8.866                0.1126               -1.001                met
   ss_cold  -15.34               47.43                 -0.7411              2.481                 met
   ss_hot   -2.82                59.69                 -1.137               4.289                 met
   ff_hot   -13.1                **-85.95**            1.473                -20.83                missed
   sf_cold  -16.54               13.24                 -0.3073              2.363                 met
   =======  ===================  ====================  ===================  ====================  =======

The word bench gave the figures below at the sign-off corners. At ff_hot
each of the three matching searches latched a miss, as at ff_cold.

.. table:: word (benches/unit/word.sp)

   =======  ===================  ==================  ================  =======
   Corner   wrong_flags (flags)  window_margin (ps)  match_delay (ns)  Verdict
   =======  ===================  ==================  ================  =======
   tt       0                    **-68.53**          1.988             missed
   ss_cold  0                    **-5.277**          2.612             missed
   ss_hot   0                    **5.399**           2.549             missed
   ff_hot   -                    -                   -                 failed
   sf_cold  0                    **-46.03**          2.203             missed
   =======  ===================  ==================  ================  =======

Every other bench met every criterion at every sign-off corner. Their figures
are in the results.rst of the run folder (section 7).

7. Run
======

The crossings were run by ``make crossings`` in a copy of the working tree
taken on 2026-12-23 at 07:37 UTC. The tree was at commit 7be54fa and had
uncommitted changes in README.md, doc/design_notes.rst, doc/design_review.rst
and this document, none of which a bench reads. The copy was prepared with
``make netlists cases cosim``, which left every generated deck and case file
as committed. The commit that followed (a9bf5c7) changed only two deck
generators, and with it every deck and case file was generated identically.
The sign-off corners were run in the same copy by
``python3 tools/crossings.py --at tt,ss_cold,ss_hot,ff_hot,sf_cold -j 2``.
Both end with an error whenever a run misses or fails, as they did here. The
sleep bench was run through tools/handrun.py, once at each crossing with both
runs at the same time, and judged by benches/sleep_post.py with
tests/cases/sleep_plan.json. The probe runs of section 5 used the same copy
and tools/handrun.py, with their deck variants kept beside them.

The table below gives every run, the folder under build/runs/crossings2 that
holds it, and its CPU and wall time, two ngspice processes at a time.

.. table:: Runs

   ============================  ==========================  ====  =======  ========
   Run                           Folder                      Runs  CPU (s)  Wall (s)
   ============================  ==========================  ====  =======  ========
   crossings                     tree/build/runs/crossings   42    1224     632
   sign-off corners              tree/build/runs/corners     35    875      452
   sleep bench                   sleep                       2     2862     1441
   word and slice probes         diag/sense                  14    288      154
   bias probes                   diag/bias_wake              4     34       17
   bias, 0c11cec replica         diag/bias_rep0c11cec        4     34       34
   sleep bench, 0c11cec replica  diag/sleep_rep0c11cec       2     3744     2308
   ============================  ==========================  ====  =======  ========

The longest run of the crossings, the wl_decoder bench, took between 79 and
100 CPU seconds, and each sleep run of the present design about 1430.
