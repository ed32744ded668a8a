* calibration range: an offset built into the preamp input pair, then the offset schedule from preset
.param powered=0
.param step0=16m
.param range_offset=20.5m
.include benches/range_frame.sp
.include benches/offset_frame.sp

* With 170 mV between the preamp outputs at balance, trtol=1 alone left the ss_hot window after
* calibration unread, and reltol=1e-4 reads it.
.options reltol=1e-4 trtol=1 klu

.control
save clk dec window tap_a tap_b xdut.vcal_p xdut.vcal_n
tran 0.5n 4560n
rusage time tranpoints
set wr_singlescale
set wr_vecnames
wrdata trip.dat v(clk) v(dec) v(tap_a,tap_b) v(window) v(xdut.vcal_p,xdut.vcal_n)
.endc
.end
