* decision: trip point, decision time at +/-100 uV about it, regeneration time constant, kcal
.include cells/preamp_bias.sp
.include cells/core.sp
.include cells/latch_out.sp
.include benches/bench_parts.sp

.param vdd=1.8
.param vmid={0.6*vdd}
.param period=10n
.param step0=8m
.csparam supply={vdd}

* Schedule, with cycle k starting at its rising edge at k*period: trip point at vcal_p = vcal_n
* in cycles 2-17, then -1 mV, +100 uV, -100 uV, +1 mV and -1 mV about it in cycles 18-22, then
* trip points at vcal_p - vcal_n = +10 mV (cycles 28-43) and -10 mV (cycles 48-63).

* supply, bias, enable
Vdd vdd 0 {vdd}
Xbias ibias_pin bias_on vdd 0 bench_bias
Vbias_on bias_on 0 {vdd}
Vibias ibias_pin ibias 0
Ven en_s 0 {vdd}
Ren en_s en 1k

* clock
Vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 4.9n {period})
Xclock clock_source clk vdd 0 bench_clock

* Storage stand-ins: 2 pF each, fed from the vcal sources through 100 kOhm. For 30 ns after
* each vcal step the feed drops to 1 kOhm, so the step settles within the transient.
Vcal_step cal_diff 0 pwl(0 0 225n 0 225.1n 10m 445n 10m 445.1n -10m)
Vfast fast 0 pwl(0 0 225n 0 225.1n 1 255n 1 255.1n 0 445n 0 445.1n 1 475n 1 475.1n 0)
Bcal_p vcal_p 0 I = -(({vmid} + v(cal_diff) / 2) - v(vcal_p)) * (v(fast) > 0.5 ? 1m : 10u)
Bcal_n vcal_n 0 I = -(({vmid} - v(cal_diff) / 2) - v(vcal_n)) * (v(fast) > 0.5 ? 1m : 10u)
Ccal_p vcal_p 0 2p
Ccal_n vcal_n 0 2p

* Successive approximation: after each decision, 3.6 ns to 4.4 ns into the cycle, the estimate
* moves by step0 / 2^j towards the trip point (down after dec = 1). The drawn latch at ss reaches
* mid-rail about 2.9 ns after the edge, so an earlier update read some decisions unresolved.
Vupdate update 0 pulse(0 1 3.6n 50p 50p 0.75n {period})
Bcycle cycle 0 V = floor(time / {period})
Btrip0 0 trip0 I = v(cycle) >= 2 && v(cycle) <= 17 ? 1p * {step0} * exp(-(v(cycle) - 2) * ln(2)) * (-tanh((v(dec) - {vdd / 2}) / 0.05)) * v(update) / 0.8n : 0
Btrip_p 0 trip_p I = v(cycle) >= 28 && v(cycle) <= 43 ? 1p * {step0} * exp(-(v(cycle) - 28) * ln(2)) * (-tanh((v(dec) - {vdd / 2}) / 0.05)) * v(update) / 0.8n : 0
Btrip_n 0 trip_n I = v(cycle) >= 48 && v(cycle) <= 63 ? 1p * {step0} * exp(-(v(cycle) - 48) * ln(2)) * (-tanh((v(dec) - {vdd / 2}) / 0.05)) * v(update) / 0.8n : 0
Ctrip0 trip0 0 1p
Ctrip_p trip_p 0 1p
Ctrip_n trip_n 0 1p
.ic v(trip0)=0 v(trip_p)=0 v(trip_n)=0

* test offsets about the first trip point, each set 3.5 ns after the previous rising edge
Vtest test 0 pwl(0 0 173.5n 0 173.6n -1m 183.5n -1m 183.6n 100u 193.5n 100u 193.6n -100u
+ 203.5n -100u 203.6n 1m 213.5n 1m 213.6n -1m 223.5n -1m 223.6n 0)

* Input at the rail: the taps sit 1 mV below vdd. The tap network is replaced by its output
* resistance and filter capacitance.
Bin_diff in_diff 0 V = v(cycle) < 26 ? v(trip0) + v(test) : (v(cycle) < 46 ? v(trip_p) : v(trip_n))
Bin_p tap_p 0 V = {vdd} - 1m + v(in_diff) / 2
Bin_n tap_n 0 V = {vdd} - 1m - v(in_diff) / 2
Rtap_p tap_p in_p 650
Rtap_n tap_n in_n 650
Ctap_p in_p 0 500f
Ctap_n in_n 0 500f

* preamp, core and latch output as the analog top wires them, with its wire estimates
Xbias ibias en pre_p pre_n pair_tail vdd 0 preamp_bias
Xcore in_p in_n pre_p pre_n pair_tail vcal_p vcal_n clk_int clk_b regen_p regen_n vdd 0 core
Xlatch_out clk regen_p regen_n clk_int clk_b dec ready vdd 0 latch_out
Cw_pre_p pre_p 0 3f
Cw_pre_n pre_n 0 3f
Cw_pair_tail pair_tail 0 2f
Cw_regen_p regen_p 0 1f
Cw_regen_n regen_n 0 1f
Cw_clk_int clk_int 0 1f
Cw_clk_b clk_b 0 1f

* loads: pulse generator and sequencer inputs with their wires
Cdec dec 0 20f
Cready ready 0 10f

.control
save clk dec trip0 trip_p trip_n vcal_p vcal_n
tran 10p 640n

* trip points, input-referred, read after the last update of each search
meas tran trip0_v find v(trip0) at=179n
meas tran trip_p_v find v(trip_p) at=445n
meas tran trip_n_v find v(trip_n) at=639n
let vcal_diff = v(vcal_p) - v(vcal_n)
meas tran cal_diff_p avg vcal_diff from=280n to=440n
meas tran cal_diff_n avg vcal_diff from=480n to=640n

* Decision times: cycle 19 (+100 uV, dec rises), 20 (-100 uV, falls), 21 (+1 mV), 22 (-1 mV)
let threshold_clk = supply / 2
let threshold_hi = 0.9 * supply
let threshold_lo = 0.1 * supply
let t_clk19 = -1
let t_clk20 = -1
let t_clk21 = -1
let t_clk22 = -1
let t_dec19 = -1
let t_dec20 = -1
let t_dec21 = -1
let t_dec22 = -1
meas tran t_clk19 when v(clk)=$&threshold_clk rise=1 from=189n to=191n
meas tran t_clk20 when v(clk)=$&threshold_clk rise=1 from=199n to=201n
meas tran t_clk21 when v(clk)=$&threshold_clk rise=1 from=209n to=211n
meas tran t_clk22 when v(clk)=$&threshold_clk rise=1 from=219n to=221n
meas tran t_dec19 when v(dec)=$&threshold_hi rise=1 from=190n to=199n
meas tran t_dec20 when v(dec)=$&threshold_lo fall=1 from=200n to=209n
meas tran t_dec21 when v(dec)=$&threshold_hi rise=1 from=210n to=219n
meas tran t_dec22 when v(dec)=$&threshold_lo fall=1 from=220n to=229n

let found = (t_clk19 gt 0) * (t_clk20 gt 0) * (t_clk21 gt 0) * (t_clk22 gt 0)
let found = found * (t_dec19 gt 0) * (t_dec20 gt 0) * (t_dec21 gt 0) * (t_dec22 gt 0)
if found
  let t_resolve_pos_ns = (t_dec19 - t_clk19) * 1e9
  let t_resolve_neg_ns = (t_dec20 - t_clk20) * 1e9
  let t_resolve_ns = t_resolve_pos_ns
  if t_resolve_neg_ns gt t_resolve_pos_ns
    let t_resolve_ns = t_resolve_neg_ns
  end
  * two inputs a decade apart: tau = (t1 - t2) / ln(10)
  let tau_pos_ps = (t_dec19 - t_clk19 - t_dec21 + t_clk21) / ln(10) * 1e12
  let tau_neg_ps = (t_dec20 - t_clk20 - t_dec22 + t_clk22) / ln(10) * 1e12
  let tau_regen_ps = tau_pos_ps
  if tau_neg_ps gt tau_pos_ps
    let tau_regen_ps = tau_neg_ps
  end
  let trip_uv = trip0_v * 1e6
  let kcal = (trip_n_v - trip_p_v) / (cal_diff_p - cal_diff_n)
  echo "t_resolve_ns = $&t_resolve_ns"
  echo "t_resolve_pos_ns = $&t_resolve_pos_ns"
  echo "t_resolve_neg_ns = $&t_resolve_neg_ns"
  echo "tau_regen_ps = $&tau_regen_ps"
  echo "trip_uv = $&trip_uv"
  echo "kcal = $&kcal"
else
  echo "error: a clock edge or a dec transition of the decision cycles was not found"
end
.endc
.end
