==============================
topaz-match design review
==============================

1. Findings on the plan
=======================

The plan was reviewed before design work by reading and hand calculation
against the specification. Each finding below gives the failing case, its
severity, the fix taken into the design, and the bench and figure that show
it gone. A figure of the table names a row of signoff/topaz.toml or of the
locked limits.

.. table:: Findings of the first review

   ====  ==============================================================  ============  ================================================================  ==============================================
   Id    Failing case                                                    Severity      Fix                                                               Covered by
   ====  ==============================================================  ============  ================================================================  ==============================================
   R1    Replica lines lacked the compare load of a word storing 0 or    blocking      tcam_cell_replica carries the compare load of a matching digit,   array bench, ``array.errors`` (word 3 stores
         1, so such a word crossed after done1 and was latched as a                    one inner node for its high search line (section 4, U13)          no X and matches); mismatch bench
         miss
   R2    search high for a whole cycle gave back-to-back searches a      blocking      search is a pulse in the high half of each search cycle, made     array bench, ten back-to-back searches;
         single start edge                                                             from two flop outputs                                             logic bench checks an edge per search cycle
   R3    share and en2 fired with lat1, so ML1 could collapse before     risk          share and en2 follow lat1 after its hold time, dis follows lat2   array bench at every corner, ``array.errors``
         the latch closed; same race between dis and lat2                              after its hold time
   R4    wl_en and ADDR changed together, so the previous word line      risk          the decoder and bit-line drivers delay address and data past      array bench, ``array.wl_peak_v`` at most
         pulsed during back-to-back writes                                             the word-line close                                               0.1 V (row word_line_disturb)
   R5    a stored (1,1) was said never to match, but it matches a        minor         expected vectors come from the stack equations                    array bench search 4 masks the (1,1) digit
         masked key digit                                                                                                                                of word 9; search 7 misses on it
   R6    bias nodes slewed from VDDML on 10 uA at wake, about 22 ns      blocking      IBIAS keeps flowing in sleep; wake_boost sinks extra current      sleep bench, ``sleep.wake_ns``
                                                                                       for one cycle
   R7    34 sense amplifiers on ungated VDD were missing from the        risk          ml_sense runs on VDDP except its source                           sleep bench, ``sleep.sleep_current_ua``
         sleep budget
   R8    VDDP drooped only millivolts in a short sleep, so sleep         risk          sleep_switch pulls VDDP to VSS; the current window starts after   sleep bench, ``sleep.vddp_in_sleep_mv``
         current read low                                                              VDDP reaches VSS
   R9    delay budget used light line loads and ss_hot                   risk          budget rewritten at ss_cold with the load of a word storing 0     array bench at ss_cold, ``array.search_delay_ns``
                                                                                       or 1
   R10   0.16 um2 sources mismatch by 12.6%, needing over 46% margin     risk          sources of at least 0.5 um2, margin for 3.5 sigma at ss_cold      mismatch bench, ``mismatch.window_margin_ps``
   R11   a minimum-length bit was estimated at 6 nA at ff_hot, over      blocking      one-cell run at ff_hot first: minimum length leaks least (1.7     design notes section 1; sleep bench at ff_hot
         the limit for 512 bits                                                        nA), so L stays 0.13 um
   R12   a separate 10 uA cascode-bias branch raised the ratio to 50     risk          reference and cascode bias together at most 5 uA from VDDML       array bench, ``array.ml_energy_ratio``
         to 52%
   R13   the array bench could run 42 to 84 minutes a corner             risk          maximum step set, only measured nodes saved, CPU time printed     ``array.cpu_s``; CI wall time
   ====  ==============================================================  ============  ================================================================  ==============================================

2. Findings of the second review
================================

A second reading of the plan raised the cases below. Each was checked by the
shortest run that shows it, or is listed as pending where its part is not
built yet.

.. table:: Findings of the second review

   ====  ==============================================================  ============  ================================================================  ==============================================
   Id    Failing case                                                    Severity      Fix                                                               Covered by
   ====  ==============================================================  ============  ================================================================  ==============================================
   S1    KEY can leave the routed sequencer after search, so the old     risk          search and every k bit leave flops on the same edge; the flow     flow bench, ``flow.key_search_skew_ns`` at
         key holds ML1 low while the replica runs                                      reports their skew                                                least 0 (row key_before_search)
   S2    the wake row passes when the first search after READY is        risk          every search taken after wake is checked with keys that reveal    sleep bench, ``sleep.errors`` at every corner
         wrong, and no corner after sleep is judged at ff_hot                          lost data                                                         (row sleep_errors)
   S3    sleep current is read before the bit lines settle               risk          two successive windows after a long sleep must agree              sleep bench, ``sleep.window_change_pct``
                                                                                                                                                         (row sleep_settled)
   S4    CLK keeps toggling the sequencer in sleep                       risk          CLK is stopped by the user once sleep is entered and restarted    sleep bench stops the clock; logic bench
                                                                                       for wake; the sequencer needs no edge in sleep                    sleeps with the clock stopped; the
                                                                                                                                                         sequencer's own sleep current is pending
   S5    search delay was timed to a flag that rises before it is        risk          delay ends at the later of the last MATCH edge and lat2           array bench, ``array.search_delay_ns``
         latched                                                                       closing, in searches with and without a rising flag
   S6    after extraction, word 15 races a replica with estimated        risk          not built yet: the extracted ML1 and sense parasitics go to the   pending, row extracted_replica
         parasitics                                                                    replica and every word once the core is drawn
   ====  ==============================================================  ============  ================================================================  ==============================================

3. Findings on closing the corners and drawing the core
=======================================================

The plan for closing the corners and drawing the sensing core was reviewed
in the same way. The table below gives its findings (T) and the cases that
the review added to the benches (C).

.. table:: Findings of the third review

   ====  ==============================================================  ============  ================================================================  ==============================================
   Id    Failing case                                                    Severity      Fix                                                               Covered by
   ====  ==============================================================  ============  ================================================================  ==============================================
   T1    once sense_core has a layout, its inner nets get flat names     blocking      the generators take the core's node names from                    sleep and mismatch benches with the layout,
         (xdigit0_d1), so the sleep bench's .ic lines and the                          tools/core_names.py, which follows the layout key of              at every corner in CI; tests/test_core_names.py
         mismatch bench's measures find no node                                        signoff/topaz.toml
   T2    the core bench drives the timing lines from its own sources,    blocking      slice bench: word 15 on the core, the replica, sense_timing,      slice bench at five corners, row slice_errors;
         so no slip in sense_timing, cs_pair or the replica reaches it                 ml_bias and the search-line drivers at nominal                    fault lat2_on_done1
   T3    the model's energy ratio would miss a slip that leaves en2_n    blocks the    not built yet: the model takes each slice outcome's charge from   pending, model_bench and fault_circuit_model
         ungated                                                         model fault   a block deck
   T4    the model's inputs leave out the sense amplifiers' own          risk          not built yet: block decks measure the supply charge of every     pending, model_bench
         switching and sense_timing, about 20% of the energy                           outcome of one slice, sense_timing and one search-line driver
   T5    2.930 ns at ss_cold on the schematic, and the extracted ML1     risk          the replica's lag trimmed on the schematic and trimmed again on   array bench at ss_cold and every corner, row
         wiring on the replica would cost about 34 ps a fF                             the extracted core; extracted loads on the replica and every      search_delay; design notes, sections 17 and 20
                                                                                       word, printed beside their estimates
   C1    the word-line measure excluded one pulse per written address,   minor         every write of an address is excluded                             tests/test_array_post.py; row word_line_disturb
         so a second write of a word read as a disturb
   C2    no search right after a write of the same word, no rewritten    risk          the array case writes word 3 again and searches it right after    array bench, row match_vector and
         word searched again, no search with every line toggling                       the write, with its complement and with the old data              search_delay at every corner
   C3    at ss_cold the ML2 sources of words that miss in ML2 fight      minor         not changed: the time is the latch's hold after lat2 (R3), and    design notes, section 18; energy per search
         their pull-downs until the window ends                                        a faster window end shortens that hold at ff_hot                  at every corner
   C4    search delay was the worst of the eight counted searches only,  risk          delay over every search of the case; energy of the eight counted  array bench, search_delay; energy per write
         and the cycle after a write carries the bit-line restore                      searches, with the added searches' and each write's energy        printed; tests/test_array_post.py
                                                                                       printed beside it
   C5    the energy per search leaves out the sequencer and its          minor         stated beside the figure until the sequencer's energy is          README, section 2
         output drivers                                                                measured
   ====  ==============================================================  ============  ================================================================  ==============================================

4. Findings on the built macro
==============================

The built macro, with both configurations signed off, was read part by
part: the model and its tests, the drawn core and its extraction, the
sequencer and its transistor-level bench, and the energy and delay of one
search. The table below gives the findings that the present design
covers, with the runs that show them gone. Run C is the
continuous-integration run of commit 203e2a0 and run D that of commit
3f49b59, each in a clean clone; every row below held in both. The
others (U1, U6 to U12, V1 to V5) concern the sequencer's budgets, the drawn core's floorplan and the
leaf tiles, and are not built yet.

.. table:: Findings on the built macro

   ====  ==============================================================  ============  ================================================================  ==============================================
   Id    Failing case                                                    Severity      Fix                                                               Covered by
   ====  ==============================================================  ============  ================================================================  ==============================================
   U2    the model's tests compared energies near 1e-13 J with an        defect        every comparison relative with abs=0; known answers for every     tests/test_model.py in runs C and D; each
         absolute tolerance of 1e-12, so no slip in the model failed                   equation, search_time and error_rates included                    slip planted by hand in a copy failed a test
         a test                                                                                                                                          (design notes, section 29)
   U3    the model's search time was right by cancellation: ML1 16 %     misleads      both lines integrated through en1_n's turn-off and the pass       model bench at tt, ss_hot and ff_hot in runs C
         short and ML2 24 % long against its own deck                                  pair, with the deck's moments                                     and D, rows model_ml1_rise and model_ml2_rise
   U4    error rates from a sigma on 20 samples, for one word and one    misleads      40 samples, each sigma with its 95 % chi-square bound, rates per  model bench at three corners in runs C and D,
         segment, without the hold level's spread, at tt only                          search of the macro, hold-level spread included, model at tt,     rows model_false_miss_rate and
                                                                                       ss_hot and ff_hot                                                 model_false_match_rate
   U5    the noise was the sense inverter's alone; the source's current  understates   the source's current noise on the line's capacitance over its     model bench in runs C and D, noise_source1_uv
         noise on the line is about 2 mV rms                                           own rise as a term of its own                                     and noise_source2_uv
   U13   a word storing (1,1) in every digit, searched with every        blocking      the search device on the match-line side of each stack, so a      slice bench at five corners, row slice_errors;
         digit masked, carried two inner nodes a digit against the                     line carries one inner node a digit for an unmasked key and none  array bench at five corners, word 10 stores
         replica's one and was latched as a miss at ff_hot                             for a masked one; the replica cell is two such stacks             (1,1) and is searched fully masked, row
                                                                                                                                                         match_vector, both in runs C and D
   ====  ==============================================================  ============  ================================================================  ==============================================

5. Findings on the line load fix and the sense window
=====================================================

The macro after the compare stacks' new order was reviewed for its
regression time, its sense window and its energy. The table below gives the
findings that the present design covers. Run D is the continuous-integration
run of commit 3f49b59 in a clean clone, and run E that of commit da4b7db
limited to two cores. The others (W6, X2 to X5) concern the data latches of
the periphery and the sense window at eight sigma, and are not built yet.
W3 is covered only in its first step, the spread divided by device group;
the margin still stands at 5 to 7 sigma on ML2.

.. table:: Findings on the line load fix and the sense window

   ====  ==============================================================  ============  ================================================================  ==============================================
   Id    Failing case                                                    Severity      Fix                                                               Covered by
   ====  ==============================================================  ============  ================================================================  ==============================================
   W1    a clean-clone CI run took 355 CPU minutes on 8 cores; on the    blocks        each run's CPU from the kernel and a table a bench at a time at   run E, 203.9 CPU minutes in 104.6 minutes on two
         machine kind's 2 cores it would need about three hours          landing       the end of CI; six benches cut by measurement with no judged      cores (design notes, section 36), over 180
                                                                                       corner, sample, search or write dropped                           CPU minutes; the CI run of ef25a9c, 172.3
                                                                                                                                                         (section 37)
   W2    outside .ci/run the README's test command failed on a fresh     setup         the Makefile builds build/venv from the pinned requirements for   make test and make array in a fresh clone with
         machine: no pytest, and no version pinned                                     every Python target; .ci/run calls the same make test             an empty HOME, and run E
   X1    the CI budget was stated in ngspice's analysis time, a wall     misleads      CPU read from /proc for each ngspice run and command bench;       tests/test_ci_cpu.py; run E, limited to two
         clock here, and a flat tolerance would reject any solver                      tolerances from each row's margin at the corners where it is      cores with taskset
         change on the word-line peak                                                  judged; the word-line peak's measure corrected
   W3    word 15's ML2 margin sigma over 40 samples rose from 18.2 to    yield         none yet; the spread divided by group shows the compare stacks    tools/mismatch_groups.py, 20 seeds by group
         31.1 ps at ff_hot and from 25.7 to 42.5 ps at ss_hot with the                 at 1 to 2 ps and equal spreads before and after the stack order   and 200 fresh seeds at ss_hot and ff_hot
         stack order                                                                   on 200 fresh seeds; the 40-sample rise came from the draws        (design notes, section 34)
   W4    en2's pull-down was narrowed so that matching words' ML2        waste         en2 falls promptly after lat2; the ratio's margin comes from      array bench at tt in run D, rows search_energy
         sources ran past the latch, raising the all-match energy to                   the missing words, whose ML1 sources stop at the replica's        and ml_energy_ratio
         bring the ML supply ratio from 0.456 to 0.450                                 crossing ahead of done1 (design notes, section 35)
   W5    the search-line edges kick both lines through the search        candidate     none needed: the mismatch of the compare stacks and the search-   tools/mismatch_groups.py, group table
         devices as the window opens, a candidate cause of W3                          line drivers, through which a kick's size would spread, moves     (design notes, section 34)
                                                                                       the margins by at most 2 ps
   ====  ==============================================================  ============  ================================================================  ==============================================

6. Findings on power-up
=======================

.. table:: Findings on power-up

   ====  ==============================================================  ============  ================================================================  ==============================================
   Id    Failing case                                                    Severity      Fix                                                               Covered by
   ====  ==============================================================  ============  ================================================================  ==============================================
   P1    a 1 ns supply ramp couples vbp and vbpc up; the first search    blocking      RST_N low for 1 us after supplies and IBIAS reach range           power-up bench at every corner, run H
         read every match as a miss                                                    (datasheet, section 4.4)
   ====  ==============================================================  ============  ================================================================  ==============================================
