* model step: trip-point moves over 32 coarse and then 32 fine calibration decisions from a storage imbalance
.param powered=1
.include benches/control_frame.sp

* Storage at the start, set by model/bench.py from the corner's k_cal and step tables so that
* every one of the 64 pumped decisions goes the same way. The values here suit tt.
.param vcal_p_start=1.23
.param vcal_n_start=0.93
.ic v(xdut.vcal_p)={vcal_p_start} v(xdut.vcal_n)={vcal_n_start}

* The supply, bias and controls start settled at the operating point, with the preset off so the
* storage keeps its .ic values. Decision c is the rising edge at t_clock + c * 10 ns, and a control
* change at t_clock + c * 10 ns - 5 ns acts on it.
*   2 to 15      first search, read from its last decision
*   16 to 55     cal high: 4 blank, then 32 coarse pumped decisions (20 to 51); 4 more to settle
*   56 to 105    second search and its staircase
*   106 to 145   cal high: 4 blank, then 32 fine pumped decisions (110 to 141); 4 more to settle
*   146 to 195   third search and its staircase
.param t_clock=50n
.param run_cycles=100000
.param t_restart=1
.param first0=-1
.param first1=56
.param first2=146
.param step0=8m
.param span=120u
.param rseg_ohm=2
.func at(c) { t_clock + c * 10n - 5n }

Vclock clock_source 0 pulse(0 {vdd} {t_clock} 100p 100p 4.9n 10n)
Vbias_on bias_on 0 {vdd}
Ven en_s 0 {vdd}
Vpreset preset_s 0 0
Vchop chop_s 0 0
Vcal cal_s 0 pwl(0 0 {at(16)} 0 {at(16) + 100p} {vdd} {at(52)} {vdd} {at(52) + 100p} 0
+ {at(106)} 0 {at(106) + 100p} {vdd} {at(142)} {vdd} {at(142) + 100p} 0)
Vpump pump_en_s 0 pwl(0 0 {at(20)} 0 {at(20) + 100p} {vdd} {at(52)} {vdd} {at(52) + 100p} 0
+ {at(110)} 0 {at(110) + 100p} {vdd} {at(142)} {vdd} {at(142) + 100p} 0)
Vfine fine_s 0 pwl(0 0 {at(106)} 0 {at(106) + 100p} {vdd})
.include benches/trip_search.sp

* First search, alone: the coarse move is 10 to 15 mV, so its last decision, within one step and
* the latch's memory of the search's larger steps (up to about 50 uV at ss_cold) of the trip
* point, reads it closely enough.
.param first_start=2
.param first_step=16m
Bfirst 0 sar_first I = (v(cycle) >= first_start && v(cycle) < first_start + search_cycles) ?
+ 1p * first_step * pow(2, first_start - v(cycle)) * (-tanh((v(dec) - vdd / 2) / 0.05)) * v(update) / 0.8n : 0
Csar_first sar_first 0 1p
Rsar_first sar_first 0 1e12
Bfirst_search first_search 0 V = (v(slot) >= first_start && v(slot) < first_start + search_cycles) ? vdd : 0
Bforce force 0 V = v(first_search) > vdd / 2 ? v(sar_first) : 0

* The fine move is 170 to 460 uV, so the later searches end in staircases of 36 steps over 120 uV
* (3.4 uV a step at 2 Ohm). A staircase must reach 45 uV either side, where a search ended after
* its first large steps at ss_cold. A later .param wins, so these follow the include.
.param search_cycles=14
.param window_cycles=36

* At reltol 1e-5 the step error moved by 0.19 points at tt, and the fine pump's error by 1.43
* points, about one staircase step of its move.
.options reltol=1e-4 trtol=1 klu

.control
save clk dec window first_search pump_en fine tap_a tap_b xdut.vcal_p xdut.vcal_n
* to just after decision 195, the last of the third staircase
tran 0.5n 2010n 0 10n
rusage time tranpoints
set wr_singlescale
set wr_vecnames
wrdata step.dat v(clk) v(dec) v(tap_a,tap_b) v(window) v(first_search) v(pump_en) v(fine) v(xdut.vcal_p) v(xdut.vcal_n)
.endc
.end
