* whole-circuit testbench frame: the sensor on a rail segment, run by the sequencer in d_cosim
* The including deck gives .model bench_logic (the cosim library) and the parameters vin_uv and
* conversions (0 stops after the noise pass).
.include cells/tsuba.sp
.include benches/bench_parts.sp

.param noise_pass=1
.param iop=500u
.param iop_gain=3m
.param rseg_ohm=2
.param sigma_noise=0

* rail: the sensor's supply joins rail_a, the load hangs on rail_b
Xrail rail_a rail_b bench_rail powered={noise_pass}
Bload rail_b 0 I = {noise_pass} * (time < 5n ? iop : iop_gain) + {(1 - noise_pass) * vin_uv * 1e-6 / rseg_ohm} * (v(negative) > {0.5 * vdd} ? -1 : 1)

* tap_a picks up the injected noise, one Gaussian value a clock period, stepping at the falling edge
Vnoise tap_a rail_a dc 0 ac 1 trrandom(2 10n 5n {sigma_noise} 0)

Xbias ibias rail_a rail_a 0 bench_bias
Vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
Xclock clock_source clk rail_a 0 bench_clock
Xdut tap_a rail_b ibias clk en cal chop pump_en fine preset dec ready rail_a 0 tsuba

* sequencer and scan tester
.model to_digital adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
Ain [clk dec ready] [clk_d dec_d ready_d] to_digital
Alogic [ready_d dec_d clk_d] [finished_d negative_d preset_d fine_d pump_en_d chop_d cal_d en_d] bench_logic
Aout [en_d cal_d chop_d pump_en_d fine_d preset_d negative_d finished_d] [en_s cal_s chop_s pump_en_s fine_s preset_s negative finished] to_analog

* Controls reach the sensor through 1 kOhm, the output of a small standard cell. The noise pass
* holds en and preset high with series sources that are 0 V in the transient.
Ven_force en_f en_s {noise_pass * vdd}
Ren en_f en 1k
Rcal cal_s cal 1k
Rchop chop_s chop 1k
Rpump pump_en_s pump_en 1k
Rfine fine_s fine 1k
Vpreset_force preset_f preset_s {noise_pass * vdd}
Rpreset preset_f preset 1k

* for the control block
Bcelsius celsius 0 V = temper
.csparam supply={vdd}
.csparam run_conversions={conversions}

.control
* KLU breaks .noise, so the Sparse solver is forced whatever the options say.
option sparse

* Noise pass: supply at vdd, en and preset held high, taps connected, latch in reset (the
* preamp's state just before each decision). 1 mV across the segment measures it as well.
op
let rseg = v(rail_a, rail_b) / 500u
set rseg_value = "$&rseg"

* Preamp and tap network: output noise at the latch input over the low-frequency gain.
noise v(xdut.pre_p, xdut.pre_n) vnoise dec 20 100k 10G
setplot noise1
let gain = onoise_spectrum[0] / inoise_spectrum[0]
set gain_tap = "$&gain"
setplot noise2
let noise = onoise_total / $gain_tap * 1e6
set noise_preamp_uv = "$&noise"

* Latch. It decides while its input pair discharges the integration nodes, and no DC point
* holds that state: at its balance point in evaluation the pair sits in deep triode, so the
* regeneration noise there is referred through a gain the real decision never sees. We take the
* integration-phase result instead, sigma^2 = (kT/Cx) * (4 gamma / A + 2 / A^2): the pair's
* channel noise integrated on Cx (gamma = 1) plus the kT/Cx that the reset leaves on each node.
* kT/Cx is the reset noise of one integration node from .noise, integrated to 1 THz because the
* reset pole sits at a few GHz. A is the integration gain: the largest split of the integration
* nodes before regeneration reverses it, over the input split at the edge. For that the segment
* carries 6 mV from 5 ns, about 50 mV at the latch, so the latch's own offset (about 9 mV sigma)
* cannot turn the integration round.
noise v(xdut.xcore.integ_p) vnoise dec 20 100k 1T
setplot noise4
let reset_v2 = onoise_total^2
set reset_v2 = "$&reset_v2"

tran 5p 14n
let threshold_clk = supply / 2
let t_edge = -1
let split_integ = -1
meas tran t_edge when v(clk)=$&threshold_clk rise=2
let t_window = t_edge + 1n
let pre_diff = v(xdut.pre_p) - v(xdut.pre_n)
let integ_diff = v(xdut.xcore.integ_n) - v(xdut.xcore.integ_p)
meas tran split_pre find pre_diff at=$&t_edge
let integ_along = integ_diff * split_pre / abs(split_pre)
meas tran split_integ max integ_along from=$&t_edge to=$&t_window
if (t_edge gt 5n) and (split_integ gt 0) and (abs(split_pre) gt 0)
  let gain_integ = split_integ / abs(split_pre)
  let latch_v2 = $reset_v2 * (4 / gain_integ + 2 / gain_integ^2)
  let noise_preamp_uv = $noise_preamp_uv
  let noise_latch_uv = sqrt(latch_v2) / $gain_tap * 1e6
  let noise_uv = sqrt(noise_preamp_uv^2 + noise_latch_uv^2)
  let kt = 1.380649e-23 * (v(celsius)[0] + 273.15)
  let integ_cap_ff = kt / $reset_v2 * 1e15
  let sigma = noise_uv * 1e-6
  set sigma_value = "$&sigma"
  echo "noise_uv = $&noise_uv"
  echo "noise_preamp_uv = $&noise_preamp_uv"
  echo "noise_latch_uv = $&noise_latch_uv"
  echo "gain_tap = $gain_tap"
  echo "gain_integ = $&gain_integ"
  echo "integ_cap_ff = $&integ_cap_ff"
else
  echo "error: the second clock edge or the integration split was not found"
  quit 1
end

* Conversions: noise injected from the estimate above, supply ramp, storage discharged.
if run_conversions > 0
  alterparam sigma_noise = $sigma_value
  alterparam rseg_ohm = $rseg_value
  alterparam noise_pass = 0
  reset
  save dec clk finished
  stop when v(finished) > 0.5
  * the tester raises finished after both scans; 36 us covers the longest conversion bench
  tran 0.5n 36u
  * The tester prints its figures before it raises finished, so a transient that stopped short
  * of finished must void the run.
  let finished_last = v(finished)[length(v(finished)) - 1]
  if finished_last <= 0.5
    echo "error: the transient ended before the tester finished"
    quit 1
  end
  let stopped_ns = time[length(time) - 1] * 1e9
  echo "stopped at $&stopped_ns ns, after the tester finished"
end
.endc
