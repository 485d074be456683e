*------------------------------------------------------------------------------
* ml_sense_replica.sp  replica sense amplifier, first segment
*------------------------------------------------------------------------------
.subckt ml_sense_replica ml en_n dis lat clamp out crossed_n vbp vbpc vddml vddp vss

* source, six units from vddml
* The units match the reference unit in ml_bias, as many as a word's, since
* the replica's compare load per digit is close to a word's. Six units leave
* the fifteen schematic words about 100 ps of ML1 margin at ff_hot and word
* 15, whose drawn wiring loads its line less, about 170 ps.
xms1 sa   vbp  vddml vddml sg13_lv_pmos w=0.3u l=0.3u   ; unit, 0.09 um2
xms2 sa   vbp  vddml vddml sg13_lv_pmos w=0.3u l=0.3u
xms3 sa   vbp  vddml vddml sg13_lv_pmos w=0.3u l=0.3u
xms4 sa   vbp  vddml vddml sg13_lv_pmos w=0.3u l=0.3u
xms5 sa   vbp  vddml vddml sg13_lv_pmos w=0.3u l=0.3u
xms6 sa   vbp  vddml vddml sg13_lv_pmos w=0.3u l=0.3u
xmc  sb   vbpc sa    vddml sg13_lv_pmos w=1.8u l=0.13u  ; same density as the reference cascode
xme  ml   en_n sb    vddml sg13_lv_pmos w=1.0u l=0.13u  ; under 0.15 V drop at 30 uA, a narrower one slows ML1 at ss

* discharge
xmd  ml   dis  vss   vss   sg13_lv_nmos w=0.3u l=0.13u  ; light dis, the line still empties before the next window

* sense inverter
xmip s    ml   vddp  vddp  sg13_lv_pmos w=1.6u l=0.13u  ; trip near 0.57 V at ss, 1.08 V
xmin s    ml   vss   vss   sg13_lv_nmos w=0.5u l=0.13u  ; 0.2 um slewed so slowly that the line overshot the trip by 0.25 V

* latch, transparent while lat is low
xmlp latn lat  vddp  vddp  sg13_lv_pmos w=0.3u l=0.13u
xmln latn lat  vss   vss   sg13_lv_nmos w=0.15u l=0.13u
xmtn s    latn y     vss   sg13_lv_nmos w=0.3u l=0.13u
xmtp s    lat  y     vddp  sg13_lv_pmos w=0.3u l=0.13u
xmop out  y    vddp  vddp  sg13_lv_pmos w=0.8u l=0.13u
xmon out  y    vss   vss   sg13_lv_nmos w=0.4u l=0.13u
xmkp1 k1  out  vddp  vddp  sg13_lv_pmos w=0.15u l=0.13u
xmkp2 y   latn k1    vddp  sg13_lv_pmos w=0.15u l=0.13u
xmkn2 y   lat  k2    vss   sg13_lv_nmos w=0.15u l=0.13u
xmkn1 k2  out  vss   vss   sg13_lv_nmos w=0.15u l=0.13u

* sleep clamp
xmcl out  clamp vss  vss   sg13_lv_nmos w=0.3u l=0.13u

* crossing output, ahead of the latch
* en1_n is turned off from the sense node itself, because out is slowed by
* the load of done1. The first gate switches high on the falling sense node,
* so it fires early in that node's slow fall. It is held high once lat has
* closed, because share later pulls this ML1 back under the trip point and
* would turn every first-segment source on again.
xmxp  crossb    s      vddp vddp sg13_lv_pmos w=0.6u l=0.13u   ; high threshold, 4x the NMOS pair
xmxh  crossb    latn   vddp vddp sg13_lv_pmos w=0.3u l=0.13u
xmxn  crossb    s      nx   vss  sg13_lv_nmos w=0.3u l=0.13u
xmxl  nx        latn   vss  vss  sg13_lv_nmos w=0.3u l=0.13u
xmyp  crossed_n crossb vddp vddp sg13_lv_pmos w=0.5u l=0.13u   ; rises after the window, not timed
xmyn  crossed_n crossb vss  vss  sg13_lv_nmos w=2.0u l=0.13u   ; fast fall into en1_n's pull-up gate

.ends ml_sense_replica
