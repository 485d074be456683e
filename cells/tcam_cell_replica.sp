*------------------------------------------------------------------------------
* tcam_cell_replica.sp  compare load of a matching cell
*------------------------------------------------------------------------------
.subckt tcam_cell_replica sl slb ml vdd vss

* both stacks with their data gates off
* As in tcam_cell, the search device sits on the line, so the replica carries
* the inner node of the stack whose search line is high, as every matching
* word does, and each search line sees one gate a cell.
xmc1s ml  slb nc1 vss sg13_lv_nmos w=0.50u l=0.13u
xmc1d nc1 vss vss vss sg13_lv_nmos w=0.50u l=0.13u
xmc2s ml  sl  nc2 vss sg13_lv_nmos w=0.50u l=0.13u
xmc2d nc2 vss vss vss sg13_lv_nmos w=0.50u l=0.13u

.ends tcam_cell_replica
