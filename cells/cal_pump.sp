* cal_pump: calibration storage with coarse ratio pumps and fine fixed-charge pumps
.subckt cal_pump vcal_p vcal_n chg_up_b chg_dn_b share fine_up fine_dn preset en vdd vss

* control inverters
* en, preset and the active-low charge lines drive one polarity of their switches directly, and
* one inverter makes the other. share and the fine lines keep two inverters each, because the
* charge that the storage-side share switches and the fine pump's long devices inject depends on
* the edge order and rate at their gates and source ends.
XIA1 en_b en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nfets, pfets twice as wide for matched edges
XIA2 en_b en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIB1 preset_b preset vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIB2 preset_b preset vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

XIC1 share_b share vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIC2 share_b share vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIC3 share_t share_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIC4 share_t share_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

XID1 chg_up chg_up_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XID2 chg_up chg_up_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIE1 chg_dn chg_dn_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIE2 chg_dn chg_dn_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

XIH1 up_b fine_up vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIH2 up_b fine_up vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIH3 up_t up_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIH4 up_t up_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

XIJ1 dn_b fine_dn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIJ2 dn_b fine_dn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIJ3 dn_t dn_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIJ4 dn_t dn_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reference divider
* vhi, vmid and vlo at 0.80, 0.60 and 0.40 of vdd, 225 kOhm for 8 uA. delta = 0.2 vdd sets the
* coarse pump's end of range: at 0.12 vdd the drawn core's k_cal of 0.052 at ss_hot left 20 mV
* beyond any alpha.
XMH top en_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3.7 kOhm, counted in the top segment
XR1 top vhi vss sky130_fd_pr__res_high_po_0p35 l=40.55
XR2 vhi vmid vss sky130_fd_pr__res_high_po_0p35 l=44.27
XR3 vmid vlo vss sky130_fd_pr__res_high_po_0p35 l=44.27
XR4 vlo bottom vss sky130_fd_pr__res_high_po_0p35 l=87.5
XMF bottom en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2.0 kOhm, counted in the bottom segment
XCH vhi vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF; a coarse charge still pulls vhi and vlo by 21 to 43 mV and 10 to 19 mV on average, which the measured alphas include
XCL vlo vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* preset driver
* The divider scaled by 8 at vmid, so the preset level tracks vmid at every corner. It draws
* 64 uA while preset is high.
XMPP preset_top preset_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 copies of the divider's own switch, a wider device has another threshold
XRP1 preset_top preset_upper vss sky130_fd_pr__res_high_po_0p35 l=4.455
XRP2 preset_upper vmid vss sky130_fd_pr__res_high_po_0p35 l=4.455
XRP3 vmid preset_lower1 vss sky130_fd_pr__res_high_po_0p35 l=4.603
XRP4 preset_lower1 preset_lower2 vss sky130_fd_pr__res_high_po_0p35 l=4.603
XRP5 preset_lower2 preset_bottom vss sky130_fd_pr__res_high_po_0p35 l=4.603
XMPN preset_bottom preset vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* fine pump bias
XMB ref_top en_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the divider's switch
XRB ref_top nbias vss sky130_fd_pr__res_high_po_0p35 l=520 $ 2 uA at tt
XNB nbias nbias vss vss sky130_fd_pr__nfet_01v8 L=4 W=0.96 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ 2.3 tail widths, so 0.87 uA a pair. This sets the fine charge: with four widths the noisy first calibration left 388 uV (model, ss_hot)
XNTA tail_a nbias vss vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNTB tail_b nbias vss vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* common-mode sense
* The fine pump has no pull towards a reference, so any difference between its source and
* sink charges would walk the common mode of the storage away over a conversion. One pair for
* each storage node compares it with vmid. The two outputs add, so a storage difference cancels
* and only the common mode moves the fine currents: the sinks follow cm_hi and the sources
* cm_lo, which pulls the common mode back to vmid while the fine pump runs.
XCA1 cm_hi vcal_p tail_a vss sky130_fd_pr__nfet_01v8_lvt L=8 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, for about 0.15 V of overdrive and a pair linear over the calibration range; lvt for tail headroom at ss_cold
XCA2 cm_lo vmid tail_a vss sky130_fd_pr__nfet_01v8_lvt L=8 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB1 cm_hi vcal_n tail_b vss sky130_fd_pr__nfet_01v8_lvt L=8 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB2 cm_lo vmid tail_b vss sky130_fd_pr__nfet_01v8_lvt L=8 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPL cm_lo cm_lo vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1.7 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ 4 source widths, 0.21 uA a source; lvt keeps the pair drains above their tails at ss_cold. Wider fine sources kick this line harder and left up and down steps 24 to 52% apart
XPH cm_hi cm_hi vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1.7 ad=0.493 as=0.493 pd=3.98 ps=3.98
XPT nsnk cm_hi vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=0.78 ad=0.2262 as=0.2262 pd=2.14 ps=2.14 $ 0.40 uA, so a sink carries 0.93 of a source's current, which balances their charges at vmid
XNS nsnk nsnk vss vss sky130_fd_pr__nfet_01v8 L=4 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two sink widths, for a faster bias line
XDL cm_lo vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds the bias lines against the kick of each fine pulse
XDS nsnk vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Every device on the storage is long and stacked, for low leakage. The switches are lvt
* transmission gates, because standard devices do not pass mid-rail at 1.62 V and -40 C.

* p side
XCP vcal_p vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2.0 pF

XSP1 vcal_p preset preset_mid_p vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, 20 to 60 kOhm, settle the storage well within 128 cycles
XSP2 vcal_p preset_b preset_mid_p vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP3 preset_mid_p preset vmid vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP4 preset_mid_p preset_b vmid vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* coarse pump: charge to vhi or vlo, then share with the storage
XXP pump_p vss sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75 $ 17 fF and 4.5 fF of switches; alpha 0.0070 up and 0.0080 down at tt, 0.0052 to 0.0088 over the corners as the share settles
XHP1 pump_p chg_up vhi vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ 1.5 times minimum with the capacitor, so it charges as far as the 11 fF one did
XHP2 pump_p chg_up_b vhi vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.63 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XLP1 pump_p chg_dn vlo vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XLP2 pump_p chg_dn_b vlo vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.63 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XTP1 vcal_p share_t share_mid_p vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.63 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ two in series, as narrow as settles the 17 fF share within the 1.5 ns pulse at ss_hot
XTP2 vcal_p share_b share_mid_p vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.63 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XTP3 share_mid_p share_t pump_p vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.63 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XTP4 share_mid_p share_b pump_p vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.63 ad=0.1827 as=0.1827 pd=1.84 ps=1.84

* Fine pump: a current source and a sink whose source ends are the local inverters' outputs.
* Each idles with its source at the opposite rail, so the long device is off, and no node on
* the storage is reset to a reference: the charge does not depend on vcal. Do not insert a
* switch between the inverter and the long device. Its gate kick lands on the floating node
* between them and then flows into the storage.
XFSP vcal_p cm_lo up_t vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.21 uA for the 1.5 ns pulse, 0.27 fC at tt (0.17 at ss_hot, 0.42 at ff_hot), 18 times below a coarse step at tt (13 to 23)
XFKP vcal_p nsnk dn_b vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* n side, as the p side
XCN vcal_n vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

XSN1 vcal_n preset preset_mid_n vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN2 vcal_n preset_b preset_mid_n vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN3 preset_mid_n preset vmid vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN4 preset_mid_n preset_b vmid vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

XXN pump_n vss sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
XHN1 pump_n chg_dn vhi vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XHN2 pump_n chg_dn_b vhi vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.63 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XLN1 pump_n chg_up vlo vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XLN2 pump_n chg_up_b vlo vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.63 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XTN1 vcal_n share_t share_mid_n vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.63 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XTN2 vcal_n share_b share_mid_n vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.63 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XTN3 share_mid_n share_t pump_n vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.63 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XTN4 share_mid_n share_b pump_n vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.63 ad=0.1827 as=0.1827 pd=1.84 ps=1.84

XFSN vcal_n cm_lo dn_t vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFKN vcal_n nsnk up_b vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends cal_pump
