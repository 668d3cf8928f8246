seq_range_to_sens  sensitive packet one chip after RANGE falls
* ----------------------------------------------------------------------------
* seq_range_to_sens.sp  RANGE falls one chip before a sensitive preamble
* ----------------------------------------------------------------------------
* EN rises at 20 us in the fast range. RANGE falls at 1.27 ms, one 250 us
* chip before the preamble at 1.52 ms.

.param amp  = 20m
.include include/channel.inc
.include stim/seq_range_to_sens.inc

ven    en    0     pwl(0 0 20u 0 21u {vdd})
vrange range 0     pwl(0 {vdd} 1.27m {vdd} 1.271m 0)

.control
set num_threads=1
save v(chip) v(xdut.bbp) v(xdut.thr)
tran 20n 6.6m 0 40n
wrdata chip.txt v(chip)
meas tran bbp_start find v(xdut.bbp) at=1.519m
meas tran thr_start find v(xdut.thr) at=1.519m
.endc

.end
