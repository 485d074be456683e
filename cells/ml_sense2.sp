*------------------------------------------------------------------------------
* ml_sense2.sp  current-race sense amplifier, second segment
*------------------------------------------------------------------------------
.subckt ml_sense2 ml en_n dis lat clamp out vbp vbpc vddml vddp vss

* source, nine units from vddml
* The units match the reference unit in ml_bias, so the current is nine times
* the reference current at every corner.
xms1 sa   vbp  vddml vddml sg13_lv_pmos w=0.3u l=0.3u   ; unit, 0.09 um2
xms2 sa   vbp  vddml vddml sg13_lv_pmos w=0.3u l=0.3u
xms3 sa   vbp  vddml vddml sg13_lv_pmos w=0.3u l=0.3u
xms4 sa   vbp  vddml vddml sg13_lv_pmos w=0.3u l=0.3u
xms5 sa   vbp  vddml vddml sg13_lv_pmos w=0.3u l=0.3u
xms6 sa   vbp  vddml vddml sg13_lv_pmos w=0.3u l=0.3u
xms7 sa   vbp  vddml vddml sg13_lv_pmos w=0.3u l=0.3u
xms8 sa   vbp  vddml vddml sg13_lv_pmos w=0.3u l=0.3u
xms9 sa   vbp  vddml vddml sg13_lv_pmos w=0.3u l=0.3u
xmc  sb   vbpc sa    vddml sg13_lv_pmos w=2.7u l=0.13u  ; same density as the reference cascode
xme  ml   en_n sb    vddml sg13_lv_pmos w=1.0u l=0.13u  ; under 0.15 V drop at 30 uA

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

.ends ml_sense2
