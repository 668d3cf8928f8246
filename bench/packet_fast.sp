packet_fast  fast-range packet at 20 mV on a 1 MHz carrier
* ----------------------------------------------------------------------------
* packet_fast.sp  whole channel, fast-range packet
* ----------------------------------------------------------------------------

.param amp  = 20m
.include include/packet_fast_chain.inc

.control
save v(chip) v(xdut.bbp) v(xdut.thr)
tran 20n 1.58m 0 40n
wrdata chip.txt v(chip)
wrdata packet.txt v(xdut.bbp) v(xdut.thr) v(chip)
meas tran bbp_start find v(xdut.bbp) at=1.019m
meas tran thr_start find v(xdut.thr) at=1.019m
.endc

.end
