* calibration-range frame: the block-sequence frame around a copy of the analog top with an offset
* in series with the core's inputs. The including deck sets range_offset. The copy follows
* cells/tsuba.sp line for line but for the two sources.
.include cells/tsuba.sp

.subckt tsuba_range tap_a tap_b ibias clk en cal chop pump_en fine preset dec ready vdd vss
Xtap tap_a tap_b out_p out_n cal chop vdd vss tap_network
Xbias ibias en pre_p pre_n pair_tail vdd vss preamp_bias
* the built-in offset: the p half of the input pair sees its gate range_offset / 2 low, the n
* half range_offset / 2 high, as a threshold shift of the fingers would
Voffset_p out_p core_in_p {range_offset / 2}
Voffset_n core_in_n out_n {range_offset / 2}
Xcore core_in_p core_in_n pre_p pre_n pair_tail vcal_p vcal_n clk_int clk_b regen_p regen_n vdd vss core
Xlatch_out clk regen_p regen_n clk_int clk_b dec ready vdd vss latch_out
Xpump vcal_p vcal_n chg_up_b chg_dn_b share fine_up fine_dn preset en vdd vss cal_pump
Xpulse clk dec ready pump_en fine en chg_up_b chg_dn_b share fine_up fine_dn vdd vss pulse_gen

* wire load estimates, 0.1 fF/um of metal 1-2
* taps to the core run about 40 um
Cw_out_p out_p vss 4f
Cw_out_n out_n vss 4f
* preamp outputs from the loads to the core, about 30 um
Cw_pre_p pre_p vss 3f
Cw_pre_n pre_n vss 3f
* preamp tail from the mirror to the core, about 20 um
Cw_pair_tail pair_tail vss 2f
* regenerating nodes to the winner flags and the clock to the core, about 10 um
Cw_regen_p regen_p vss 1f
Cw_regen_n regen_n vss 1f
Cw_clk_int clk_int vss 1f
Cw_clk_b clk_b vss 1f
* storage to the calibration nfets, about 30 um
Cw_vcal_p vcal_p vss 3f
Cw_vcal_n vcal_n vss 3f
* decision and ready to the pulse generator, about 20 um
Cw_dec dec vss 2f
Cw_ready ready vss 2f
* pump controls, about 30 um, and 10 um more where a line reaches the switches of both sides
Cw_chg_up_b chg_up_b vss 4f
Cw_chg_dn_b chg_dn_b vss 4f
Cw_share share vss 3f
Cw_fine_up fine_up vss 3f
Cw_fine_dn fine_dn vss 3f
* clock spine to the latch and the pulse generator, about 60 um
Cw_clk clk vss 6f
.ends tsuba_range

Xdut tap_a tap_b ibias clk en cal chop pump_en fine preset dec ready vdd_dut 0 tsuba_range
.include benches/control_parts.sp
