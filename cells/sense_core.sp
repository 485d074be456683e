*------------------------------------------------------------------------------
* sense_core.sp  drawn core: bias, word 15 sensing, first segment
*------------------------------------------------------------------------------
.subckt sense_core bl1_0 bl1b_0 bl2_0 bl2b_0 bl1_1 bl1b_1 bl2_1 bl2b_1
+ bl1_2 bl1b_2 bl2_2 bl2b_2 bl1_3 bl1b_3 bl2_3 bl2b_3 wl
+ sl0 slb0 sl1 slb1 sl2 slb2 sl3 slb3 ml2
+ en1_n dis lat1 share en2 lat2 clamp match
+ ibias sleep wake_boost vbp vbpc vddml vddp vdd vss

* bias
xbias   ibias sleep wake_boost vbp vbpc vddml vss ml_bias

* first segment, digits 0 to 3
xdigit0 bl1_0 bl1b_0 bl2_0 bl2b_0 wl sl0 slb0 ml1 vdd vss tcam_cell
xdigit1 bl1_1 bl1b_1 bl2_1 bl2b_1 wl sl1 slb1 ml1 vdd vss tcam_cell
xdigit2 bl1_2 bl1b_2 bl2_2 bl2b_2 wl sl2 slb2 ml1 vdd vss tcam_cell
xdigit3 bl1_3 bl1b_3 bl2_3 bl2b_3 wl sl3 slb3 ml1 vdd vss tcam_cell

* sensing of word 15, the leaves of one sense slice
xsense1 ml1 en1_n dis lat1 clamp out1  vbp vbpc vddml vddp vss ml_sense
xshare  ml1 ml2 out1 share en2 en2_n vddp vss cs_pair
xsense2 ml2 en2_n dis lat2 clamp match vbp vbpc vddml vddp vss ml_sense2

.ends sense_core
