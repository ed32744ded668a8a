* conversion: 512 counted decisions at +200 uV and 512 at -200 uV, sequencer in d_cosim, read by scan
.param vin_uv=200
.param conversions=1
.model bench_logic d_cosim simulation="$ROOT/build/cosim/conversion/bench.so"
.include benches/whole_frame.sp
.end
