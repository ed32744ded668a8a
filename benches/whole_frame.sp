* whole-circuit testbench frame: the sensor on a rail segment, run by the sequencer in d_cosim
* The including deck gives .model bench_logic (the cosim library) and the parameters vin_uv,
* noise_pass and sigma_noise.
.include cells/tsuba.sp
.include benches/bench_parts.sp

.param iop=100u
.param rseg_ohm=2
.param sigma_noise=0

* rail: the sensor's supply joins rail_a, the load hangs on rail_b
Xrail rail_a rail_b bench_rail powered={noise_pass}
Bload rail_b 0 I = {noise_pass * iop} + {(1 - noise_pass) * vin_uv * 1e-6 / rseg_ohm} * (v(polarity) > {0.5 * vdd} ? 1 : -1)

* tap_a picks up the injected noise, one Gaussian value a clock period, stepping at the falling edge
Vnoise tap_a rail_a dc 0 ac 1 trrandom(2 10n 5n {sigma_noise} 0)

Xbias ibias rail_a rail_a 0 bench_bias
Vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
Xclock clock_source clk rail_a 0 bench_clock
Xdut tap_a rail_b ibias clk en cal chop pump_en preset dec rail_a 0 tsuba

* sequencer and scan tester
.model to_digital adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
Ain [clk dec] [clk_d dec_d] to_digital
Alogic [dec_d clk_d] [finished_d polarity_d preset_d pump_en_d chop_d cal_d en_d] bench_logic
Aout [en_d cal_d chop_d pump_en_d preset_d polarity_d finished_d] [en_s cal_s chop_s pump_en_s preset_s polarity finished] to_analog

* Controls reach the sensor through 1 kOhm, the output of a small standard cell. The noise pass
* holds en high with a series source that is 0 V in the transient.
Ven_force en_f en_s {noise_pass * vdd}
Ren en_f en 1k
Rcal cal_s cal 1k
Rchop chop_s chop 1k
Rpump pump_en_s pump_en 1k
Rpreset preset_s preset 1k

.control
* noise pass: en held high, taps connected, latch in reset
op
let rseg = v(rail_a, rail_b) / 100u
set rseg_value = "$&rseg"
noise v(xdut.xcore.pre_p, xdut.xcore.pre_n) vnoise dec 20 100k 10G
setplot noise1
let gain_tap = onoise_spectrum[0] / inoise_spectrum[0]
set gain_value = "$&gain_tap"
setplot noise2
let sigma = onoise_total / $gain_value
set sigma_value = "$&sigma"
let noise_injected_uv = sigma * 1e6
echo "noise_injected_uv = $&noise_injected_uv"
echo "gain_tap = $gain_value"
alterparam sigma_noise = $sigma_value
alterparam rseg_ohm = $rseg_value
alterparam noise_pass = 0
reset

save dec clk finished
stop when v(finished) > 0.9
* the tester raises finished after both scans; 36 us covers the longest conversion bench
tran 0.5n 36u
.endc
