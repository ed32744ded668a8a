* calibration range: an offset built into the preamp input pair, then the offset schedule from preset
.param powered=0
.param range_offset=20.5m
.include benches/range_frame.sp
.include benches/offset_frame.sp

* The reach run asks the coarse pump for about 30 mV: 20.5 mV built in, and 10 mV at the input
* the other way (scaled by the corner's rail resistance). Far off balance the drawn latch
* decides slowly and remembers its last decision, so no trip point is searched there. The
* decisions turn back once the trip point has crossed the input. A later .param wins, so these
* follow the frame.
.param step0=16m
.param reach=1
.param reach_force=-10m
.param run_cycles=306
.param t_restart={t_clock + 4500n}

* With 170 mV between the preamp outputs at balance, trtol=1 alone left the ss_hot window after
* calibration unread, and reltol=1e-4 reads it.
.options reltol=1e-4 trtol=1 klu

.control
save clk dec window tap_a tap_b xdut.vcal_p xdut.vcal_n
tran 0.5n 7950n
rusage time tranpoints
set wr_singlescale
set wr_vecnames
wrdata trip.dat v(clk) v(dec) v(tap_a,tap_b) v(window) v(xdut.vcal_p,xdut.vcal_n)
.endc
.end
