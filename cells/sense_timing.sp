*------------------------------------------------------------------------------
* sense_timing.sp  self-timed sense window control
*------------------------------------------------------------------------------
.subckt sense_timing sld hold done1 crossed_n done2 en1_n lat1 share en2 lat2 dis vddp vss

* hold inverter
xhp  holdn  hold   vddp vddp sg13_lv_pmos w=0.6u  l=0.13u
xhn  holdn  hold   vss  vss  sg13_lv_nmos w=0.3u  l=0.13u

* start pulse on the rising edge of sld
* The window may outlast the 2.5 ns search pulse, so only the edge may set it.
xq1p q1 sld vddp vddp sg13_lv_pmos w=0.3u  l=0.3u   ; five slow stages, about 150 ps at ff
xq1n q1 sld vss  vss  sg13_lv_nmos w=0.15u l=0.3u
xq2p q2 q1  vddp vddp sg13_lv_pmos w=0.3u  l=0.3u
xq2n q2 q1  vss  vss  sg13_lv_nmos w=0.15u l=0.3u
xq3p q3 q2  vddp vddp sg13_lv_pmos w=0.3u  l=0.3u
xq3n q3 q2  vss  vss  sg13_lv_nmos w=0.15u l=0.3u
xq4p q4 q3  vddp vddp sg13_lv_pmos w=0.3u  l=0.3u
xq4n q4 q3  vss  vss  sg13_lv_nmos w=0.15u l=0.3u
xq5p sldn q4 vddp vddp sg13_lv_pmos w=0.3u  l=0.3u
xq5n sldn q4 vss  vss  sg13_lv_nmos w=0.15u l=0.3u
xsp1 startn sld   vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xsp2 startn sldn  vddp vddp sg13_lv_pmos w=0.5u l=0.13u
xsp3 startn holdn vddp vddp sg13_lv_pmos w=0.5u l=0.13u
xsn1 startn sld   ns1  vss  sg13_lv_nmos w=3.0u l=0.13u
xsn2 ns1    sldn  ns2  vss  sg13_lv_nmos w=3.0u l=0.13u
xsn3 ns2    holdn vss  vss  sg13_lv_nmos w=3.0u l=0.13u

* window latch
* run = NAND(startn, runn), runn = NAND(run, endn, holdn)
xrp1 run  startn vddp vddp sg13_lv_pmos w=4.0u l=0.13u
xrp2 run  runn   vddp vddp sg13_lv_pmos w=1.0u l=0.13u
xrn1 run  startn nr1  vss  sg13_lv_nmos w=1.0u l=0.13u  ; run falls at the window end, not timed
xrn2 nr1  runn   vss  vss  sg13_lv_nmos w=1.0u l=0.13u
xup1 runn run    vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xup2 runn endn   vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xup3 runn holdn  vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xun1 runn run    nu1  vss  sg13_lv_nmos w=0.9u l=0.13u
xun2 nu1  endn   nu2  vss  sg13_lv_nmos w=0.9u l=0.13u
xun3 nu2  holdn  vss  vss  sg13_lv_nmos w=0.9u l=0.13u

* window end, lat2 far end plus hold time and done2
xa1p a1 lat2 vddp vddp sg13_lv_pmos w=0.3u  l=0.13u
xa1n a1 lat2 vss  vss  sg13_lv_nmos w=0.15u l=0.13u
xa2p lat2d a1 vddp vddp sg13_lv_pmos w=0.3u  l=0.13u
xa2n lat2d a1 vss  vss  sg13_lv_nmos w=0.15u l=0.13u
xep1 endn lat2d vddp vddp sg13_lv_pmos w=0.4u l=0.13u
xep2 endn done2 vddp vddp sg13_lv_pmos w=0.4u l=0.13u
xen1 endn lat2d ne1  vss  sg13_lv_nmos w=0.6u l=0.13u
xen2 ne1  done2 vss  vss  sg13_lv_nmos w=0.6u l=0.13u

* dis
xdp  dis  run   vddp vddp sg13_lv_pmos w=1.2u l=0.13u  ; rises after the window, not timed
xdn  dis  run   vss  vss  sg13_lv_nmos w=1.6u l=0.13u  ; dis falls with en1_n on the lighter line

* en2, from the window start until lat2 closes
* en2 rises with the window, not with share. A word's second-segment source
* then starts as soon as its own first segment has crossed, which cannot
* disturb the first-segment result and saves about 0.6 ns at ss, 1.08 V. A
* word that misses in its first segment still never charges its second.
* en2 = NOT(runn OR (lat2 AND share)). en2 falls one gate after lat2 closes,
* so every ML2 source stops once MATCH is latched. share is low at the window
* start, so the lat2 still high from the last window cannot hold en2 off, and
* it loads neither done2 nor the replica.
xe2p1 ne2  runn  vddp vddp sg13_lv_pmos w=2.4u l=0.13u
xe2p2 en2  share ne2  vddp sg13_lv_pmos w=1.0u l=0.13u
xe2p3 en2  lat2  ne2  vddp sg13_lv_pmos w=0.6u l=0.13u
xe2n1 en2  runn  vss  vss  sg13_lv_nmos w=0.6u l=0.13u
xe2n2 en2  lat2  ne2n vss  sg13_lv_nmos w=2.4u l=0.13u  ; sources stop promptly once MATCH is latched
xe2n3 ne2n share vss  vss  sg13_lv_nmos w=1.6u l=0.13u

* en1_n, sources on from start to the replica's crossing
xfp1 en1_n run       vddp vddp sg13_lv_pmos w=0.6u l=0.13u  ; en1_n is high from the crossing on
xfp2 en1_n crossed_n vddp vddp sg13_lv_pmos w=6.0u l=0.13u  ; ML1 sources off before done1 has risen
xfn1 en1_n run       nf1  vss  sg13_lv_nmos w=3.2u l=0.13u
xfn2 nf1   crossed_n vss  vss  sg13_lv_nmos w=2.4u l=0.13u

* lat1, closed from done1 to the window end
xl1p1 l1n run   vddp vddp sg13_lv_pmos w=0.5u l=0.13u  ; window end only
xl1p2 l1n done1 vddp vddp sg13_lv_pmos w=1.0u l=0.13u
xl1n1 l1n run   nl1  vss  sg13_lv_nmos w=2.0u l=0.13u
xl1n2 nl1 done1 vss  vss  sg13_lv_nmos w=2.0u l=0.13u
xl1p  lat1 l1n  vddp vddp sg13_lv_pmos w=4.0u l=0.13u
xl1n  lat1 l1n  vss  vss  sg13_lv_nmos w=1.2u l=0.13u

* share, after lat1 at the far end
xs1p1 shn run   vddp vddp sg13_lv_pmos w=0.5u l=0.13u  ; window end only
xs1p2 shn lat1 vddp vddp sg13_lv_pmos w=1.0u l=0.13u
xs1n1 shn run   nsh  vss  sg13_lv_nmos w=2.4u l=0.13u
xs1n2 nsh lat1 vss  vss  sg13_lv_nmos w=2.4u l=0.13u
xshp  share shn vddp vddp sg13_lv_pmos w=4.0u l=0.13u
xshn  share shn vss  vss  sg13_lv_nmos w=1.2u l=0.13u

* lat2, open from the window start to done2 and under hold
* l2n = NOT(holdn AND (runn OR done2))
xl2p1 l2n holdn  vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xl2p2 l2n runn   nl2p vddp sg13_lv_pmos w=1.0u l=0.13u  ; lat2 opens long before any ML2 result
xl2p3 nl2p done2 vddp vddp sg13_lv_pmos w=1.0u l=0.13u
xl2n1 l2n holdn  nl2  vss  sg13_lv_nmos w=1.2u l=0.13u
xl2n2 nl2 runn   vss  vss  sg13_lv_nmos w=1.2u l=0.13u
xl2n3 nl2 done2  vss  vss  sg13_lv_nmos w=1.2u l=0.13u
xl2p  lat2 l2n   vddp vddp sg13_lv_pmos w=3.6u l=0.13u
xl2n  lat2 l2n   vss  vss  sg13_lv_nmos w=0.6u l=0.13u

.ends sense_timing
