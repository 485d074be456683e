*------------------------------------------------------------------------------
* core_word.sp  word 15, built on the drawn sense core
*------------------------------------------------------------------------------
* Ports as tcam_word, with the bias pins of the core added after match.
.subckt core_word vddml vddp vdd vss bl1_0 bl1b_0 bl2_0 bl2b_0 bl1_1 bl1b_1
+ bl2_1 bl2b_1 bl1_2 bl1b_2 bl2_2 bl2b_2 bl1_3 bl1b_3 bl2_3 bl2b_3 bl1_4 bl1b_4
+ bl2_4 bl2b_4 bl1_5 bl1b_5 bl2_5 bl2b_5 bl1_6 bl1b_6 bl2_6 bl2b_6 bl1_7 bl1b_7
+ bl2_7 bl2b_7 bl1_8 bl1b_8 bl2_8 bl2b_8 bl1_9 bl1b_9 bl2_9 bl2b_9 bl1_10
+ bl1b_10 bl2_10 bl2b_10 bl1_11 bl1b_11 bl2_11 bl2b_11 bl1_12 bl1b_12 bl2_12
+ bl2b_12 bl1_13 bl1b_13 bl2_13 bl2b_13 bl1_14 bl1b_14 bl2_14 bl2b_14 bl1_15
+ bl1b_15 bl2_15 bl2b_15 wl sl0 slb0 sl1 slb1 sl2 slb2 sl3 slb3 sl4 slb4 sl5
+ slb5 sl6 slb6 sl7 slb7 sl8 slb8 sl9 slb9 sl10 slb10 sl11 slb11 sl12 slb12
+ sl13 slb13 sl14 slb14 sl15 slb15 en1_n dis lat1 share en2 lat2 clamp match
+ ibias sleep wake_boost vbp vbpc

* core: bias, sensing and first segment
xcore bl1_0 bl1b_0 bl2_0 bl2b_0 bl1_1 bl1b_1 bl2_1 bl2b_1
+ bl1_2 bl1b_2 bl2_2 bl2b_2 bl1_3 bl1b_3 bl2_3 bl2b_3 wl
+ sl0 slb0 sl1 slb1 sl2 slb2 sl3 slb3 ml2
+ en1_n dis lat1 share en2 lat2 clamp match
+ ibias sleep wake_boost vbp vbpc vddml vddp vdd vss sense_core

* second segment, digits 4 to 15
xdigit4  bl1_4 bl1b_4 bl2_4 bl2b_4 wl sl4 slb4 ml2 vdd vss tcam_cell
xdigit5  bl1_5 bl1b_5 bl2_5 bl2b_5 wl sl5 slb5 ml2 vdd vss tcam_cell
xdigit6  bl1_6 bl1b_6 bl2_6 bl2b_6 wl sl6 slb6 ml2 vdd vss tcam_cell
xdigit7  bl1_7 bl1b_7 bl2_7 bl2b_7 wl sl7 slb7 ml2 vdd vss tcam_cell
xdigit8  bl1_8 bl1b_8 bl2_8 bl2b_8 wl sl8 slb8 ml2 vdd vss tcam_cell
xdigit9  bl1_9 bl1b_9 bl2_9 bl2b_9 wl sl9 slb9 ml2 vdd vss tcam_cell
xdigit10 bl1_10 bl1b_10 bl2_10 bl2b_10 wl sl10 slb10 ml2 vdd vss tcam_cell
xdigit11 bl1_11 bl1b_11 bl2_11 bl2b_11 wl sl11 slb11 ml2 vdd vss tcam_cell
xdigit12 bl1_12 bl1b_12 bl2_12 bl2b_12 wl sl12 slb12 ml2 vdd vss tcam_cell
xdigit13 bl1_13 bl1b_13 bl2_13 bl2b_13 wl sl13 slb13 ml2 vdd vss tcam_cell
xdigit14 bl1_14 bl1b_14 bl2_14 bl2b_14 wl sl14 slb14 ml2 vdd vss tcam_cell
xdigit15 bl1_15 bl1b_15 bl2_15 bl2b_15 wl sl15 slb15 ml2 vdd vss tcam_cell

* estimated wire load of ML2
cwire2 ml2 vss 9f

.ends core_word
