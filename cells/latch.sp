* tsuba latch: stochastic sensor with series calibration nfets, hold latch and ready flag

.subckt latch pre_p pre_n vcal_p vcal_n clk dec ready vdd vss

* clock buffer
XMck1n clk_b clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, light load on the clock spine
XMck1p clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMck2n clk_int clk_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the tail and four reset gates, about 15 fF
XMck2p clk_int clk_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail switch
XMtail tail clk_int vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ keeps the tail near vss so vcal sets the calibration overdrive

* calibration pair, two fingers a side
XMcal_p1 stack_p vcal_p tail vss sky130_fd_pr__nfet_01v8 L=0.4 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 12x the input W/L gives kcal of 0.6 (tt) to 1.1 (ss cold) at the latch input
XMcal_p2 stack_p vcal_p tail vss sky130_fd_pr__nfet_01v8 L=0.4 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcal_n1 stack_n vcal_n tail vss sky130_fd_pr__nfet_01v8 L=0.4 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcal_n2 stack_n vcal_n tail vss sky130_fd_pr__nfet_01v8 L=0.4 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The stack nodes charge in subthreshold during reset and keep the last decision's imbalance
* for several ns, which showed as 1.5 mV of hysteresis, so we short them until the edge.
XMeq stack_p clk_b stack_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, opens before the tail turns on

* input pair, two fingers a side
XMin_p1 integ_p pre_p stack_p vss sky130_fd_pr__nfet_01v8 L=1.2 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.4 um2 a side for 3 mV offset, under 20 fF input
XMin_p2 integ_p pre_p stack_p vss sky130_fd_pr__nfet_01v8 L=1.2 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMin_n1 integ_n pre_n stack_n vss sky130_fd_pr__nfet_01v8 L=1.2 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMin_n2 integ_n pre_n stack_n vss sky130_fd_pr__nfet_01v8 L=1.2 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
XMrst_ip integ_p clk_int vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ small, its drain loads the integration node
XMrst_in integ_n clk_int vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* Winner flags. Both regenerating nodes dip together before they split, so these inverters
* switch low (strong nfet, weak pfet) and stay quiet during the common dip.
XMwin_pn win_p regen_p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMwin_pp win_p regen_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMwin_nn win_n regen_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMwin_np win_n regen_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold latch, NOR pair
XMq_n1 hold win_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMq_n2 hold hold_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMq_p1 q_mid win_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x for the series stack
XMq_p2 hold hold_b q_mid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMqb_n1 hold_b win_p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMqb_n2 hold_b hold vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMqb_p1 qb_mid win_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMqb_p2 hold_b hold qb_mid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26

* dec buffer
XMd1n dec_b hold vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, keeps the hold latch fast
XMd1p dec_b hold vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMd2n dec dec_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives about 20 fF of wire and logic
XMd2p dec dec_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ready: XOR of the winner flags as an AOI22, then a buffer
XMlose_pn lose_p win_p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMlose_pp lose_p win_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMlose_nn lose_n win_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMlose_np lose_n win_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMx_n1 split win_p x_both vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMx_n2 x_both win_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMx_n3 split lose_p x_none vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMx_n4 x_none lose_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMx_p1 x_up win_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x for the series stack
XMx_p2 x_up win_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMx_p3 split lose_p x_up vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMx_p4 split lose_n x_up vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMr1n ready_b split vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMr1p ready_b split vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMr2n ready ready_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the pulse generator and its wire
XMr2p ready ready_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.49 as=0.49 pd=4.26 ps=4.26

.ends latch
