*------------------------------------------------------------------------------
* sense_slice.sp  match-line sensing of one word
*------------------------------------------------------------------------------
* ports: ml1 ml2 en1_n dis lat1 share en2 lat2 clamp out1 match vbp vbpc
*        vddml vddp vss
.subckt sense_slice ml1 ml2 en1_n dis lat1 share en2 lat2 clamp out1 match
+ vbp vbpc vddml vddp vss

xsense1 ml1 en1_n dis lat1 clamp out1  vbp vbpc vddml vddp vss ml_sense
xshare  ml1 ml2 out1 share en2 en2_n vddp vss cs_pair
xsense2 ml2 en2_n dis lat2 clamp match vbp vbpc vddml vddp vss ml_sense2

* sense-node wire loads of the drawn word
* A node named through an instance (xsense1.s) reaches inside it; a name that
* does not exist there silently makes a new node, so tests check these names.
cwires1 xsense1.s vss {sense1_wire}
cwires2 xsense2.s vss {sense2_wire}

* source-node loads of the drawn word
* The mirror drains sit near vddml before each window and pass their charge
* to the line when the enable opens, so they set the line's first rise.
cwiresa1 xsense1.sa vss {source1_wire}
cwiresa2 xsense2.sa vss {source2_wire}

.ends sense_slice
