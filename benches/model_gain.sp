* model gain: trip points at large storage differences of either sign, for the model's calibration gain
.include cells/preamp_bias.sp
.include cells/core.sp
.include cells/latch_out.sp
.include benches/bench_parts.sp

.param vdd=1.8
.param vmid={0.6*vdd}
.param period=10n

* Storage differences: +/-gain_diff and +/-gain_diff/2, set by model/bench.py. The value here
* suits tt.
.param gain_diff=0.35
.param d1={gain_diff / 2}
.param d2={-gain_diff / 2}
.param d3={gain_diff}
.param d4={-gain_diff}

* Each search moves by step0 * 0.6^j after its decision j. Steps of 0.6 rather than 0.5 leave
* 1.5 times the step still to come, so a search recovers from an early decision that the latch's
* memory of a large step turned the wrong way. The 16 steps reach 40 mV and end at 7.5 uV.
.param step0=16m
.param ratio=0.6
.param search_cycles=16

* Two check decisions follow each search, at its result -check and +check. They must resolve and
* come out 0 and 1, or the bench fails. At 25 uV a check failed at ss_hot (0.35 V) and ss_cold
* (0.213 V), where the latch decides slowly far off balance. At 50 uV every check passed at the
* four corners, and 50 uV of error on every trip point moves step_error_pct by at most 0.75 points.
.param check=50u

* Block k (1 to 4) starts at cycle 2 + 21 (k - 1): 3 cycles for the storage to step, 16 search
* decisions, 2 check decisions.
.param block=21
.func first(k) { 2 + (k - 1) * block + 3 }
.csparam block_cycles={block}
.csparam searched={search_cycles}
.csparam cycle_time={period}
.csparam t_stop={(2 + 4 * block) * period + 10n}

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

* Storage stand-ins as in the decision bench: 2 pF each, fed from the set levels through
* 100 kOhm, and through 1 kOhm for 30 ns after each step. Each step lands at the falling edge
* before its block.
.func t_step(k) { (2 + (k - 1) * block) * period - 5n }
Vcal_step cal_diff 0 pwl(0 {d1} {t_step(2)} {d1} {t_step(2) + 100p} {d2} {t_step(3)} {d2}
+ {t_step(3) + 100p} {d3} {t_step(4)} {d3} {t_step(4) + 100p} {d4})
Vfast fast 0 pwl(0 1 {t_step(1) + 30n} 1 {t_step(1) + 30.1n} 0
+ {t_step(2)} 0 {t_step(2) + 100p} 1 {t_step(2) + 30n} 1 {t_step(2) + 30.1n} 0
+ {t_step(3)} 0 {t_step(3) + 100p} 1 {t_step(3) + 30n} 1 {t_step(3) + 30.1n} 0
+ {t_step(4)} 0 {t_step(4) + 100p} 1 {t_step(4) + 30n} 1 {t_step(4) + 30.1n} 0)
Bcal_p vcal_p 0 I = -(({vmid} + v(cal_diff) / 2) - v(vcal_p)) * (v(fast) > 0.5 ? 1m : 10u)
Bcal_n vcal_n 0 I = -(({vmid} - v(cal_diff) / 2) - v(vcal_n)) * (v(fast) > 0.5 ? 1m : 10u)
Ccal_p vcal_p 0 2p
Ccal_n vcal_n 0 2p
.ic v(vcal_p)={vmid + d1 / 2} v(vcal_n)={vmid - d1 / 2}

* Successive approximation, one search a block, updated 4 ns to 4.8 ns into each cycle (down
* after dec = 1), after the slowest decisions of the drawn latch far off balance have resolved
Vupdate update 0 pulse(0 1 4n 50p 50p 0.75n {period})
Bcycle cycle 0 V = floor(time / {period})
.func searching(k) { v(cycle) >= first(k) && v(cycle) < first(k) + search_cycles }
.func move(k) { 1p * step0 * pow(ratio, v(cycle) - first(k)) * (-tanh((v(dec) - vdd / 2) / 0.05)) * v(update) / 0.8n }
Bsearch1 0 search1 I = searching(1) ? move(1) : 0
Bsearch2 0 search2 I = searching(2) ? move(2) : 0
Bsearch3 0 search3 I = searching(3) ? move(3) : 0
Bsearch4 0 search4 I = searching(4) ? move(4) : 0
Csearch1 search1 0 1p
Csearch2 search2 0 1p
Csearch3 search3 0 1p
Csearch4 search4 0 1p
.ic v(search1)=0 v(search2)=0 v(search3)=0 v(search4)=0

* Input: each block's search, then its two checks. It changes with the slot, which turns over
* 1 ns into each low phase, so it has settled by the next rising edge.
Bslot slot 0 V = floor((time + 4n) / {period})
.func nudge(k) { v(slot) == first(k) + search_cycles ? -check : (v(slot) == first(k) + search_cycles + 1 ? check : 0) }
Bin_diff in_diff 0 V = v(slot) < first(2) - 3 ? v(search1) + nudge(1) :
+ (v(slot) < first(3) - 3 ? v(search2) + nudge(2) :
+ (v(slot) < first(4) - 3 ? v(search3) + nudge(3) : v(search4) + nudge(4)))

* Input at the rail: the taps sit 1 mV below vdd. The tap network is replaced by its output
* resistance and filter capacitance.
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

* The trip points here lie 5 to 20 mV out and are read to 50 uV, so the default tolerance is
* stated rather than left implicit: at reltol=1e-4 the step errors that use them moved by at most
* 0.1 point of the 15% row (model bench at tt). Note that each search steps on dec 4 ns into the
* cycle; a decision that resolves later misleads it, which the two check decisions then catch.
.options reltol=1e-3

.control
save clk dec ready in_diff search1 search2 search3 search4 vcal_p vcal_n
tran 10p $&t_stop
rusage time tranpoints

* For each block: the search's result after its last update, the mean storage difference from
* its first decision to the last check, and dec and ready 4.8 ns after the edge of each check
* decision
let vcal_diff = v(vcal_p) - v(vcal_n)
let k = 1
while k le 4
  let t_first = (2 + (k - 1) * block_cycles + 3) * cycle_time
  let t_done = t_first + searched * cycle_time
  let t_low = t_done + 0.48 * cycle_time
  let t_high = t_done + 1.48 * cycle_time
  let t_end = t_done + 1.5 * cycle_time
  if k eq 1
    meas tran found find v(search1) at=$&t_done
  end
  if k eq 2
    meas tran found find v(search2) at=$&t_done
  end
  if k eq 3
    meas tran found find v(search3) at=$&t_done
  end
  if k eq 4
    meas tran found find v(search4) at=$&t_done
  end
  meas tran held avg vcal_diff from=$&t_first to=$&t_end
  meas tran dec_low find v(dec) at=$&t_low
  meas tran dec_high find v(dec) at=$&t_high
  meas tran ready_low find v(ready) at=$&t_low
  meas tran ready_high find v(ready) at=$&t_high
  echo "trip_$&k = $&found"
  echo "diff_$&k = $&held"
  echo "check_low_$&k = $&dec_low"
  echo "check_high_$&k = $&dec_high"
  echo "ready_low_$&k = $&ready_low"
  echo "ready_high_$&k = $&ready_high"
  let k = k + 1
end
.endc
.end
