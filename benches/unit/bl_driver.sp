bl_driver unit bench, one digit column written through the decoder
*------------------------------------------------------------------------------
* bl_driver.sp  column write and data hold margin
*------------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../cells/wl_decoder.sp
.include ../../cells/bl_driver.sp
.include ../../cells/tcam_cell.sp

*------------------------------------------------------------------------------
* supplies and sequence
*------------------------------------------------------------------------------
* Words 0, 15, 5 and 10 are written with 1, 0, 1 and 0 in cycles starting at
* 3, 8, 13 and 18 ns. Each starts out holding the opposite value, and both
* data bits change on every edge that ends a word-line window.
vdd     vdd    0  {vdd}
vseq    vseq   0  {vdd}
vddp    vddp   0  {vdd}
va0     ai0   0  pwl(0 0 8n 0 8.05n {vdd} 18n {vdd} 18.05n 0)
va1     ai1   0  pwl(0 {vdd} 3n {vdd} 3.05n 0 8n 0 8.05n {vdd} 13n {vdd} 13.05n 0 18n 0 18.05n {vdd} 23n {vdd} 23.05n 0)
va2     ai2   0  pwl(0 0 8n 0 8.05n {vdd} 18n {vdd} 18.05n 0)
va3     ai3   0  pwl(0 {vdd} 3n {vdd} 3.05n 0 8n 0 8.05n {vdd} 13n {vdd} 13.05n 0 18n 0 18.05n {vdd} 23n {vdd} 23.05n 0)
vd1     di1    0  pwl(0 0 3n 0 3.05n {vdd} 8n {vdd} 8.05n 0 13n 0 13.05n {vdd} 18n {vdd} 18.05n 0)
vd2     di2    0  pwl(0 {vdd} 3n {vdd} 3.05n 0 8n 0 8.05n {vdd} 13n {vdd} 13.05n 0 18n 0 18.05n {vdd})
vwe     wei    0  pwl(0 0 3n 0 3.05n {vdd} 23n {vdd} 23.05n 0)
ven     eni    0  pwl(0 0 5.5n 0 5.55n {vdd} 8n {vdd} 8.05n 0 10.5n 0 10.55n {vdd} 13n {vdd} 13.05n 0
+ 15.5n 0 15.55n {vdd} 18n {vdd} 18.05n 0 20.5n 0 20.55n {vdd} 23n {vdd} 23.05n 0)
xba0    a0     ai0    vseq 0 sg13g2_buf_2
xba1    a1     ai1    vseq 0 sg13g2_buf_2
xba2    a2     ai2    vseq 0 sg13g2_buf_2
xba3    a3     ai3    vseq 0 sg13g2_buf_2
xbd1    d1     di1    vseq 0 sg13g2_buf_2
xbd2    d2     di2    vseq 0 sg13g2_buf_2
xbwe    we     wei    vseq 0 sg13g2_buf_2
xben    wl_en  eni    vseq 0 sg13g2_buf_2

xdec a0 a1 a2 a3 wl_en 0
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd vddp 0 wl_decoder
xdr1 d1 we bl1 bl1b vddp 0 bl_driver
xdr2 d2 we bl2 bl2b vddp 0 bl_driver

*------------------------------------------------------------------------------
* word lines and bit lines
*------------------------------------------------------------------------------
* Each word line carries this column's cell at its far end and 38 fF for the
* other 15 digits and wire. Bit lines have 15 fF of wire in four sections.
rw0   wl0   wl0_far 40
cw0a  wl0   0 19f
cw0b  wl0_far 0 19f
rw1   wl1   wl1_far 40
cw1a  wl1   0 19f
cw1b  wl1_far 0 19f
rw2   wl2   wl2_far 40
cw2a  wl2   0 19f
cw2b  wl2_far 0 19f
rw3   wl3   wl3_far 40
cw3a  wl3   0 19f
cw3b  wl3_far 0 19f
rw4   wl4   wl4_far 40
cw4a  wl4   0 19f
cw4b  wl4_far 0 19f
rw5   wl5   wl5_far 40
cw5a  wl5   0 19f
cw5b  wl5_far 0 19f
rw6   wl6   wl6_far 40
cw6a  wl6   0 19f
cw6b  wl6_far 0 19f
rw7   wl7   wl7_far 40
cw7a  wl7   0 19f
cw7b  wl7_far 0 19f
rw8   wl8   wl8_far 40
cw8a  wl8   0 19f
cw8b  wl8_far 0 19f
rw9   wl9   wl9_far 40
cw9a  wl9   0 19f
cw9b  wl9_far 0 19f
rw10  wl10  wl10_far 40
cw10a wl10  0 19f
cw10b wl10_far 0 19f
rw11  wl11  wl11_far 40
cw11a wl11  0 19f
cw11b wl11_far 0 19f
rw12  wl12  wl12_far 40
cw12a wl12  0 19f
cw12b wl12_far 0 19f
rw13  wl13  wl13_far 40
cw13a wl13  0 19f
cw13b wl13_far 0 19f
rw14  wl14  wl14_far 40
cw14a wl14  0 19f
cw14b wl14_far 0 19f
rw15  wl15  wl15_far 40
cw15a wl15  0 19f
cw15b wl15_far 0 19f
rbl1_1 bl1    bl1_1  10
cbl1_1 bl1_1  0 3.75f
rbl1_2 bl1_1  bl1_2  10
cbl1_2 bl1_2  0 3.75f
rbl1_3 bl1_2  bl1_3  10
cbl1_3 bl1_3  0 3.75f
rbl1_4 bl1_3  bl1_4  10
cbl1_4 bl1_4  0 3.75f
rbl1b_1 bl1b   bl1b_1 10
cbl1b_1 bl1b_1 0 3.75f
rbl1b_2 bl1b_1 bl1b_2 10
cbl1b_2 bl1b_2 0 3.75f
rbl1b_3 bl1b_2 bl1b_3 10
cbl1b_3 bl1b_3 0 3.75f
rbl1b_4 bl1b_3 bl1b_4 10
cbl1b_4 bl1b_4 0 3.75f
rbl2_1 bl2    bl2_1  10
cbl2_1 bl2_1  0 3.75f
rbl2_2 bl2_1  bl2_2  10
cbl2_2 bl2_2  0 3.75f
rbl2_3 bl2_2  bl2_3  10
cbl2_3 bl2_3  0 3.75f
rbl2_4 bl2_3  bl2_4  10
cbl2_4 bl2_4  0 3.75f
rbl2b_1 bl2b   bl2b_1 10
cbl2b_1 bl2b_1 0 3.75f
rbl2b_2 bl2b_1 bl2b_2 10
cbl2b_2 bl2b_2 0 3.75f
rbl2b_3 bl2b_2 bl2b_3 10
cbl2b_3 bl2b_3 0 3.75f
rbl2b_4 bl2b_3 bl2b_4 10
cbl2b_4 bl2b_4 0 3.75f

xc00 bl1_1 bl1b_1 bl2_1 bl2b_1 wl0_far 0 0 0 vdd 0 tcam_cell
xc01 bl1_1 bl1b_1 bl2_1 bl2b_1 wl1_far 0 0 0 vdd 0 tcam_cell
xc02 bl1_1 bl1b_1 bl2_1 bl2b_1 wl2_far 0 0 0 vdd 0 tcam_cell
xc03 bl1_1 bl1b_1 bl2_1 bl2b_1 wl3_far 0 0 0 vdd 0 tcam_cell
xc04 bl1_2 bl1b_2 bl2_2 bl2b_2 wl4_far 0 0 0 vdd 0 tcam_cell
xc05 bl1_2 bl1b_2 bl2_2 bl2b_2 wl5_far 0 0 0 vdd 0 tcam_cell
xc06 bl1_2 bl1b_2 bl2_2 bl2b_2 wl6_far 0 0 0 vdd 0 tcam_cell
xc07 bl1_2 bl1b_2 bl2_2 bl2b_2 wl7_far 0 0 0 vdd 0 tcam_cell
xc08 bl1_3 bl1b_3 bl2_3 bl2b_3 wl8_far 0 0 0 vdd 0 tcam_cell
xc09 bl1_3 bl1b_3 bl2_3 bl2b_3 wl9_far 0 0 0 vdd 0 tcam_cell
xc10 bl1_3 bl1b_3 bl2_3 bl2b_3 wl10_far 0 0 0 vdd 0 tcam_cell
xc11 bl1_3 bl1b_3 bl2_3 bl2b_3 wl11_far 0 0 0 vdd 0 tcam_cell
xc12 bl1_4 bl1b_4 bl2_4 bl2b_4 wl12_far 0 0 0 vdd 0 tcam_cell
xc13 bl1_4 bl1b_4 bl2_4 bl2b_4 wl13_far 0 0 0 vdd 0 tcam_cell
xc14 bl1_4 bl1b_4 bl2_4 bl2b_4 wl14_far 0 0 0 vdd 0 tcam_cell
xc15 bl1_4 bl1b_4 bl2_4 bl2b_4 wl15_far 0 0 0 vdd 0 tcam_cell

* starting data: written words hold the opposite value, others alternate
.ic v(xc00.d1)=0 v(xc00.d1b)={vdd} v(xc00.d2)={vdd} v(xc00.d2b)=0
.ic v(xc01.d1)={vdd} v(xc01.d1b)=0 v(xc01.d2)=0 v(xc01.d2b)={vdd}
.ic v(xc02.d1)=0 v(xc02.d1b)={vdd} v(xc02.d2)={vdd} v(xc02.d2b)=0
.ic v(xc03.d1)={vdd} v(xc03.d1b)=0 v(xc03.d2)=0 v(xc03.d2b)={vdd}
.ic v(xc04.d1)=0 v(xc04.d1b)={vdd} v(xc04.d2)={vdd} v(xc04.d2b)=0
.ic v(xc05.d1)=0 v(xc05.d1b)={vdd} v(xc05.d2)={vdd} v(xc05.d2b)=0
.ic v(xc06.d1)=0 v(xc06.d1b)={vdd} v(xc06.d2)={vdd} v(xc06.d2b)=0
.ic v(xc07.d1)={vdd} v(xc07.d1b)=0 v(xc07.d2)=0 v(xc07.d2b)={vdd}
.ic v(xc08.d1)=0 v(xc08.d1b)={vdd} v(xc08.d2)={vdd} v(xc08.d2b)=0
.ic v(xc09.d1)={vdd} v(xc09.d1b)=0 v(xc09.d2)=0 v(xc09.d2b)={vdd}
.ic v(xc10.d1)={vdd} v(xc10.d1b)=0 v(xc10.d2)=0 v(xc10.d2b)={vdd}
.ic v(xc11.d1)={vdd} v(xc11.d1b)=0 v(xc11.d2)=0 v(xc11.d2b)={vdd}
.ic v(xc12.d1)=0 v(xc12.d1b)={vdd} v(xc12.d2)={vdd} v(xc12.d2b)=0
.ic v(xc13.d1)={vdd} v(xc13.d1b)=0 v(xc13.d2)=0 v(xc13.d2b)={vdd}
.ic v(xc14.d1)=0 v(xc14.d1b)={vdd} v(xc14.d2)={vdd} v(xc14.d2b)=0
.ic v(xc15.d1)={vdd} v(xc15.d1b)=0 v(xc15.d2)=0 v(xc15.d2b)={vdd}

*------------------------------------------------------------------------------
* measurements
*------------------------------------------------------------------------------
.save v(wl0_far) v(wl15_far) v(wl5_far) v(wl10_far) v(bl1) v(bl1b) v(bl2) v(bl2b)
+ v(xc00.d1) v(xc00.d1b) v(xc00.d2) v(xc00.d2b)
+ v(xc01.d1) v(xc01.d1b) v(xc01.d2) v(xc01.d2b)
+ v(xc02.d1) v(xc02.d1b) v(xc02.d2) v(xc02.d2b)
+ v(xc03.d1) v(xc03.d1b) v(xc03.d2) v(xc03.d2b)
+ v(xc04.d1) v(xc04.d1b) v(xc04.d2) v(xc04.d2b)
+ v(xc05.d1) v(xc05.d1b) v(xc05.d2) v(xc05.d2b)
+ v(xc06.d1) v(xc06.d1b) v(xc06.d2) v(xc06.d2b)
+ v(xc07.d1) v(xc07.d1b) v(xc07.d2) v(xc07.d2b)
+ v(xc08.d1) v(xc08.d1b) v(xc08.d2) v(xc08.d2b)
+ v(xc09.d1) v(xc09.d1b) v(xc09.d2) v(xc09.d2b)
+ v(xc10.d1) v(xc10.d1b) v(xc10.d2) v(xc10.d2b)
+ v(xc11.d1) v(xc11.d1b) v(xc11.d2) v(xc11.d2b)
+ v(xc12.d1) v(xc12.d1b) v(xc12.d2) v(xc12.d2b)
+ v(xc13.d1) v(xc13.d1b) v(xc13.d2) v(xc13.d2b)
+ v(xc14.d1) v(xc14.d1b) v(xc14.d2) v(xc14.d2b)
+ v(xc15.d1) v(xc15.d1b) v(xc15.d2) v(xc15.d2b)

* data hold margin, old word line below 0.1 V to the first bit line moving
.meas tran wl_off1 when v(wl0_far)=0.1 td=7.8n fall=1
.meas tran bl1_move1 when v(bl1)={0.9*vdd} td=7.8n fall=1
.meas tran bl1b_move1 when v(bl1b)={0.1*vdd} td=7.8n rise=1
.meas tran bl2_move1 when v(bl2)={0.1*vdd} td=7.8n rise=1
.meas tran bl2b_move1 when v(bl2b)={0.9*vdd} td=7.8n fall=1
.meas tran data_margin1 param='min(min(bl1_move1, bl1b_move1), min(bl2_move1, bl2b_move1))-wl_off1'
.meas tran wl_off2 when v(wl15_far)=0.1 td=12.8n fall=1
.meas tran bl1_move2 when v(bl1)={0.1*vdd} td=12.8n rise=1
.meas tran bl1b_move2 when v(bl1b)={0.9*vdd} td=12.8n fall=1
.meas tran bl2_move2 when v(bl2)={0.9*vdd} td=12.8n fall=1
.meas tran bl2b_move2 when v(bl2b)={0.1*vdd} td=12.8n rise=1
.meas tran data_margin2 param='min(min(bl1_move2, bl1b_move2), min(bl2_move2, bl2b_move2))-wl_off2'
.meas tran wl_off3 when v(wl5_far)=0.1 td=17.8n fall=1
.meas tran bl1_move3 when v(bl1)={0.9*vdd} td=17.8n fall=1
.meas tran bl1b_move3 when v(bl1b)={0.1*vdd} td=17.8n rise=1
.meas tran bl2_move3 when v(bl2)={0.1*vdd} td=17.8n rise=1
.meas tran bl2b_move3 when v(bl2b)={0.9*vdd} td=17.8n fall=1
.meas tran data_margin3 param='min(min(bl1_move3, bl1b_move3), min(bl2_move3, bl2b_move3))-wl_off3'
.meas tran wl_off4 when v(wl10_far)=0.1 td=22.8n fall=1
.meas tran bl1_move4 when v(bl1)={0.1*vdd} td=22.8n rise=1
.meas tran bl2b_move4 when v(bl2b)={0.1*vdd} td=22.8n rise=1
.meas tran data_margin4 param='min(bl1_move4, bl2b_move4)-wl_off4'
.meas tran data_margin param='min(min(data_margin1, data_margin2), min(data_margin3, data_margin4))'

* write time, word line at 50 % to the flipping node at 50 %
.meas tran wt0_d1 trig v(wl0_far) val={vdd/2} td=5.3n rise=1 targ v(xc00.d1) val={vdd/2} td=5.3n rise=1
.meas tran wt0_d2 trig v(wl0_far) val={vdd/2} td=5.3n rise=1 targ v(xc00.d2) val={vdd/2} td=5.3n fall=1
.meas tran wt15_d1 trig v(wl15_far) val={vdd/2} td=10.3n rise=1 targ v(xc15.d1) val={vdd/2} td=10.3n fall=1
.meas tran wt15_d2 trig v(wl15_far) val={vdd/2} td=10.3n rise=1 targ v(xc15.d2) val={vdd/2} td=10.3n rise=1
.meas tran wt5_d1 trig v(wl5_far) val={vdd/2} td=15.3n rise=1 targ v(xc05.d1) val={vdd/2} td=15.3n rise=1
.meas tran wt5_d2 trig v(wl5_far) val={vdd/2} td=15.3n rise=1 targ v(xc05.d2) val={vdd/2} td=15.3n fall=1
.meas tran wt10_d1 trig v(wl10_far) val={vdd/2} td=20.3n rise=1 targ v(xc10.d1) val={vdd/2} td=20.3n fall=1
.meas tran wt10_d2 trig v(wl10_far) val={vdd/2} td=20.3n rise=1 targ v(xc10.d2) val={vdd/2} td=20.3n rise=1
.meas tran write_time param='max(max(max(wt0_d1, wt0_d2), max(wt15_d1, wt15_d2)), max(max(wt5_d1, wt5_d2), max(wt10_d1, wt10_d2)))'

* stored data at the end, signed so that a positive margin is correct
.meas tran v0_d1 find par('v(xc00.d1)-v(xc00.d1b)') at=24.8n
.meas tran v0_d2b find par('v(xc00.d2b)-v(xc00.d2)') at=24.8n
.meas tran m0 param='min(v0_d1, v0_d2b)'
.meas tran v1_d1 find par('v(xc01.d1)-v(xc01.d1b)') at=24.8n
.meas tran v1_d2b find par('v(xc01.d2b)-v(xc01.d2)') at=24.8n
.meas tran m1 param='min(v1_d1, v1_d2b)'
.meas tran v2_d1 find par('v(xc02.d1)-v(xc02.d1b)') at=24.8n
.meas tran v2_d2b find par('v(xc02.d2b)-v(xc02.d2)') at=24.8n
.meas tran m2 param='min(-v2_d1, -v2_d2b)'
.meas tran v3_d1 find par('v(xc03.d1)-v(xc03.d1b)') at=24.8n
.meas tran v3_d2b find par('v(xc03.d2b)-v(xc03.d2)') at=24.8n
.meas tran m3 param='min(v3_d1, v3_d2b)'
.meas tran v4_d1 find par('v(xc04.d1)-v(xc04.d1b)') at=24.8n
.meas tran v4_d2b find par('v(xc04.d2b)-v(xc04.d2)') at=24.8n
.meas tran m4 param='min(-v4_d1, -v4_d2b)'
.meas tran v5_d1 find par('v(xc05.d1)-v(xc05.d1b)') at=24.8n
.meas tran v5_d2b find par('v(xc05.d2b)-v(xc05.d2)') at=24.8n
.meas tran m5 param='min(v5_d1, v5_d2b)'
.meas tran v6_d1 find par('v(xc06.d1)-v(xc06.d1b)') at=24.8n
.meas tran v6_d2b find par('v(xc06.d2b)-v(xc06.d2)') at=24.8n
.meas tran m6 param='min(-v6_d1, -v6_d2b)'
.meas tran v7_d1 find par('v(xc07.d1)-v(xc07.d1b)') at=24.8n
.meas tran v7_d2b find par('v(xc07.d2b)-v(xc07.d2)') at=24.8n
.meas tran m7 param='min(v7_d1, v7_d2b)'
.meas tran v8_d1 find par('v(xc08.d1)-v(xc08.d1b)') at=24.8n
.meas tran v8_d2b find par('v(xc08.d2b)-v(xc08.d2)') at=24.8n
.meas tran m8 param='min(-v8_d1, -v8_d2b)'
.meas tran v9_d1 find par('v(xc09.d1)-v(xc09.d1b)') at=24.8n
.meas tran v9_d2b find par('v(xc09.d2b)-v(xc09.d2)') at=24.8n
.meas tran m9 param='min(v9_d1, v9_d2b)'
.meas tran v10_d1 find par('v(xc10.d1)-v(xc10.d1b)') at=24.8n
.meas tran v10_d2b find par('v(xc10.d2b)-v(xc10.d2)') at=24.8n
.meas tran m10 param='min(-v10_d1, -v10_d2b)'
.meas tran v11_d1 find par('v(xc11.d1)-v(xc11.d1b)') at=24.8n
.meas tran v11_d2b find par('v(xc11.d2b)-v(xc11.d2)') at=24.8n
.meas tran m11 param='min(v11_d1, v11_d2b)'
.meas tran v12_d1 find par('v(xc12.d1)-v(xc12.d1b)') at=24.8n
.meas tran v12_d2b find par('v(xc12.d2b)-v(xc12.d2)') at=24.8n
.meas tran m12 param='min(-v12_d1, -v12_d2b)'
.meas tran v13_d1 find par('v(xc13.d1)-v(xc13.d1b)') at=24.8n
.meas tran v13_d2b find par('v(xc13.d2b)-v(xc13.d2)') at=24.8n
.meas tran m13 param='min(v13_d1, v13_d2b)'
.meas tran v14_d1 find par('v(xc14.d1)-v(xc14.d1b)') at=24.8n
.meas tran v14_d2b find par('v(xc14.d2b)-v(xc14.d2)') at=24.8n
.meas tran m14 param='min(-v14_d1, -v14_d2b)'
.meas tran v15_d1 find par('v(xc15.d1)-v(xc15.d1b)') at=24.8n
.meas tran v15_d2b find par('v(xc15.d2b)-v(xc15.d2)') at=24.8n
.meas tran m15 param='min(-v15_d1, -v15_d2b)'
.meas tran write_margin param='min(min(m0, m5), min(m10, m15))'
.meas tran keep_margin param='min(min(min(m1, min(m2, m3)), min(m4, min(m6, m7))), min(min(m8, min(m9, m11)), min(m12, min(m13, m14))))'

.tran 2p 25n 0 5p
.control
set num_threads=1
.endc
.end
