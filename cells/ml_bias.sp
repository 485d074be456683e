*------------------------------------------------------------------------------
* ml_bias.sp  cascode bias for the match-line sources
*------------------------------------------------------------------------------
.subckt ml_bias ibias sleep wake_boost vbp vbpc vddml vss

* input diode
xmi1 ibias ibias vss  vss   sg13_lv_nmos w=0.5u l=1u    ; 3.3 uA a unit
xmi2 ibias ibias vss  vss   sg13_lv_nmos w=0.5u l=1u
xmi3 ibias ibias vss  vss   sg13_lv_nmos w=0.5u l=1u

* sleep control
* vbp goes to vddml, which turns every source off. vbpc goes to vss rather
* than vddml, because on wake only its slow third-unit leg could pull it down,
* and the diodes of its leg charge it up fast.
xmsp sleepn sleep vddml vddml sg13_lv_pmos w=0.3u l=0.13u
xmsn sleepn sleep vss   vss   sg13_lv_nmos w=0.15u l=0.13u
xmpa vbp   sleepn vddml vddml sg13_lv_pmos w=0.5u l=0.13u
xmpb vbpc  sleep  vss   vss   sg13_lv_nmos w=0.5u l=0.13u   ; empties the cascode gates within a cycle of sleep entry

* reference leg
xmra ra    vbp  vddml vddml sg13_lv_pmos w=0.3u l=0.3u   ; source unit
xmrc vbp   vbpc ra    vddml sg13_lv_pmos w=0.3u l=0.13u
xmra_s vbp sleepn na  vss   sg13_lv_nmos w=1.0u l=0.13u
xmna na    ibias vss  vss   sg13_lv_nmos w=0.55u l=1u   ; 10% over a unit, trims I1 to 20 uA at ss

* cascode-bias leg
xmch cbh   sleep vddml vddml sg13_lv_pmos w=0.5u l=0.13u   ; opens the diode in sleep, where vbpc is at vss
xmcb vbpc  vbpc cbh   vddml sg13_lv_pmos w=0.15u l=2u   ; holds the source units 0.2 V out of triode
xmcb_s vbpc sleepn nb vss   sg13_lv_nmos w=1.0u l=0.13u
xmnb nb    ibias vss  vss   sg13_lv_nmos w=0.5u l=3u    ; a third of a unit

* wake boost, reference
* Each boost leg is a scaled copy of its leg, joined to the node only while
* wake_boost is high, so the node slews and settles within the boost cycle and
* its final voltage stays put. The reference copy runs at eight times its
* leg's current.
xmwa  wa   vbp  vddml vddml sg13_lv_pmos w=2.4u l=0.3u
xmwac wd   vbpc wa    vddml sg13_lv_pmos w=2.4u l=0.13u
xmwat wd   wake_boost vbp vss sg13_lv_nmos w=2u l=0.13u
xmwas wd   wake_boost wna vss sg13_lv_nmos w=2u l=0.13u
xmwna wna  ibias vss  vss   sg13_lv_nmos w=4u l=1u

* wake boost, cascode bias
* 32 times the leg's current, since vbpc climbs from vss on the gates of
* every cascode
xmwb  wdb  vbpc vddml vddml sg13_lv_pmos w=4.8u l=2u
xmwbt wdb  wake_boost vbpc vss sg13_lv_nmos w=1u l=0.13u  ; small, its charge lands on vbpc at the boost end
xmwbs wdb  wake_boost wnb vss sg13_lv_nmos w=1u l=0.13u
xmwnb wnb  ibias vss  vss   sg13_lv_nmos w=16u l=3u

.ends ml_bias
