seq_range_to_fast  fast packet one chip after RANGE rises
* ----------------------------------------------------------------------------
* seq_range_to_fast.sp  RANGE rises one chip before a fast preamble
* ----------------------------------------------------------------------------
* EN rises at 20 us in the sensitive range. RANGE rises at 5.995 ms, one
* 25 us chip before the preamble at 6.02 ms.

.param amp  = 20m
.include include/channel.inc
.include stim/seq_range_to_fast.inc

ven    en    0     pwl(0 0 20u 0 21u {vdd})
vrange range 0     pwl(0 0 5.995m 0 5.996m {vdd})

.control
set num_threads=1
save v(chip) v(xdut.bbp) v(xdut.thr)
tran 20n 6.58m 0 40n
wrdata chip.txt v(chip)
meas tran bbp_start find v(xdut.bbp) at=6.019m
meas tran thr_start find v(xdut.thr) at=6.019m
.endc

.end
