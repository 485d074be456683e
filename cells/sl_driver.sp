*------------------------------------------------------------------------------
* sl_driver.sp  search-line encode gate and line driver
*------------------------------------------------------------------------------
.subckt sl_driver key_t key_c sl_en clamp sl slb vddp vss

* encode, true side
xpet1 sl_n   key_t vddp   vddp sg13_lv_pmos w=1.0u l=0.13u
xpet2 sl_n   sl_en vddp   vddp sg13_lv_pmos w=1.0u l=0.13u
xnet1 sl_n   key_t stack_t vss sg13_lv_nmos w=1.0u l=0.13u
xnet2 stack_t sl_en vss   vss  sg13_lv_nmos w=1.0u l=0.13u  ; sl_en at the bottom, it moves least often

* encode, complement side
xpec1 slb_n  key_c vddp   vddp sg13_lv_pmos w=1.0u l=0.13u
xpec2 slb_n  sl_en vddp   vddp sg13_lv_pmos w=1.0u l=0.13u
xnec1 slb_n  key_c stack_c vss sg13_lv_nmos w=1.0u l=0.13u
xnec2 stack_c sl_en vss   vss  sg13_lv_nmos w=1.0u l=0.13u

* line drivers
xpdt  sl     sl_n  vddp   vddp sg13_lv_pmos w=4.0u l=0.13u  ; fanout 4 from the gate, 27 fF line
xndt  sl     sl_n  vss    vss  sg13_lv_nmos w=2.0u l=0.13u
xpdc  slb    slb_n vddp   vddp sg13_lv_pmos w=4.0u l=0.13u
xndc  slb    slb_n vss    vss  sg13_lv_nmos w=2.0u l=0.13u

* sleep clamps, always on
xnkt  sl     clamp vss    vss  sg13_lv_nmos w=0.3u l=0.13u  ; nothing drives the line while vddp is off
xnkc  slb    clamp vss    vss  sg13_lv_nmos w=0.3u l=0.13u

.ends sl_driver
