* preamp_op: operating point, gain and bandwidth with both inputs at the rail
.include cells/preamp_bias.sp
.include cells/core.sp
.param vdd=1.8

* supply, preamp current through vpre
vsupply vdd 0 {vdd}
vpre vdd vdd_preamp 0

* inputs at the rail, ac drive in series
rinp vdd in_p_r 100
vacp in_p_r in_p dc 0 ac 0.5
rinn vdd in_n_r 100
vacn in_n_r in_n dc 0 ac -0.5

* ibias from a pfet mirror on vdd
iref bias_ref 0 10u
XMBR bias_ref bias_ref vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBO ibias_out bias_ref vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vibias ibias_out ibias 0

* enable through a gate's output resistance
ven en_drive 0 {vdd}
ren en_drive en 1k

* The latch stage of the core loads the preamp, held in its reset phase.
vclk_int clk_int 0 0
vclk_b clk_b 0 {vdd}
vcal vcal 0 {0.6 * vdd}
Xbias ibias en pre_p pre_n pair_tail vdd_preamp 0 preamp_bias
Xcore in_p in_n pre_p pre_n pair_tail vcal vcal clk_int clk_b regen_p regen_n vdd_preamp 0 core

* wires from the loads to the core, as in the analog top
cwirep pre_p 0 3f
cwiren pre_n 0 3f

* The drawn core's devices are renumbered in its extraction, so the pair's Vds - Vdsat is read from
* two probe copies of an input finger outside the circuit, held at the terminal voltages of each half.
Eprobe_gp probe_gp 0 in_p 0 1
Eprobe_dp probe_dp 0 pre_n 0 1
Eprobe_gn probe_gn 0 in_n 0 1
Eprobe_dn probe_dn 0 pre_p 0 1
Eprobe_s probe_s 0 pair_tail 0 1
XPROBE_P probe_dp probe_gp probe_s 0 sky130_fd_pr__nfet_01v8_lvt L=1.25 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XPROBE_N probe_dn probe_gn probe_s 0 sky130_fd_pr__nfet_01v8_lvt L=1.25 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

.control
let failed = 0
let drop = -1
let ipair = 0

* operating point
op
let drop = vdd_preamp - (pre_p + pre_n) / 2
let idd = i(vpre) + i(vibias)
let margin = vector(2)
let margin[0] = abs(@m.xprobe_p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xprobe_p.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin[1] = abs(@m.xprobe_n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xprobe_n.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_least = vecmin(margin)
let drop_mv = drop * 1000
let margin_mv = margin_least * 1000
let idd_ua = idd * 1e6

* A failed operating point must print nothing, so check that the pair draws
* current and the outputs sit inside the rails.
let ipair = abs(@m.xprobe_p.msky130_fd_pr__nfet_01v8_lvt[id])
if ipair < 1e-6
  let failed = 1
end
if drop <= 0
  let failed = 1
end
if drop >= vdd_preamp
  let failed = 1
end

if failed = 0
  echo "load_drop_mv = $&drop_mv"
  echo "vds_margin_mv = $&margin_mv"
  echo "idd_ua = $&idd_ua"
end

* differential gain and bandwidth
ac dec 40 100k 10g
let gain_ac = mag(v(pre_p) - v(pre_n))
let gain_low = -1
let bw_hz = -1
meas ac gain_low find gain_ac at=100k
let gain_corner = gain_low / sqrt(2)
meas ac bw_hz when gain_ac=gain_corner fall=1
let bw_mhz = bw_hz / 1e6

if gain_low > 0
  echo "gain = $&gain_low"
else
  let failed = 1
end
if bw_hz > 0
  echo "bw_mhz = $&bw_mhz"
else
  let failed = 1
end

if failed > 0
  echo "preamp_op: a measurement failed"
  quit 1
end
.endc

.end
