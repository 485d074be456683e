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
   sleep         benches/sleep.sp              the macro with its sequencer through sleep and wake, with the
                                               extracted sense_core, at ff_cold and ss_cold_1v32 only
   ============  ============================  ==============================================================

The word bench prints no figure of its own, so tools/crossings.py adds
measures to its control section. They read the match flag 0.2 ns before each
next search (match, first-segment miss, match, second-segment miss, match),
the window margin of both segments in the three matching searches (the word's
sense node at half the supply to the replica's done signal), and the time
from the first search-line edge of those searches to MATCH at half the
supply. A flag counts as correct when it lies within a tenth of the supply
of its rail, as in the slice bench.

tools/crossings.py runs every deck with the schematic cells that it includes.
In the slice bench sense_core is therefore simulated from its schematic,
which holds none of the drawn core's wiring, while the replica word and every
other word carry the extracted loads of benches/lib/wire_loads.sp. Words 0 to
14, the word of the word bench and the replica are schematic cells with those
loads added as capacitors.

benches/sleep_post.py prints the figures of the sleep bench, and section 3
gives their criteria. The sleep bench is run with the extracted sense_core in
place of its schematic, as signoff runs it, so word 15 and the ml_bias that
serves every word are the drawn ones with their wiring. The deck holds the
stored data by initial conditions named as in the extracted core, and it was
run as committed.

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
   word          met          met          met      met     met     met
   slice         met          met          met      met     met     met
   sleep         -            -            met      -       -       met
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
   ss_cold_bcs   -16.56               47.93                 -0.7308              2.452                 met
   ff_hot_1v08   -3.452               21.68                 -0.4215              4.903                 met
   ff_cold       -11.8                **-131.7**            2.555                -23.74                missed
   sf_hot        -11.36               38.74                 -0.6062              5.552                 met
   fs_hot        5.496                53.75                 -0.9641              5.258                 met
   ss_cold_1v32  **-21.85**           -34.68                0.5435               -5.094                missed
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

The word bench gave the figures below.

.. table:: word (benches/unit/word.sp)

   ============  ===================  ==================  ================  =======
   Crossing      wrong_flags (flags)  window_margin (ps)  match_delay (ns)  Verdict
   ============  ===================  ==================  ================  =======
   ss_cold_bcs   0                    195.9               2.429             met
   ff_hot_1v08   0                    129.6               1.693             met
   ff_cold       0                    95.58               1.507             met
   sf_hot        0                    150.4               2.003             met
   fs_hot        0                    170.4               1.97              met
   ss_cold_1v32  0                    131.4               1.836             met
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

The sleep bench gave the figures below.

.. table:: sleep (benches/sleep.sp)

   ============  ==============  ===========================  ============  =====================  =====================  =====================  =======
   Crossing      errors (flags)  first_search_errors (flags)  wake_ns (ns)  sleep_current_ua (uA)  window_change_pct (%)  vddp_in_sleep_mv (mV)  Verdict
   ============  ==============  ===========================  ============  =====================  =====================  =====================  =======
   ff_cold       0               0                            11.82         0.05431                0.7455                 4.6e-03                met
   ss_cold_1v32  0               0                            12.25         8.4e-03                11.4                   3.6e-03                met
   ============  ==============  ===========================  ============  =====================  =====================  =====================  =======

5. Misses and failures
======================

No run of the crossings failed, and no ngspice run ended with an error. The
ml_bias bench missed at ff_cold and ss_cold_1v32, as in the earlier runs of
this check, and three attempts to mend it were not taken (section 5.1).
Every other bench met every criterion at every crossing. The word
bench, which missed or failed at every crossing before the replica was
trimmed against the schematic words, now meets with at least 95.58 ps of
window margin (ff_cold) against 81.5 ps, and its longest match delay is
2.429 ns (ss_cold_bcs) against 3 ns. The sleep bench met the wake and
sleep_errors rows at both crossings at which it was run.

5.1 Bias recovery after wake
----------------------------

At ff_cold vbpc stood 131.7 mV below its level before sleep at the first
search after wake, against at most 85.2 mV, so it misses by 46.5 mV. At
ss_cold_1v32 vbp stood 21.85 mV low against at most 17.4 mV, a miss by 4.45
mV. The ml_bias bench also reads both nodes 20 ns after the end of sleep. The
table below gives the levels of the missed nodes, with the nodes that set
the limits at the sign-off corners beside them.

.. table:: Bias levels after the end of sleep, ml_bias bench (mV)

   ============  ====  =====  ======  ======  ======
   Condition     Node  Awake  +10 ns  +20 ns  +90 ns
   ============  ====  =====  ======  ======  ======
   ff_cold       vbpc  459.7  327.9   356.9   435.9
   ff_hot        vbpc  419.9  334.9   351.7   399.6
   ss_cold_1v32  vbp   578.9  557.1   575.2   579.5
   sf_cold       vbp   432.1  414.6   426.3   431.7
   ============  ====  =====  ======  ======  ======

The limits are not a functional bound. They hold the recovery to the largest
errors that the bench gave at the sign-off corners, where the sleep bench met
the wake and sleep_errors rows (section 3), so a miss shows a recovery slower
than any that the sleep bench has been shown to tolerate. It does not by
itself show a wrong flag.

The cause was traced in probe runs of the earlier run of this check (commit
7be54fa), which were not repeated for this run. While wake_boost is high, the
boost copy of the cascode-bias leg holds vbpc well below the leg's own level.
After the boost only the leg itself charges the cascode gates of every
source, so vbpc rises slowly. The same behaviour gives the vbpc error at
ff_hot, and it is larger at 0 C. The reference boost copy likewise leaves vbp
below its final level when the boost ends, after which the reference leg
pulls it back, and at ss_cold_1v32 vbp was within 3.7 mV 20 ns after the end
of sleep. A low vbp runs every source, the replica's included, hotter at the
first search. A low vbpc lowers by the same amount the highest match-line
voltage at which the source cascodes stay saturated.

The sleep bench, which holds the rows that the bias recovery serves, returned
every flag correctly at both crossings (section 5.2). At its first search
after wake vbpc was 62.8 mV below its level before sleep at ff_cold, and vbp
5.5 mV low at ss_cold_1v32, smaller errors than the ml_bias bench gives. The
two benches differ in the wake sequence, which the sequencer drives in the
sleep bench, and in ml_bias itself, which the sleep bench takes from the
extracted core with its wiring. Which of these gives the smaller error was
not examined.

5.1.1 Attempts
^^^^^^^^^^^^^^

Probe runs of the ml_bias bench, which also read both nodes at the end of
the boost, showed that each boost copy holds its node away from its leg's
level while wake_boost is high. At ff_cold vbpc ended the boost at 195.5 mV
against 459.7 mV, and at ss_cold_1v32 vbp ended it 44.5 mV low. Each copy
is one wide finger (4.8 um for the cascode-bias copy, 2.4 um for the
reference copy, with 16 um and 4 um sinks), while its leg is made of narrow
devices (0.15 um and 0.3 um, with 0.5 um and 0.55 um sinks), and in this kit
the current of a wide single finger does not scale from a narrow one by
width. The attempts therefore built the copies from fingers of their legs'
own devices. They were made by tools/handrun.py on copies of the ml_bias
bench's deck with added measures and saves, each with a candidate ml_bias,
on the tree of commit 7bd9d3a, and they are not kept in the project. The
table below gives their errors 10 ns after the end of sleep at the two
crossings.

.. table:: Bias errors 10 ns after the end of sleep, attempts (mV)

   ===  ========================================================  ============  ================
   No.  Boost copies                                              ff_cold vbpc  ss_cold_1v32 vbp
   ===  ========================================================  ============  ================
   -    wide fingers, as committed                                -131.7        -21.85
   -    no cascode-bias copy                                      -275.3        4.05
   1    cascode-bias copy, 8 fingers of diode and sink            -63.31        -11.11
   1    cascode-bias copy, 16 fingers of diode and sink           -18.86        -22.10
   2    reference copy, 8 fingers of each device                  -132.3        -0.01
   3    both copies of fingers, one 4.4 um reference sink         -23.08        -28.20
   3    both copies of fingers, two 4 um cascode-bias sinks       -23.43        3.257
   3    as above, reference copy at 16 times, 4 um switches       -7.47         -20.74
   ===  ========================================================  ============  ================

The cascode-bias copy of fingers (attempt 1) cured vbpc but left vbp at
ss_cold_1v32 as low as before, and the reference copy of fingers (attempt 2)
cured vbp but left vbpc at ff_cold unchanged. Both together (attempt 3, the
second-last row) met at every crossing and sign-off corner. Its largest
errors were 15.23 mV of vbp at ss_hot and 36.09 mV of vbpc at fs_hot
(``tools/crossings.py --bench ml_bias``, section 7.1), and sf_cold, which
misses by 0.006 mV today (section 6), gave 5.00 mV. It was drawn, in three
more rows of pMOS and one of nMOS (1906 um2 against 1678 um2), and passed
DRC, LVS and the core bench (``signoff run signoff/sense_core.toml``). A
stronger reference copy (last row) missed vbp again at every condition at
which it was run.

Attempt 3 was not taken, because the sleep bench on its drawn core left both
bias nodes further from their levels before sleep at the first search after
wake than the committed copies do (section 5.6). At ff_hot vbpc stood
119.9 mV high against 23.5 mV low, and at ss_cold vbp stood 44.1 mV high
against 7.7 mV. Every flag was still correct and wake_ns grew by 0.20 to
0.26 ns. The ml_bias bench holds the enables of every source off, while in
the macro the sources are enabled in sleep (vddp is off) and are disabled
only as vddp returns, and the clamps are released and the latches cleared at
the edge that ends wake_boost. vbpc then rises by 50 to 63 mV at ss_cold
after the boost has ended, and only the cascode-bias leg's own current
brings it back. The committed copies, which pull vbpc too low while the
boost lasts, partly offset that rise, and matched copies do not. The bench's
misses at ff_cold and ss_cold_1v32 are therefore kept. A mend needs the
ml_bias bench to drive its loads' enables from a waking vddp and to release
the clamps as the macro does, so that its criteria follow the sleep bench.
Keeping wake_boost high for one more cycle, until after the clamps are
released, would let the boost copies absorb that rise, but it is a change to
the sequencer.

5.2 Sleep bench at ff_cold and ss_cold_1v32
-------------------------------------------

At both crossings the search before sleep and all seven searches after wake
returned the expected match vector. wake_ns was 11.82 ns at ff_cold and
12.25 ns at ss_cold_1v32, against at most 20 ns. The table below gives the
bias and gated-supply levels that benches/sleep_post.py prints, before sleep
and at the first search taken after wake, 10 ns after the wake edge.

.. table:: Levels in the sleep bench (mV)

   ============  ==========  =========  ===========  ==========  ===========  ==========
   Crossing      vbp before  vbp after  vbpc before  vbpc after  vddp before  vddp after
   ============  ==========  =========  ===========  ==========  ===========  ==========
   ff_cold       693.1       698.5      461.3        398.5       1320.0       1320.0
   ss_cold_1v32  581.4       575.9      299.3        287.1       1320.0       1320.0
   ============  ==========  =========  ===========  ==========  ===========  ==========

The sleep current was 0.0543 uA at ff_cold and 0.0084 uA at ss_cold_1v32,
far below the 3 uA that the row sets at ff_hot. It changed by 0.75 and 11.4 %
between the two sleep windows. The row that limits this to 5 % is set at
ff_hot only, and at ss_cold_1v32 the 11.4 % is about 1 nA. Neither figure is
a row condition at the crossings.

In the case of these runs word 15, the drawn core, was never a matching
word, so the bench checked it for false matches only. The case has since
been changed (section 5.6).

5.3 Slice bench and the schematic core
--------------------------------------

The slice bench met at every crossing and corner, but its word 15 is the
schematic core without wiring (section 2), while the replica carries the
extracted ML1 and sense-node loads. Its verdicts therefore say nothing about
the drawn word 15. At the crossings only the sleep bench simulates the drawn
core, and only signoff does so at the sign-off corners. signoff was not run
for this document.

5.4 Passives
------------

No block and no bench contains a resistor or capacitor of the PDK. The wire
loads and the extracted core's parasitics are plain elements, so the passives
corner changes no figure, and ss_cold_bcs gave exactly the printed figures of
ss_cold for all seven benches (corners.log, section 7). The crossing of
passives against transistors therefore tests nothing in the present netlists.

5.5 Solver warnings
-------------------

Six runs printed solver warnings and then completed. At the crossings the
slice bench at ff_cold and ss_cold_1v32 and the word bench at ss_cold_1v32,
and at the sign-off corners the word bench at sf_cold, failed dynamic and
true gmin stepping and found their operating point by source stepping. The
sleep_switch bench reported a singular matrix at an inner node of a
search-line driver whose supply is off (xs03.sl_n at ff_cold, xs03.slb_n at
ff_hot) and then found its operating point by gmin stepping. Both sleep runs
found theirs by dynamic gmin stepping and printed no warning. These runs are
judged like any other.

5.6 Sleep bench with word 15 matching
-------------------------------------

The sleep case now gives word 15 data with no X (the array case's word with
its X digits set alternately to 0 and 1). The search before sleep and the
first two searches taken after wake use that word as key, so the drawn word
is the matching word at the first search after wake, and the next search
misses it on digit 15 alone. The keys of words 3, 14, 1 and 13 follow. The
sleep bench was run on this case by ``signoff sim`` on the extracted core,
with the committed boost copies at tt, ss_cold and ff_hot, and with those of
attempt 3 (section 5.1.1) at ss_cold and ff_hot. Every run returned every
flag, word 15's included, so errors and first_search_errors were 0
throughout. The table below gives the other figures of benches/sleep_post.py.

.. table:: Sleep bench with the new case

   =======  ============  ============  =====================  =====================
   Corner   Boost copies  wake_ns (ns)  sleep_current_ua (uA)  window_change_pct (%)
   =======  ============  ============  =====================  =====================
   tt       committed     12.31         0.01828                6.124
   ss_cold  committed     13.26         0.01300                23.52
   ff_hot   committed     11.88         1.137                  0.05486
   ss_cold  attempt 3     13.52         0.01297                23.42
   ff_hot   attempt 3     12.08         1.135                  0.05266
   =======  ============  ============  =====================  =====================

The window change at tt and ss_cold is a change of 1 to 3 nA, and the row
that limits it is set at ff_hot. The table below gives the bias levels before sleep and at the first
search taken after wake, 10 ns after the wake edge.

.. table:: Bias levels in the sleep bench with the new case (mV)

   =======  ============  ==========  =========  ===========  ==========
   Corner   Boost copies  vbp before  vbp after  vbpc before  vbpc after
   =======  ============  ==========  =========  ===========  ==========
   tt       committed     522.4       531.8      250.5        273.4
   ss_cold  committed     346.2       353.9      122.8        189.9
   ff_hot   committed     717.5       724.2      420.9        397.4
   ss_cold  attempt 3     346.2       390.3      123.4        221.0
   ff_hot   attempt 3     717.5       734.8      421.2        541.1
   =======  ============  ==========  =========  ===========  ==========

5.7 Word bench after the stack order and the window energy cut
----------------------------------------------------------------

The compare stacks now hold their search device on the match line, and the
sense window's control lines were resized to save energy (design notes,
sections 28 and 30). The word bench was run again at the six crossings on
commit 203e2a0 (``tools/crossings.py --bench word``). Every crossing met, as
the table below gives. The smallest window margin is 96.55 ps at ff_cold,
against 95.58 ps before the changes, and the longest match delay 2.418 ns
at ss_cold_bcs, against 2.429 ns. The other benches were not run again at
the crossings.

.. table:: word (benches/unit/word.sp), commit 203e2a0

   ============  ===================  ==================  ================  =======
   Crossing      wrong_flags (flags)  window_margin (ps)  match_delay (ns)  Verdict
   ============  ===================  ==================  ================  =======
   ss_cold_bcs   0                    196.8               2.418             met
   ff_hot_1v08   0                    130.9               1.68              met
   ff_cold       0                    96.55               1.502             met
   sf_hot        0                    152                 1.989             met
   fs_hot        0                    172.3               1.959             met
   ss_cold_1v32  0                    132.1               1.821             met
   ============  ===================  ==================  ================  =======

5.8 Word and bias benches after the crossing output
---------------------------------------------------

en1_n is now turned off from the replica's crossing output, and en2 falls
promptly after lat2 (design notes, section 35). The word and ml_bias benches,
whose decks hold the changed cells, were run again at the six crossings in a
clone of commit ee99345 (``tools/crossings.py --bench word,ml_bias -j 4``,
12 runs, 271 CPU seconds). The word bench met at every crossing, as the table
below gives. Its smallest window margin is 102.2 ps at ff_cold and its
longest match delay 2.423 ns at ss_cold_bcs. The ml_bias bench gave the same
figures as before to the printed digits, with the same two misses (section
5.1). The other benches were not run again.

.. table:: word (benches/unit/word.sp), commit ee99345

   ============  ===================  ==================  ================  =======
   Crossing      wrong_flags (flags)  window_margin (ps)  match_delay (ns)  Verdict
   ============  ===================  ==================  ================  =======
   ss_cold_bcs   0                    209.5               2.423             met
   ff_hot_1v08   0                    138.9               1.685             met
   ff_cold       0                    102.2               1.516             met
   sf_hot        0                    165.9               1.993             met
   fs_hot        0                    179.5               1.964             met
   ss_cold_1v32  0                    142.7               1.825             met
   ============  ===================  ==================  ================  =======

6. Sign-off corners
===================

The same benches were run at the five sign-off corners with the same
criteria. The table below gives the verdicts.

.. table:: Verdicts by corner

   ============  ===  =======  ======  ======  =======
   Bench         tt   ss_cold  ss_hot  ff_hot  sf_cold
   ============  ===  =======  ======  ======  =======
   bl_driver     met  met      met     met     met
   ml_bias       met  met      met     met     missed
   sl_driver     met  met      met     met     met
   sleep_switch  met  met      met     met     met
   wl_decoder    met  met      met     met     met
   word          met  met      met     met     met
   slice         met  met      met     met     met
   ============  ===  =======  ======  ======  =======

The ml_bias bench gave the errors below at the sign-off corners. The limits
of section 3 are the largest sizes of the first run of this check, rounded
up. The vbp error at sf_cold is now 17.406 mV, so sf_cold misses its limit
by 0.006 mV, and the vbpc error at ff_hot is 85.01 mV, 0.19 mV within its
limit. The replica trim changed the gate load on both bias lines, and each
of these errors moved by under 1 mV from the earlier run of this check at
commit 7be54fa.

.. table:: ml_bias (benches/unit/ml_bias.sp)

   =======  ===================  ====================  ===================  ====================  =======
   Corner   vbp_error_10ns (mV)  vbpc_error_10ns (mV)  vbp_error_90ns (mV)  vbpc_error_90ns (mV)  Verdict
   =======  ===================  ====================  ===================  ====================  =======
   tt       -11.97               -8.138                0.0946               -0.8375               met
   ss_cold  -16.56               47.93                 -0.7308              2.452                 met
   ss_hot   -4.468               60.21                 -1.13                4.241                 met
   ff_hot   -13.89               -85.01                1.441                -20.37                met
   sf_cold  **-17.41**           13.85                 -0.3146              2.425                 missed
   =======  ===================  ====================  ===================  ====================  =======

The word bench gave the figures below at the sign-off corners. Its smallest
window margin is 98.51 ps at ff_hot.

.. table:: word (benches/unit/word.sp)

   =======  ===================  ==================  ================  =======
   Corner   wrong_flags (flags)  window_margin (ps)  match_delay (ns)  Verdict
   =======  ===================  ==================  ================  =======
   tt       0                    132.5               1.78              met
   ss_cold  0                    195.9               2.429             met
   ss_hot   0                    196.4               2.371             met
   ff_hot   0                    98.51               1.488             met
   sf_cold  0                    153.6               2.055             met
   =======  ===================  ==================  ================  =======

Every other bench met every criterion at every sign-off corner. Their figures
are in corners.log of the run (section 7).

7. Run
======

The check was run in a clean clone of commit 8605716, made on 2026-12-23 at
16:46 UTC. The clone was prepared with ``make netlists cases cosim``, which
left every generated file as committed (git status, kept with the run, listed
nothing). Its build/extracted/sense_core.spice, which git does not hold, is
identical to the working tree's. Four runs were made in the clone at the same
time:

* ``make crossings JOBS=2`` for the crossings,
* ``python3 tools/crossings.py --at tt,ss_cold,ss_hot,ff_hot,sf_cold -j 2``
  for the sign-off corners,
* ``python3 tools/handrun.py benches/sleep.sp ff_cold FOLDER --extracted
  build/extracted/sense_core.spice``, and the same at ss_cold_1v32, each
  judged afterwards by ``python3 benches/sleep_post.py
  tests/cases/sleep_plan.json FOLDER``.

Both tools/crossings.py runs end with an error whenever a run misses or
fails, and both had misses here. The unit benches and the slice bench are simulated from the
schematic cells that their decks include. The sleep runs take the extracted
sense_core through the --extracted option of tools/handrun.py, which puts it
in place of the schematic as signoff does.

Both tools/crossings.py runs write to build/runs/crossings, so the corner
folders sit beside the crossing folders there. The results.json, results.txt
and results.rst of that folder belong to the crossings, which finished last.
The corner figures of section 6 are taken from corners.log, and judging the
corner logs again gives the same verdicts and figures.

The table below gives every run, the folder under build/runs/cross4 that
holds it, and its CPU and wall time. The CPU time of a sleep run is ngspice's
total analysis time. Up to six ngspice processes ran at once on eight cores.

.. table:: Runs

   =========================  =========================  ====  =======  ========
   Run                        Folder                     Runs  CPU (s)  Wall (s)
   =========================  =========================  ====  =======  ========
   crossings                  tree/build/runs/crossings  42    1340     687
   sign-off corners           tree/build/runs/crossings  35    1133     586
   sleep bench, ff_cold       sleep_ff_cold              1     1054     1070
   sleep bench, ss_cold_1v32  sleep_ss_cold_1v32         1     1057     1071
   =========================  =========================  ====  =======  ========

The longest run of the crossings, the wl_decoder bench, took between 87 and
111 CPU seconds. An earlier run of the same benches, made at 09:03 UTC on the
working tree that became commit 75db0bf, gave the same figures for every unit
bench and the slice bench at every crossing and corner. Its sleep runs, on
the schematic core, also returned every flag, with wake_ns 11.74 and
12.19 ns.

7.1 Runs on the new sleep case and for the attempts
---------------------------------------------------

The runs below were made in the working tree on 2026-12-24. The sleep runs
with the committed copies were made at tt and ss_cold on the tree of commit
7bd9d3a, and at ff_hot on the tree of commit f5753a9 with cells/ml_bias.sp,
layout/sense_core.py and benches/lib/wire_loads.sp of commit 7bd9d3a put
back and the core drawn again. The runs of attempt 3 were made on the tree
of commit f5753a9, which holds it. Every sleep run was made with ``signoff
sim signoff/topaz.toml sleep --corner CORNER --out FOLDER``, and the ml_bias
runs with ``python3 tools/crossings.py --bench ml_bias -j 2 --out FOLDER``
at the crossings and the same with ``--at tt,ss_cold,ss_hot,ff_hot,sf_cold``
at the sign-off corners. Attempt 3 was reverted afterwards. The table below
gives the runs, their folders under build and their CPU time.

.. table:: Runs on the new sleep case and for the attempts

   ====================================  =========================  ====  =======
   Run                                   Folder                     Runs  CPU (s)
   ====================================  =========================  ====  =======
   sleep, tt, committed copies           sims/sleep_case_tt         1     1125
   sleep, ss_cold, committed copies      sims/sleep_case_ss_cold    1     1172
   sleep, ff_hot, committed copies       sims/sleep_premend_ff_hot  1     1175
   sleep, ss_cold, attempt 3             sims/sleep_mend_ss_cold    1     1255
   sleep, ff_hot, attempt 3              sims/sleep_mend_ff_hot     1     1348
   ml_bias, crossings, attempt 3         runs/ml_bias_cross         6     62.6
   ml_bias, sign-off corners, attempt 3  runs/ml_bias_corners       5     52.0
   ====================================  =========================  ====  =======

