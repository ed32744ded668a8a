* power-down current: en low, clock stopped low, bias mirror off
.param powered=0
.include benches/control_frame.sp

Vclock clock_source 0 0
Vbias_on bias_on 0 0
Ven en_s 0 0
Vpreset preset_s 0 0
Vcal cal_s 0 0
Vpump pump_en_s 0 0
Vchop chop_s 0 0
Vfine fine_s 0 0
Vwindow window 0 0
Bload tap_b 0 I = 0

.control
save i(vidd) i(vibias)
tran 1n 2u
meas tran idd_off avg i(vidd) from=1.5u to=2u
meas tran ibias_off avg i(vibias) from=1.5u to=2u
let ipd_na = (idd_off + ibias_off) * 1e9
echo "ipd_na = $&ipd_na"
.endc
.end
