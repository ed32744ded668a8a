* calibration range: storage imbalance set by .ic, trip point, 256 calibration cycles, trip point
* The supply starts at vdd, so the operating point holds the imbalance that .ic sets.
.param powered=1
.include benches/control_frame.sp

* The preamp takes about 90 ns to wake, so the first staircase starts 20 cycles after en.
.param t_on=195n
.param t_raw=395n
.param t_cal=1035n
.param t_pump=1075n
.param t_cal_end=3635n
.param t_fine=3675n
.param steps=64
.param raw_span=64m
.param fine_span=4m
.param rseg_ohm=2
* storage difference: about 15 mV at the input at vmid (kcal 0.078 at tt); 0.17 V gave 13.7 mV,
* so the cal_range_start row holds the start at 15 mV or more
.param imbalance=0.19

.ic v(xdut.vcal_p)={0.6 * vdd + 0.5 * imbalance} v(xdut.vcal_n)={0.6 * vdd - 0.5 * imbalance}

Vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
Vbias_on bias_on 0 {vdd}
Ven en_s 0 pwl(0 0 {t_on} 0 {t_on + 100p} {vdd})
Vpreset preset_s 0 0
Vcal cal_s 0 pwl(0 0 {t_cal} 0 {t_cal + 100p} {vdd} {t_cal_end} {vdd} {t_cal_end + 100p} 0)
Vpump pump_en_s 0 pwl(0 0 {t_pump} 0 {t_pump + 100p} {vdd} {t_cal_end} {vdd} {t_cal_end + 100p} 0)
Vchop chop_s 0 0
Vfine fine_s 0 0

Bload tap_b 0 I = (time >= t_raw && time < t_raw + steps * 10n ? -0.5 * raw_span + raw_span / steps * floor((time - t_raw) / 10n) :
+ (time >= t_fine && time < t_fine + steps * 10n ? -0.5 * fine_span + fine_span / steps * floor((time - t_fine) / 10n) : 0)) / rseg_ohm
Vwindow window 0 pwl(0 0 {t_raw} 0 {t_raw + 100p} {vdd} {t_raw + steps * 10n} {vdd} {t_raw + steps * 10n + 100p} 0
+ {t_fine} 0 {t_fine + 100p} {vdd} {t_fine + steps * 10n} {vdd} {t_fine + steps * 10n + 100p} 0)

.control
save clk dec window tap_a tap_b xdut.vcal_p xdut.vcal_n
tran 0.5n 4320n
set wr_singlescale
set wr_vecnames
wrdata trip.dat v(clk) v(dec) v(tap_a,tap_b) v(window)
.endc
.end
