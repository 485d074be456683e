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
   R1    Replica lines lacked the compare load of a word storing 0 or    blocking      tcam_cell_replica carries an on data device and a dummy search    array bench, ``array.errors`` (word 3 stores
         1, so such a word crossed after done1 and was latched as a                    gate per digit; the window margin sits on top of that load        no X and matches); mismatch bench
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
