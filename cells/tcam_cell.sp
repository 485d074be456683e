*------------------------------------------------------------------------------
* tcam_cell.sp  16T NOR-type ternary cell
*------------------------------------------------------------------------------
.subckt tcam_cell bl1 bl1b bl2 bl2b wl sl slb ml vdd vss

* storage bit D1
* Minimum L leaks least on this kit: 1.7 nA a bit at ff, 1.32 V, 85 C, against
* 3.9 nA at L = 0.2 um and 7.7 nA at 0.3 um (halo implant), so every storage
* device stays at 0.13 um.
xmu1a d1  d1b vdd vdd sg13_lv_pmos w=0.15u l=0.13u  ; weakest pull-up eases the write
xmu1b d1b d1  vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmd1a d1  d1b vss vss sg13_lv_nmos w=0.30u l=0.13u  ; 2x pull-up, holds against the compare gate load
xmd1b d1b d1  vss vss sg13_lv_nmos w=0.30u l=0.13u
xma1a bl1  wl d1  vss sg13_lv_nmos w=0.20u l=0.13u  ; write only, no read disturb to ratio against
xma1b bl1b wl d1b vss sg13_lv_nmos w=0.20u l=0.13u

* storage bit D2
xmu2a d2  d2b vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmu2b d2b d2  vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmd2a d2  d2b vss vss sg13_lv_nmos w=0.30u l=0.13u
xmd2b d2b d2  vss vss sg13_lv_nmos w=0.30u l=0.13u
xma2a bl2  wl d2  vss sg13_lv_nmos w=0.20u l=0.13u
xma2b bl2b wl d2b vss sg13_lv_nmos w=0.20u l=0.13u

* compare stacks, ML-SLB-D1 and ML-SL-D2
* The search device sits on the line, so an inner node loads the line only
* while its search line is high: one a digit for any unmasked key, none for a
* masked one, whatever is stored. The replica then bounds every word.
* 0.5 um holds a missing line under 0.6 of the sense threshold with the
* second-segment source (30 uA) flowing at the slow corners.
xmc1s ml  slb nc1 vss sg13_lv_nmos w=0.50u l=0.13u
xmc1d nc1 d1  vss vss sg13_lv_nmos w=0.50u l=0.13u
xmc2s ml  sl  nc2 vss sg13_lv_nmos w=0.50u l=0.13u
xmc2d nc2 d2  vss vss sg13_lv_nmos w=0.50u l=0.13u

.ends tcam_cell
