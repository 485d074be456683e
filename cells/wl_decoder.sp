*------------------------------------------------------------------------------
* wl_decoder.sp  4-to-16 word-line decoder with sleep clamps
*------------------------------------------------------------------------------
.subckt wl_decoder a0 a1 a2 a3 wl_en clamp
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd vddp vss

* address hold delay
* wl_en falls on the edge that changes the address, so every address bit is
* held back by four long-channel stages. The old word line is then below
* 0.1 V before any predecode line moves.
xpd01 a0_1  a0    vddp vddp sg13_lv_pmos w=0.6u l=0.5u  ; long L sets the hold delay
xnd01 a0_1  a0    vss  vss  sg13_lv_nmos w=0.3u l=0.5u
xpd02 a0_2  a0_1  vddp vddp sg13_lv_pmos w=0.6u l=0.5u
xnd02 a0_2  a0_1  vss  vss  sg13_lv_nmos w=0.3u l=0.5u
xpd03 a0_3  a0_2  vddp vddp sg13_lv_pmos w=0.6u l=0.5u
xnd03 a0_3  a0_2  vss  vss  sg13_lv_nmos w=0.3u l=0.5u
xpd04 a0_t  a0_3  vddp vddp sg13_lv_pmos w=0.6u l=0.5u
xnd04 a0_t  a0_3  vss  vss  sg13_lv_nmos w=0.3u l=0.5u
xpc0  a0_n  a0_t  vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xnc0  a0_n  a0_t  vss  vss  sg13_lv_nmos w=0.3u l=0.13u

xpd11 a1_1  a1    vddp vddp sg13_lv_pmos w=0.6u l=0.5u
xnd11 a1_1  a1    vss  vss  sg13_lv_nmos w=0.3u l=0.5u
xpd12 a1_2  a1_1  vddp vddp sg13_lv_pmos w=0.6u l=0.5u
xnd12 a1_2  a1_1  vss  vss  sg13_lv_nmos w=0.3u l=0.5u
xpd13 a1_3  a1_2  vddp vddp sg13_lv_pmos w=0.6u l=0.5u
xnd13 a1_3  a1_2  vss  vss  sg13_lv_nmos w=0.3u l=0.5u
xpd14 a1_t  a1_3  vddp vddp sg13_lv_pmos w=0.6u l=0.5u
xnd14 a1_t  a1_3  vss  vss  sg13_lv_nmos w=0.3u l=0.5u
xpc1  a1_n  a1_t  vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xnc1  a1_n  a1_t  vss  vss  sg13_lv_nmos w=0.3u l=0.13u

xpd21 a2_1  a2    vddp vddp sg13_lv_pmos w=0.6u l=0.5u
xnd21 a2_1  a2    vss  vss  sg13_lv_nmos w=0.3u l=0.5u
xpd22 a2_2  a2_1  vddp vddp sg13_lv_pmos w=0.6u l=0.5u
xnd22 a2_2  a2_1  vss  vss  sg13_lv_nmos w=0.3u l=0.5u
xpd23 a2_3  a2_2  vddp vddp sg13_lv_pmos w=0.6u l=0.5u
xnd23 a2_3  a2_2  vss  vss  sg13_lv_nmos w=0.3u l=0.5u
xpd24 a2_t  a2_3  vddp vddp sg13_lv_pmos w=0.6u l=0.5u
xnd24 a2_t  a2_3  vss  vss  sg13_lv_nmos w=0.3u l=0.5u
xpc2  a2_n  a2_t  vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xnc2  a2_n  a2_t  vss  vss  sg13_lv_nmos w=0.3u l=0.13u

xpd31 a3_1  a3    vddp vddp sg13_lv_pmos w=0.6u l=0.5u
xnd31 a3_1  a3    vss  vss  sg13_lv_nmos w=0.3u l=0.5u
xpd32 a3_2  a3_1  vddp vddp sg13_lv_pmos w=0.6u l=0.5u
xnd32 a3_2  a3_1  vss  vss  sg13_lv_nmos w=0.3u l=0.5u
xpd33 a3_3  a3_2  vddp vddp sg13_lv_pmos w=0.6u l=0.5u
xnd33 a3_3  a3_2  vss  vss  sg13_lv_nmos w=0.3u l=0.5u
xpd34 a3_t  a3_3  vddp vddp sg13_lv_pmos w=0.6u l=0.5u
xnd34 a3_t  a3_3  vss  vss  sg13_lv_nmos w=0.3u l=0.5u
xpc3  a3_n  a3_t  vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xnc3  a3_n  a3_t  vss  vss  sg13_lv_nmos w=0.3u l=0.13u

* predecode a1 a0
xppa0a pa0_n  a1_n  vddp vddp sg13_lv_pmos w=0.5u l=0.13u
xppa0b pa0_n  a0_n  vddp vddp sg13_lv_pmos w=0.5u l=0.13u
xnpa0a pa0_n  a1_n  pa0_m  vss sg13_lv_nmos w=0.6u l=0.13u
xnpa0b pa0_m  a0_n  vss    vss sg13_lv_nmos w=0.6u l=0.13u
xpqa0  pa0    pa0_n  vddp vddp sg13_lv_pmos w=1.6u l=0.13u  ; four final gates and wire
xnqa0  pa0    pa0_n  vss  vss  sg13_lv_nmos w=0.8u l=0.13u
xppa1a pa1_n  a1_n  vddp vddp sg13_lv_pmos w=0.5u l=0.13u
xppa1b pa1_n  a0_t  vddp vddp sg13_lv_pmos w=0.5u l=0.13u
xnpa1a pa1_n  a1_n  pa1_m  vss sg13_lv_nmos w=0.6u l=0.13u
xnpa1b pa1_m  a0_t  vss    vss sg13_lv_nmos w=0.6u l=0.13u
xpqa1  pa1    pa1_n  vddp vddp sg13_lv_pmos w=1.6u l=0.13u
xnqa1  pa1    pa1_n  vss  vss  sg13_lv_nmos w=0.8u l=0.13u
xppa2a pa2_n  a1_t  vddp vddp sg13_lv_pmos w=0.5u l=0.13u
xppa2b pa2_n  a0_n  vddp vddp sg13_lv_pmos w=0.5u l=0.13u
xnpa2a pa2_n  a1_t  pa2_m  vss sg13_lv_nmos w=0.6u l=0.13u
xnpa2b pa2_m  a0_n  vss    vss sg13_lv_nmos w=0.6u l=0.13u
xpqa2  pa2    pa2_n  vddp vddp sg13_lv_pmos w=1.6u l=0.13u
xnqa2  pa2    pa2_n  vss  vss  sg13_lv_nmos w=0.8u l=0.13u
xppa3a pa3_n  a1_t  vddp vddp sg13_lv_pmos w=0.5u l=0.13u
xppa3b pa3_n  a0_t  vddp vddp sg13_lv_pmos w=0.5u l=0.13u
xnpa3a pa3_n  a1_t  pa3_m  vss sg13_lv_nmos w=0.6u l=0.13u
xnpa3b pa3_m  a0_t  vss    vss sg13_lv_nmos w=0.6u l=0.13u
xpqa3  pa3    pa3_n  vddp vddp sg13_lv_pmos w=1.6u l=0.13u
xnqa3  pa3    pa3_n  vss  vss  sg13_lv_nmos w=0.8u l=0.13u

* predecode a3 a2
xppb0a pb0_n  a3_n  vddp vddp sg13_lv_pmos w=0.5u l=0.13u
xppb0b pb0_n  a2_n  vddp vddp sg13_lv_pmos w=0.5u l=0.13u
xnpb0a pb0_n  a3_n  pb0_m  vss sg13_lv_nmos w=0.6u l=0.13u
xnpb0b pb0_m  a2_n  vss    vss sg13_lv_nmos w=0.6u l=0.13u
xpqb0  pb0    pb0_n  vddp vddp sg13_lv_pmos w=1.6u l=0.13u
xnqb0  pb0    pb0_n  vss  vss  sg13_lv_nmos w=0.8u l=0.13u
xppb1a pb1_n  a3_n  vddp vddp sg13_lv_pmos w=0.5u l=0.13u
xppb1b pb1_n  a2_t  vddp vddp sg13_lv_pmos w=0.5u l=0.13u
xnpb1a pb1_n  a3_n  pb1_m  vss sg13_lv_nmos w=0.6u l=0.13u
xnpb1b pb1_m  a2_t  vss    vss sg13_lv_nmos w=0.6u l=0.13u
xpqb1  pb1    pb1_n  vddp vddp sg13_lv_pmos w=1.6u l=0.13u
xnqb1  pb1    pb1_n  vss  vss  sg13_lv_nmos w=0.8u l=0.13u
xppb2a pb2_n  a3_t  vddp vddp sg13_lv_pmos w=0.5u l=0.13u
xppb2b pb2_n  a2_n  vddp vddp sg13_lv_pmos w=0.5u l=0.13u
xnpb2a pb2_n  a3_t  pb2_m  vss sg13_lv_nmos w=0.6u l=0.13u
xnpb2b pb2_m  a2_n  vss    vss sg13_lv_nmos w=0.6u l=0.13u
xpqb2  pb2    pb2_n  vddp vddp sg13_lv_pmos w=1.6u l=0.13u
xnqb2  pb2    pb2_n  vss  vss  sg13_lv_nmos w=0.8u l=0.13u
xppb3a pb3_n  a3_t  vddp vddp sg13_lv_pmos w=0.5u l=0.13u
xppb3b pb3_n  a2_t  vddp vddp sg13_lv_pmos w=0.5u l=0.13u
xnpb3a pb3_n  a3_t  pb3_m  vss sg13_lv_nmos w=0.6u l=0.13u
xnpb3b pb3_m  a2_t  vss    vss sg13_lv_nmos w=0.6u l=0.13u
xpqb3  pb3    pb3_n  vddp vddp sg13_lv_pmos w=1.6u l=0.13u
xnqb3  pb3    pb3_n  vss  vss  sg13_lv_nmos w=0.8u l=0.13u

* enable buffer
xpe1  en_n  wl_en vddp vddp sg13_lv_pmos w=1.0u l=0.13u
xne1  en_n  wl_en vss  vss  sg13_lv_nmos w=0.5u l=0.13u
xpe2  en    en_n  vddp vddp sg13_lv_pmos w=4.0u l=0.13u  ; sixteen final gates
xne2  en    en_n  vss  vss  sg13_lv_nmos w=3.0u l=0.13u  ; falling edge closes the window

* final decode and word-line drivers
xpf00a wl0_n  pa0  vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xpf00b wl0_n  pb0  vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xpf00c wl0_n  en   vddp vddp sg13_lv_pmos w=0.8u l=0.13u  ; en falling ends the window
xnf00a wl0_n  en   wl0_x vss sg13_lv_nmos w=1.2u l=0.13u  ; en on top, it moves last
xnf00b wl0_x  pa0  wl0_y vss sg13_lv_nmos w=1.2u l=0.13u
xnf00c wl0_y  pb0  vss   vss sg13_lv_nmos w=1.2u l=0.13u
xpw00  wl0    wl0_n  vddp vddp sg13_lv_pmos w=3.0u l=0.13u  ; 64 access gates and 10 fF
xnw00  wl0    wl0_n  vss  vss  sg13_lv_nmos w=2.0u l=0.13u

xpf01a wl1_n  pa1  vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xpf01b wl1_n  pb0  vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xpf01c wl1_n  en   vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xnf01a wl1_n  en   wl1_x vss sg13_lv_nmos w=1.2u l=0.13u
xnf01b wl1_x  pa1  wl1_y vss sg13_lv_nmos w=1.2u l=0.13u
xnf01c wl1_y  pb0  vss   vss sg13_lv_nmos w=1.2u l=0.13u
xpw01  wl1    wl1_n  vddp vddp sg13_lv_pmos w=3.0u l=0.13u
xnw01  wl1    wl1_n  vss  vss  sg13_lv_nmos w=2.0u l=0.13u

xpf02a wl2_n  pa2  vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xpf02b wl2_n  pb0  vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xpf02c wl2_n  en   vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xnf02a wl2_n  en   wl2_x vss sg13_lv_nmos w=1.2u l=0.13u
xnf02b wl2_x  pa2  wl2_y vss sg13_lv_nmos w=1.2u l=0.13u
xnf02c wl2_y  pb0  vss   vss sg13_lv_nmos w=1.2u l=0.13u
xpw02  wl2    wl2_n  vddp vddp sg13_lv_pmos w=3.0u l=0.13u
xnw02  wl2    wl2_n  vss  vss  sg13_lv_nmos w=2.0u l=0.13u

xpf03a wl3_n  pa3  vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xpf03b wl3_n  pb0  vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xpf03c wl3_n  en   vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xnf03a wl3_n  en   wl3_x vss sg13_lv_nmos w=1.2u l=0.13u
xnf03b wl3_x  pa3  wl3_y vss sg13_lv_nmos w=1.2u l=0.13u
xnf03c wl3_y  pb0  vss   vss sg13_lv_nmos w=1.2u l=0.13u
xpw03  wl3    wl3_n  vddp vddp sg13_lv_pmos w=3.0u l=0.13u
xnw03  wl3    wl3_n  vss  vss  sg13_lv_nmos w=2.0u l=0.13u

xpf04a wl4_n  pa0  vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xpf04b wl4_n  pb1  vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xpf04c wl4_n  en   vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xnf04a wl4_n  en   wl4_x vss sg13_lv_nmos w=1.2u l=0.13u
xnf04b wl4_x  pa0  wl4_y vss sg13_lv_nmos w=1.2u l=0.13u
xnf04c wl4_y  pb1  vss   vss sg13_lv_nmos w=1.2u l=0.13u
xpw04  wl4    wl4_n  vddp vddp sg13_lv_pmos w=3.0u l=0.13u
xnw04  wl4    wl4_n  vss  vss  sg13_lv_nmos w=2.0u l=0.13u

xpf05a wl5_n  pa1  vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xpf05b wl5_n  pb1  vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xpf05c wl5_n  en   vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xnf05a wl5_n  en   wl5_x vss sg13_lv_nmos w=1.2u l=0.13u
xnf05b wl5_x  pa1  wl5_y vss sg13_lv_nmos w=1.2u l=0.13u
xnf05c wl5_y  pb1  vss   vss sg13_lv_nmos w=1.2u l=0.13u
xpw05  wl5    wl5_n  vddp vddp sg13_lv_pmos w=3.0u l=0.13u
xnw05  wl5    wl5_n  vss  vss  sg13_lv_nmos w=2.0u l=0.13u

xpf06a wl6_n  pa2  vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xpf06b wl6_n  pb1  vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xpf06c wl6_n  en   vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xnf06a wl6_n  en   wl6_x vss sg13_lv_nmos w=1.2u l=0.13u
xnf06b wl6_x  pa2  wl6_y vss sg13_lv_nmos w=1.2u l=0.13u
xnf06c wl6_y  pb1  vss   vss sg13_lv_nmos w=1.2u l=0.13u
xpw06  wl6    wl6_n  vddp vddp sg13_lv_pmos w=3.0u l=0.13u
xnw06  wl6    wl6_n  vss  vss  sg13_lv_nmos w=2.0u l=0.13u

xpf07a wl7_n  pa3  vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xpf07b wl7_n  pb1  vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xpf07c wl7_n  en   vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xnf07a wl7_n  en   wl7_x vss sg13_lv_nmos w=1.2u l=0.13u
xnf07b wl7_x  pa3  wl7_y vss sg13_lv_nmos w=1.2u l=0.13u
xnf07c wl7_y  pb1  vss   vss sg13_lv_nmos w=1.2u l=0.13u
xpw07  wl7    wl7_n  vddp vddp sg13_lv_pmos w=3.0u l=0.13u
xnw07  wl7    wl7_n  vss  vss  sg13_lv_nmos w=2.0u l=0.13u

xpf08a wl8_n  pa0  vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xpf08b wl8_n  pb2  vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xpf08c wl8_n  en   vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xnf08a wl8_n  en   wl8_x vss sg13_lv_nmos w=1.2u l=0.13u
xnf08b wl8_x  pa0  wl8_y vss sg13_lv_nmos w=1.2u l=0.13u
xnf08c wl8_y  pb2  vss   vss sg13_lv_nmos w=1.2u l=0.13u
xpw08  wl8    wl8_n  vddp vddp sg13_lv_pmos w=3.0u l=0.13u
xnw08  wl8    wl8_n  vss  vss  sg13_lv_nmos w=2.0u l=0.13u

xpf09a wl9_n  pa1  vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xpf09b wl9_n  pb2  vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xpf09c wl9_n  en   vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xnf09a wl9_n  en   wl9_x vss sg13_lv_nmos w=1.2u l=0.13u
xnf09b wl9_x  pa1  wl9_y vss sg13_lv_nmos w=1.2u l=0.13u
xnf09c wl9_y  pb2  vss   vss sg13_lv_nmos w=1.2u l=0.13u
xpw09  wl9    wl9_n  vddp vddp sg13_lv_pmos w=3.0u l=0.13u
xnw09  wl9    wl9_n  vss  vss  sg13_lv_nmos w=2.0u l=0.13u

xpf10a wl10_n pa2  vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xpf10b wl10_n pb2  vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xpf10c wl10_n en   vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xnf10a wl10_n en   wl10_x vss sg13_lv_nmos w=1.2u l=0.13u
xnf10b wl10_x  pa2  wl10_y vss sg13_lv_nmos w=1.2u l=0.13u
xnf10c wl10_y  pb2  vss   vss sg13_lv_nmos w=1.2u l=0.13u
xpw10  wl10   wl10_n vddp vddp sg13_lv_pmos w=3.0u l=0.13u
xnw10  wl10   wl10_n vss  vss  sg13_lv_nmos w=2.0u l=0.13u

xpf11a wl11_n pa3  vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xpf11b wl11_n pb2  vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xpf11c wl11_n en   vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xnf11a wl11_n en   wl11_x vss sg13_lv_nmos w=1.2u l=0.13u
xnf11b wl11_x  pa3  wl11_y vss sg13_lv_nmos w=1.2u l=0.13u
xnf11c wl11_y  pb2  vss   vss sg13_lv_nmos w=1.2u l=0.13u
xpw11  wl11   wl11_n vddp vddp sg13_lv_pmos w=3.0u l=0.13u
xnw11  wl11   wl11_n vss  vss  sg13_lv_nmos w=2.0u l=0.13u

xpf12a wl12_n pa0  vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xpf12b wl12_n pb3  vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xpf12c wl12_n en   vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xnf12a wl12_n en   wl12_x vss sg13_lv_nmos w=1.2u l=0.13u
xnf12b wl12_x  pa0  wl12_y vss sg13_lv_nmos w=1.2u l=0.13u
xnf12c wl12_y  pb3  vss   vss sg13_lv_nmos w=1.2u l=0.13u
xpw12  wl12   wl12_n vddp vddp sg13_lv_pmos w=3.0u l=0.13u
xnw12  wl12   wl12_n vss  vss  sg13_lv_nmos w=2.0u l=0.13u

xpf13a wl13_n pa1  vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xpf13b wl13_n pb3  vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xpf13c wl13_n en   vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xnf13a wl13_n en   wl13_x vss sg13_lv_nmos w=1.2u l=0.13u
xnf13b wl13_x  pa1  wl13_y vss sg13_lv_nmos w=1.2u l=0.13u
xnf13c wl13_y  pb3  vss   vss sg13_lv_nmos w=1.2u l=0.13u
xpw13  wl13   wl13_n vddp vddp sg13_lv_pmos w=3.0u l=0.13u
xnw13  wl13   wl13_n vss  vss  sg13_lv_nmos w=2.0u l=0.13u

xpf14a wl14_n pa2  vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xpf14b wl14_n pb3  vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xpf14c wl14_n en   vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xnf14a wl14_n en   wl14_x vss sg13_lv_nmos w=1.2u l=0.13u
xnf14b wl14_x  pa2  wl14_y vss sg13_lv_nmos w=1.2u l=0.13u
xnf14c wl14_y  pb3  vss   vss sg13_lv_nmos w=1.2u l=0.13u
xpw14  wl14   wl14_n vddp vddp sg13_lv_pmos w=3.0u l=0.13u
xnw14  wl14   wl14_n vss  vss  sg13_lv_nmos w=2.0u l=0.13u

xpf15a wl15_n pa3  vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xpf15b wl15_n pb3  vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xpf15c wl15_n en   vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xnf15a wl15_n en   wl15_x vss sg13_lv_nmos w=1.2u l=0.13u
xnf15b wl15_x  pa3  wl15_y vss sg13_lv_nmos w=1.2u l=0.13u
xnf15c wl15_y  pb3  vss   vss sg13_lv_nmos w=1.2u l=0.13u
xpw15  wl15   wl15_n vddp vddp sg13_lv_pmos w=3.0u l=0.13u
xnw15  wl15   wl15_n vss  vss  sg13_lv_nmos w=2.0u l=0.13u

* sleep clamps, always on
xnk00  wl0    clamp vss vss sg13_lv_nmos w=0.3u l=0.13u  ; nothing drives the line while vddp is off
xnk01  wl1    clamp vss vss sg13_lv_nmos w=0.3u l=0.13u
xnk02  wl2    clamp vss vss sg13_lv_nmos w=0.3u l=0.13u
xnk03  wl3    clamp vss vss sg13_lv_nmos w=0.3u l=0.13u
xnk04  wl4    clamp vss vss sg13_lv_nmos w=0.3u l=0.13u
xnk05  wl5    clamp vss vss sg13_lv_nmos w=0.3u l=0.13u
xnk06  wl6    clamp vss vss sg13_lv_nmos w=0.3u l=0.13u
xnk07  wl7    clamp vss vss sg13_lv_nmos w=0.3u l=0.13u
xnk08  wl8    clamp vss vss sg13_lv_nmos w=0.3u l=0.13u
xnk09  wl9    clamp vss vss sg13_lv_nmos w=0.3u l=0.13u
xnk10  wl10   clamp vss vss sg13_lv_nmos w=0.3u l=0.13u
xnk11  wl11   clamp vss vss sg13_lv_nmos w=0.3u l=0.13u
xnk12  wl12   clamp vss vss sg13_lv_nmos w=0.3u l=0.13u
xnk13  wl13   clamp vss vss sg13_lv_nmos w=0.3u l=0.13u
xnk14  wl14   clamp vss vss sg13_lv_nmos w=0.3u l=0.13u
xnk15  wl15   clamp vss vss sg13_lv_nmos w=0.3u l=0.13u

.ends wl_decoder
