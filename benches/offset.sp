* offset: trip point after preset, 256 calibration cycles, trip point again
.param powered=0
.include benches/control_frame.sp

* Times are falling clock edges, where controls change. Cycle k starts with its rising edge at
* k*10 ns; a change at 10n*k - 5n acts on decision k.
.param t_on=195n
.param t_preset_end=1475n
.param t_raw=1515n
.param t_cal=2155n
.param t_pump=2195n
.param t_cal_end=4755n
.param t_fine=4795n
.param t_end=5435n
.param steps=64
.param raw_span=32m
.param fine_span=4m
.param rseg_ohm=2

Vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
Vbias_on bias_on 0 {vdd}
Ven en_s 0 pwl(0 0 {t_on} 0 {t_on + 100p} {vdd})
Vpreset preset_s 0 pwl(0 0 {t_on} 0 {t_on + 100p} {vdd} {t_preset_end} {vdd} {t_preset_end + 100p} 0)
Vcal cal_s 0 pwl(0 0 {t_on} 0 {t_on + 100p} {vdd} {t_preset_end} {vdd} {t_preset_end + 100p} 0
+ {t_cal} 0 {t_cal + 100p} {vdd} {t_cal_end} {vdd} {t_cal_end + 100p} 0)
Vpump pump_en_s 0 pwl(0 0 {t_pump} 0 {t_pump + 100p} {vdd} {t_cal_end} {vdd} {t_cal_end + 100p} 0)
Vchop chop_s 0 0

* input staircases: one step a cycle, pumps idle
Bload tap_b 0 I = (time >= t_raw && time < t_raw + steps * 10n ? -0.5 * raw_span + raw_span / steps * floor((time - t_raw) / 10n) :
+ (time >= t_fine && time < t_fine + steps * 10n ? -0.5 * fine_span + fine_span / steps * floor((time - t_fine) / 10n) : 0)) / rseg_ohm
Vwindow window 0 pwl(0 0 {t_raw} 0 {t_raw + 100p} {vdd} {t_raw + steps * 10n} {vdd} {t_raw + steps * 10n + 100p} 0
+ {t_fine} 0 {t_fine + 100p} {vdd} {t_fine + steps * 10n} {vdd} {t_fine + steps * 10n + 100p} 0)

.control
save clk dec window tap_a tap_b xdut.vcal_p xdut.vcal_n
tran 0.5n 5440n
meas tran vcal_preset_p find v(xdut.vcal_p) at=1475n
meas tran vcal_preset_n find v(xdut.vcal_n) at=1475n
set wr_singlescale
set wr_vecnames
wrdata trip.dat v(clk) v(dec) v(tap_a,tap_b) v(window)
.endc
.end
