* tsuba-drop tap network
.subckt tap_network tap_a tap_b out_p out_n cal chop vdd vss

* control decode
XCALP cal_b cal vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two clamp gates, about 20 fF
XCALN cal_b cal vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCHP1 chop_b chop vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XCHN1 chop_b chop vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCHP2 chop_d chop_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCHN2 chop_d chop_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* switch enables
* Each enable is a three-input nor that also waits for the other enable to
* fall, so the straight and crossed pairs do not overlap and the taps are
* not shorted through them when chop toggles.
XSNP1 straight_m1 cal vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um for the three-high stack
XSNP2 straight_m2 chop_d straight_m1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSNP3 straight_on cross_on straight_m2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSNN1 straight_on cal vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSNN2 straight_on chop_d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSNN3 straight_on cross_on vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCNP1 cross_m1 cal vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um for the three-high stack
XCNP2 cross_m2 chop_b cross_m1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCNP3 cross_on straight_on cross_m2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCNN1 cross_on cal vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCNN2 cross_on chop_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCNN3 cross_on straight_on vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* switch gate drivers
XSDP straight_gate straight_on vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two switch gates, about 20 fF
XSDN straight_gate straight_on vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCDP cross_gate cross_on vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two switch gates, about 20 fF
XCDN cross_gate cross_on vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pass and chop switches
* About 550 ohm each at tt, so with the filter and the preamp input the tap
* time constant is near 0.5 ns. Minimum L keeps the channel charge near 8 fC.
* When chop toggles, each output loses one switch and gains the other, so
* most of that charge cancels.
XSA out_p straight_gate tap_a vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XSB out_n straight_gate tap_b vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XXA out_n cross_gate tap_a vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XXB out_p cross_gate tap_b vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* calibration clamps
* Each output is clamped to vdd through a copy of its pass switch, so the preamp sees the same
* source impedance while calibrating as while measuring. The latch's kick reaches the inputs
* through the pair, and with a weaker clamp and a short between the outputs the calibration
* settled 0.2 to 0.6 mV off at a 20 mV offset.
XKP out_p cal_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ as XSA
XKN out_n cal_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* low-pass capacitors, 0.5 pF each
XFP out_p vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 $ with about 0.4 pF of preamp input, kT/C near 70 uV a side
XFN out_n vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5

.ends tap_network
