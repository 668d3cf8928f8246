seq_thr_rail  fast packet after thr was forced to a rail
* ----------------------------------------------------------------------------
* seq_thr_rail.sp  fast packet, thr held at a rail before EN
* ----------------------------------------------------------------------------
* A switch holds thr at VSS (thr_level 0) or VDD (thr_level 1) until 19 us
* and opens 1 us before EN rises at 20 us. The preamble starts 1 ms later.

.param amp       = 20m
.param thr_level = 0
.include include/channel.inc
.include stim/packet_fast.inc

ven    en    0     pwl(0 0 20u 0 21u {vdd})
vrange range 0     {vdd}

* thr clamp
vrail  rail  0     {thr_level*vdd}
vhold  hold  0     pwl(0 1 19u 1 19.1u 0)
shold  xdut.thr rail hold 0 clamp
.model clamp sw vt=0.5 vh=0.1 ron=10 roff=1e12

.control
set num_threads=1
save v(chip) v(xdut.bbp) v(xdut.thr)
tran 20n 1.58m 0 40n
wrdata chip.txt v(chip)
meas tran thr_at_en find v(xdut.thr) at=19u
meas tran bbp_start find v(xdut.bbp) at=1.019m
meas tran thr_start find v(xdut.thr) at=1.019m
.endc

.end
