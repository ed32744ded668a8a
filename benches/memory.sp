* memory: trip point of a decision made after a forced 1 against one made after a forced 0
.param powered=0
.include benches/control_frame.sp

* Preset with the clock held low, as in the offset bench, then the pumps stay idle. Decision c is
* the rising edge at t_clock + c * 10 ns, and its input is set 4 ns before it.
.param t_on=195n
.param t_preset_end=1475n
.param t_clock=1500n
.param rseg_ohm=2

Vclock clock_source 0 pulse(0 {vdd} {t_clock} 100p 100p 4.9n 10n)
Vbias_on bias_on 0 {vdd}
Ven en_s 0 pwl(0 0 {t_on} 0 {t_on + 100p} {vdd})
Vpreset preset_s 0 pwl(0 0 {t_on} 0 {t_on + 100p} {vdd} {t_preset_end} {vdd} {t_preset_end + 100p} 0)
Vcal cal_s 0 pwl(0 0 {t_on} 0 {t_on + 100p} {vdd} {t_preset_end} {vdd} {t_preset_end + 100p} 0)
Vpump pump_en_s 0 0
Vfine fine_s 0 0
Vchop chop_s 0 0

* schedule
* A plain search of 10 decisions from 8 mV finds the trip point to 16 uV. Then 9 rounds of four
* decisions run two searches from there, each test decision preceded by one forced by force_uv:
* forced 1, test after a 1, forced 0, test after a 0. The fine steps start at 64 uV and end at
* 0.25 uV, so memory up to about 100 uV either way stays inside the searches.
.param coarse_first=2
.param coarse_cycles=10
.param coarse_step=8m
.param fine_first={coarse_first + coarse_cycles}
.param rounds=9
.param fine_step=64u
.param force_uv=250

Bcycle cycle 0 V = floor((time - t_clock) / 10n)
Bslot slot 0 V = floor((time - t_clock + 4n) / 10n)
.func in_coarse(c) { c > coarse_first - 0.5 && c < fine_first - 0.5 }
.func in_fine(c) { c > fine_first - 0.5 && c < fine_first + 4 * rounds - 0.5 }
.func round_of(c) { floor((c - fine_first + 0.5) / 4) }
.func phase(c) { c - fine_first - 4 * round_of(c) }
.func is_phase(c, k) { in_fine(c) && abs(phase(c) - k) < 0.5 }

* After each decision, 5.05 ns to 5.85 ns into its cycle, a search moves by its step towards the
* trip point (down after dec = 1). The coarse search halves its step every decision, each fine
* search every round. The step follows the falling edge, where the sequencer and memory.py read
* dec: near the trip point a decision at ss_hot can resolve after 4 ns, and a step taken at 4 ns
* then followed the previous dec while the reader saw the new one.
Vupdate update 0 pulse(0 1 {t_clock + 5.05n} 50p 50p 0.75n 10n)
.func toward() { -tanh((v(dec) - vdd / 2) / 0.05) * v(update) / 0.8n }
Bcoarse 0 coarse I = in_coarse(v(cycle)) ? 1p * coarse_step * pow(2, coarse_first - v(cycle)) * toward() : 0
Bafter_one 0 after_one I = is_phase(v(cycle), 1) ? 1p * fine_step * pow(2, -round_of(v(cycle))) * toward() : 0
Bafter_zero 0 after_zero I = is_phase(v(cycle), 3) ? 1p * fine_step * pow(2, -round_of(v(cycle))) * toward() : 0
Ccoarse coarse 0 1p
Cafter_one after_one 0 1p
Cafter_zero after_zero 0 1p
Rcoarse coarse 0 1e12
Rafter_one after_one 0 1e12
Rafter_zero after_zero 0 1e12

* Input, and the role of each decision for the reader: 1 forced 1, 2 test after a 1, 3 forced 0,
* 4 test after a 0, 0 outside the fine searches. A forcing input is taken back to the test level
* 1 ns after its edge, when the latch has committed, so that the test decision sees 9 ns of the
* same input after either history. Held to the next slot, the step left about 2.5% of itself at
* the next edge at ss_cold, which read as memory whose sign followed force_uv.
.func forcing() { time - t_clock < v(slot) * 10n + 1n }
Bin vin_set 0 V = v(coarse) + (is_phase(v(slot), 0) || is_phase(v(slot), 1) ?
+ v(after_one) + (is_phase(v(slot), 0) && forcing() ? force_uv * 1u : 0) :
+ (is_phase(v(slot), 2) || is_phase(v(slot), 3) ?
+ v(after_zero) - (is_phase(v(slot), 2) && forcing() ? force_uv * 1u : 0) : 0))
Brole role 0 V = in_fine(v(slot)) ? 1 + phase(v(slot)) : 0
Bload tap_b 0 I = v(vin_set) / rseg_ohm

* At trtol=1 alone the memory read 8 uV off at ss_cold. reltol=1e-5 moves it by 0.2 uV there.
.options reltol=1e-4 trtol=1

.control
save clk dec role tap_a tap_b
* t_clock plus 49 decisions: the coarse search, 9 rounds of four and one spare
tran 0.5n 1990n
rusage time tranpoints
set wr_singlescale
set wr_vecnames
wrdata memory.dat v(clk) v(dec) v(tap_a,tap_b) v(role)
.endc
.end
