wl_decoder unit bench, four back-to-back writes
*------------------------------------------------------------------------------
* wl_decoder.sp  word-line timing, hold margin and idle-line peaks
*------------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../cells/wl_decoder.sp
.include ../../cells/tcam_cell.sp

*------------------------------------------------------------------------------
* supplies and sequence
*------------------------------------------------------------------------------
* The run opens in sleep (vddp at 0 V, clamp high), wakes at 1 ns and writes
* words 0, 15, 5 and 10 in cycles starting at 3, 8, 13 and 18 ns, so every
* address bit changes on each edge that ends a word-line window.
vdd     vdd    0  {vdd}
vseq    vseq   0  {vdd}
vddp    vddp   0  pwl(0 0 1n 0 1.3n {vdd})
va0     ai0    0  pwl(0 0 8n 0 8.05n {vdd} 18n {vdd} 18.05n 0)
va1     ai1    0  pwl(0 {vdd} 3n {vdd} 3.05n 0 8n 0 8.05n {vdd} 13n {vdd} 13.05n 0 18n 0 18.05n {vdd} 23n {vdd} 23.05n 0)
va2     ai2    0  pwl(0 0 8n 0 8.05n {vdd} 18n {vdd} 18.05n 0)
va3     ai3    0  pwl(0 {vdd} 3n {vdd} 3.05n 0 8n 0 8.05n {vdd} 13n {vdd} 13.05n 0 18n 0 18.05n {vdd} 23n {vdd} 23.05n 0)
ven     eni    0  pwl(0 0 5.5n 0 5.55n {vdd} 8n {vdd} 8.05n 0 10.5n 0 10.55n {vdd} 13n {vdd} 13.05n 0
+ 15.5n 0 15.55n {vdd} 18n {vdd} 18.05n 0 20.5n 0 20.55n {vdd} 23n {vdd} 23.05n 0)
vclamp  clampi 0  pwl(0 {vdd} 2n {vdd} 2.05n 0)
xba0    ab0    ai0    vseq 0 sg13g2_buf_2
xba1    ab1    ai1    vseq 0 sg13g2_buf_2
xba2    ab2    ai2    vseq 0 sg13g2_buf_2
xba3    ab3    ai3    vseq 0 sg13g2_buf_2
xben    wl_en  eni    vseq 0 sg13g2_buf_2
xbcl    clampb clampi vseq 0 sg13g2_buf_2
* pins held at vdd in sleep, metered
via0    ab0    a0     0
via1    ab1    a1     0
via2    ab2    a2     0
via3    ab3    a3     0
vicl    clampb clamp  0

xdut a0 a1 a2 a3 wl_en clamp
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd vddp 0 wl_decoder

*------------------------------------------------------------------------------
* word lines
*------------------------------------------------------------------------------
* Words 0, 5, 10 and 15 carry 16 cells on a four-section line (40 Ohm and
* 10 fF of wire, estimated). The other twelve carry 40 fF for their 64 access
* gates and wire. Bit lines sit at the idle level.
vbl     bl_hi  0  {vdd}
rw0_1 wl0 wl0_1 10
cw0_1 wl0_1 0 2.5f
rw0_2 wl0_1 wl0_2 10
cw0_2 wl0_2 0 2.5f
rw0_3 wl0_2 wl0_3 10
cw0_3 wl0_3 0 2.5f
rw0_4 wl0_3 wl0_far 10
cw0_4 wl0_far 0 2.5f
cw1 wl1 0 40f
cw2 wl2 0 40f
cw3 wl3 0 40f
cw4 wl4 0 40f
rw5_1 wl5 wl5_1 10
cw5_1 wl5_1 0 2.5f
rw5_2 wl5_1 wl5_2 10
cw5_2 wl5_2 0 2.5f
rw5_3 wl5_2 wl5_3 10
cw5_3 wl5_3 0 2.5f
rw5_4 wl5_3 wl5_far 10
cw5_4 wl5_far 0 2.5f
cw6 wl6 0 40f
cw7 wl7 0 40f
cw8 wl8 0 40f
cw9 wl9 0 40f
rw10_1 wl10 wl10_1 10
cw10_1 wl10_1 0 2.5f
rw10_2 wl10_1 wl10_2 10
cw10_2 wl10_2 0 2.5f
rw10_3 wl10_2 wl10_3 10
cw10_3 wl10_3 0 2.5f
rw10_4 wl10_3 wl10_far 10
cw10_4 wl10_far 0 2.5f
cw11 wl11 0 40f
cw12 wl12 0 40f
cw13 wl13 0 40f
cw14 wl14 0 40f
rw15_1 wl15 wl15_1 10
cw15_1 wl15_1 0 2.5f
rw15_2 wl15_1 wl15_2 10
cw15_2 wl15_2 0 2.5f
rw15_3 wl15_2 wl15_3 10
cw15_3 wl15_3 0 2.5f
rw15_4 wl15_3 wl15_far 10
cw15_4 wl15_far 0 2.5f

xc0_00 bl_hi bl_hi bl_hi bl_hi wl0_1 0 0 0 vdd 0 tcam_cell
xc0_01 bl_hi bl_hi bl_hi bl_hi wl0_1 0 0 0 vdd 0 tcam_cell
xc0_02 bl_hi bl_hi bl_hi bl_hi wl0_1 0 0 0 vdd 0 tcam_cell
xc0_03 bl_hi bl_hi bl_hi bl_hi wl0_1 0 0 0 vdd 0 tcam_cell
xc0_04 bl_hi bl_hi bl_hi bl_hi wl0_2 0 0 0 vdd 0 tcam_cell
xc0_05 bl_hi bl_hi bl_hi bl_hi wl0_2 0 0 0 vdd 0 tcam_cell
xc0_06 bl_hi bl_hi bl_hi bl_hi wl0_2 0 0 0 vdd 0 tcam_cell
xc0_07 bl_hi bl_hi bl_hi bl_hi wl0_2 0 0 0 vdd 0 tcam_cell
xc0_08 bl_hi bl_hi bl_hi bl_hi wl0_3 0 0 0 vdd 0 tcam_cell
xc0_09 bl_hi bl_hi bl_hi bl_hi wl0_3 0 0 0 vdd 0 tcam_cell
xc0_10 bl_hi bl_hi bl_hi bl_hi wl0_3 0 0 0 vdd 0 tcam_cell
xc0_11 bl_hi bl_hi bl_hi bl_hi wl0_3 0 0 0 vdd 0 tcam_cell
xc0_12 bl_hi bl_hi bl_hi bl_hi wl0_far 0 0 0 vdd 0 tcam_cell
xc0_13 bl_hi bl_hi bl_hi bl_hi wl0_far 0 0 0 vdd 0 tcam_cell
xc0_14 bl_hi bl_hi bl_hi bl_hi wl0_far 0 0 0 vdd 0 tcam_cell
xc0_15 bl_hi bl_hi bl_hi bl_hi wl0_far 0 0 0 vdd 0 tcam_cell

xc5_00 bl_hi bl_hi bl_hi bl_hi wl5_1 0 0 0 vdd 0 tcam_cell
xc5_01 bl_hi bl_hi bl_hi bl_hi wl5_1 0 0 0 vdd 0 tcam_cell
xc5_02 bl_hi bl_hi bl_hi bl_hi wl5_1 0 0 0 vdd 0 tcam_cell
xc5_03 bl_hi bl_hi bl_hi bl_hi wl5_1 0 0 0 vdd 0 tcam_cell
xc5_04 bl_hi bl_hi bl_hi bl_hi wl5_2 0 0 0 vdd 0 tcam_cell
xc5_05 bl_hi bl_hi bl_hi bl_hi wl5_2 0 0 0 vdd 0 tcam_cell
xc5_06 bl_hi bl_hi bl_hi bl_hi wl5_2 0 0 0 vdd 0 tcam_cell
xc5_07 bl_hi bl_hi bl_hi bl_hi wl5_2 0 0 0 vdd 0 tcam_cell
xc5_08 bl_hi bl_hi bl_hi bl_hi wl5_3 0 0 0 vdd 0 tcam_cell
xc5_09 bl_hi bl_hi bl_hi bl_hi wl5_3 0 0 0 vdd 0 tcam_cell
xc5_10 bl_hi bl_hi bl_hi bl_hi wl5_3 0 0 0 vdd 0 tcam_cell
xc5_11 bl_hi bl_hi bl_hi bl_hi wl5_3 0 0 0 vdd 0 tcam_cell
xc5_12 bl_hi bl_hi bl_hi bl_hi wl5_far 0 0 0 vdd 0 tcam_cell
xc5_13 bl_hi bl_hi bl_hi bl_hi wl5_far 0 0 0 vdd 0 tcam_cell
xc5_14 bl_hi bl_hi bl_hi bl_hi wl5_far 0 0 0 vdd 0 tcam_cell
xc5_15 bl_hi bl_hi bl_hi bl_hi wl5_far 0 0 0 vdd 0 tcam_cell

xc10_00 bl_hi bl_hi bl_hi bl_hi wl10_1 0 0 0 vdd 0 tcam_cell
xc10_01 bl_hi bl_hi bl_hi bl_hi wl10_1 0 0 0 vdd 0 tcam_cell
xc10_02 bl_hi bl_hi bl_hi bl_hi wl10_1 0 0 0 vdd 0 tcam_cell
xc10_03 bl_hi bl_hi bl_hi bl_hi wl10_1 0 0 0 vdd 0 tcam_cell
xc10_04 bl_hi bl_hi bl_hi bl_hi wl10_2 0 0 0 vdd 0 tcam_cell
xc10_05 bl_hi bl_hi bl_hi bl_hi wl10_2 0 0 0 vdd 0 tcam_cell
xc10_06 bl_hi bl_hi bl_hi bl_hi wl10_2 0 0 0 vdd 0 tcam_cell
xc10_07 bl_hi bl_hi bl_hi bl_hi wl10_2 0 0 0 vdd 0 tcam_cell
xc10_08 bl_hi bl_hi bl_hi bl_hi wl10_3 0 0 0 vdd 0 tcam_cell
xc10_09 bl_hi bl_hi bl_hi bl_hi wl10_3 0 0 0 vdd 0 tcam_cell
xc10_10 bl_hi bl_hi bl_hi bl_hi wl10_3 0 0 0 vdd 0 tcam_cell
xc10_11 bl_hi bl_hi bl_hi bl_hi wl10_3 0 0 0 vdd 0 tcam_cell
xc10_12 bl_hi bl_hi bl_hi bl_hi wl10_far 0 0 0 vdd 0 tcam_cell
xc10_13 bl_hi bl_hi bl_hi bl_hi wl10_far 0 0 0 vdd 0 tcam_cell
xc10_14 bl_hi bl_hi bl_hi bl_hi wl10_far 0 0 0 vdd 0 tcam_cell
xc10_15 bl_hi bl_hi bl_hi bl_hi wl10_far 0 0 0 vdd 0 tcam_cell

xc15_00 bl_hi bl_hi bl_hi bl_hi wl15_1 0 0 0 vdd 0 tcam_cell
xc15_01 bl_hi bl_hi bl_hi bl_hi wl15_1 0 0 0 vdd 0 tcam_cell
xc15_02 bl_hi bl_hi bl_hi bl_hi wl15_1 0 0 0 vdd 0 tcam_cell
xc15_03 bl_hi bl_hi bl_hi bl_hi wl15_1 0 0 0 vdd 0 tcam_cell
xc15_04 bl_hi bl_hi bl_hi bl_hi wl15_2 0 0 0 vdd 0 tcam_cell
xc15_05 bl_hi bl_hi bl_hi bl_hi wl15_2 0 0 0 vdd 0 tcam_cell
xc15_06 bl_hi bl_hi bl_hi bl_hi wl15_2 0 0 0 vdd 0 tcam_cell
xc15_07 bl_hi bl_hi bl_hi bl_hi wl15_2 0 0 0 vdd 0 tcam_cell
xc15_08 bl_hi bl_hi bl_hi bl_hi wl15_3 0 0 0 vdd 0 tcam_cell
xc15_09 bl_hi bl_hi bl_hi bl_hi wl15_3 0 0 0 vdd 0 tcam_cell
xc15_10 bl_hi bl_hi bl_hi bl_hi wl15_3 0 0 0 vdd 0 tcam_cell
xc15_11 bl_hi bl_hi bl_hi bl_hi wl15_3 0 0 0 vdd 0 tcam_cell
xc15_12 bl_hi bl_hi bl_hi bl_hi wl15_far 0 0 0 vdd 0 tcam_cell
xc15_13 bl_hi bl_hi bl_hi bl_hi wl15_far 0 0 0 vdd 0 tcam_cell
xc15_14 bl_hi bl_hi bl_hi bl_hi wl15_far 0 0 0 vdd 0 tcam_cell
xc15_15 bl_hi bl_hi bl_hi bl_hi wl15_far 0 0 0 vdd 0 tcam_cell

* cells start from stored X, not from the metastable point
.ic v(xc0_00.d1)=0 v(xc0_00.d2)=0 v(xc0_01.d1)=0 v(xc0_01.d2)=0 v(xc0_02.d1)=0 v(xc0_02.d2)=0 v(xc0_03.d1)=0 v(xc0_03.d2)=0
.ic v(xc0_04.d1)=0 v(xc0_04.d2)=0 v(xc0_05.d1)=0 v(xc0_05.d2)=0 v(xc0_06.d1)=0 v(xc0_06.d2)=0 v(xc0_07.d1)=0 v(xc0_07.d2)=0
.ic v(xc0_08.d1)=0 v(xc0_08.d2)=0 v(xc0_09.d1)=0 v(xc0_09.d2)=0 v(xc0_10.d1)=0 v(xc0_10.d2)=0 v(xc0_11.d1)=0 v(xc0_11.d2)=0
.ic v(xc0_12.d1)=0 v(xc0_12.d2)=0 v(xc0_13.d1)=0 v(xc0_13.d2)=0 v(xc0_14.d1)=0 v(xc0_14.d2)=0 v(xc0_15.d1)=0 v(xc0_15.d2)=0
.ic v(xc5_00.d1)=0 v(xc5_00.d2)=0 v(xc5_01.d1)=0 v(xc5_01.d2)=0 v(xc5_02.d1)=0 v(xc5_02.d2)=0 v(xc5_03.d1)=0 v(xc5_03.d2)=0
.ic v(xc5_04.d1)=0 v(xc5_04.d2)=0 v(xc5_05.d1)=0 v(xc5_05.d2)=0 v(xc5_06.d1)=0 v(xc5_06.d2)=0 v(xc5_07.d1)=0 v(xc5_07.d2)=0
.ic v(xc5_08.d1)=0 v(xc5_08.d2)=0 v(xc5_09.d1)=0 v(xc5_09.d2)=0 v(xc5_10.d1)=0 v(xc5_10.d2)=0 v(xc5_11.d1)=0 v(xc5_11.d2)=0
.ic v(xc5_12.d1)=0 v(xc5_12.d2)=0 v(xc5_13.d1)=0 v(xc5_13.d2)=0 v(xc5_14.d1)=0 v(xc5_14.d2)=0 v(xc5_15.d1)=0 v(xc5_15.d2)=0
.ic v(xc10_00.d1)=0 v(xc10_00.d2)=0 v(xc10_01.d1)=0 v(xc10_01.d2)=0 v(xc10_02.d1)=0 v(xc10_02.d2)=0 v(xc10_03.d1)=0 v(xc10_03.d2)=0
.ic v(xc10_04.d1)=0 v(xc10_04.d2)=0 v(xc10_05.d1)=0 v(xc10_05.d2)=0 v(xc10_06.d1)=0 v(xc10_06.d2)=0 v(xc10_07.d1)=0 v(xc10_07.d2)=0
.ic v(xc10_08.d1)=0 v(xc10_08.d2)=0 v(xc10_09.d1)=0 v(xc10_09.d2)=0 v(xc10_10.d1)=0 v(xc10_10.d2)=0 v(xc10_11.d1)=0 v(xc10_11.d2)=0
.ic v(xc10_12.d1)=0 v(xc10_12.d2)=0 v(xc10_13.d1)=0 v(xc10_13.d2)=0 v(xc10_14.d1)=0 v(xc10_14.d2)=0 v(xc10_15.d1)=0 v(xc10_15.d2)=0
.ic v(xc15_00.d1)=0 v(xc15_00.d2)=0 v(xc15_01.d1)=0 v(xc15_01.d2)=0 v(xc15_02.d1)=0 v(xc15_02.d2)=0 v(xc15_03.d1)=0 v(xc15_03.d2)=0
.ic v(xc15_04.d1)=0 v(xc15_04.d2)=0 v(xc15_05.d1)=0 v(xc15_05.d2)=0 v(xc15_06.d1)=0 v(xc15_06.d2)=0 v(xc15_07.d1)=0 v(xc15_07.d2)=0
.ic v(xc15_08.d1)=0 v(xc15_08.d2)=0 v(xc15_09.d1)=0 v(xc15_09.d2)=0 v(xc15_10.d1)=0 v(xc15_10.d2)=0 v(xc15_11.d1)=0 v(xc15_11.d2)=0
.ic v(xc15_12.d1)=0 v(xc15_12.d2)=0 v(xc15_13.d1)=0 v(xc15_13.d2)=0 v(xc15_14.d1)=0 v(xc15_14.d2)=0 v(xc15_15.d1)=0 v(xc15_15.d2)=0

*------------------------------------------------------------------------------
* measurements
*------------------------------------------------------------------------------
.save v(wl_en) v(wl0_far) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5_far) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10_far) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15_far)
+ v(xdut.pa0) v(xdut.pa1) v(xdut.pa2) v(xdut.pa3) v(xdut.pb0) v(xdut.pb1) v(xdut.pb2) v(xdut.pb3)
+ i(via0) i(via1) i(via2) i(via3) i(vicl)

* word-line edges, word 0 at the far end
.meas tran wl_rise_delay trig v(wl_en) val={vdd/2} td=5n rise=1 targ v(wl0_far) val={vdd/2} td=5n rise=1
.meas tran wl_fall_delay trig v(wl_en) val={vdd/2} td=7n fall=1 targ v(wl0_far) val={vdd/2} td=7n fall=1
.meas tran wl_rise_time  trig v(wl0_far) val={0.1*vdd} td=5n rise=1 targ v(wl0_far) val={0.9*vdd} td=5n rise=1
.meas tran wl_fall_time  trig v(wl0_far) val={0.9*vdd} td=7n fall=1 targ v(wl0_far) val={0.1*vdd} td=7n fall=1

* hold margin, old word line below 0.1 V to the first predecode line moving
.meas tran wl_off1  when v(wl0_far)=0.1 td=7.8n fall=1
.meas tran pa_fall1 when v(xdut.pa0)={0.9*vdd} td=7.8n fall=1
.meas tran pa_rise1 when v(xdut.pa3)={0.1*vdd} td=7.8n rise=1
.meas tran pb_fall1 when v(xdut.pb0)={0.9*vdd} td=7.8n fall=1
.meas tran pb_rise1 when v(xdut.pb3)={0.1*vdd} td=7.8n rise=1
.meas tran hold_margin1 param='min(min(pa_fall1, pa_rise1), min(pb_fall1, pb_rise1))-wl_off1'
.meas tran wl_off2  when v(wl15_far)=0.1 td=12.8n fall=1
.meas tran pa_fall2 when v(xdut.pa3)={0.9*vdd} td=12.8n fall=1
.meas tran pa_rise2 when v(xdut.pa1)={0.1*vdd} td=12.8n rise=1
.meas tran pb_fall2 when v(xdut.pb3)={0.9*vdd} td=12.8n fall=1
.meas tran pb_rise2 when v(xdut.pb1)={0.1*vdd} td=12.8n rise=1
.meas tran hold_margin2 param='min(min(pa_fall2, pa_rise2), min(pb_fall2, pb_rise2))-wl_off2'
.meas tran wl_off3  when v(wl5_far)=0.1 td=17.8n fall=1
.meas tran pa_fall3 when v(xdut.pa1)={0.9*vdd} td=17.8n fall=1
.meas tran pa_rise3 when v(xdut.pa2)={0.1*vdd} td=17.8n rise=1
.meas tran pb_fall3 when v(xdut.pb1)={0.9*vdd} td=17.8n fall=1
.meas tran pb_rise3 when v(xdut.pb2)={0.1*vdd} td=17.8n rise=1
.meas tran hold_margin3 param='min(min(pa_fall3, pa_rise3), min(pb_fall3, pb_rise3))-wl_off3'
.meas tran wl_off4  when v(wl10_far)=0.1 td=22.8n fall=1
.meas tran pa_fall4 when v(xdut.pa2)={0.9*vdd} td=22.8n fall=1
.meas tran pa_rise4 when v(xdut.pa0)={0.1*vdd} td=22.8n rise=1
.meas tran pb_fall4 when v(xdut.pb2)={0.9*vdd} td=22.8n fall=1
.meas tran pb_rise4 when v(xdut.pb0)={0.1*vdd} td=22.8n rise=1
.meas tran hold_margin4 param='min(min(pa_fall4, pa_rise4), min(pb_fall4, pb_rise4))-wl_off4'
.meas tran hold_margin param='min(min(hold_margin1, hold_margin2), min(hold_margin3, hold_margin4))'

* idle word-line peaks, every write but the line's own
.meas tran peak0a max v(wl0_far) from=3n to=5.4n
.meas tran peak0b max v(wl0_far) from=8.6n to=25n
.meas tran peak1 max v(wl1) from=3n to=25n
.meas tran peak2 max v(wl2) from=3n to=25n
.meas tran peak3 max v(wl3) from=3n to=25n
.meas tran peak4 max v(wl4) from=3n to=25n
.meas tran peak5a max v(wl5_far) from=3n to=15.4n
.meas tran peak5b max v(wl5_far) from=18.6n to=25n
.meas tran peak6 max v(wl6) from=3n to=25n
.meas tran peak7 max v(wl7) from=3n to=25n
.meas tran peak8 max v(wl8) from=3n to=25n
.meas tran peak9 max v(wl9) from=3n to=25n
.meas tran peak10a max v(wl10_far) from=3n to=20.4n
.meas tran peak10b max v(wl10_far) from=23.6n to=25n
.meas tran peak11 max v(wl11) from=3n to=25n
.meas tran peak12 max v(wl12) from=3n to=25n
.meas tran peak13 max v(wl13) from=3n to=25n
.meas tran peak14 max v(wl14) from=3n to=25n
.meas tran peak15a max v(wl15_far) from=3n to=10.4n
.meas tran peak15b max v(wl15_far) from=13.6n to=25n
.meas tran idle_wl_peak param='max(max(max(max(peak0a, peak0b), max(peak1, max(peak2, peak3))), max(max(peak4, peak5a), max(peak5b, max(peak6, peak7)))), max(max(max(peak8, peak9), max(peak10a, max(peak10b, peak11))), max(max(peak12, peak13), max(peak14, max(peak15a, peak15b)))))'

* word lines through wake, clamp held until 2 ns
.meas tran wake_peak0 max v(wl0_far) from=1n to=3n
.meas tran wake_peak1 max v(wl1) from=1n to=3n
.meas tran wake_wl_peak param='max(wake_peak0, wake_peak1)'

* sleep leakage through the pins held at vdd (a1, a3 and clamp)
.meas tran a1_leakage    avg i(via1) from=0.5n to=1n
.meas tran a3_leakage    avg i(via3) from=0.5n to=1n
.meas tran clamp_leakage avg i(vicl) from=0.5n to=1n
.meas tran sleep_leakage param='a1_leakage+a3_leakage+clamp_leakage'

.tran 2p 25n 0 5p
.control
set num_threads=1
.endc
.end
