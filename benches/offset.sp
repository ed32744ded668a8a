* offset: trip point after preset, 256 calibration decisions (coarse, then fine), trip point again
.param powered=0
.param step0=8m
.include benches/control_frame.sp
.include benches/offset_frame.sp

* At trtol=1 alone a run at ss_cold moved by up to 31 uV after calibration at reltol=1e-4, and
* reltol=1e-4 moves by at most 5.1 uV at 1e-5.
.options reltol=1e-4 trtol=1 klu

.control
save clk dec window tap_a tap_b xdut.vcal_p xdut.vcal_n
tran 0.5n 4560n
meas tran vcal_preset_p find v(xdut.vcal_p) at=1475n
meas tran vcal_preset_n find v(xdut.vcal_n) at=1475n
rusage time tranpoints
set wr_singlescale
set wr_vecnames
wrdata trip.dat v(clk) v(dec) v(tap_a,tap_b) v(window) v(xdut.vcal_p,xdut.vcal_n)
.endc
.end
