packet_fast_long  fast-range packet of 12 data bits at 20 mV
* ----------------------------------------------------------------------------
* packet_fast_long.sp  fast packet with runs and alternations
* ----------------------------------------------------------------------------
* The data 110010101110 holds runs of two and three equal bits and an
* alternating stretch, so the threshold sees both slow and busy patterns.

.param amp  = 20m
.include include/channel.inc
.include stim/packet_fast_long.inc

ven    en    0     pwl(0 0 20u 0 21u {vdd})
vrange range 0     {vdd}

.control
set num_threads=1
save v(chip) v(xdut.bbp) v(xdut.thr)
tran 20n 1.98m 0 40n
wrdata chip.txt v(chip)
meas tran bbp_start find v(xdut.bbp) at=1.019m
meas tran thr_start find v(xdut.thr) at=1.019m
.endc

.end
