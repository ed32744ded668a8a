* pump: pulse_gen driving cal_pump, preset from power-up and step tables
.include cells/cal_pump.sp
.include cells/pulse_gen.sp

.param vdd=1.8
.csparam vdd={vdd}

* A fine step is 3e-5 to 9e-5 of the storage voltage, far below the default reltol of 1e-3.
* At 1e-5 every step moves by under a tenth of itself when reltol is ten times tighter.
.options reltol=1e-5

* pulse_gen and cal_pump on their own supplies, bench buffers on vdd_bench
Vsupply_gen vdd_gen 0 pwl(0 0 100n {vdd})
Vsupply_pump vdd_pump 0 pwl(0 0 100n {vdd})
Vbench vdd_bench 0 pwl(0 0 100n {vdd})
Vss vss 0 0

* clock through two inverters
Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
Rclk clk_src clk_in 1k
XB1 clk_mid clk_in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2 clk_mid clk_in vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB3 clk clk_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB4 clk clk_mid vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Schedule
* Preset runs from cycle 10 to 138. Each block then forces the storage to its level and makes
* twelve decisions, with every control changing 1 ns after a falling edge. A fine block forces
* for 20 cycles instead of 2, because the fine pump's bias lines take about 100 ns to follow a
* jump of the common mode at ss_cold. The blocks, by the time pump_en rises:
*   1426 to 2066 ns   coarse, dec=0, both nodes at 0.44, 0.52, 0.60, 0.68 and 0.76 vdd
*   2406 to 3766 ns   fine, the same
*   3926, 4266 ns     coarse, then fine, dec=1 at vmid
*   4606, 4766 ns     fine, dec=0 then dec=1, vcal_p - vcal_n = 0.2 V about vmid
*   4926 to 5346 ns   no pulses: ready=0 (coarse), ready=0 (fine), pump_en=0, en=0
Ven en_src 0 pwl(0 0
+ 106n 0 106.1n {vdd} 5346n {vdd} 5346.1n 0 5466n 0 5466.1n {vdd})
Ren en_src en 1k
Vpreset preset_src 0 pwl(0 0 106n 0 106.1n {vdd} 1386n {vdd} 1386.1n 0)
Rpreset preset_src preset 1k
Vready ready_src 0 pwl(0 0
+ 106n 0 106.1n {vdd} 4906n {vdd} 4906.1n 0 5206n 0 5206.1n {vdd})
Rready ready_src ready 1k
Vfine fine_src 0 pwl(0 0
+ 2206n 0 2206.1n {vdd} 3906n {vdd} 3906.1n 0 4066n 0 4066.1n {vdd} 4906n {vdd} 4906.1n 0
+ 5066n 0 5066.1n {vdd})
Rfine fine_src fine 1k
Vdec dec_src 0 pwl(0 0
+ 3906n 0 3906.1n {vdd} 4406n {vdd} 4406.1n 0 4746n 0 4746.1n {vdd} 4906n {vdd} 4906.1n 0)
Rdec dec_src dec 1k
Vpump pump_src 0 pwl(0 0
+ 1426n 0 1426.1n {vdd} 1546n {vdd} 1546.1n 0 1586n 0 1586.1n {vdd} 1706n {vdd} 1706.1n 0
+ 1746n 0 1746.1n {vdd} 1866n {vdd} 1866.1n 0 1906n 0 1906.1n {vdd} 2026n {vdd} 2026.1n 0
+ 2066n 0 2066.1n {vdd} 2186n {vdd} 2186.1n 0 2406n 0 2406.1n {vdd} 2526n {vdd} 2526.1n 0
+ 2746n 0 2746.1n {vdd} 2866n {vdd} 2866.1n 0 3086n 0 3086.1n {vdd} 3206n {vdd} 3206.1n 0
+ 3426n 0 3426.1n {vdd} 3546n {vdd} 3546.1n 0 3766n 0 3766.1n {vdd} 3886n {vdd} 3886.1n 0
+ 3926n 0 3926.1n {vdd} 4046n {vdd} 4046.1n 0 4266n 0 4266.1n {vdd} 4386n {vdd} 4386.1n 0
+ 4606n 0 4606.1n {vdd} 4726n {vdd} 4726.1n 0 4766n 0 4766.1n {vdd} 4886n {vdd} 4886.1n 0
+ 4926n 0 4926.1n {vdd} 5046n {vdd} 5046.1n 0 5066n 0 5066.1n {vdd} 5186n {vdd} 5186.1n 0
+ 5346n 0 5346.1n {vdd} 5466n {vdd} 5466.1n 0)
Rpump pump_src pump_en 1k

* bench-side storage levels, connected by ideal switches while the pump is idle
Vset_p level_p 0 pwl(0 {0.440*vdd}
+ 1560n {0.440*vdd} 1561n {0.520*vdd} 1720n {0.520*vdd} 1721n {0.600*vdd} 1880n {0.600*vdd}
+ 1881n {0.680*vdd} 2040n {0.680*vdd} 2041n {0.760*vdd} 2200n {0.760*vdd} 2201n {0.440*vdd}
+ 2540n {0.440*vdd} 2541n {0.520*vdd} 2880n {0.520*vdd} 2881n {0.600*vdd} 3220n {0.600*vdd}
+ 3221n {0.680*vdd} 3560n {0.680*vdd} 3561n {0.760*vdd} 3900n {0.760*vdd} 3901n {0.600*vdd}
+ 4400n {0.600*vdd} 4401n {0.600*vdd + 0.1} 4900n {0.600*vdd + 0.1} 4901n {0.600*vdd})
Vset_n level_n 0 pwl(0 {0.440*vdd}
+ 1560n {0.440*vdd} 1561n {0.520*vdd} 1720n {0.520*vdd} 1721n {0.600*vdd} 1880n {0.600*vdd}
+ 1881n {0.680*vdd} 2040n {0.680*vdd} 2041n {0.760*vdd} 2200n {0.760*vdd} 2201n {0.440*vdd}
+ 2540n {0.440*vdd} 2541n {0.520*vdd} 2880n {0.520*vdd} 2881n {0.600*vdd} 3220n {0.600*vdd}
+ 3221n {0.680*vdd} 3560n {0.680*vdd} 3561n {0.760*vdd} 3900n {0.760*vdd} 3901n {0.600*vdd}
+ 4400n {0.600*vdd} 4401n {0.600*vdd - 0.1} 4900n {0.600*vdd - 0.1} 4901n {0.600*vdd})
Vforce force 0 pwl(0 0
+ 1406n 0 1406.1n 1 1426n 1 1426.1n 0 1566n 0 1566.1n 1 1586n 1 1586.1n 0 1726n 0 1726.1n 1
+ 1746n 1 1746.1n 0 1886n 0 1886.1n 1 1906n 1 1906.1n 0 2046n 0 2046.1n 1 2066n 1 2066.1n 0
+ 2206n 0 2206.1n 1 2406n 1 2406.1n 0 2546n 0 2546.1n 1 2746n 1 2746.1n 0 2886n 0 2886.1n 1
+ 3086n 1 3086.1n 0 3226n 0 3226.1n 1 3426n 1 3426.1n 0 3566n 0 3566.1n 1 3766n 1 3766.1n 0
+ 3906n 0 3906.1n 1 3926n 1 3926.1n 0 4066n 0 4066.1n 1 4266n 1 4266.1n 0 4406n 0 4406.1n 1
+ 4606n 1 4606.1n 0 4746n 0 4746.1n 1 4766n 1 4766.1n 0 4906n 0 4906.1n 1 4926n 1 4926.1n 0)
Sforce_p vcal_p level_p force 0 bench_switch
Sforce_n vcal_n level_n force 0 bench_switch
.model bench_switch sw vt=0.5 vh=0.1 ron=10 roff=1e16

* device under test
Xgen clk dec ready pump_en fine en chg_up_b chg_dn_b share fine_up fine_dn vdd_gen vss pulse_gen
Xpump vcal_p vcal_n chg_up_b chg_dn_b share fine_up fine_dn preset en vdd_pump vss cal_pump

* estimated wire loads between the cells, and the latch's calibration gates with their wires
Cwire_cu chg_up_b 0 4f
Cwire_cd chg_dn_b 0 4f
Cwire_sh share 0 3f
Cwire_up fine_up 0 3f
Cwire_dn fine_dn 0 3f
Cgate_p vcal_p 0 10f
Cgate_n vcal_n 0 10f

.ic v(vcal_p)=0 v(vcal_n)=0

.control
save v(vcal_p) v(vcal_n) v(clk) v(share) v(xpump.chg_up) v(xpump.chg_dn) v(fine_up) v(fine_dn) v(xpump.vmid)
save i(vsupply_gen) i(vsupply_pump)
tran 100p 5510n

* preset from 0 V
meas tran m_pre_p find v(vcal_p) at=1389n
meas tran m_pre_n find v(vcal_n) at=1389n
meas tran m_vmid avg v(xpump.vmid) from=5210n to=5330n
meas tran m_ipre avg i(vsupply_pump) from=1300n to=1380n
echo "vcal_preset_p = $&m_pre_p"
echo "vcal_preset_n = $&m_pre_n"
echo "vmid = $&m_vmid"
let preset_error = abs(m_pre_p - m_vmid)*1e3
echo "preset_error_mv = $&preset_error"

* Step tables: the mean move of each node over twelve decisions with dec=0 (p up, n down), in
* uV, at the level both nodes were forced to. pump_en rises at each time listed.
let index = 1
foreach t_on 1426e-9 1586e-9 1746e-9 1906e-9 2066e-9
  let t_first = $t_on + 6e-9
  let t_last = $t_on + 126e-9
  meas tran m_pa find v(vcal_p) at=$&t_first
  meas tran m_pb find v(vcal_p) at=$&t_last
  meas tran m_na find v(vcal_n) at=$&t_first
  meas tran m_nb find v(vcal_n) at=$&t_last
  let up = (m_pb - m_pa)/12*1e6
  let dn = (m_na - m_nb)/12*1e6
  echo "coarse_vstore_$&index = $&m_pa"
  echo "coarse_up_uv_$&index = $&up"
  echo "coarse_dn_uv_$&index = $&dn"
  let index = index + 1
end
let index = 1
foreach t_on 2406e-9 2746e-9 3086e-9 3426e-9 3766e-9
  let t_first = $t_on + 6e-9
  let t_last = $t_on + 126e-9
  meas tran m_pa find v(vcal_p) at=$&t_first
  meas tran m_pb find v(vcal_p) at=$&t_last
  meas tran m_na find v(vcal_n) at=$&t_first
  meas tran m_nb find v(vcal_n) at=$&t_last
  let up = (m_pb - m_pa)/12*1e6
  let dn = (m_na - m_nb)/12*1e6
  echo "fine_vstore_$&index = $&m_pa"
  echo "fine_up_uv_$&index = $&up"
  echo "fine_dn_uv_$&index = $&dn"
  let index = index + 1
end

* dec=1 at vmid: p steps down and n up
set pumps = ( coarse fine )
let index = 1
foreach t_on 3926e-9 4266e-9
  let t_first = $t_on + 6e-9
  let t_last = $t_on + 126e-9
  meas tran m_pa find v(vcal_p) at=$&t_first
  meas tran m_pb find v(vcal_p) at=$&t_last
  meas tran m_na find v(vcal_n) at=$&t_first
  meas tran m_nb find v(vcal_n) at=$&t_last
  let up = (m_nb - m_na)/12*1e6
  let dn = (m_pa - m_pb)/12*1e6
  set pump = $pumps[$&index]
  echo "{$pump}_up_uv_dec1 = $&up"
  echo "{$pump}_dn_uv_dec1 = $&dn"
  let index = index + 1
end

* Fine pump at a storage difference of 0.2 V. A pump that leaks towards a reference widens the
* difference by less than it narrows it, and fine_leak_f is that share, as f = D / (2 delta) is
* for a ratio pump.
let vcal_diff = v(vcal_p) - v(vcal_n)
meas tran m_da find vcal_diff at=4612n
meas tran m_db find vcal_diff at=4732n
meas tran m_dc find vcal_diff at=4772n
meas tran m_dd find vcal_diff at=4892n
let widen = (m_db - m_da)/12*1e6
let narrow = (m_dc - m_dd)/12*1e6
let fine_leak_f = (narrow - widen)/(narrow + widen)
echo "fine_widen_uv_d200 = $&widen"
echo "fine_narrow_uv_d200 = $&narrow"
echo "fine_leak_f = $&fine_leak_f"

* No pulses: the largest move of either node, and of their difference, over each idle block.
* With en=0 both nodes move together by about 1 mV as the sense tails turn off.
set idles = ( ready0_coarse ready0_fine pump0 en0 )
let index = 1
foreach t_on 4926e-9 5066e-9 5206e-9 5346e-9
  let t_first = $t_on + 6e-9
  let t_last = $t_on + 126e-9
  meas tran m_pa find v(vcal_p) at=$&t_first
  meas tran m_pb find v(vcal_p) at=$&t_last
  meas tran m_na find v(vcal_n) at=$&t_first
  meas tran m_nb find v(vcal_n) at=$&t_last
  let move_p = abs(m_pb - m_pa)
  let move_n = abs(m_nb - m_na)
  let still = (move_p + move_n + abs(move_p - move_n))/2*1e6
  let still_diff = abs((m_pb - m_pa) - (m_nb - m_na))*1e6
  set idle = $idles[$&index]
  echo "still_{$idle}_uv = $&still"
  echo "still_{$idle}_diff_uv = $&still_diff"
  let index = index + 1
end
meas tran m_idle_share max v(share) from=4932n to=5500n
meas tran m_idle_up_charge max v(xpump.chg_up) from=4932n to=5500n
meas tran m_idle_dn_charge max v(xpump.chg_dn) from=4932n to=5500n
let m_idle_charge = (m_idle_up_charge + m_idle_dn_charge + abs(m_idle_up_charge - m_idle_dn_charge))/2
meas tran m_idle_up max v(fine_up) from=4932n to=5500n
meas tran m_idle_dn max v(fine_dn) from=4932n to=5500n
let idle_coarse = (m_idle_share + m_idle_charge + abs(m_idle_share - m_idle_charge))/2
let idle_fine = (m_idle_up + m_idle_dn + abs(m_idle_up - m_idle_dn))/2
let idle_pulse = (idle_coarse + idle_fine + abs(idle_coarse - idle_fine))/2
echo "idle_pulse_v = $&idle_pulse"

* supply current of each cell, pumping every cycle (coarse, then fine) and idle
meas tran m_gen_coarse avg i(vsupply_gen) from=1750n to=1870n
meas tran m_pump_coarse avg i(vsupply_pump) from=1750n to=1870n
meas tran m_gen_fine avg i(vsupply_gen) from=3090n to=3210n
meas tran m_pump_fine avg i(vsupply_pump) from=3090n to=3210n
meas tran m_gen_idle avg i(vsupply_gen) from=5210n to=5330n
meas tran m_pump_idle avg i(vsupply_pump) from=5210n to=5330n
let idd_gen_coarse = -m_gen_coarse*1e6
let idd_pump_coarse = -m_pump_coarse*1e6
let idd_gen_fine = -m_gen_fine*1e6
let idd_pump_fine = -m_pump_fine*1e6
let idd_gen_idle = -m_gen_idle*1e6
let idd_pump_idle = -m_pump_idle*1e6
let idd_preset = -m_ipre*1e6
echo "idd_pulse_gen_coarse_ua = $&idd_gen_coarse"
echo "idd_cal_pump_coarse_ua = $&idd_pump_coarse"
echo "idd_pulse_gen_fine_ua = $&idd_gen_fine"
echo "idd_cal_pump_fine_ua = $&idd_pump_fine"
echo "idd_pulse_gen_idle_ua = $&idd_gen_idle"
echo "idd_cal_pump_idle_ua = $&idd_pump_idle"
echo "idd_cal_pump_preset_ua = $&idd_preset"

* pulse timing in a coarse and a fine cycle, with sentinels because a failed meas keeps its value
let half = vdd/2
let m_share_off = -1
let m_up_off = -1
meas tran m_fall when v(clk)=$&half fall=1 td=1800n
meas tran m_chg_on when v(xpump.chg_up)=$&half rise=1 td=$&m_fall
meas tran m_chg_off when v(xpump.chg_up)=$&half fall=1 td=$&m_fall
meas tran m_share_on when v(share)=$&half rise=1 td=$&m_fall
meas tran m_share_off when v(share)=$&half fall=1 td=$&m_fall
if m_share_off gt 0
  let share_end = (m_share_off - m_fall)*1e9
  let charge_width = (m_chg_off - m_chg_on)*1e9
  let gap = (m_share_on - m_chg_off)*1e9
  let share_width = (m_share_off - m_share_on)*1e9
  echo "share_end_ns = $&share_end"
  echo "charge_width_ns = $&charge_width"
  echo "gap_ns = $&gap"
  echo "share_width_ns = $&share_width"
end
meas tran m_fall_fine when v(clk)=$&half fall=1 td=3100n
meas tran m_up_on when v(fine_up)=$&half rise=1 td=$&m_fall_fine
meas tran m_up_off when v(fine_up)=$&half fall=1 td=$&m_fall_fine
if m_up_off gt 0
  let fine_end = (m_up_off - m_fall_fine)*1e9
  let fine_width = (m_up_off - m_up_on)*1e9
  echo "fine_end_ns = $&fine_end"
  echo "fine_width_ns = $&fine_width"
end
.endc

.end
