seq_en_drop  EN dropped during a fast packet, then a second packet
* ----------------------------------------------------------------------------
* seq_en_drop.sp  EN low for 100 us inside a packet
* ----------------------------------------------------------------------------
* The first packet starts at 1.02 ms. EN falls at 1.37 ms, inside its data
* bits, and rises again at 1.47 ms. The second packet starts at 2.42 ms,
* 0.95 ms after EN rises, and is the one decoded. chip_off_max is the
* highest CHIP while EN is low.

.param amp  = 20m
.include include/channel.inc
.include stim/seq_en_drop.inc

ven    en    0     pwl(0 0 20u 0 21u {vdd} 1.37m {vdd} 1.371m 0 1.47m 0 1.471m {vdd})
vrange range 0     {vdd}

.control
set num_threads=1
save v(chip) v(xdut.bbp) v(xdut.thr)
tran 20n 2.98m 0 40n
wrdata chip.txt v(chip)
meas tran chip_off_max max v(chip) from=1.372m to=1.47m
meas tran bbp_start find v(xdut.bbp) at=2.419m
meas tran thr_start find v(xdut.thr) at=2.419m
.endc

.end
