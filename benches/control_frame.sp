* block-sequence testbench frame: the sensor on a rail segment, controls from timed sources
* The including deck drives clock_source, bias_on, the *_s control nodes and the load on tap_b, and
* sets powered (1 starts the supply at vdd).
.include cells/tsuba.sp
.include benches/bench_parts.sp

Xrail tap_a tap_b bench_rail powered={powered}
Xbias ibias_pin bias_on tap_a 0 bench_bias
Xclock clock_source clk tap_a 0 bench_clock

* ammeters for the supply and bias currents
Vidd tap_a vdd_dut 0
Vibias ibias_pin ibias 0
Xdut tap_a tap_b ibias clk en cal chop pump_en fine preset dec ready vdd_dut 0 tsuba

* controls through 1 kOhm, the output of a small standard cell
Ren en_s en 1k
Rcal cal_s cal 1k
Rchop chop_s chop 1k
Rpump pump_en_s pump_en 1k
Rpreset preset_s preset 1k
Rfine fine_s fine 1k
