* supply current: 20 cycles of calibration with pumping and 20 of measurement at 100 MHz
.param powered=0
.include benches/control_frame.sp

.param t_on=195n
.param t_preset_end=275n
.param t_pump=315n
.param t_cal_end=515n

Vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
Vbias_on bias_on 0 {vdd}
Ven en_s 0 pwl(0 0 {t_on} 0 {t_on + 100p} {vdd})
Vpreset preset_s 0 pwl(0 0 {t_on} 0 {t_on + 100p} {vdd} {t_preset_end} {vdd} {t_preset_end + 100p} 0)
Vcal cal_s 0 pwl(0 0 {t_on} 0 {t_on + 100p} {vdd} {t_cal_end} {vdd} {t_cal_end + 100p} 0)
Vpump pump_en_s 0 pwl(0 0 {t_pump} 0 {t_pump + 100p} {vdd} {t_cal_end} {vdd} {t_cal_end + 100p} 0)
Vchop chop_s 0 0
Vfine fine_s 0 0
Vwindow window 0 0
Bload tap_b 0 I = 0

.control
save i(vidd) i(vibias)
tran 100p 720n
meas tran idd_cal avg i(vidd) from=320n to=520n
meas tran ibias_cal avg i(vibias) from=320n to=520n
meas tran idd_meas avg i(vidd) from=520n to=720n
meas tran ibias_meas avg i(vibias) from=520n to=720n
let idd_cal_ua = (idd_cal + ibias_cal) * 1e6
let idd_meas_ua = (idd_meas + ibias_meas) * 1e6
echo "idd_ua = $&idd_cal_ua"
echo "idd_ua = $&idd_meas_ua"
.endc
.end
