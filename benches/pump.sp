* pump: pulse_gen driving cal_pump, preset from power-up and step tables
.include cells/cal_pump.sp
.include cells/pulse_gen.sp

.param vdd=1.8
.csparam vdd={vdd}

* a step is 5e-4 of the storage voltage, under the default reltol of 1e-3
.options reltol=1e-5

* cells on vdd, bench buffers on vdd_bench
Vdut vdd 0 pwl(0 0 100n {vdd})
Vbench vdd_bench 0 pwl(0 0 100n {vdd})
Vss vss 0 0

* clock through two inverters
Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
Rclk clk_src clk_in 1k
XB1 clk_mid clk_in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2 clk_mid clk_in vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB3 clk clk_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB4 clk clk_mid vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* controls, each changing 1 ns after a falling edge
* Preset runs from cycle 10 to 138. Each of the five levels then takes 16 cycles, two
* forced and twelve pumped with dec=0, followed by twelve cycles with dec=1 at vmid and
* twelve each with ready=0, pump_en=0 and en=0.
Ven en_src 0 pwl(0 0 106n 0 106.1n {vdd} 2636n {vdd} 2636.1n 0 2756n 0 2756.1n {vdd})
Ren en_src en 1k
Vpreset preset_src 0 pwl(0 0 106n 0 106.1n {vdd} 1386n {vdd} 1386.1n 0)
Rpreset preset_src preset 1k
Vready ready_src 0 pwl(0 0 106n 0 106.1n {vdd} 2386n {vdd} 2386.1n 0 2506n 0 2506.1n {vdd})
Rready ready_src ready 1k
Vdec dec_src 0 pwl(0 0 2206n 0 2206.1n {vdd} 2346n {vdd} 2346.1n 0)
Rdec dec_src dec 1k
Vpump pump_src 0 pwl(0 0
+ 1426n 0 1426.1n {vdd} 1546n {vdd} 1546.1n 0
+ 1586n 0 1586.1n {vdd} 1706n {vdd} 1706.1n 0
+ 1746n 0 1746.1n {vdd} 1866n {vdd} 1866.1n 0
+ 1906n 0 1906.1n {vdd} 2026n {vdd} 2026.1n 0
+ 2066n 0 2066.1n {vdd} 2186n {vdd} 2186.1n 0
+ 2226n 0 2226.1n {vdd} 2346n {vdd} 2346.1n 0
+ 2386n 0 2386.1n {vdd} 2506n {vdd} 2506.1n 0
+ 2636n 0 2636.1n {vdd} 2756n {vdd} 2756.1n 0)
Rpump pump_src pump_en 1k

* bench-side storage levels, connected by ideal switches while the pump is idle
Vset level 0 pwl(0 {0.504*vdd}
+ 1561n {0.504*vdd} 1562n {0.552*vdd}
+ 1721n {0.552*vdd} 1722n {0.600*vdd}
+ 1881n {0.600*vdd} 1882n {0.648*vdd}
+ 2041n {0.648*vdd} 2042n {0.696*vdd}
+ 2201n {0.696*vdd} 2202n {0.600*vdd})
Vforce force 0 pwl(0 0
+ 1406n 0 1406.1n 1 1426n 1 1426.1n 0
+ 1566n 0 1566.1n 1 1586n 1 1586.1n 0
+ 1726n 0 1726.1n 1 1746n 1 1746.1n 0
+ 1886n 0 1886.1n 1 1906n 1 1906.1n 0
+ 2046n 0 2046.1n 1 2066n 1 2066.1n 0
+ 2206n 0 2206.1n 1 2226n 1 2226.1n 0
+ 2366n 0 2366.1n 1 2386n 1 2386.1n 0)
Sforce_p vcal_p level force 0 bench_switch
Sforce_n vcal_n level force 0 bench_switch
.model bench_switch sw vt=0.5 vh=0.1 ron=10 roff=1e16

* device under test
Xgen clk dec ready pump_en en chg_hi_p chg_lo_p chg_hi_n chg_lo_n share vdd vss pulse_gen
Xpump vcal_p vcal_n chg_hi_p chg_lo_p chg_hi_n chg_lo_n share preset en vdd vss cal_pump

* estimated wire loads between the cells, and the latch's calibration gates with their wires
Cwire_hp chg_hi_p 0 3f
Cwire_lp chg_lo_p 0 3f
Cwire_hn chg_hi_n 0 3f
Cwire_ln chg_lo_n 0 3f
Cwire_sh share 0 5f
Cgate_p vcal_p 0 10f
Cgate_n vcal_n 0 10f

.ic v(vcal_p)=0 v(vcal_n)=0

.control
save v(vcal_p) v(vcal_n) v(clk) v(share) v(chg_hi_p) v(xpump.vmid) i(vdut)
tran 100p 2780n

* preset from 0 V
meas tran m_pre_p find v(vcal_p) at=1389n
meas tran m_pre_n find v(vcal_n) at=1389n
meas tran m_vmid avg v(xpump.vmid) from=2520n to=2620n
meas tran m_ipre avg i(vdut) from=1300n to=1380n

* 12 decisions at each level, p pumped up and n down
meas tran m_p1a find v(vcal_p) at=1432n
meas tran m_p1b find v(vcal_p) at=1552n
meas tran m_n1a find v(vcal_n) at=1432n
meas tran m_n1b find v(vcal_n) at=1552n
meas tran m_p2a find v(vcal_p) at=1592n
meas tran m_p2b find v(vcal_p) at=1712n
meas tran m_n2a find v(vcal_n) at=1592n
meas tran m_n2b find v(vcal_n) at=1712n
meas tran m_p3a find v(vcal_p) at=1752n
meas tran m_p3b find v(vcal_p) at=1872n
meas tran m_n3a find v(vcal_n) at=1752n
meas tran m_n3b find v(vcal_n) at=1872n
meas tran m_p4a find v(vcal_p) at=1912n
meas tran m_p4b find v(vcal_p) at=2032n
meas tran m_n4a find v(vcal_n) at=1912n
meas tran m_n4b find v(vcal_n) at=2032n
meas tran m_p5a find v(vcal_p) at=2072n
meas tran m_p5b find v(vcal_p) at=2192n
meas tran m_n5a find v(vcal_n) at=2072n
meas tran m_n5b find v(vcal_n) at=2192n

* dec=1 at vmid, p pumped down and n up
meas tran m_p6a find v(vcal_p) at=2232n
meas tran m_p6b find v(vcal_p) at=2352n
meas tran m_n6a find v(vcal_n) at=2232n
meas tran m_n6b find v(vcal_n) at=2352n

* no pulses: ready=0, then pump_en=0, then en=0
meas tran m_p7a find v(vcal_p) at=2392n
meas tran m_p7b find v(vcal_p) at=2512n
meas tran m_n7a find v(vcal_n) at=2392n
meas tran m_n7b find v(vcal_n) at=2512n
meas tran m_p8b find v(vcal_p) at=2632n
meas tran m_n8b find v(vcal_n) at=2632n
meas tran m_p9a find v(vcal_p) at=2642n
meas tran m_p9b find v(vcal_p) at=2762n
meas tran m_n9a find v(vcal_n) at=2642n
meas tran m_n9b find v(vcal_n) at=2762n

* supply current, pumping every cycle and idle
meas tran m_ipump avg i(vdut) from=1750n to=1870n
meas tran m_iidle avg i(vdut) from=2520n to=2620n

* pulse timing in a pumping cycle, with a sentinel because a failed meas keeps its old value
let half = vdd/2
let m_share_off = -1
meas tran m_fall when v(clk)=$&half fall=1 td=1800n
meas tran m_chg_on when v(chg_hi_p)=$&half rise=1 td=$&m_fall
meas tran m_chg_off when v(chg_hi_p)=$&half fall=1 td=$&m_fall
meas tran m_share_on when v(share)=$&half rise=1 td=$&m_fall
meas tran m_share_off when v(share)=$&half fall=1 td=$&m_fall
if m_share_off > 0
  let share_end = (m_share_off - m_fall)*1e9
  let charge_width = (m_chg_off - m_chg_on)*1e9
  let gap = (m_share_on - m_chg_off)*1e9
  let share_width = (m_share_off - m_share_on)*1e9
  echo "share_end_ns = $&share_end"
  echo "charge_width_ns = $&charge_width"
  echo "gap_ns = $&gap"
  echo "share_width_ns = $&share_width"
end

echo "vcal_preset_p = $&m_pre_p"
echo "vcal_preset_n = $&m_pre_n"
echo "vmid = $&m_vmid"
let preset_error = abs(m_pre_p - m_vmid)*1e3
echo "preset_error_mv = $&preset_error"

let up1 = (m_p1b - m_p1a)/12*1e3
let dn1 = (m_n1a - m_n1b)/12*1e3
let up2 = (m_p2b - m_p2a)/12*1e3
let dn2 = (m_n2a - m_n2b)/12*1e3
let up3 = (m_p3b - m_p3a)/12*1e3
let dn3 = (m_n3a - m_n3b)/12*1e3
let up4 = (m_p4b - m_p4a)/12*1e3
let dn4 = (m_n4a - m_n4b)/12*1e3
let up5 = (m_p5b - m_p5a)/12*1e3
let dn5 = (m_n5a - m_n5b)/12*1e3
echo "vstore_1 = $&m_p1a"
echo "step_up_mv_1 = $&up1"
echo "step_dn_mv_1 = $&dn1"
echo "vstore_2 = $&m_p2a"
echo "step_up_mv_2 = $&up2"
echo "step_dn_mv_2 = $&dn2"
echo "vstore_3 = $&m_p3a"
echo "step_up_mv_3 = $&up3"
echo "step_dn_mv_3 = $&dn3"
echo "vstore_4 = $&m_p4a"
echo "step_up_mv_4 = $&up4"
echo "step_dn_mv_4 = $&dn4"
echo "vstore_5 = $&m_p5a"
echo "step_up_mv_5 = $&up5"
echo "step_dn_mv_5 = $&dn5"

let up_rev = (m_n6b - m_n6a)/12*1e3
let dn_rev = (m_p6a - m_p6b)/12*1e3
echo "step_up_mv_dec1 = $&up_rev"
echo "step_dn_mv_dec1 = $&dn_rev"

* largest storage move over 12 unpumped cycles, and the highest pulse seen in them
meas tran m_idle_share max v(share) from=2392n to=2762n
meas tran m_idle_charge max v(chg_hi_p) from=2392n to=2762n
let idle_pulse = (m_idle_share + m_idle_charge + abs(m_idle_share - m_idle_charge))/2
echo "idle_pulse_v = $&idle_pulse"
let move_p = abs(m_p7b - m_p7a)
let move_n = abs(m_n7b - m_n7a)
let still_ready = (move_p + move_n + abs(move_p - move_n))/2*1e6
let move_p = abs(m_p8b - m_p7b)
let move_n = abs(m_n8b - m_n7b)
let still_pump = (move_p + move_n + abs(move_p - move_n))/2*1e6
let move_p = abs(m_p9b - m_p9a)
let move_n = abs(m_n9b - m_n9a)
let still_en = (move_p + move_n + abs(move_p - move_n))/2*1e6
echo "still_ready0_uv = $&still_ready"
echo "still_pump0_uv = $&still_pump"
echo "still_en0_uv = $&still_en"

let idd = -m_ipump*1e6
let idd_idle = -m_iidle*1e6
let idd_preset = -m_ipre*1e6
echo "idd_ua = $&idd"
echo "idd_idle_ua = $&idd_idle"
echo "idd_preset_ua = $&idd_preset"
.endc

.end
