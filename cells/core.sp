* tsuba core: the matched devices of the preamp and the latch, drawn in common centroid
.subckt core in_p in_n pre_p pre_n pair_tail vcal_p vcal_n clk_int clk_b regen_p regen_n vdd vss

* preamp input pair
* 60 um2 a side gives about 1 mV offset sigma. L=1.25 rather than 1 keeps
* drain capacitance down for the 200 MHz pole at the cost of 6% gain.
XIP1 pre_n in_p pair_tail vss sky130_fd_pr__nfet_01v8_lvt L=1.25 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XIP2 pre_n in_p pair_tail vss sky130_fd_pr__nfet_01v8_lvt L=1.25 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XIP3 pre_n in_p pair_tail vss sky130_fd_pr__nfet_01v8_lvt L=1.25 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XIP4 pre_n in_p pair_tail vss sky130_fd_pr__nfet_01v8_lvt L=1.25 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XIN1 pre_p in_n pair_tail vss sky130_fd_pr__nfet_01v8_lvt L=1.25 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XIN2 pre_p in_n pair_tail vss sky130_fd_pr__nfet_01v8_lvt L=1.25 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XIN3 pre_p in_n pair_tail vss sky130_fd_pr__nfet_01v8_lvt L=1.25 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XIN4 pre_p in_n pair_tail vss sky130_fd_pr__nfet_01v8_lvt L=1.25 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* tail switch
XMtail tail clk_int vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ keeps the tail near vss so vcal sets the calibration overdrive

* calibration pair, two fingers a side
XMcal_p1 stack_p vcal_p tail vss sky130_fd_pr__nfet_01v8 L=0.4 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 12x the input W/L gives kcal of 0.6 (tt) to 1.1 (ss cold) at the latch input
XMcal_p2 stack_p vcal_p tail vss sky130_fd_pr__nfet_01v8 L=0.4 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcal_n1 stack_n vcal_n tail vss sky130_fd_pr__nfet_01v8 L=0.4 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcal_n2 stack_n vcal_n tail vss sky130_fd_pr__nfet_01v8 L=0.4 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The stack nodes charge in subthreshold during reset and keep the last decision's imbalance
* for several ns, which showed as 1.5 mV of hysteresis, so we short them until the edge.
XMeq stack_p clk_b stack_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens before the tail turns on. At W=0.42 it is near threshold at the 0.66 V stack level at ss_cold and left the extracted stack nodes 0.8 to 1.1 mV apart at the edge

* input pair, two fingers a side
XMin_p1 integ_p pre_p stack_p vss sky130_fd_pr__nfet_01v8 L=1.2 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.4 um2 a side for 3 mV offset, under 20 fF input
XMin_p2 integ_p pre_p stack_p vss sky130_fd_pr__nfet_01v8 L=1.2 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMin_n1 integ_n pre_n stack_n vss sky130_fd_pr__nfet_01v8 L=1.2 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMin_n2 integ_n pre_n stack_n vss sky130_fd_pr__nfet_01v8 L=1.2 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* After a decision the winner's integration node hangs on its regenerating node through the
* cross-coupled nfet and the loser's does not, so the two charged apart at reset and kicked the
* preamp outputs by tens of mV, which ss_cold did not settle by the next edge. We short them
* through reset. An nfet, because both nodes start from vss.
XMeq_i integ_p clk_b integ_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W=1 left 4.4 uV of memory at ss_cold, W=2 2.2 uV

* Kickback neutralisers. As the latch resolves, the winner's regenerating node dumps charge into
* its integration node through the cross-coupled nfet, and the input pair's gate carries that bump
* to its own preamp output only. The extracted preamp outputs (29.6 fF of wiring) had not settled
* by the next edge at ss_cold, which read as 13.9 uV of memory leaning away from the last decision.
* Each integration node now also drives the other side's preamp output, so the bump is common mode.
XMnt_p integ_p pre_n integ_p vss sky130_fd_pr__nfet_01v8 L=0.72 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.72 um2, against 2.4 um2 of input pair a side. 0.6 um2 left 12 uV at ss_hot, 1.2 um2 read +14 uV at ss_cold
XMnt_n integ_n pre_p integ_n vss sky130_fd_pr__nfet_01v8 L=0.72 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integration capacitors
XMcint_p vss integ_p vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 4 fF, lowers the sampled kT/C noise
XMcint_n vss integ_n vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cross-coupled pair. Low-Vt devices keep both halves conducting at the balance point at
* 1.62 V and -40 C, where regular pfets are off and regeneration slows to about 160 ps.
XMxn_p1 regen_p regen_n integ_p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.75 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ short for speed, its offset is divided by the integration gain
XMxn_p2 regen_p regen_n integ_p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.75 ad=0.22 as=0.22 pd=2.08 ps=2.08
XMxn_n1 regen_n regen_p integ_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.75 ad=0.22 as=0.22 pd=2.08 ps=2.08
XMxn_n2 regen_n regen_p integ_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.75 ad=0.22 as=0.22 pd=2.08 ps=2.08
XMxp_p1 regen_p regen_n vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum L of the low-Vt pfet
XMxp_p2 regen_p regen_n vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMxp_n1 regen_n regen_p vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMxp_n2 regen_n regen_p vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset to vdd
XMrst_rp regen_p clk_int vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.75 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ restores a full swing in well under 1 ns
XMrst_rn regen_n clk_int vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.75 ad=0.22 as=0.22 pd=2.08 ps=2.08
XMrst_ip integ_p clk_int vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.75 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ W=0.5 left the extracted integration nodes 0.2 to 0.4 mV apart at the edge at ss_cold
XMrst_in integ_n clk_int vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.75 ad=0.22 as=0.22 pd=2.08 ps=2.08

.ends core
