topaz-match sleep bench: sleep with data held, wake, searches
*------------------------------------------------------------------------------
* sleep.sp  sleep entry, sleep current, wake and searches
*------------------------------------------------------------------------------
.include ../cells/tcam_cell.sp
.include ../cells/tcam_cell_replica.sp
.include ../cells/wl_decoder.sp
.include ../cells/bl_driver.sp
.include ../cells/sl_driver.sp
.include ../cells/ml_sense.sp
.include ../cells/ml_sense2.sp
.include ../cells/ml_sense_replica.sp
.include ../cells/ml_sense2_replica.sp
.include ../cells/cs_pair.sp
.include ../cells/ml_bias.sp
.include ../cells/sense_timing.sp
.include ../cells/sleep_switch.sp
.include ../cells/sense_core.sp
.include lib/sense_slice.sp
.include lib/tcam_word.sp
.include lib/replica_word.sp
.include lib/wire_loads.sp
.include lib/core_word.sp
.include lib/topaz_array.sp
.include macro_supplies.inc
.include macro_bench.inc

* clock, stopped in sleep, and commands
.include ../tests/cases/sleep_clock.inc
.model commands d_source(input_file="$ROOT/tests/cases/sleep.vec")

* stored data, held in the operating point by a switch on each storage node
* that opens at 100.5 ps. .ic held the same nodes, but ngspice clears each .ic
* node's matrix row by a search over the whole node list in every iteration,
* so with 1024 of them an iteration of the operating point took about 0.44 s
* against 0.04 s with the switches (tt: 178 CPU s for 407 iterations, and
* 19 s for 503). With the searches after wake at a truncation-error factor of
* 3 (below) every flag was the same at all five corners and every figure
* within its tolerance (design notes, sections 37 and 38).
.include ../tests/cases/sleep_ic.inc

* operating-point hints for ml_bias in the drawn core (flat names), near its
* tt operating point. With the stored data held by .ic and no hints, every
* homotopy of the operating point failed at sf_cold; with them dynamic gmin
* stepping converges there (design notes, section 23). They are starting
* guesses only, and the solution is free to leave them.
.nodeset v(ibias)=0.45 v(xmacro.vbp)={vdd-0.68} v(xmacro.vbpc)={vdd-0.95}
.nodeset v(xmacro.xword15.xcore.xbias_ra)={vdd-0.28} v(xmacro.xword15.xcore.xbias_na)=0.5
.nodeset v(xmacro.xword15.xcore.xbias_nb)=0.25 v(xmacro.xword15.xcore.xbias_cbh)={vdd}
.nodeset v(xmacro.xword15.xcore.xbias_sleepn)={vdd} v(xmacro.xword15.xcore.xbias_wd)={vdd}
.nodeset v(xmacro.xword15.xcore.xbias_wa)={vdd} v(xmacro.xword15.xcore.xbias_wdb)={vdd}
.nodeset v(xmacro.xword15.xcore.xbias_wna)=0 v(xmacro.xword15.xcore.xbias_wnb)=0

* run
* d_cosim puts the sequencer's output edges on the analog time points, which
* at a 0.5 ns maximum step moved its pulse edges by at most 8 ps; the solver's
* own error control takes short steps around every edge. tran has no tmax, so
* the bound is tstep. Nothing switches in sleep once the clock has stopped at
* 55 ns, so the run stops at 60 ns, set nostepsizelimit lifts the bound to a
* fiftieth of the run (10.05 ns), and at 450 ns, 7.5 ns before the wake edge,
* the 0.5 ns bound returns. A stop condition stays met once reached, so each
* is deleted before the next resume. Against one 0.5 ns bound (hand runs of
* the signoff run deck of d4587c4) sleep took 46 time points at sf_cold
* against 780 and the run 918 CPU seconds against 972 (562 against 610 at
* tt). Every flag was the same at all five corners, wake moved by 0.3 ps at
* ss_cold and 0.1 ps at ss_hot, and at ff_hot the sleep current read 1.14176
* against 1.14174 uA and its window change 0.033 against 0.020 %.
* xtrtol keeps ngspice's default truncation-error factor of 7, which any
* XSPICE device would otherwise tighten to 1 (design notes, section 24), up to
* 450 ns, and sets it to 3 for the wake and the searches after it. At 7 the
* solver took steps of 50 to 120 ps through the sense latches' edges there,
* and at the cold corners a run whose early time points or operating point
* differed in the last digits (another homotopy, the switches above, a shunt
* resistance) could stop in a search after wake with "Timestep too small ...
* ibias", from which Newton converged at no step. At 3, every one of those
* variants ran through (design notes, section 38).
*
* reltol 1e-3: with it and the case's sleep windows at 255 to 455 ns, against
* reltol 1e-4 and windows at 455 to 655 ns (CI run of commit 3f49b59), every
* flag was the same at all five corners, wake moved by 17 ps at ss_cold and
* 35 ps at ss_hot and the sleep current at ff_hot by 0.13 %, and the run took
* 684 CPU seconds at tt against 1432.
* noopiter: the plain Newton start of the operating point failed at every
* corner after its 100 iterations, and dynamic gmin stepping found it; it now
* starts at once and gave the same waveforms at ff_hot, 49 CPU seconds sooner.
* The run stops at 502.5 ns, where the last search's flags are read, and
* saves only the vectors that sleep_post.py reads.
.control
set num_threads=1
set xtrtol=7
option method=gear reltol=1e-3 klu noopiter
save v(vdd) i(vvdd) i(vvddml) v(ready) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15) v(xmacro.lat2) v(xmacro.vddp) v(xmacro.vbp) v(xmacro.vbpc) v(xmacro.bl1_0)
stop when time > 60n
tran 0.5n 502.5n
delete all
set nostepsizelimit
stop when time > 450n
resume
delete all
unset nostepsizelimit
set xtrtol=3
resume
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata sleep.dat v(vdd) i(vvdd) i(vvddml) v(ready) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15) v(xmacro.lat2) v(xmacro.vddp) v(xmacro.vbp) v(xmacro.vbpc) v(xmacro.bl1_0)
* the run's CPU as the kernel counted it (ngspice's analysis time is a wall clock)
shell python3 $ROOT/tools/kernel_cpu.py
.endc
.end
