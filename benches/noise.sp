* noise: preamp and latch noise referred to the tap, .noise estimate on the whole sensor
.param vin_uv=0
.param conversions=0
.model bench_logic d_cosim simulation="$ROOT/build/cosim/whole/bench.so"
.include benches/whole_frame.sp
.end
