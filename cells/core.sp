* tsuba core: preamp and latch
.include preamp.sp
.include latch.sp

.subckt core in_p in_n vcal_p vcal_n clk ibias en dec ready vdd vss
Xpreamp in_p in_n pre_p pre_n ibias en vdd vss preamp
Xlatch pre_p pre_n vcal_p vcal_n clk dec ready vdd vss latch

* wire estimates, preamp outputs to the latch inputs, about 30 um
Cw_pre_p pre_p vss 3f
Cw_pre_n pre_n vss 3f
.ends core
