* tsuba analog top
.include tap_network.sp
.include core.sp
.include cal_pump.sp
.include pulse_gen.sp

.subckt tsuba tap_a tap_b ibias clk en cal chop pump_en preset dec vdd vss
Xtap tap_a tap_b out_p out_n cal chop vdd vss tap_network
Xcore out_p out_n vcal_p vcal_n clk ibias en dec ready vdd vss core
Xpump vcal_p vcal_n chg_hi_p chg_lo_p chg_hi_n chg_lo_n share preset en vdd vss cal_pump
Xpulse clk dec ready pump_en en chg_hi_p chg_lo_p chg_hi_n chg_lo_n share vdd vss pulse_gen

* wire load estimates, 0.1 fF/um of metal 1-2
* taps to the core run about 40 um
Cw_out_p out_p vss 4f
Cw_out_n out_n vss 4f
* storage to the calibration nfets, about 30 um
Cw_vcal_p vcal_p vss 3f
Cw_vcal_n vcal_n vss 3f
* decision and ready to the pulse generator, about 20 um
Cw_dec dec vss 2f
Cw_ready ready vss 2f
* pump controls, about 30 um
Cw_chg_hi_p chg_hi_p vss 3f
Cw_chg_lo_p chg_lo_p vss 3f
Cw_chg_hi_n chg_hi_n vss 3f
Cw_chg_lo_n chg_lo_n vss 3f
Cw_share share vss 3f
* clock spine to the latch and the pulse generator, about 60 um
Cw_clk clk vss 6f
.ends tsuba
