* whole circuit: 64 counted decisions at +2 mV and 64 at -2 mV, sequencer in d_cosim, read by scan
.param vin_uv=2000
.param conversions=1
.model bench_logic d_cosim simulation="$ROOT/build/cosim/whole/bench.so"
.include benches/whole_frame.sp
.end
