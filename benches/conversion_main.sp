* conversion at the product's sequencer values: 512 counted decisions at +200 uV and 512 at -200 uV
.param vin_uv=200
.param conversions=1
.model bench_logic d_cosim simulation="$ROOT/build/cosim/main/bench.so"
.include benches/whole_frame.sp
.end
