* rail, bias, clock, ammeters and control resistors around Xdut, for the block-sequence frames
.include benches/bench_parts.sp

Xrail tap_a tap_b bench_rail powered={powered}
Xbias ibias_pin bias_on tap_a 0 bench_bias
Xclock clock_source clk tap_a 0 bench_clock

* ammeters for the supply and bias currents
Vidd tap_a vdd_dut 0
Vibias ibias_pin ibias 0

* controls through 1 kOhm, the output of a small standard cell
Ren en_s en 1k
Rcal cal_s cal 1k
Rchop chop_s chop 1k
Rpump pump_en_s pump_en 1k
Rpreset preset_s preset 1k
Rfine fine_s fine 1k
