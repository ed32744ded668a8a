* testbench parts shared by the top-level benches

* Supply with a 100 ns ramp and 0.5 Ohm source resistance. The sensor's own supply joins rail_a,
* upstream of the segment, so its current never flows through the segment it measures. powered=1
* starts the supply at vdd, for a deck that sets node voltages with .ic.
.subckt bench_rail rail_a rail_b powered=0
Vsupply source 0 pwl(0 {powered * vdd} 100n {vdd})
Rsource source rail_a 0.5
* segment: 16 squares of metal 1, about 2 Ohm
Rseg rail_a rail_b sky130_fd_pr__res_generic_m1 w=2 l=32
.ends bench_rail

* 10 uA bias from a pfet mirror on the supply (38k sets 10 uA into an nfet diode at tt); bias_on low
* opens it for power-down
.subckt bench_bias ibias bias_on vdd vss
Rset gate_n vss 38k
XMset gate_n gate_n vdd_sw vdd sky130_fd_pr__pfet_01v8 L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMout ibias gate_n vdd_sw vdd sky130_fd_pr__pfet_01v8 L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsw vdd_sw bias_off vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMinv_n bias_off bias_on vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinv_p bias_off bias_on vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_bias

* two inverters between the clock source and the sensor
.subckt bench_clock clk_in clk vdd vss
XMn1 clk_b clk_in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1 clk_b clk_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn2 clk clk_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp2 clk clk_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bench_clock
