* model pump: step tables of cal_pump driven by pulse_gen, the storage nodes forced about vmid
.include cells/cal_pump.sp
.include cells/pulse_gen.sp

.param vdd=1.8
.csparam vdd={vdd}

* A fine step is about 1e-4 of the storage voltage. At reltol 1e-6 the tables moved by at most
* 0.25% at tt.
.options reltol=1e-5

* Every supply starts at vdd, so the operating point holds the pump's bias and references settled.
Vsupply_gen vdd_gen 0 {vdd}
Vsupply_pump vdd_pump 0 {vdd}
Vbench vdd_bench 0 {vdd}
Vss vss 0 0

* clock through two inverters
Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
Rclk clk_src clk_in 1k
XB1 clk_mid clk_in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2 clk_mid clk_in vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB3 clk clk_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB4 clk clk_mid vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Schedule: ten blocks of 160 ns, from 46 ns (1 ns after a falling edge). Each forces the storage
* for two cycles, then makes twelve decisions with dec = 0 (p up, n down) from 20 ns into the block.
* Blocks 0 to 4 are coarse and 5 to 9 fine. Block k puts vcal_p at (0.44 + 0.08 j) vdd and vcal_n
* at (0.76 - 0.08 j) vdd with j = k mod 5, so the common mode stays at vmid, as in a calibration,
* where the fine pump's common-mode loop would otherwise shift its currents.
Ven en_src 0 {vdd}
Ren en_src en 1k
Vpreset preset_src 0 0
Rpreset preset_src preset 1k
Vready ready_src 0 {vdd}
Rready ready_src ready 1k
Vdec dec_src 0 0
Rdec dec_src dec 1k
Vfine fine_src 0 pwl(0 0 846n 0 846.1n {vdd})
Rfine fine_src fine 1k
Vpump pump_src 0 pulse(0 {vdd} 66n 100p 100p 120n 160n 10)
Rpump pump_src pump_en 1k

* bench-side storage levels, connected by ideal switches while the pump is idle
Vforce force 0 pulse(0 1 46n 100p 100p 20n 160n 10)
Bblock level 0 V = {0.08 * vdd} * (floor(max(time - 36n, 0) / 160n) - 5 * floor(max(time - 36n, 0) / 800n))
Bset_p level_p 0 V = {0.44 * vdd} + v(level)
Bset_n level_n 0 V = {0.76 * vdd} - v(level)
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

.control
save v(vcal_p) v(vcal_n) v(clk) v(xpump.vmid)
tran 100p 1650n
rusage time tranpoints

* the reference before the first block, as the preset would take it
meas tran m_vmid find v(xpump.vmid) at=40n
echo "vmid = $&m_vmid"

* Each node's start and its mean move a decision over the twelve, in uV, by the time pump_en
* rises in each block
set pumps = ( coarse fine )
let index = 1
foreach first 66e-9 866e-9
  set pump = $pumps[$&index]
  let level = 1
  foreach t_on 0 160e-9 320e-9 480e-9 640e-9
    let t_first = $first + $t_on + 6e-9
    let t_last = t_first + 120e-9
    meas tran m_pa find v(vcal_p) at=$&t_first
    meas tran m_pb find v(vcal_p) at=$&t_last
    meas tran m_na find v(vcal_n) at=$&t_first
    meas tran m_nb find v(vcal_n) at=$&t_last
    let up = (m_pb - m_pa) / 12 * 1e6
    let down = (m_na - m_nb) / 12 * 1e6
    echo "{$pump}_p_start_$&level = $&m_pa"
    echo "{$pump}_up_uv_$&level = $&up"
    echo "{$pump}_n_start_$&level = $&m_na"
    echo "{$pump}_down_uv_$&level = $&down"
    let level = level + 1
  end
  let index = index + 1
end
.endc

.end
