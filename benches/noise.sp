* noise: preamp and latch noise referred to the tap, .noise estimate
.include cells/tap_network.sp
.include cells/core.sp
.include benches/bench_parts.sp

.param vdd=1.8
.param vmid={0.6*vdd}
.param period=10n
.csparam supply={vdd}

* supply, bias, enable
Vdd vdd 0 {vdd}
Xbias ibias bias_on vdd 0 bench_bias
Vbias_on bias_on 0 {vdd}
Ven en_s 0 {vdd}
Ren en_s en 1k

* taps connected straight, no chopping
Vcal cal_s 0 0
Rcal cal_s cal 1k
Vchop chop_s 0 0
Rchop chop_s chop 1k

* The clock is low at the operating point, so .noise sees the latch in reset, the state the
* preamp output is in just before each decision. Rising edges follow at 1 ns and 11 ns.
Vclock clock_source 0 pulse(0 {vdd} 1n 100p 100p 4.9n {period})
Xclock clock_source clk vdd 0 bench_clock

* Taps 1 mV below the rail. From 3 ns tap_a sits 1 mV above tap_b for the integration gain.
Vtap_a tap_a 0 dc {vdd - 1m} ac 1
Vtap_b tap_b 0 pwl(0 {vdd - 1m} 3n {vdd - 1m} 3.1n {vdd - 2m})

* The storage nodes are capacitors in the sensor and add no wideband noise, so ideal
* sources stand in for them.
Vcal_p vcal_p 0 {vmid}
Vcal_n vcal_n 0 {vmid}

Xtap tap_a tap_b out_p out_n cal chop vdd 0 tap_network
Xcore out_p out_n vcal_p vcal_n clk ibias en dec ready vdd 0 core
Cdec dec 0 20f
Cready ready 0 10f

Bcelsius celsius 0 V = temper

.control
op

* Preamp and tap network: output noise at the latch input over the low-frequency gain.
noise v(xcore.pre_p, xcore.pre_n) Vtap_a dec 20 100k 10G
setplot noise1
let gain = onoise_spectrum[0] / inoise_spectrum[0]
set gain_tap = "$&gain"
setplot noise2
let noise = onoise_total / $gain_tap * 1e6
set noise_preamp_uv = "$&noise"

* Latch. The StrongARM decides while its input pair discharges the integration nodes, and no
* DC point holds that state: at a balance point in evaluation the pair sits in deep triode and
* the regeneration noise would be referred through a gain about 20 times too small. We take
* instead the integration-phase result, sigma^2 = (kT/Cx) * (4 gamma / A + 2 / A^2): the pair's
* channel noise integrated on Cx (gamma = 1) plus the kT/Cx left on each node by the reset.
* kT/Cx is the reset noise of one integration node from .noise, and A is the integration gain:
* the largest split of the integration nodes before regeneration reverses it, over the input
* split at the clock edge.
noise v(xcore.xlatch.integ_p) Vtap_a dec 20 100k 1T
setplot noise4
let reset_v2 = onoise_total^2
set reset_v2 = "$&reset_v2"

tran 5p 14n
let threshold_clk = supply / 2
let t_edge = -1
let split_integ = -1
meas tran t_edge when v(clk)=$&threshold_clk rise=2
let t_window = t_edge + 1n
let pre_diff = v(xcore.pre_p) - v(xcore.pre_n)
let integ_diff = v(xcore.xlatch.integ_n) - v(xcore.xlatch.integ_p)
meas tran split_pre find pre_diff at=$&t_edge
meas tran split_integ max integ_diff from=$&t_edge to=$&t_window
if (t_edge gt 10n) and (split_integ gt 0) and (split_pre gt 0)
  let gain_integ = split_integ / split_pre
  let latch_v2 = $reset_v2 * (4 / gain_integ + 2 / gain_integ^2)
  let noise_preamp_uv = $noise_preamp_uv
  let noise_latch_uv = sqrt(latch_v2) / $gain_tap * 1e6
  let noise_uv = sqrt(noise_preamp_uv^2 + noise_latch_uv^2)
  let kt = 1.380649e-23 * (v(celsius)[0] + 273.15)
  let integ_cap_ff = kt / $reset_v2 * 1e15
  echo "noise_uv = $&noise_uv"
  echo "noise_preamp_uv = $&noise_preamp_uv"
  echo "noise_latch_uv = $&noise_latch_uv"
  echo "gain_tap = $gain_tap"
  echo "gain_integ = $&gain_integ"
  echo "integ_cap_ff = $&integ_cap_ff"
else
  echo "error: the second clock edge or the integration split was not found"
end
.endc
.end
