* trip points by successive approximation, each followed by a short staircase about its result
* The including deck sets t_clock (its first rising clock edge), first0 to first2 (the first
* decision of each search, or -1), step0 and span, and gives the input between searches as v(force).
* It also sets run_cycles and t_restart, where its clock stops and starts again, so the update
* pulse stops with it. A later .param overrides an earlier one, so this file sets no defaults.
.param search_cycles=12
.param window_cycles=8

* Decision index, and the slot that turns over 1 ns into each low phase, where inputs change. Both
* stand still while the clock is stopped, because a step every 10 ns would hold the solver to
* short steps through the whole hold.
.param t_stop={t_clock + run_cycles * 10n}
.func frozen() { time < t_restart - 6n ? min(time, t_stop) : time }
Bcycle cycle 0 V = floor((frozen() - t_clock) / 10n)
Bslot slot 0 V = floor((frozen() - t_clock + 4n) / 10n)

* After each decision, 4 ns to 4.8 ns into the cycle, a search moves by step0 / 2^j towards the
* trip point (down after dec = 1).
Vupdate update update_late pulse(0 1 {t_clock + 4n} 50p 50p 0.75n 10n {run_cycles})
Vupdate_late update_late 0 pulse(0 1 {t_restart + 4n} 50p 50p 0.75n 10n)
Bsar0 0 sar0 I = (v(cycle) >= first0 && v(cycle) < first0 + search_cycles && first0 >= 0) ?
+ 1p * step0 * pow(2, first0 - v(cycle)) * (-tanh((v(dec) - vdd / 2) / 0.05)) * v(update) / 0.8n : 0
Bsar1 0 sar1 I = (v(cycle) >= first1 && v(cycle) < first1 + search_cycles && first1 >= 0) ?
+ 1p * step0 * pow(2, first1 - v(cycle)) * (-tanh((v(dec) - vdd / 2) / 0.05)) * v(update) / 0.8n : 0
Bsar2 0 sar2 I = (v(cycle) >= first2 && v(cycle) < first2 + search_cycles && first2 >= 0) ?
+ 1p * step0 * pow(2, first2 - v(cycle)) * (-tanh((v(dec) - vdd / 2) / 0.05)) * v(update) / 0.8n : 0
Csar0 sar0 0 1p
Csar1 sar1 0 1p
Csar2 sar2 0 1p
Rsar0 sar0 0 1e12
Rsar1 sar1 0 1e12
Rsar2 sar2 0 1e12

* input: the search, then window_cycles steps across span about its result
.func in_search(first) { v(slot) >= first && v(slot) < first + search_cycles && first >= 0 }
.func in_window(first) { v(slot) >= first + search_cycles && v(slot) < first + search_cycles + window_cycles && first >= 0 }
.func ramp(first) { span * ((v(slot) - first - search_cycles) / (window_cycles - 1) - 0.5) }
Bin vin_set 0 V = in_search(first0) ? v(sar0) : (in_window(first0) ? v(sar0) + ramp(first0) :
+ (in_search(first1) ? v(sar1) : (in_window(first1) ? v(sar1) + ramp(first1) :
+ (in_search(first2) ? v(sar2) : (in_window(first2) ? v(sar2) + ramp(first2) : v(force))))))
Bwindow window 0 V = (in_window(first0) || in_window(first1) || in_window(first2)) ? vdd : 0
Bload tap_b 0 I = v(vin_set) / rseg_ohm
