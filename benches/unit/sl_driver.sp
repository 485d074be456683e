sl_driver unit bench, 17-cell search line
*------------------------------------------------------------------------------
* sl_driver.sp  search-line driver delay, edges and sleep leakage
*------------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../cells/sl_driver.sp
.include ../../cells/tcam_cell.sp

*------------------------------------------------------------------------------
* supplies
*------------------------------------------------------------------------------
* The run opens in sleep, so the leakage window follows a settled operating
* point instead of tens of ns of decay on floating nodes. Sleep leakage is the
* current drawn through the pins held at vdd (key_t and clamp).
vdd     vdd    0  {vdd}
vseq    vseq   0  {vdd}
vddp    vddp   0  pwl(0 0 2n 0 2.3n {vdd})

*------------------------------------------------------------------------------
* sequencer stand-ins
*------------------------------------------------------------------------------
vkey    key    0  pwl(0 {vdd} 5n {vdd} 5.05n 0 8n 0 8.05n {vdd})
vkeyc   keyc   0  pwl(0 0 5n 0 5.05n {vdd} 8n {vdd} 8.05n 0)
ven     en     0  pwl(0 0 3.5n 0 3.55n {vdd} 10n {vdd} 10.05n 0)
vclamp  clampi 0  pwl(0 {vdd} 3n {vdd} 3.05n 0)
xbkt    key_tb key    vseq 0 sg13g2_buf_2
xbkc    key_c  keyc   vseq 0 sg13g2_buf_2
xben    sl_en  en     vseq 0 sg13g2_buf_2
xbcl    clampb clampi vseq 0 sg13g2_buf_2
vikt    key_tb key_t  0
vicl    clampb clamp  0

xdut key_t key_c sl_en clamp sl0 slb0 vddp 0 sl_driver

*------------------------------------------------------------------------------
* search line, 17 cells and 18 fF of wire
*------------------------------------------------------------------------------
* Wire resistance is an estimate for about 60 um of Metal2.
rt1 sl0  sl1  10
rt2 sl1  sl2  10
rt3 sl2  sl3  10
rt4 sl3  sl4  10
ct1 sl1  0    4.5f
ct2 sl2  0    4.5f
ct3 sl3  0    4.5f
ct4 sl4  0    4.5f
rc1 slb0 slb1 10
rc2 slb1 slb2 10
rc3 slb2 slb3 10
rc4 slb3 slb4 10
cc1 slb1 0    4.5f
cc2 slb2 0    4.5f
cc3 slb3 0    4.5f
cc4 slb4 0    4.5f

* cells store 1, written by wl_init
vbl     bl_hi  0  {vdd}
vwl     wl_init 0 pwl(0 0 0.05n 0 0.1n {vdd} 0.7n {vdd} 0.75n 0)
x01 bl_hi 0 0 bl_hi wl_init sl1 slb1 0 vdd 0 tcam_cell
x02 bl_hi 0 0 bl_hi wl_init sl1 slb1 0 vdd 0 tcam_cell
x03 bl_hi 0 0 bl_hi wl_init sl1 slb1 0 vdd 0 tcam_cell
x04 bl_hi 0 0 bl_hi wl_init sl1 slb1 0 vdd 0 tcam_cell
x05 bl_hi 0 0 bl_hi wl_init sl2 slb2 0 vdd 0 tcam_cell
x06 bl_hi 0 0 bl_hi wl_init sl2 slb2 0 vdd 0 tcam_cell
x07 bl_hi 0 0 bl_hi wl_init sl2 slb2 0 vdd 0 tcam_cell
x08 bl_hi 0 0 bl_hi wl_init sl2 slb2 0 vdd 0 tcam_cell
x09 bl_hi 0 0 bl_hi wl_init sl3 slb3 0 vdd 0 tcam_cell
x10 bl_hi 0 0 bl_hi wl_init sl3 slb3 0 vdd 0 tcam_cell
x11 bl_hi 0 0 bl_hi wl_init sl3 slb3 0 vdd 0 tcam_cell
x12 bl_hi 0 0 bl_hi wl_init sl3 slb3 0 vdd 0 tcam_cell
x13 bl_hi 0 0 bl_hi wl_init sl4 slb4 0 vdd 0 tcam_cell
x14 bl_hi 0 0 bl_hi wl_init sl4 slb4 0 vdd 0 tcam_cell
x15 bl_hi 0 0 bl_hi wl_init sl4 slb4 0 vdd 0 tcam_cell
x16 bl_hi 0 0 bl_hi wl_init sl4 slb4 0 vdd 0 tcam_cell
x17 bl_hi 0 0 bl_hi wl_init sl4 slb4 0 vdd 0 tcam_cell

*------------------------------------------------------------------------------
* measurements
*------------------------------------------------------------------------------
.save v(key_t) v(key_c) v(sl4) v(slb4) i(vikt) i(vicl)

.meas tran sl_fall_delay  trig v(key_t) val={vdd/2} td=4.9n fall=1 targ v(sl4)  val={vdd/2} td=4.9n fall=1
.meas tran slb_rise_delay trig v(key_c) val={vdd/2} td=4.9n rise=1 targ v(slb4) val={vdd/2} td=4.9n rise=1
.meas tran sl_rise_delay  trig v(key_t) val={vdd/2} td=7.9n rise=1 targ v(sl4)  val={vdd/2} td=7.9n rise=1
.meas tran slb_fall_delay trig v(key_c) val={vdd/2} td=7.9n fall=1 targ v(slb4) val={vdd/2} td=7.9n fall=1
.meas tran sl_fall_time   trig v(sl4)  val={0.9*vdd} td=4.9n fall=1 targ v(sl4)  val={0.1*vdd} td=4.9n fall=1
.meas tran slb_rise_time  trig v(slb4) val={0.1*vdd} td=4.9n rise=1 targ v(slb4) val={0.9*vdd} td=4.9n rise=1
.meas tran sl_rise_time   trig v(sl4)  val={0.1*vdd} td=7.9n rise=1 targ v(sl4)  val={0.9*vdd} td=7.9n rise=1
.meas tran slb_fall_time  trig v(slb4) val={0.9*vdd} td=7.9n fall=1 targ v(slb4) val={0.1*vdd} td=7.9n fall=1
.meas tran sl_slb_skew    param='max(abs(sl_rise_delay-slb_rise_delay), abs(sl_fall_delay-slb_fall_delay))'
.meas tran worst_delay    param='max(max(sl_rise_delay, sl_fall_delay), max(slb_rise_delay, slb_fall_delay))'

* clamps in sleep, through wake and after parking
.meas tran key_leakage    avg i(vikt) from=1n to=2n
.meas tran clamp_leakage  avg i(vicl) from=1n to=2n
.meas tran sleep_leakage  param='key_leakage+clamp_leakage'
.meas tran wake_peak      max v(sl4)  from=2n to=3.5n
.meas tran sl_parked      max v(sl4)  from=10.5n to=12n
.meas tran slb_parked     max v(slb4) from=10.5n to=12n

.tran 2p 12n 0 5p
.control
set num_threads=1
.endc
.end
