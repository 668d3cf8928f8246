packet_fast_offset  fast-range packet with a static detector offset
* ----------------------------------------------------------------------------
* packet_fast_offset.sp  fast packet with detector offset inserted
* ----------------------------------------------------------------------------
* det_offset is the static offset put on dp - dn by a skew current into the
* detector outputs (about that many volts at tt, 1.35 Mohm across both loads),
* as a 3 sigma mismatch of M1 against its replica would. It is set with
* --at det_offset=VALUE.

.param amp  = 20m
.param det_offset = 0
.include include/packet_fast_chain.inc

* detector offset
idp    xdut.dp 0   {-det_offset/1.35meg}
idn    xdut.dn 0   {det_offset/1.35meg}

.control
save v(chip) v(xdut.bbp) v(xdut.thr)
tran 20n 1.58m 0 40n
wrdata chip.txt v(chip)
meas tran bbp_start find v(xdut.bbp) at=1.019m
meas tran thr_start find v(xdut.thr) at=1.019m
.endc

.end
