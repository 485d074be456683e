*------------------------------------------------------------------------------
* tcam_cell_replica.sp  compare load of a cell storing 0 or 1
*------------------------------------------------------------------------------
.subckt tcam_cell_replica sl slb ml vdd vss

* conducting data gate, search gate off
xmc1d ml  vdd nc1 vss sg13_lv_nmos w=0.50u l=0.13u
xmc1s nc1 vss vss vss sg13_lv_nmos w=0.50u l=0.13u

* data gate off, search gate on SL
xmc2d ml  vss nc2 vss sg13_lv_nmos w=0.50u l=0.13u
xmc2s nc2 sl  vss vss sg13_lv_nmos w=0.50u l=0.13u

* dummy gate on SLB
xmdum vss slb vss vss sg13_lv_nmos w=0.50u l=0.13u

.ends tcam_cell_replica
