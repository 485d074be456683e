*------------------------------------------------------------------------------
* sleep_switch.sp  periphery header, decoupling and vddp pull-down
*------------------------------------------------------------------------------
.subckt sleep_switch sleep vdd vddp vss

* gate driver, always on
* The header gate is about 1 pF, more than the sequencer's buffer can pull
* down inside the wake budget, so sleep is buffered here on vdd.
xpi1  sleep_n sleep   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u
xni1  sleep_n sleep   vss  vss sg13_lv_nmos w=0.3u l=0.13u
xpi2  gate    sleep_n vdd  vdd sg13_lv_pmos w=1.0u l=0.13u  ; turn-off edge has 10 ns to spare
xni2  gate    sleep_n vss  vss sg13_lv_nmos w=4.0u l=0.13u  ; wake edge, leaks 15 nA in sleep at ff_hot

* header, 9 x 30 um in 3 um fingers
* L = 0.2 um leaks 4.4x less than minimum length for 1.45x the resistance.
* Width is set by the 2 ns wake into 12 pF, not by the 0.35 mA mean current,
* and spends about 0.22 uA of off current at ff_hot against that. Wide
* devices are drawn in fingers of a few um, because the kit model gives a
* single 30 um finger an order of magnitude less off current.
xph1  vddp gate vdd vdd sg13_lv_pmos w=30u l=0.2u ng=10
xph2  vddp gate vdd vdd sg13_lv_pmos w=30u l=0.2u ng=10
xph3  vddp gate vdd vdd sg13_lv_pmos w=30u l=0.2u ng=10
xph4  vddp gate vdd vdd sg13_lv_pmos w=30u l=0.2u ng=10
xph5  vddp gate vdd vdd sg13_lv_pmos w=30u l=0.2u ng=10
xph6  vddp gate vdd vdd sg13_lv_pmos w=30u l=0.2u ng=10
xph7  vddp gate vdd vdd sg13_lv_pmos w=30u l=0.2u ng=10
xph8  vddp gate vdd vdd sg13_lv_pmos w=30u l=0.2u ng=10
xph9  vddp gate vdd vdd sg13_lv_pmos w=30u l=0.2u ng=10

* vddp pull-down
xnpd  vddp gate vss vss sg13_lv_nmos w=16u l=0.13u ng=4  ; 12.5 pF below 50 mV in 10 ns at ss_cold

* decoupling, 8 x 1.2 pF
* NMOS in inversion, L = 2 um keeps the channel fast enough for a 100 ps
* search-line burst. 10 pF holds the droop of 17 lines switching together
* under 5 %, and it is the main load of the wake edge.
xnc1  vss vddp vss vss sg13_lv_nmos w=50u l=2u ng=10
xnc2  vss vddp vss vss sg13_lv_nmos w=50u l=2u ng=10
xnc3  vss vddp vss vss sg13_lv_nmos w=50u l=2u ng=10
xnc4  vss vddp vss vss sg13_lv_nmos w=50u l=2u ng=10
xnc5  vss vddp vss vss sg13_lv_nmos w=50u l=2u ng=10
xnc6  vss vddp vss vss sg13_lv_nmos w=50u l=2u ng=10
xnc7  vss vddp vss vss sg13_lv_nmos w=50u l=2u ng=10
xnc8  vss vddp vss vss sg13_lv_nmos w=50u l=2u ng=10

.ends sleep_switch
