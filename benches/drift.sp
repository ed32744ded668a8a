* drift: calibration gain from two trip points about the preset storage, then 100 us with the clock stopped
.param powered=0
.include benches/control_frame.sp

* The preset leaves both storage nodes at vmid, near the balance that a calibration would reach,
* and the clock is held low through it. Decision c is the rising edge at t_clock + c * 10 ns until
* the clock stops after 60 decisions; it restarts 100 us later on the same grid, at decision
* 10060, for 12 decisions whose storage difference ends the hold. A control change at
* t_clock + c * 10 ns - 5 ns acts on decision c. No trip point is read after the hold, because the
* drift needs only the storage, and windows read there switched more than once at ff_hot.
.param t_on=195n
.param t_preset_end=1475n
.param t_clock=1500n
.param run_cycles=60
.param t_restart={t_clock + 10060 * 10n}
.param first0=2
.param first1=40
.param first2=-1
.param step0=8m
* The staircase after each search steps 22.9 uV, under a tenth of the offset limit. Finer steps
* switched three times within one step: at 5.7 uV on the schematic at trtol 1 and at reltol 1e-4
* alike, and at 11.4 uV on the extracted core, whose latch regenerates more slowly.
.param span=160u
.param rseg_ohm=2
.func at(c) { t_clock + c * 10n - 5n }

Vclock_run clock_source clock_late pulse(0 {vdd} {t_clock} 100p 100p 4.9n 10n {run_cycles})
Vclock_late clock_late 0 pulse(0 {vdd} {t_restart} 100p 100p 4.9n 10n)
Vbias_on bias_on 0 {vdd}
Ven en_s 0 pwl(0 0 {t_on} 0 {t_on + 100p} {vdd})
Vpreset preset_s 0 pwl(0 0 {t_on} 0 {t_on + 100p} {vdd} {t_preset_end} {vdd} {t_preset_end + 100p} 0)
Vcal cal_s 0 pwl(0 0 {t_on} 0 {t_on + 100p} {vdd} {t_preset_end} {vdd} {t_preset_end + 100p} 0)

* 16 pumped decisions forced one way by 2 mV at the input move the trip point for the calibration
* gain. fine is high, so these are fine steps.
Vpump pump_en_s 0 pwl(0 0 {at(22)} 0 {at(22) + 100p} {vdd} {at(38)} {vdd} {at(38) + 100p} 0)
Vfine fine_s 0 {vdd}
Vforce force 0 pwl(0 0 {at(22)} 0 {at(22) + 100p} 2m {at(38)} 2m {at(38) + 100p} 0)
Vchop chop_s 0 0
.include benches/trip_search.sp

.options trtol=1

.control
save clk dec window tap_a tap_b xdut.vcal_p xdut.vcal_n
tran 0.5n 102225n 0 10n
rusage time tranpoints
set wr_singlescale
set wr_vecnames
wrdata trip.dat v(clk) v(dec) v(tap_a,tap_b) v(window) v(xdut.vcal_p,xdut.vcal_n)
.endc
.end
