*------------------------------------------------------------------------------
* replica_word.sp  replica word that ends each sense window
*------------------------------------------------------------------------------
.subckt replica_word vddml vddp vdd vss sl0 slb0 sl1 slb1 sl2 slb2 sl3 slb3 sl4
+ slb4 sl5 slb5 sl6 slb6 sl7 slb7 sl8 slb8 sl9 slb9 sl10 slb10 sl11 slb11 sl12
+ slb12 sl13 slb13 sl14 slb14 sl15 slb15 en1_n dis lat1 share en2 done1 crossed_n
+ done2 vbp vbpc

* first segment, digits 0 to 3
xdigit0  sl0 slb0 ml1 vdd vss tcam_cell_replica
xdigit1  sl1 slb1 ml1 vdd vss tcam_cell_replica
xdigit2  sl2 slb2 ml1 vdd vss tcam_cell_replica
xdigit3  sl3 slb3 ml1 vdd vss tcam_cell_replica

* second segment, digits 4 to 15
xdigit4  sl4 slb4 ml2 vdd vss tcam_cell_replica
xdigit5  sl5 slb5 ml2 vdd vss tcam_cell_replica
xdigit6  sl6 slb6 ml2 vdd vss tcam_cell_replica
xdigit7  sl7 slb7 ml2 vdd vss tcam_cell_replica
xdigit8  sl8 slb8 ml2 vdd vss tcam_cell_replica
xdigit9  sl9 slb9 ml2 vdd vss tcam_cell_replica
xdigit10 sl10 slb10 ml2 vdd vss tcam_cell_replica
xdigit11 sl11 slb11 ml2 vdd vss tcam_cell_replica
xdigit12 sl12 slb12 ml2 vdd vss tcam_cell_replica
xdigit13 sl13 slb13 ml2 vdd vss tcam_cell_replica
xdigit14 sl14 slb14 ml2 vdd vss tcam_cell_replica
xdigit15 sl15 slb15 ml2 vdd vss tcam_cell_replica

* sensing
* The second-segment latch stays transparent, so done2 follows the line.
xsense1 ml1 en1_n dis lat1 vss done1 crossed_n vbp vbpc vddml vddp vss ml_sense_replica
xshare  ml1 ml2 done1 share en2 en2_n vddp vss cs_pair
xsense2 ml2 en2_n dis vss vss done2 vbp vbpc vddml vddp vss ml_sense2_replica

* wire loads, first segment and core part of the second from the drawn word
cwire1 ml1 vss {ml1_wire}
cwire2 ml2 vss {ml2_core + 9f}
cwires1 xsense1.s vss {sense1_wire}
cwires2 xsense2.s vss {sense2_wire}

* source-node loads of the drawn word
* The mirror drains sit near vddml before each window and pass their charge
* to the line when the enable opens, so they set the line's first rise.
cwiresa1 xsense1.sa vss {source1_wire}
cwiresa2 xsense2.sa vss {source2_wire}

.ends replica_word
