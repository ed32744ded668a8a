* cal_pump: calibration storage with reference-level charge pumps
.subckt cal_pump vcal_p vcal_n chg_hi_p chg_lo_p chg_hi_n chg_lo_n share preset en vdd vss

* control inverters
* minimum nfets; pfets at twice the width so that both switch gates move together
XIA1 en_b en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIA2 en_b en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIA3 en_t en_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIA4 en_t en_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

XIB1 preset_b preset vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIB2 preset_b preset vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIB3 preset_t preset_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIB4 preset_t preset_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

XIC1 share_b share vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIC2 share_b share vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIC3 share_t share_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIC4 share_t share_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

XID1 hi_p_b chg_hi_p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XID2 hi_p_b chg_hi_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XID3 hi_p_t hi_p_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XID4 hi_p_t hi_p_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

XIE1 lo_p_b chg_lo_p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIE2 lo_p_b chg_lo_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIE3 lo_p_t lo_p_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIE4 lo_p_t lo_p_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

XIF1 hi_n_b chg_hi_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIF2 hi_n_b chg_hi_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIF3 hi_n_t hi_n_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIF4 hi_n_t hi_n_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

XIG1 lo_n_b chg_lo_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIG2 lo_n_b chg_lo_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIG3 lo_n_t lo_n_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIG4 lo_n_t lo_n_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reference divider
* vhi, vmid and vlo at 0.72, 0.60 and 0.48 of vdd, 225 kOhm for 8 uA
* header (3.7 kOhm) and footer (2.0 kOhm) are counted in the top and bottom segments
XMH top en_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR1 top vhi vss sky130_fd_pr__res_high_po_0p35 l=58.67
XR2 vhi vmid vss sky130_fd_pr__res_high_po_0p35 l=26.17
XR3 vmid vlo vss sky130_fd_pr__res_high_po_0p35 l=26.17
XR4 vlo bottom vss sky130_fd_pr__res_high_po_0p35 l=105.6
XMF bottom en_t vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* 200 fF holds vhi and vlo within a few mV while a pump capacitor charges
XCH vhi vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCL vlo vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* preset driver
* the divider scaled by 8 at vmid, so that the preset level tracks vmid at every corner
* switches as 8 copies of the divider's own, since a wider device has another threshold
* 64 uA while preset is high
XMPP preset_top preset_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP1 preset_top preset_upper vss sky130_fd_pr__res_high_po_0p35 l=4.455
XRP2 preset_upper vmid vss sky130_fd_pr__res_high_po_0p35 l=4.455
XRP3 vmid preset_lower1 vss sky130_fd_pr__res_high_po_0p35 l=4.603
XRP4 preset_lower1 preset_lower2 vss sky130_fd_pr__res_high_po_0p35 l=4.603
XRP5 preset_lower2 preset_bottom vss sky130_fd_pr__res_high_po_0p35 l=4.603
XMPN preset_bottom preset_t vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Every switch is one lvt transmission gate, because standard devices do not pass
* mid-rail at 1.62 V and -40 C. Off devices sit near Vgs = -1 V, so junction leakage
* dominates and a stack or a longer channel would not cut it; either would add
* channel charge, which the share switch dumps on the storage every decision.

* p side
* 2.0 pF storage
XCP vcal_p vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* preset switch at W=1, L=0.5, 10 to 30 kOhm, settles the storage well within 128 cycles
XSP1 vcal_p preset_t vmid vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP2 vcal_p preset_b vmid vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pump capacitor of 2.6 fF plus about 2.3 fF of switch junctions and overlaps, alpha 0.0025
XXP pump_p vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
* charge and share switches at minimum size for the least junction and channel charge
XHP1 pump_p hi_p_t vhi vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHP2 pump_p hi_p_b vhi vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLP1 pump_p lo_p_t vlo vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLP2 pump_p lo_p_b vlo vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP1 vcal_p share_t pump_p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP2 vcal_p share_b pump_p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* n side, as the p side
XCN vcal_n vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XSN1 vcal_n preset_t vmid vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN2 vcal_n preset_b vmid vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XXN pump_n vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XHN1 pump_n hi_n_t vhi vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHN2 pump_n hi_n_b vhi vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLN1 pump_n lo_n_t vlo vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLN2 pump_n lo_n_b vlo vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN1 vcal_n share_t pump_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN2 vcal_n share_b pump_n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends cal_pump
