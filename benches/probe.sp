probe of tcam_cell write and compare
.include ../cells/tcam_cell.sp
vdd vdd 0 {vdd}
vwl wl 0 pulse(0 {vdd} 0.2n 50p 50p 0.5n 10n)
vbl bl1 0 {vdd}
vblb bl1b 0 0
vbl2 bl2 0 0
vbl2b bl2b 0 {vdd}
vsl sl 0 0
vslb slb 0 pulse(0 {vdd} 1.2n 50p 50p 1n 10n)
vml ml 0 0.3
x1 bl1 bl1b bl2 bl2b wl sl slb ml vdd 0 tcam_cell
.control
set num_threads=1
tran 5p 3n
meas tran iml avg i(vml) from=1.8n to=2.0n
.endc
.end
