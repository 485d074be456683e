topaz_seq d_cosim bit order check
* ------------------------------------------------------------------------------
* cosim_check.sp  Known-answer check of the d_cosim bit order
* ------------------------------------------------------------------------------
* Run from the project root after make cosim. One write (ADDR 0001, WDATA
* 8000_0001) and one search (KEY 0000_0002) must land on the named nodes.
* The clock rises at 2.5 ns and every 5 ns after, and ready rises
* at 12.5 ns.

* ==============================================================================
* Stimulus
* ==============================================================================
vclk   clk_a   0 pulse(0 1.2 2.475n 50p 50p 2.45n 5n)
vrst   rst_a   0 pwl(0 0 4n 0 4.05n 1.2)
vop0   op0_a   0 pwl(0 0 14n 0 14.05n 1.2 19n 1.2 19.05n 0)
vop1   op1_a   0 pwl(0 0 19n 0 19.05n 1.2 24n 1.2 24.05n 0)
vaddr  addr0_a 0 pwl(0 0 14n 0 14.05n 1.2)
vwd0   wd0_a   0 pwl(0 0 14n 0 14.05n 1.2)
vwd31  wd31_a  0 pwl(0 0 14n 0 14.05n 1.2)
vkey   key1_a  0 pwl(0 0 19n 0 19.05n 1.2)
vzero  zero_a  0 0

ain [clk_a rst_a op0_a op1_a addr0_a wd0_a wd31_a key1_a zero_a]
+   [clk rst_n op0 op1 addr0 wd0 wd31 key1 zero] to_digital
.model to_digital adc_bridge in_low=0.6 in_high=0.6 rise_delay=50p fall_delay=50p

* ==============================================================================
* Sequencer
* ==============================================================================
aseq [zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+     zero zero zero zero zero zero zero zero zero zero zero zero zero zero key1 zero
+     wd31 zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+     zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero wd0
+     zero zero zero addr0 op1 op0 rst_n clk]
+    [spare ready wake_boost sleep clamp hold search sl_en
+     k31 k30 k29 k28 k27 k26 k25 k24 k23 k22 k21 k20 k19 k18 k17 k16
+     k15 k14 k13 k12 k11 k10 k9 k8 k7 k6 k5 k4 k3 k2 k1 k0 wl_en we
+     d31 d30 d29 d28 d27 d26 d25 d24 d23 d22 d21 d20 d19 d18 d17 d16
+     d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 a3 a2 a1 a0] sequencer
* d_cosim delays every output by 1 ns unless delay is set.
.model sequencer d_cosim simulation="ivlng" sim_args=["build/cosim/topaz_seq_cosim.vvp"]
+ delay=10p

aout [spare ready hold sl_en search k1 k0 wl_en we d31 d1 d0 a3 a1 a0]
+    [spare_v ready_v hold_v sl_en_v search_v k1_v k0_v wl_en_v we_v d31_v d1_v d0_v a3_v a1_v a0_v]
+    to_analog
.model to_analog dac_bridge out_low=0 out_high=1.2 t_rise=50p t_fall=50p

* ==============================================================================
* Known answers
* ==============================================================================
.control
set num_threads=1
tran 10p 28n

* in reset
meas tran hold_reset   find v(hold_v)   at=3n
meas tran ready_reset  find v(ready_v)  at=3n

* after the write edge at 17.5 ns
meas tran ready_write  find v(ready_v)  at=18.5n
meas tran hold_write   find v(hold_v)   at=18.5n
meas tran sl_en_write  find v(sl_en_v)  at=18.5n
meas tran spare_write  find v(spare_v)  at=18.5n
meas tran a0_write     find v(a0_v)     at=18.5n
meas tran a1_write     find v(a1_v)     at=18.5n
meas tran a3_write     find v(a3_v)     at=18.5n
meas tran d0_write     find v(d0_v)     at=18.5n
meas tran d1_write     find v(d1_v)     at=18.5n
meas tran d31_write    find v(d31_v)    at=18.5n
meas tran we_write     find v(we_v)     at=18.5n
meas tran wl_en_closed find v(wl_en_v)  at=18.5n
meas tran wl_en_open   find v(wl_en_v)  at=21n

* after the search edge at 22.5 ns
meas tran search_high  find v(search_v) at=23.5n
meas tran search_low   find v(search_v) at=26n
meas tran k0_search    find v(k0_v)     at=23.5n
meas tran k1_search    find v(k1_v)     at=23.5n
meas tran we_search    find v(we_v)     at=23.5n

* A measure that fails leaves its name undefined and its line unread, so
* errors starts at the number of checks and each passing check takes one off.
let errors = 20
let errors = errors - (hold_reset gt 0.6) - (ready_reset lt 0.6)
let errors = errors - (ready_write gt 0.6) - (hold_write lt 0.6) - (sl_en_write gt 0.6)
let errors = errors - (spare_write lt 0.6) - (a0_write gt 0.6) - (a1_write lt 0.6)
let errors = errors - (a3_write lt 0.6) - (d0_write gt 0.6) - (d1_write lt 0.6)
let errors = errors - (d31_write gt 0.6) - (we_write gt 0.6)
let errors = errors - (wl_en_closed lt 0.6) - (wl_en_open gt 0.6)
let errors = errors - (search_high gt 0.6) - (search_low lt 0.6)
let errors = errors - (k0_search lt 0.6) - (k1_search gt 0.6) - (we_search lt 0.6)
echo "cosim_errors = $&errors"
.endc
.end
