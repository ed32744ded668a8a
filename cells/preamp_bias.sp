* tsuba preamp bias: tail mirror, load replica, triode loads and power-down
.subckt preamp_bias ibias en pre_p pre_n pair_tail vdd vss

* enable
XENP enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static load only
XENN enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* bias mirror
* The load drop follows the ratio of tail to replica current, so all three
* share L=4 at 0.2 V overdrive to hold that ratio to about 1% under mismatch.
XBD ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA diode
XBT pair_tail ibias vss vss sky130_fd_pr__nfet_01v8 L=4 W=44 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74 $ 5.5x, 55 uA tail
XBR vb ibias vss vss sky130_fd_pr__nfet_01v8 L=4 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ 0.69x, a quarter of one side
XBO ibias enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off: sinks ibias at about 25 mV

* load replica
* The replica finger carries a quarter of one side's current at the loads'
* gate voltage, so each of the four load fingers drops the same voltage. The
* diode under it holds that drop at a fixed fraction of the overdrive, so it
* ignores vdd and |Vt| and moves only with mobility (0.27 to 0.35 V over
* corners). There is no amplifier loop and no start-up state.
XRT replica vb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ copy of one load finger
XRD replica_d vb replica vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=1.8 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ 2.6x the finger sets the drop near 0.3 V
XRS replica_d en vb vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the stack in power-down
XRO vb enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off: loads fully on, outputs at vdd

* triode loads, about 7 uA a finger
XLP1 pre_p vb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ L=1 trades offset against drain load
XLP2 pre_p vb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XLP3 pre_p vb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XLP4 pre_p vb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XLN1 pre_n vb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XLN2 pre_n vb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XLN3 pre_n vb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XLN4 pre_n vb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98

.ends preamp_bias
