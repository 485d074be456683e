topaz-match array bench: 16 writes and 14 searches on the full macro
*------------------------------------------------------------------------------
* array.sp  full macro, writes and searches at one corner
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

* clock and commands
vclk clk 0 pulse(0 {vdd} 2.475n 50p 50p 2.45n 5n)
.model commands d_source(input_file="$ROOT/tests/cases/array.vec")

* run
* d_cosim puts its output edges on the analog time points, so the maximum
* step bounds the sequencer's timing error (5 ps at 100 ps). At tt a run
* took 2310 s at 100 ps, and the first run, at 20 ps, 2884 s. tran has no
* tmax, so the bound is its tstep of 100 ps.
* Any XSPICE device makes ngspice tighten its truncation-error factor trtol
* from 7 to 1. xtrtol sets it to 3, since the maximum step, not trtol, bounds
* the sequencer's edges. Against trtol 1, the word-line peaks read up to
* 7.7 mV low at 7 and up to 3.1 mV low at 3 (sf_cold), and the search delay
* moved by at most 3.5 ps at 3 (design notes, section 24).
* The run is split at 111 ns, 1.5 ns before the first search's edge. Before
* it, through the reset and the writes, where no delay, energy or ratio is
* read, the factor is 12 and set nostepsizelimit lifts the bound to a
* fiftieth of the run (3.76 ns); the clock's edges are breakpoints, so the
* steps stay short around each edge. From 111 ns to the end the factor is 3
* and the bound 100 ps: ngspice reads xtrtol and the bound again at each
* resume. The first 111 ns took 11066 iterations at 3 with the bound, 9250 at
* 7, 7970 at 12 and 7208 at 20 (tt); at 20 the word-line peak moved by
* 6.9 mV at ss_cold, over its 5 mV tolerance (design notes, section 38).
.control
set num_threads=1
set xtrtol=12
* trapezoidal integration at reltol 3e-4 in place of the [spice] options' gear
* at 1e-4: the same flags at every corner, the search delay within 3.5 ps,
* energy within 0.18 %, the ML energy ratio within 0.07 % and the word-line
* peak within 0.6 mV, at 0.76 of the CPU of gear at 3e-4 (tt). Gear at 3e-4
* moved the delay by 8 ps at sf_cold and at 5e-4 by 11 ps; trap at 5e-4 moved
* it by 8.5 ps at tt (design notes, section 36)
option method=trap reltol=3e-4 klu
save v(vdd) v(vddml) i(vvdd) i(vvddml) i(vibias) v(ibsup) v(vdrv) i(vvdrv) v(xmacro.sld) v(xmacro.done1) v(xmacro.lat1) v(xmacro.share) v(xmacro.done2) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15) v(xmacro.wl0) v(xmacro.wl1) v(xmacro.wl2) v(xmacro.wl3) v(xmacro.wl4) v(xmacro.wl5) v(xmacro.wl6) v(xmacro.wl7) v(xmacro.wl8) v(xmacro.wl9) v(xmacro.wl10) v(xmacro.wl11) v(xmacro.wl12) v(xmacro.wl13) v(xmacro.wl14) v(xmacro.wl15) v(xmacro.lat2) v(xmacro.xword3.ml1) v(xmacro.xword3.ml2) v(xmacro.vddp) v(xmacro.sl0) v(xmacro.slb0) v(xmacro.sl1) v(xmacro.slb1) v(xmacro.sl2) v(xmacro.slb2) v(xmacro.sl3) v(xmacro.slb3) v(xmacro.sl4) v(xmacro.slb4) v(xmacro.sl5) v(xmacro.slb5) v(xmacro.sl6) v(xmacro.slb6) v(xmacro.sl7) v(xmacro.slb7) v(xmacro.sl8) v(xmacro.slb8) v(xmacro.sl9) v(xmacro.slb9) v(xmacro.sl10) v(xmacro.slb10) v(xmacro.sl11) v(xmacro.slb11) v(xmacro.sl12) v(xmacro.slb12) v(xmacro.sl13) v(xmacro.slb13) v(xmacro.sl14) v(xmacro.slb14) v(xmacro.sl15) v(xmacro.slb15) 
* the run stops 0.5 ns after the last search's close edge, the last moment
* that the post script reads (stop_ns in the case's plan)
set nostepsizelimit
stop when time > 111n
tran 100p 188n
delete all
unset nostepsizelimit
set xtrtol=3
resume
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata array.dat v(vdd) v(vddml) i(vvdd) i(vvddml) i(vibias) v(ibsup) v(vdrv) i(vvdrv) v(xmacro.sld) v(xmacro.done1) v(xmacro.lat1) v(xmacro.share) v(xmacro.done2) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15) v(xmacro.wl0) v(xmacro.wl1) v(xmacro.wl2) v(xmacro.wl3) v(xmacro.wl4) v(xmacro.wl5) v(xmacro.wl6) v(xmacro.wl7) v(xmacro.wl8) v(xmacro.wl9) v(xmacro.wl10) v(xmacro.wl11) v(xmacro.wl12) v(xmacro.wl13) v(xmacro.wl14) v(xmacro.wl15) v(xmacro.lat2) v(xmacro.xword3.ml1) v(xmacro.xword3.ml2) v(xmacro.vddp) v(xmacro.sl0) v(xmacro.slb0) v(xmacro.sl1) v(xmacro.slb1) v(xmacro.sl2) v(xmacro.slb2) v(xmacro.sl3) v(xmacro.slb3) v(xmacro.sl4) v(xmacro.slb4) v(xmacro.sl5) v(xmacro.slb5) v(xmacro.sl6) v(xmacro.slb6) v(xmacro.sl7) v(xmacro.slb7) v(xmacro.sl8) v(xmacro.slb8) v(xmacro.sl9) v(xmacro.slb9) v(xmacro.sl10) v(xmacro.slb10) v(xmacro.sl11) v(xmacro.slb11) v(xmacro.sl12) v(xmacro.slb12) v(xmacro.sl13) v(xmacro.slb13) v(xmacro.sl14) v(xmacro.slb14) v(xmacro.sl15) v(xmacro.slb15) 
* every count: time points, rejected points, iterations, load and solve time
rusage all
* the run's CPU as the kernel counted it (ngspice's analysis time is a wall clock)
shell python3 $ROOT/tools/kernel_cpu.py
.endc
.end
