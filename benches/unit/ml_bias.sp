ml_bias unit bench, sleep and wake with the array's bias load
*------------------------------------------------------------------------------
* ml_bias.sp  bias settling after sleep, with every source gate as load
*------------------------------------------------------------------------------
.include ../../cells/ml_bias.sp
.include ../../cells/ml_sense.sp
.include ../../cells/ml_sense2.sp
.include ../../cells/ml_sense_replica.sp
.include ../../cells/ml_sense2_replica.sp

* supplies and sequence
* Awake until 5 ns, asleep until 205 ns, then wake_boost for one 5 ns cycle,
* with 50 ps edges through a gate-like 2 k resistance.
vdd     vdd    0 {vdd}
vddml   vddml  0 {vddml}
vibias  ibsup  0 {vdd}
iibias  ibsup  ibias 10u
ribias  ibsup  ibias 100meg
vsleep  sleepi 0 pwl(0 0 5n 0 5.05n {vdd} 205n {vdd} 205.05n 0)
vboost  boosti 0 pwl(0 0 205n 0 205.05n {vdd} 210n {vdd} 210.05n 0)
rsleep  sleepi sleep 2k
rboost  boosti wake_boost 2k
vdis    dis    0 {vdd}

* bias
xdut ibias sleep wake_boost vbp vbpc vddml 0 ml_bias

* loads: every word's two sources and the replica's, sources disabled
xs1_0 ml1_0 vddml dis 0 0 o1_0 vbp vbpc vddml vdd 0 ml_sense
xs2_0 ml2_0 vddml dis 0 0 o2_0 vbp vbpc vddml vdd 0 ml_sense2
xs1_1 ml1_1 vddml dis 0 0 o1_1 vbp vbpc vddml vdd 0 ml_sense
xs2_1 ml2_1 vddml dis 0 0 o2_1 vbp vbpc vddml vdd 0 ml_sense2
xs1_2 ml1_2 vddml dis 0 0 o1_2 vbp vbpc vddml vdd 0 ml_sense
xs2_2 ml2_2 vddml dis 0 0 o2_2 vbp vbpc vddml vdd 0 ml_sense2
xs1_3 ml1_3 vddml dis 0 0 o1_3 vbp vbpc vddml vdd 0 ml_sense
xs2_3 ml2_3 vddml dis 0 0 o2_3 vbp vbpc vddml vdd 0 ml_sense2
xs1_4 ml1_4 vddml dis 0 0 o1_4 vbp vbpc vddml vdd 0 ml_sense
xs2_4 ml2_4 vddml dis 0 0 o2_4 vbp vbpc vddml vdd 0 ml_sense2
xs1_5 ml1_5 vddml dis 0 0 o1_5 vbp vbpc vddml vdd 0 ml_sense
xs2_5 ml2_5 vddml dis 0 0 o2_5 vbp vbpc vddml vdd 0 ml_sense2
xs1_6 ml1_6 vddml dis 0 0 o1_6 vbp vbpc vddml vdd 0 ml_sense
xs2_6 ml2_6 vddml dis 0 0 o2_6 vbp vbpc vddml vdd 0 ml_sense2
xs1_7 ml1_7 vddml dis 0 0 o1_7 vbp vbpc vddml vdd 0 ml_sense
xs2_7 ml2_7 vddml dis 0 0 o2_7 vbp vbpc vddml vdd 0 ml_sense2
xs1_8 ml1_8 vddml dis 0 0 o1_8 vbp vbpc vddml vdd 0 ml_sense
xs2_8 ml2_8 vddml dis 0 0 o2_8 vbp vbpc vddml vdd 0 ml_sense2
xs1_9 ml1_9 vddml dis 0 0 o1_9 vbp vbpc vddml vdd 0 ml_sense
xs2_9 ml2_9 vddml dis 0 0 o2_9 vbp vbpc vddml vdd 0 ml_sense2
xs1_10 ml1_10 vddml dis 0 0 o1_10 vbp vbpc vddml vdd 0 ml_sense
xs2_10 ml2_10 vddml dis 0 0 o2_10 vbp vbpc vddml vdd 0 ml_sense2
xs1_11 ml1_11 vddml dis 0 0 o1_11 vbp vbpc vddml vdd 0 ml_sense
xs2_11 ml2_11 vddml dis 0 0 o2_11 vbp vbpc vddml vdd 0 ml_sense2
xs1_12 ml1_12 vddml dis 0 0 o1_12 vbp vbpc vddml vdd 0 ml_sense
xs2_12 ml2_12 vddml dis 0 0 o2_12 vbp vbpc vddml vdd 0 ml_sense2
xs1_13 ml1_13 vddml dis 0 0 o1_13 vbp vbpc vddml vdd 0 ml_sense
xs2_13 ml2_13 vddml dis 0 0 o2_13 vbp vbpc vddml vdd 0 ml_sense2
xs1_14 ml1_14 vddml dis 0 0 o1_14 vbp vbpc vddml vdd 0 ml_sense
xs2_14 ml2_14 vddml dis 0 0 o2_14 vbp vbpc vddml vdd 0 ml_sense2
xs1_15 ml1_15 vddml dis 0 0 o1_15 vbp vbpc vddml vdd 0 ml_sense
xs2_15 ml2_15 vddml dis 0 0 o2_15 vbp vbpc vddml vdd 0 ml_sense2
xr1 mlr1 vddml dis 0 0 or1 orx1 vbp vbpc vddml vdd 0 ml_sense_replica
xr2 mlr2 vddml dis 0 0 or2 vbp vbpc vddml vdd 0 ml_sense2_replica

* run
.control
set num_threads=1
option method=gear reltol=1e-4
save v(vbp) v(vbpc) v(wake_boost) v(sleep)
tran 10p 300n 0 0.5n
meas tran vbp_awake    find v(vbp)  at=4.9n
meas tran vbpc_awake   find v(vbpc) at=4.9n
meas tran vbp_at_10ns  find v(vbp)  at=215n
meas tran vbpc_at_10ns find v(vbpc) at=215n
meas tran vbp_at_20ns  find v(vbp)  at=225n
meas tran vbpc_at_20ns find v(vbpc) at=225n
meas tran vbp_at_90ns  find v(vbp)  at=295n
meas tran vbpc_at_90ns find v(vbpc) at=295n
rusage time
.endc
.end
