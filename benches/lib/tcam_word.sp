*------------------------------------------------------------------------------
* tcam_word.sp  one 16-digit word with its sense slice
*------------------------------------------------------------------------------
* Supplies come first on every long port list. ngspice turns a node past the
* hundredth of an instance line into a parameter's value when their names
* agree, which cut vdd and vddml off the words.
.subckt tcam_word vddml vddp vdd vss bl1_0 bl1b_0 bl2_0 bl2b_0 bl1_1 bl1b_1
+ bl2_1 bl2b_1 bl1_2 bl1b_2 bl2_2 bl2b_2 bl1_3 bl1b_3 bl2_3 bl2b_3 bl1_4 bl1b_4
+ bl2_4 bl2b_4 bl1_5 bl1b_5 bl2_5 bl2b_5 bl1_6 bl1b_6 bl2_6 bl2b_6 bl1_7 bl1b_7
+ bl2_7 bl2b_7 bl1_8 bl1b_8 bl2_8 bl2b_8 bl1_9 bl1b_9 bl2_9 bl2b_9 bl1_10
+ bl1b_10 bl2_10 bl2b_10 bl1_11 bl1b_11 bl2_11 bl2b_11 bl1_12 bl1b_12 bl2_12
+ bl2b_12 bl1_13 bl1b_13 bl2_13 bl2b_13 bl1_14 bl1b_14 bl2_14 bl2b_14 bl1_15
+ bl1b_15 bl2_15 bl2b_15 wl sl0 slb0 sl1 slb1 sl2 slb2 sl3 slb3 sl4 slb4 sl5
+ slb5 sl6 slb6 sl7 slb7 sl8 slb8 sl9 slb9 sl10 slb10 sl11 slb11 sl12 slb12
+ sl13 slb13 sl14 slb14 sl15 slb15 en1_n dis lat1 share en2 lat2 clamp match
+ vbp vbpc

* first segment, digits 0 to 3
xdigit0  bl1_0 bl1b_0 bl2_0 bl2b_0 wl sl0 slb0 ml1 vdd vss tcam_cell
xdigit1  bl1_1 bl1b_1 bl2_1 bl2b_1 wl sl1 slb1 ml1 vdd vss tcam_cell
xdigit2  bl1_2 bl1b_2 bl2_2 bl2b_2 wl sl2 slb2 ml1 vdd vss tcam_cell
xdigit3  bl1_3 bl1b_3 bl2_3 bl2b_3 wl sl3 slb3 ml1 vdd vss tcam_cell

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

* sensing
xslice ml1 ml2 en1_n dis lat1 share en2 lat2 clamp out1 match vbp vbpc
+ vddml vddp vss sense_slice

* wire loads, first segment and core part of the second from the drawn word
cwire1 ml1 vss {ml1_wire}
cwire2 ml2 vss {ml2_core + 9f}

.ends tcam_word
