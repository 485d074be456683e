sleep_switch unit bench, wake, search burst and sleep entry
*------------------------------------------------------------------------------
* sleep_switch.sp  vddp wake, droop, pull-down and header leakage
*------------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../cells/sleep_switch.sp
.include ../../cells/sl_driver.sp

*------------------------------------------------------------------------------
* supplies and sequence
*------------------------------------------------------------------------------
* The run opens in sleep with vddp settled at 0 V, wakes at 2 ns, runs two
* searches that switch all 17 search lines together and sleeps again at 22 ns.
vdd     vdd    0  {vdd}
vseq    vseq   0  {vdd}
vsleep  sleepi 0  pwl(0 {vdd} 2n {vdd} 2.05n 0 22n 0 22.05n {vdd})
vclamp  clampi 0  pwl(0 {vdd} 7n {vdd} 7.05n 0 21n 0 21.05n {vdd})
ven     en     0  pwl(0 0 7.5n 0 7.55n {vdd} 20n {vdd} 20.05n 0)
vkey    key    0  pwl(0 0 10n 0 10.05n {vdd} 15n {vdd} 15.05n 0)
vkeyc   keyc   0  pwl(0 0 15n 0 15.05n {vdd})
xbsl    sleepb sleepi vseq 0 sg13g2_buf_2
xbcl    clamp  clampi vseq 0 sg13g2_buf_2
xben    sl_en  en     vseq 0 sg13g2_buf_2
visl    sleepb sleep  0

xdut sleep vdd vddp 0 sleep_switch

*------------------------------------------------------------------------------
* periphery on vddp
*------------------------------------------------------------------------------
* Lumped estimates: idle-high bit lines, wells and gate nodes of the gated
* blocks (2.5 pF), the mean search current (3.4 kOhm for 0.35 mA) and the
* burst of the 34 sense amplifiers (0.5 pC over 2 ns after each key edge).
cper    vddp 0 2.5p
rmean   vddp 0 3.4k
isense1 vddp 0 pwl(0 0 10.2n 0 11.2n 0.5m 12.2n 0)
isense2 vddp 0 pwl(0 0 15.2n 0 16.2n 0.5m 17.2n 0)

* 16 search-line drivers and the dummy line, 27 fF each
rk01 key kt01 1k
rk02 key kt02 1k
rk03 key kt03 1k
rk04 key kt04 1k
rk05 key kt05 1k
rk06 key kt06 1k
rk07 key kt07 1k
rk08 key kt08 1k
rk09 key kt09 1k
rk10 key kt10 1k
rk11 key kt11 1k
rk12 key kt12 1k
rk13 key kt13 1k
rk14 key kt14 1k
rk15 key kt15 1k
rk16 key kt16 1k
rk17 key kt17 1k
rc01 keyc kc01 1k
rc02 keyc kc02 1k
rc03 keyc kc03 1k
rc04 keyc kc04 1k
rc05 keyc kc05 1k
rc06 keyc kc06 1k
rc07 keyc kc07 1k
rc08 keyc kc08 1k
rc09 keyc kc09 1k
rc10 keyc kc10 1k
rc11 keyc kc11 1k
rc12 keyc kc12 1k
rc13 keyc kc13 1k
rc14 keyc kc14 1k
rc15 keyc kc15 1k
rc16 keyc kc16 1k
rc17 keyc kc17 1k
xs01 kt01 kc01 sl_en clamp s01 sb01 vddp 0 sl_driver
xs02 kt02 kc02 sl_en clamp s02 sb02 vddp 0 sl_driver
xs03 kt03 kc03 sl_en clamp s03 sb03 vddp 0 sl_driver
xs04 kt04 kc04 sl_en clamp s04 sb04 vddp 0 sl_driver
xs05 kt05 kc05 sl_en clamp s05 sb05 vddp 0 sl_driver
xs06 kt06 kc06 sl_en clamp s06 sb06 vddp 0 sl_driver
xs07 kt07 kc07 sl_en clamp s07 sb07 vddp 0 sl_driver
xs08 kt08 kc08 sl_en clamp s08 sb08 vddp 0 sl_driver
xs09 kt09 kc09 sl_en clamp s09 sb09 vddp 0 sl_driver
xs10 kt10 kc10 sl_en clamp s10 sb10 vddp 0 sl_driver
xs11 kt11 kc11 sl_en clamp s11 sb11 vddp 0 sl_driver
xs12 kt12 kc12 sl_en clamp s12 sb12 vddp 0 sl_driver
xs13 kt13 kc13 sl_en clamp s13 sb13 vddp 0 sl_driver
xs14 kt14 kc14 sl_en clamp s14 sb14 vddp 0 sl_driver
xs15 kt15 kc15 sl_en clamp s15 sb15 vddp 0 sl_driver
xs16 kt16 kc16 sl_en clamp s16 sb16 vddp 0 sl_driver
xs17 kt17 kc17 sl_en clamp s17 sb17 vddp 0 sl_driver
cl01 s01 0 27f
cl02 s02 0 27f
cl03 s03 0 27f
cl04 s04 0 27f
cl05 s05 0 27f
cl06 s06 0 27f
cl07 s07 0 27f
cl08 s08 0 27f
cl09 s09 0 27f
cl10 s10 0 27f
cl11 s11 0 27f
cl12 s12 0 27f
cl13 s13 0 27f
cl14 s14 0 27f
cl15 s15 0 27f
cl16 s16 0 27f
cl17 s17 0 27f
cb01 sb01 0 27f
cb02 sb02 0 27f
cb03 sb03 0 27f
cb04 sb04 0 27f
cb05 sb05 0 27f
cb06 sb06 0 27f
cb07 sb07 0 27f
cb08 sb08 0 27f
cb09 sb09 0 27f
cb10 sb10 0 27f
cb11 sb11 0 27f
cb12 sb12 0 27f
cb13 sb13 0 27f
cb14 sb14 0 27f
cb15 sb15 0 27f
cb16 sb16 0 27f
cb17 sb17 0 27f

*------------------------------------------------------------------------------
* measurements
*------------------------------------------------------------------------------
.save v(sleep) v(vddp) v(s17) i(vdd) i(visl)

* sleep leakage with vddp at 0 V
.meas tran header_leakage avg i(vdd)  from=1n to=2n
.meas tran sleep_pin      avg i(visl) from=1n to=2n
.meas tran sleep_leakage  param='-header_leakage+sleep_pin'
.meas tran vddp_asleep    max v(vddp) from=1n to=2n

* wake to 2 % of vdd
.meas tran wake_time      trig v(sleep) val={vdd/2} fall=1 targ v(vddp) val={0.98*vdd} rise=1

* mean drop and search bursts
.meas tran vddp_mean      avg v(vddp) from=8n to=10n
.meas tran ir_drop_pct    param='100*(1-vddp_mean/vdd)'
.meas tran vddp_min1      min v(vddp) from=10n to=15n
.meas tran vddp_min2      min v(vddp) from=15n to=20n
.meas tran droop_pct      param='100*(1-min(vddp_min1, vddp_min2)/vdd)'
.meas tran sl_rise_check  when v(s17)={vdd/2} rise=1

* sleep entry, vddp below 50 mV
.meas tran pulldown_time  trig v(sleep) val={vdd/2} td=21n rise=1 targ v(vddp) val=0.05 td=21n fall=1

.tran 2p 34n 0 10p
.control
set num_threads=1
.endc
.end
