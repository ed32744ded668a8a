* calibration range: an offset built into the preamp input pair, then the offset schedule from preset
.param powered=0
.param step0=16m
.include benches/offset_frame.sp

* With 170 mV between the preamp outputs at balance, trtol=1 alone left the ss_hot window after
* calibration unread, and reltol=1e-4 reads it.
.options reltol=1e-4 trtol=1 klu

.control
* Opposite threshold shifts of 10.25 mV on the two halves of the preamp's input pair put 20.5 mV
* of offset at the input at every corner, which is what the range is stated for.
alter @m.xdut.xcore.xip1.msky130_fd_pr__nfet_01v8_lvt[delvto]=0.01025
alter @m.xdut.xcore.xip2.msky130_fd_pr__nfet_01v8_lvt[delvto]=0.01025
alter @m.xdut.xcore.xip3.msky130_fd_pr__nfet_01v8_lvt[delvto]=0.01025
alter @m.xdut.xcore.xip4.msky130_fd_pr__nfet_01v8_lvt[delvto]=0.01025
alter @m.xdut.xcore.xin1.msky130_fd_pr__nfet_01v8_lvt[delvto]=-0.01025
alter @m.xdut.xcore.xin2.msky130_fd_pr__nfet_01v8_lvt[delvto]=-0.01025
alter @m.xdut.xcore.xin3.msky130_fd_pr__nfet_01v8_lvt[delvto]=-0.01025
alter @m.xdut.xcore.xin4.msky130_fd_pr__nfet_01v8_lvt[delvto]=-0.01025
save clk dec window tap_a tap_b xdut.vcal_p xdut.vcal_n
tran 0.5n 4560n
rusage time tranpoints
set wr_singlescale
set wr_vecnames
wrdata trip.dat v(clk) v(dec) v(tap_a,tap_b) v(window) v(xdut.vcal_p,xdut.vcal_n)
.endc
.end
