topaz-match power-up bench: supplies and IBIAS from zero, reset, the first search
*------------------------------------------------------------------------------
* powerup.sp  power-up from zero supplies and the first command after it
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
.include macro_bench.inc

* supplies and bias current, every one rising from zero in 1 ns
* The IBIAS pin carries 50 fF of its own, standing for the pad and the wire
* from the current source.
vvdd   vdd   0 pwl(0 0 1n {vdd})
vvddml vddml 0 pwl(0 0 1n {vddml})
vvdrv  vdrv  0 pwl(0 0 1n {vdd})
vvload vload 0 pwl(0 0 1n {vdd})
vvss   vss   0 0
vibias ibsup 0     pwl(0 0 1n {vdd})
iibias ibsup ibias pwl(0 0 1n 10u)
ribias ibsup ibias 100meg
cibias ibias 0     50f

* clock and commands
* RST_N rises 1 us after the ramp, the datasheet's least wait. In reset every
* output of the sequencer is forced, and the bench's clock drives only the
* sequencer's digital input, so the clock starts two cycles before its first
* edge after the release. In hand runs at tt held in reset for 2 us, a clock
* running from the start moved vbp and vbpc by at most 0.7 mV from 250 ns on,
* and took 1157 CPU s against 31 s without it (design notes, section 39).
.include ../tests/cases/powerup_clock.inc
.model commands d_source(input_file="$ROOT/tests/cases/powerup.vec")

* stored data, brought up with the supply by switches that open at 1.5 ns: the
* search is the first command, and what it reads must be known
.include ../tests/cases/powerup_ic.inc

* run
* The operating point is that of zero supplies. Up to 1.5 ns before the edge
* that takes the search, the truncation-error factor is 12 and the step bound
* lifted to a fiftieth of the run, as in the array bench before its searches;
* the ramp's and the clock's corners are breakpoints. From there the factor is
* 3 and the bound 100 ps (tran's tstep), as in the array bench's searches.
* The run stops at the edge after the search's, where its flags are read
* (stop_ns in the case's plan).
.control
set num_threads=1
set xtrtol=12
option method=trap reltol=3e-4 klu
save v(vdd) v(ready) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15) v(xmacro.lat2) v(xmacro.vbp) v(xmacro.vbpc) v(xmacro.vddp) v(xmacro.sl0) v(xmacro.slb0) v(xmacro.sl1) v(xmacro.slb1) v(xmacro.sl2) v(xmacro.slb2) v(xmacro.sl3) v(xmacro.slb3) v(xmacro.sl4) v(xmacro.slb4) v(xmacro.sl5) v(xmacro.slb5) v(xmacro.sl6) v(xmacro.slb6) v(xmacro.sl7) v(xmacro.slb7) v(xmacro.sl8) v(xmacro.slb8) v(xmacro.sl9) v(xmacro.slb9) v(xmacro.sl10) v(xmacro.slb10) v(xmacro.sl11) v(xmacro.slb11) v(xmacro.sl12) v(xmacro.slb12) v(xmacro.sl13) v(xmacro.slb13) v(xmacro.sl14) v(xmacro.slb14) v(xmacro.sl15) v(xmacro.slb15)
set nostepsizelimit
stop when time > 1011n
tran 100p 1018n
delete all
unset nostepsizelimit
set xtrtol=3
resume
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata powerup.dat v(vdd) v(ready) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15) v(xmacro.lat2) v(xmacro.vbp) v(xmacro.vbpc) v(xmacro.vddp) v(xmacro.sl0) v(xmacro.slb0) v(xmacro.sl1) v(xmacro.slb1) v(xmacro.sl2) v(xmacro.slb2) v(xmacro.sl3) v(xmacro.slb3) v(xmacro.sl4) v(xmacro.slb4) v(xmacro.sl5) v(xmacro.slb5) v(xmacro.sl6) v(xmacro.slb6) v(xmacro.sl7) v(xmacro.slb7) v(xmacro.sl8) v(xmacro.slb8) v(xmacro.sl9) v(xmacro.slb9) v(xmacro.sl10) v(xmacro.slb10) v(xmacro.sl11) v(xmacro.slb11) v(xmacro.sl12) v(xmacro.slb12) v(xmacro.sl13) v(xmacro.slb13) v(xmacro.sl14) v(xmacro.slb14) v(xmacro.sl15) v(xmacro.slb15)
* every count: time points, rejected points, iterations, load and solve time
rusage all
* the run's CPU as the kernel counted it (ngspice's analysis time is a wall clock)
shell python3 $ROOT/tools/kernel_cpu.py
.endc
.end
