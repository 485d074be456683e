*------------------------------------------------------------------------------
* ml_bias.sp  cascode bias for the match-line sources
*------------------------------------------------------------------------------
.subckt ml_bias ibias sleep wake_boost vbp vbpc vddml vss

* input diode
xmi1 ibias ibias vss  vss   sg13_lv_nmos w=0.5u l=1u    ; 3.3 uA a unit
xmi2 ibias ibias vss  vss   sg13_lv_nmos w=0.5u l=1u
xmi3 ibias ibias vss  vss   sg13_lv_nmos w=0.5u l=1u

* sleep control
xmsp sleepn sleep vddml vddml sg13_lv_pmos w=0.3u l=0.13u
xmsn sleepn sleep vss   vss   sg13_lv_nmos w=0.15u l=0.13u
xmpa vbp   sleepn vddml vddml sg13_lv_pmos w=0.5u l=0.13u
xmpb vbpc  sleepn vddml vddml sg13_lv_pmos w=0.5u l=0.13u

* reference leg
xmra ra    vbp  vddml vddml sg13_lv_pmos w=0.3u l=0.3u   ; source unit
xmrc vbp   vbpc ra    vddml sg13_lv_pmos w=0.3u l=0.13u
xmra_s vbp sleepn na  vss   sg13_lv_nmos w=1.0u l=0.13u
xmna na    ibias vss  vss   sg13_lv_nmos w=0.55u l=1u   ; 10% over a unit, trims I1 to 20 uA at ss

* cascode-bias leg
xmcb vbpc  vbpc vddml vddml sg13_lv_pmos w=0.15u l=2u   ; holds the source units 0.2 V out of triode
xmcb_s vbpc sleepn nb vss   sg13_lv_nmos w=1.0u l=0.13u
xmnb nb    ibias vss  vss   sg13_lv_nmos w=0.5u l=3u    ; a third of a unit

* wake boost, reference
* Each boost leg is a copy of its leg at eight times the current, joined to the
* node only while wake_boost is high, so the node slews and settles fast and
* its final voltage stays put.
xmwa  wa   vbp  vddml vddml sg13_lv_pmos w=2.4u l=0.3u
xmwac wd   vbpc wa    vddml sg13_lv_pmos w=2.4u l=0.13u
xmwat wd   wake_boost vbp vss sg13_lv_nmos w=2u l=0.13u
xmwas wd   wake_boost wna vss sg13_lv_nmos w=2u l=0.13u
xmwna wna  ibias vss  vss   sg13_lv_nmos w=4u l=1u

* wake boost, cascode bias
xmwb  wdb  vbpc vddml vddml sg13_lv_pmos w=1.2u l=2u
xmwbt wdb  wake_boost vbpc vss sg13_lv_nmos w=2u l=0.13u
xmwbs wdb  wake_boost wnb vss sg13_lv_nmos w=2u l=0.13u
xmwnb wnb  ibias vss  vss   sg13_lv_nmos w=4u l=3u

.ends ml_bias
