word bench, one word against the replica with farthest-digit misses
*------------------------------------------------------------------------------
* word.sp  word and replica sensing, one window per search
*------------------------------------------------------------------------------

.include ../../cells/tcam_cell.sp
.include ../../cells/tcam_cell_replica.sp
.include ../../cells/ml_sense.sp
.include ../../cells/ml_sense2.sp
.include ../../cells/ml_sense_replica.sp
.include ../../cells/ml_sense2_replica.sp
.include ../../cells/cs_pair.sp
.include ../../cells/ml_bias.sp
.include ../../cells/sense_timing.sp
.include ../lib/sense_slice.sp
.include ../lib/tcam_word.sp
.include ../lib/replica_word.sp
.include ../lib/wire_loads.sp

*------------------------------------------------------------------------------
* supplies and bias
*------------------------------------------------------------------------------
* Nodes past the hundredth on an instance line must not share a name with a
* parameter, because ngspice then turns them into a node named {vdd}.
vvdd   vddarray 0 {vdd}
vvddp  vddp   0 {vdd}
vword  vddmlw 0 {vddml}
vrest  vddml  0 {vddml}
ibias  0 ibias 10u
xbias  ibias 0 0 vbp vbpc vddml 0 ml_bias

*------------------------------------------------------------------------------
* sequencer controls
*------------------------------------------------------------------------------
* hold falls before the first search, search pulses every 5 ns from 5 ns
vhold   holdd   0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
rhold   holdd   hold 1k
vwl     wld     0 pwl(0 0 0.5n 0 0.55n {vdd} 2n {vdd} 2.05n 0)
rwl     wld     wl 1k
vsearch searchd 0 pulse(0 {vdd} 5.05n 50p 50p 2.45n 5n)
rsearch searchd sld 1k
csld    sld     0 27f

* key lines, driven through 1 kOhm, each loaded by 15 other words and wire
vksl0   ksl0   0 pwl(0 {vdd*0} 5.0n {vdd*0} 5.05n {vdd*1} 10.0n {vdd*1} 10.05n {vdd*0} 15.0n {vdd*0} 15.05n {vdd*1})
rksl0   ksl0   sl0 1k
xksl0   0 sl0 0 0 sg13_lv_nmos w=7.5u l=0.13u
cksl0   sl0 0 10f
vkslb0   kslb0   0 pwl(0 {vdd*1} 5.0n {vdd*1} 5.05n {vdd*0} 10.0n {vdd*0} 10.05n {vdd*1} 15.0n {vdd*1} 15.05n {vdd*0})
rkslb0   kslb0   slb0 1k
xkslb0   0 slb0 0 0 sg13_lv_nmos w=7.5u l=0.13u
ckslb0   slb0 0 10f
vksl1   ksl1   0 pwl(0 {vdd*1} 5.0n {vdd*1} 5.05n {vdd*0})
rksl1   ksl1   sl1 1k
xksl1   0 sl1 0 0 sg13_lv_nmos w=7.5u l=0.13u
cksl1   sl1 0 10f
vkslb1   kslb1   0 pwl(0 {vdd*0} 5.0n {vdd*0} 5.05n {vdd*1})
rkslb1   kslb1   slb1 1k
xkslb1   0 slb1 0 0 sg13_lv_nmos w=7.5u l=0.13u
ckslb1   slb1 0 10f
vksl2   ksl2   0 pwl(0 {vdd*0} 5.0n {vdd*0} 5.05n {vdd*1})
rksl2   ksl2   sl2 1k
xksl2   0 sl2 0 0 sg13_lv_nmos w=7.5u l=0.13u
cksl2   sl2 0 10f
vkslb2   kslb2   0 pwl(0 {vdd*1} 5.0n {vdd*1} 5.05n {vdd*0})
rkslb2   kslb2   slb2 1k
xkslb2   0 slb2 0 0 sg13_lv_nmos w=7.5u l=0.13u
ckslb2   slb2 0 10f
vksl3   ksl3   0 pwl(0 {vdd*1} 5.0n {vdd*1} 5.05n {vdd*0})
rksl3   ksl3   sl3 1k
xksl3   0 sl3 0 0 sg13_lv_nmos w=7.5u l=0.13u
cksl3   sl3 0 10f
vkslb3   kslb3   0 pwl(0 {vdd*0} 5.0n {vdd*0} 5.05n {vdd*1})
rkslb3   kslb3   slb3 1k
xkslb3   0 slb3 0 0 sg13_lv_nmos w=7.5u l=0.13u
ckslb3   slb3 0 10f
vksl4   ksl4   0 pwl(0 {vdd*0} 5.0n {vdd*0} 5.05n {vdd*1})
rksl4   ksl4   sl4 1k
xksl4   0 sl4 0 0 sg13_lv_nmos w=7.5u l=0.13u
cksl4   sl4 0 10f
vkslb4   kslb4   0 pwl(0 {vdd*1} 5.0n {vdd*1} 5.05n {vdd*0})
rkslb4   kslb4   slb4 1k
xkslb4   0 slb4 0 0 sg13_lv_nmos w=7.5u l=0.13u
ckslb4   slb4 0 10f
vksl5   ksl5   0 pwl(0 {vdd*1} 5.0n {vdd*1} 5.05n {vdd*0})
rksl5   ksl5   sl5 1k
xksl5   0 sl5 0 0 sg13_lv_nmos w=7.5u l=0.13u
cksl5   sl5 0 10f
vkslb5   kslb5   0 pwl(0 {vdd*0} 5.0n {vdd*0} 5.05n {vdd*1})
rkslb5   kslb5   slb5 1k
xkslb5   0 slb5 0 0 sg13_lv_nmos w=7.5u l=0.13u
ckslb5   slb5 0 10f
vksl6   ksl6   0 pwl(0 {vdd*0} 5.0n {vdd*0} 5.05n {vdd*1})
rksl6   ksl6   sl6 1k
xksl6   0 sl6 0 0 sg13_lv_nmos w=7.5u l=0.13u
cksl6   sl6 0 10f
vkslb6   kslb6   0 pwl(0 {vdd*1} 5.0n {vdd*1} 5.05n {vdd*0})
rkslb6   kslb6   slb6 1k
xkslb6   0 slb6 0 0 sg13_lv_nmos w=7.5u l=0.13u
ckslb6   slb6 0 10f
vksl7   ksl7   0 pwl(0 {vdd*1} 5.0n {vdd*1} 5.05n {vdd*0})
rksl7   ksl7   sl7 1k
xksl7   0 sl7 0 0 sg13_lv_nmos w=7.5u l=0.13u
cksl7   sl7 0 10f
vkslb7   kslb7   0 pwl(0 {vdd*0} 5.0n {vdd*0} 5.05n {vdd*1})
rkslb7   kslb7   slb7 1k
xkslb7   0 slb7 0 0 sg13_lv_nmos w=7.5u l=0.13u
ckslb7   slb7 0 10f
vksl8   ksl8   0 pwl(0 {vdd*0} 5.0n {vdd*0} 5.05n {vdd*1})
rksl8   ksl8   sl8 1k
xksl8   0 sl8 0 0 sg13_lv_nmos w=7.5u l=0.13u
cksl8   sl8 0 10f
vkslb8   kslb8   0 pwl(0 {vdd*1} 5.0n {vdd*1} 5.05n {vdd*0})
rkslb8   kslb8   slb8 1k
xkslb8   0 slb8 0 0 sg13_lv_nmos w=7.5u l=0.13u
ckslb8   slb8 0 10f
vksl9   ksl9   0 pwl(0 {vdd*1} 5.0n {vdd*1} 5.05n {vdd*0})
rksl9   ksl9   sl9 1k
xksl9   0 sl9 0 0 sg13_lv_nmos w=7.5u l=0.13u
cksl9   sl9 0 10f
vkslb9   kslb9   0 pwl(0 {vdd*0} 5.0n {vdd*0} 5.05n {vdd*1})
rkslb9   kslb9   slb9 1k
xkslb9   0 slb9 0 0 sg13_lv_nmos w=7.5u l=0.13u
ckslb9   slb9 0 10f
vksl10  ksl10  0 pwl(0 {vdd*0} 5.0n {vdd*0} 5.05n {vdd*1})
rksl10  ksl10  sl10 1k
xksl10  0 sl10 0 0 sg13_lv_nmos w=7.5u l=0.13u
cksl10  sl10 0 10f
vkslb10  kslb10  0 pwl(0 {vdd*1} 5.0n {vdd*1} 5.05n {vdd*0})
rkslb10  kslb10  slb10 1k
xkslb10  0 slb10 0 0 sg13_lv_nmos w=7.5u l=0.13u
ckslb10  slb10 0 10f
vksl11  ksl11  0 pwl(0 {vdd*1} 5.0n {vdd*1} 5.05n {vdd*0})
rksl11  ksl11  sl11 1k
xksl11  0 sl11 0 0 sg13_lv_nmos w=7.5u l=0.13u
cksl11  sl11 0 10f
vkslb11  kslb11  0 pwl(0 {vdd*0} 5.0n {vdd*0} 5.05n {vdd*1})
rkslb11  kslb11  slb11 1k
xkslb11  0 slb11 0 0 sg13_lv_nmos w=7.5u l=0.13u
ckslb11  slb11 0 10f
vksl12  ksl12  0 pwl(0 {vdd*0} 5.0n {vdd*0} 5.05n {vdd*1})
rksl12  ksl12  sl12 1k
xksl12  0 sl12 0 0 sg13_lv_nmos w=7.5u l=0.13u
cksl12  sl12 0 10f
vkslb12  kslb12  0 pwl(0 {vdd*1} 5.0n {vdd*1} 5.05n {vdd*0})
rkslb12  kslb12  slb12 1k
xkslb12  0 slb12 0 0 sg13_lv_nmos w=7.5u l=0.13u
ckslb12  slb12 0 10f
vksl13  ksl13  0 pwl(0 {vdd*1} 5.0n {vdd*1} 5.05n {vdd*0})
rksl13  ksl13  sl13 1k
xksl13  0 sl13 0 0 sg13_lv_nmos w=7.5u l=0.13u
cksl13  sl13 0 10f
vkslb13  kslb13  0 pwl(0 {vdd*0} 5.0n {vdd*0} 5.05n {vdd*1})
rkslb13  kslb13  slb13 1k
xkslb13  0 slb13 0 0 sg13_lv_nmos w=7.5u l=0.13u
ckslb13  slb13 0 10f
vksl14  ksl14  0 pwl(0 {vdd*0} 5.0n {vdd*0} 5.05n {vdd*1})
rksl14  ksl14  sl14 1k
xksl14  0 sl14 0 0 sg13_lv_nmos w=7.5u l=0.13u
cksl14  sl14 0 10f
vkslb14  kslb14  0 pwl(0 {vdd*1} 5.0n {vdd*1} 5.05n {vdd*0})
rkslb14  kslb14  slb14 1k
xkslb14  0 slb14 0 0 sg13_lv_nmos w=7.5u l=0.13u
ckslb14  slb14 0 10f
vksl15  ksl15  0 pwl(0 {vdd*1} 5.0n {vdd*1} 5.05n {vdd*0} 20.0n {vdd*0} 20.05n {vdd*1} 25.0n {vdd*1} 25.05n {vdd*0})
rksl15  ksl15  sl15 1k
xksl15  0 sl15 0 0 sg13_lv_nmos w=7.5u l=0.13u
cksl15  sl15 0 10f
vkslb15  kslb15  0 pwl(0 {vdd*0} 5.0n {vdd*0} 5.05n {vdd*1} 20.0n {vdd*1} 20.05n {vdd*0} 25.0n {vdd*0} 25.05n {vdd*1})
rkslb15  kslb15  slb15 1k
xkslb15  0 slb15 0 0 sg13_lv_nmos w=7.5u l=0.13u
ckslb15  slb15 0 10f

*------------------------------------------------------------------------------
* sense timing and its lines
*------------------------------------------------------------------------------
* Each line is two halves joined by its wire resistance. The near half holds
* the replica and eight slices, the far half seven slices and the word.
xtiming sld hold done1 crossed_n done2 en1_n lat1 share en2 lat2 dis vddp 0 sense_timing
xpen1_n_near vddml en1_n vddml vddml sg13_lv_pmos w=8.0u l=0.13u
cen1_n_near  en1_n 0 15f
xpen1_n_far  vddml en1_n_f vddml vddml sg13_lv_pmos w=7.0u l=0.13u
cen1_n_far   en1_n_f 0 15f
ren1_n       en1_n en1_n_f 100
xndis_near   0 dis 0 0 sg13_lv_nmos w=8.0u l=0.13u
cdis_near    dis 0 15f
xndis_far    0 dis_f 0 0 sg13_lv_nmos w=7.0u l=0.13u
cdis_far     dis_f 0 15f
rdis         dis dis_f 100
xplat1_near  vddp lat1 vddp vddp sg13_lv_pmos w=4.8u l=0.13u
xnlat1_near  0 lat1 0 0 sg13_lv_nmos w=2.4u l=0.13u
clat1_near   lat1 0 15f
xplat1_far   vddp lat1_f vddp vddp sg13_lv_pmos w=4.2u l=0.13u
xnlat1_far   0 lat1_f 0 0 sg13_lv_nmos w=2.1u l=0.13u
clat1_far    lat1_f 0 15f
rlat1        lat1 lat1_f 100
xplat2_near  vddp lat2 vddp vddp sg13_lv_pmos w=4.8u l=0.13u
xnlat2_near  0 lat2 0 0 sg13_lv_nmos w=2.4u l=0.13u
clat2_near   lat2 0 15f
xplat2_far   vddp lat2_f vddp vddp sg13_lv_pmos w=4.2u l=0.13u
xnlat2_far   0 lat2_f 0 0 sg13_lv_nmos w=2.1u l=0.13u
clat2_far    lat2_f 0 15f
rlat2        lat2 lat2_f 100
xnshare_near 0 share 0 0 sg13_lv_nmos w=8.0u l=0.13u
cshare_near  share 0 15f
xnshare_far  0 share_f 0 0 sg13_lv_nmos w=7.0u l=0.13u
cshare_far   share_f 0 15f
rshare       share share_f 100
xpen2_near   vddp en2 vddp vddp sg13_lv_pmos w=4.0u l=0.13u
xnen2_near   0 en2 0 0 sg13_lv_nmos w=4.8u l=0.13u
cen2_near    en2 0 15f
xpen2_far    vddp en2_f vddp vddp sg13_lv_pmos w=3.5u l=0.13u
xnen2_far    0 en2_f 0 0 sg13_lv_nmos w=4.2u l=0.13u
cen2_far     en2_f 0 15f
ren2         en2 en2_f 100

*------------------------------------------------------------------------------
* word under test, far end, and replica, near end
*------------------------------------------------------------------------------
* digit i stores 1 for even i and 0 for odd i, written at the start
xword vddmlw vddp vddarray 0 vddarray 0 0 vddarray 0 vddarray vddarray 0
+ vddarray 0 0 vddarray 0 vddarray vddarray 0 vddarray 0 0 vddarray 0 vddarray
+ vddarray 0 vddarray 0 0 vddarray 0 vddarray vddarray 0 vddarray 0 0 vddarray
+ 0 vddarray vddarray 0 vddarray 0 0 vddarray 0 vddarray vddarray 0 vddarray 0
+ 0 vddarray 0 vddarray vddarray 0 vddarray 0 0 vddarray 0 vddarray vddarray 0
+ wl sl0 slb0 sl1 slb1 sl2 slb2 sl3 slb3 sl4 slb4 sl5 slb5 sl6 slb6 sl7 slb7
+ sl8 slb8 sl9 slb9 sl10 slb10 sl11 slb11 sl12 slb12 sl13 slb13 sl14 slb14 sl15
+ slb15 en1_n_f dis_f lat1_f share_f en2_f lat2_f 0 match vbp vbpc tcam_word
xreplica vddml vddp vddarray 0 sl0 slb0 sl1 slb1 sl2 slb2 sl3 slb3 sl4 slb4 sl5
+ slb5 sl6 slb6 sl7 slb7 sl8 slb8 sl9 slb9 sl10 slb10 sl11 slb11 sl12 slb12
+ sl13 slb13 sl14 slb14 sl15 slb15 en1_n dis lat1 share en2 done1 crossed_n done2 vbp
+ vbpc replica_word
cmatch match 0 5f

*------------------------------------------------------------------------------
* run and figures
*------------------------------------------------------------------------------
.save v(sld) v(dis) v(done1) v(done2) v(lat1_f) v(lat2_f) v(share_f) v(dis_f)
.save v(match) v(xword.out1) v(xword.ml1) v(xword.ml2) v(sl0) v(slb15)
.save v(xword.xslice.xsense1.s) v(xword.xslice.xsense2.s)
.save v(xreplica.xsense1.s) v(xreplica.xsense2.s) i(vword)
.save v(xtiming.startn) v(xtiming.run) v(en1_n) v(en1_n_f) v(xword.xslice.xsense1.latn) v(xreplica.ml1) v(xreplica.ml2) v(xword.xslice.en2_n) v(en2) v(en2_f) v(share)
.option method=gear reltol=1e-4

.control
set num_threads=1
tran 5p 30n 0 10p
rusage time
.endc
.end
