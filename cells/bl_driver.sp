*------------------------------------------------------------------------------
* bl_driver.sp  bit-line write driver for one SRAM column
*------------------------------------------------------------------------------
.subckt bl_driver d we bl blb vddp vss

* data hold delay
* d and we change on the edge on which wl_en falls, so both are held back by
* four long-channel stages until the old word line is off.
xpd1  d_1   d     vddp vddp sg13_lv_pmos w=0.6u l=0.5u
xnd1  d_1   d     vss  vss  sg13_lv_nmos w=0.3u l=0.5u
xpd2  d_2   d_1   vddp vddp sg13_lv_pmos w=0.6u l=0.5u
xnd2  d_2   d_1   vss  vss  sg13_lv_nmos w=0.3u l=0.5u
xpd3  d_n   d_2   vddp vddp sg13_lv_pmos w=0.6u l=0.5u
xnd3  d_n   d_2   vss  vss  sg13_lv_nmos w=0.3u l=0.5u
xpd4  d_t   d_n   vddp vddp sg13_lv_pmos w=0.6u l=0.5u
xnd4  d_t   d_n   vss  vss  sg13_lv_nmos w=0.3u l=0.5u

xpw1  we_1  we    vddp vddp sg13_lv_pmos w=0.6u l=0.5u
xnw1  we_1  we    vss  vss  sg13_lv_nmos w=0.3u l=0.5u
xpw2  we_2  we_1  vddp vddp sg13_lv_pmos w=0.6u l=0.5u
xnw2  we_2  we_1  vss  vss  sg13_lv_nmos w=0.3u l=0.5u
xpw3  we_3  we_2  vddp vddp sg13_lv_pmos w=0.6u l=0.5u
xnw3  we_3  we_2  vss  vss  sg13_lv_nmos w=0.3u l=0.5u
xpw4  we_t  we_3  vddp vddp sg13_lv_pmos w=0.6u l=0.5u
xnw4  we_t  we_3  vss  vss  sg13_lv_nmos w=0.3u l=0.5u

* bl low when writing 0
xpg1  bl_g  we_t  vddp  vddp sg13_lv_pmos w=0.5u l=0.13u
xpg2  bl_g  d_n   vddp  vddp sg13_lv_pmos w=0.5u l=0.13u
xng1  bl_g  d_n   bl_s  vss  sg13_lv_nmos w=0.6u l=0.13u
xng2  bl_s  we_t  vss   vss  sg13_lv_nmos w=0.6u l=0.13u
xpb1  bl_p  bl_g  vddp  vddp sg13_lv_pmos w=1.0u l=0.13u
xnb1  bl_p  bl_g  vss   vss  sg13_lv_nmos w=0.5u l=0.13u
xpb2  bl    bl_p  vddp  vddp sg13_lv_pmos w=1.0u l=0.13u
xnb2  bl    bl_p  vss   vss  sg13_lv_nmos w=1.5u l=0.13u  ; overpowers the 0.15 um cell pull-up through the access device

* blb low when writing 1
xph1  blb_g we_t  vddp  vddp sg13_lv_pmos w=0.5u l=0.13u
xph2  blb_g d_t   vddp  vddp sg13_lv_pmos w=0.5u l=0.13u
xnh1  blb_g d_t   blb_s vss  sg13_lv_nmos w=0.6u l=0.13u
xnh2  blb_s we_t  vss   vss  sg13_lv_nmos w=0.6u l=0.13u
xpc1  blb_p blb_g vddp  vddp sg13_lv_pmos w=1.0u l=0.13u
xnc1  blb_p blb_g vss   vss  sg13_lv_nmos w=0.5u l=0.13u
xpc2  blb   blb_p vddp  vddp sg13_lv_pmos w=1.0u l=0.13u
xnc2  blb   blb_p vss   vss  sg13_lv_nmos w=1.5u l=0.13u

.ends bl_driver
