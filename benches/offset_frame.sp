* offset schedule: preset with the clock held, trip point, 256 calibration decisions, trip point
* The including deck includes a frame first, sets powered, step0 and its solver options, and runs
* the transient.

* The clock is held low through the preset, which needs no decisions. Decision c is the rising
* edge at t_clock + c * 10 ns, and a control change at t_clock + c * 10 ns - 5 ns acts on it.
.param t_on=195n
.param t_preset_end=1475n
.param t_clock=1500n
.param run_cycles=100000
.param t_restart=1
.param first0=2
.param first1=286
.param first2=-1
* The staircase after each search steps 22.9 uV, under a tenth of the offset limit. Finer steps
* switched three times within one step: at 5.7 uV on the schematic at trtol 1 and at reltol 1e-4
* alike, and at 11.4 uV on the extracted core, whose latch regenerates more slowly.
.param span=160u
.param rseg_ohm=2
.func at(c) { t_clock + c * 10n - 5n }

* Coarse reach, after decision 305 where reach=1: with the clock held from decision 306 to 449,
* preset again, then 192 coarse decisions (452 to 643) with reach_force at the input. The offset
* deck ends before decision 306.
.param reach=0
.param reach_force=0
.param t_reach_preset={at(310)}

Vclock_run clock_source clock_late pulse(0 {vdd} {t_clock} 100p 100p 4.9n 10n {run_cycles})
Vclock_late clock_late 0 pulse(0 {vdd} {t_restart} 100p 100p 4.9n 10n)
Vbias_on bias_on 0 {vdd}
Ven en_s 0 pwl(0 0 {t_on} 0 {t_on + 100p} {vdd})
Vpreset preset_a 0 pwl(0 0 {t_on} 0 {t_on + 100p} {vdd} {t_preset_end} {vdd} {t_preset_end + 100p} 0)
Vcal cal_s 0 pwl(0 0 {t_on} 0 {t_on + 100p} {vdd} {t_preset_end} {vdd} {t_preset_end + 100p} 0
+ {at(22)} 0 {at(22) + 100p} {vdd} {at(282)} {vdd} {at(282) + 100p} 0)
Vpump pump_en_a 0 pwl(0 0 {at(26)} 0 {at(26) + 100p} {vdd} {at(282)} {vdd} {at(282) + 100p} 0)
Vfine fine_a 0 pwl(0 0 {at(218)} 0 {at(218) + 100p} {vdd})
Vchop chop_s 0 0

* the reach phase, added in series
Vpreset_reach preset_s preset_a pwl(0 0 {t_reach_preset} 0 {t_reach_preset + 100p} {reach * vdd}
+ {t_reach_preset + 1280n} {reach * vdd} {t_reach_preset + 1280.1n} 0)
Vpump_reach pump_en_s pump_en_a pwl(0 0 {at(452)} 0 {at(452) + 100p} {reach * vdd} {at(644)} {reach * vdd}
+ {at(644) + 100p} 0)
Vfine_reach fine_s fine_a pwl(0 0 {at(446)} 0 {at(446) + 100p} {-reach * vdd} {at(644)} {-reach * vdd}
+ {at(644) + 100p} 0)
Vforce force 0 pwl(0 0 {at(446)} 0 {at(446) + 100p} {reach * reach_force} {at(646)} {reach * reach_force}
+ {at(646) + 100p} 0)
.include benches/trip_search.sp
