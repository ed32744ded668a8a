* drift: calibrate, trip point, 100 us with the pump idle and the clock stopped, trip point
.param powered=0
.include benches/control_frame.sp

* Changes sit on falling clock edges (10n*k - 5n acts on decision k). The clock runs 608 cycles,
* stops low for 100 us and restarts on a cycle boundary.
.param t_on=195n
.param t_preset_end=1475n
.param t_cal_end=4035n
.param t_first=4075n
.param t_restart=106080n
.param t_second=106115n
.param steps=200
.param span=2m
.param rseg_ohm=2

Vclock_run clock_source clock_mid pulse(0 {vdd} 0 100p 100p 4.9n 10n 608)
Vclock_restart clock_mid 0 pulse(0 {vdd} {t_restart} 100p 100p 4.9n 10n)
Vbias_on bias_on 0 {vdd}
Ven en_s 0 pwl(0 0 {t_on} 0 {t_on + 100p} {vdd})
Vpreset preset_s 0 pwl(0 0 {t_on} 0 {t_on + 100p} {vdd} {t_preset_end} {vdd} {t_preset_end + 100p} 0)
Vcal cal_s 0 pwl(0 0 {t_on} 0 {t_on + 100p} {vdd} {t_cal_end} {vdd} {t_cal_end + 100p} 0)
Vpump pump_en_s 0 pwl(0 0 {t_preset_end} 0 {t_preset_end + 100p} {vdd} {t_cal_end} {vdd} {t_cal_end + 100p} 0)
Vchop chop_s 0 0
Vfine fine_s 0 0

* the same staircase before and after the hold, 10 uV a step, wide enough for the residual
* offset after calibration
Bload tap_b 0 I = (time >= t_first && time < t_first + steps * 10n ? -0.5 * span + span / steps * floor((time - t_first) / 10n) :
+ (time >= t_second && time < t_second + steps * 10n ? -0.5 * span + span / steps * floor((time - t_second) / 10n) : 0)) / rseg_ohm
Vwindow window 0 pwl(0 0 {t_first} 0 {t_first + 100p} {vdd} {t_first + steps * 10n} {vdd} {t_first + steps * 10n + 100p} 0
+ {t_second} 0 {t_second + 100p} {vdd} {t_second + steps * 10n} {vdd} {t_second + steps * 10n + 100p} 0)

.control
save clk dec window tap_a tap_b xdut.vcal_p xdut.vcal_n
tran 0.5n 108130n 0 10n
set wr_singlescale
set wr_vecnames
wrdata trip.dat v(clk) v(dec) v(tap_a,tap_b) v(window)
.endc
.end
