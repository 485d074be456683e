*------------------------------------------------------------------------------
* cs_pair.sp  charge-share pair and second-segment enable
*------------------------------------------------------------------------------
.subckt cs_pair ml1 ml2 out1 share en2 en2_n vddp vss

* pass pair, ML1 to ML2
xmp1 ml1   out1  mid   vss  sg13_lv_nmos w=1.0u l=0.13u  ; 0.5 um left ML1 0.2 V above ML2 for 0.3 ns
xmp2 mid   share ml2   vss  sg13_lv_nmos w=1.0u l=0.13u

* en2_n = NAND(out1, en2)
xmgp1 en2_n out1 vddp  vddp sg13_lv_pmos w=0.5u l=0.13u
xmgp2 en2_n en2  vddp  vddp sg13_lv_pmos w=0.3u l=0.13u  ; light en2, en2_n is a short local node
xmgn1 en2_n out1 ng    vss  sg13_lv_nmos w=0.6u l=0.13u
xmgn2 ng    en2  vss   vss  sg13_lv_nmos w=0.6u l=0.13u  ; narrower starts the ML2 source late at ss

.ends cs_pair
