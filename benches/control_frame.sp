* block-sequence testbench frame: the sensor on a rail segment, controls from timed sources
* The including deck drives clock_source, bias_on, the *_s control nodes and the load on tap_b, and
* sets powered (1 starts the supply at vdd).
.include cells/tsuba.sp
Xdut tap_a tap_b ibias clk en cal chop pump_en fine preset dec ready vdd_dut 0 tsuba
.include benches/control_parts.sp
