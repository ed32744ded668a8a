* calibration range: an offset built into the preamp loads, then the offset schedule from preset
.param powered=0
.param step0=16m
.include benches/offset_frame.sp

.options trtol=1

.control
* Opposite threshold shifts on the two sides' triode loads put an offset of over 20 mV into the
* preamp. Every load finger moves, because one finger alone cannot unbalance the side that far.
alter @m.xdut.xbias.xlp1.msky130_fd_pr__pfet_01v8_lvt[delvto]=0.13
alter @m.xdut.xbias.xlp2.msky130_fd_pr__pfet_01v8_lvt[delvto]=0.13
alter @m.xdut.xbias.xlp3.msky130_fd_pr__pfet_01v8_lvt[delvto]=0.13
alter @m.xdut.xbias.xlp4.msky130_fd_pr__pfet_01v8_lvt[delvto]=0.13
alter @m.xdut.xbias.xln1.msky130_fd_pr__pfet_01v8_lvt[delvto]=-0.13
alter @m.xdut.xbias.xln2.msky130_fd_pr__pfet_01v8_lvt[delvto]=-0.13
alter @m.xdut.xbias.xln3.msky130_fd_pr__pfet_01v8_lvt[delvto]=-0.13
alter @m.xdut.xbias.xln4.msky130_fd_pr__pfet_01v8_lvt[delvto]=-0.13
save clk dec window tap_a tap_b xdut.vcal_p xdut.vcal_n
tran 0.5n 4560n
rusage time tranpoints
set wr_singlescale
set wr_vecnames
wrdata trip.dat v(clk) v(dec) v(tap_a,tap_b) v(window) v(xdut.vcal_p,xdut.vcal_n)
.endc
.end
