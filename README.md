# tsuba-drop

tsuba-drop is a built-in quiescent-current (IDDQ) sensor IP for SKY130 at 1.8 V. It reads the IR
drop across a short segment of a core VDD rail and turns it into a count that is read through
scan. A clocked latch is held near its metastable point, so each decision is a coin toss biased by
the input. The sequencer counts the decisions that follow the input's sign, calibrates the latch
between measurement periods on two charge-pumped storage voltages, and chops the input within
each period so that what offset remains cancels. One instance sits on each power domain, so
wafer-sort screening can name the domain that leaks. On a fresh machine, `make` runs one
whole-circuit conversion at the typical corner and `make test` builds everything and runs every
check (see Getting started). The matched devices of the preamp and the latch form a drawn
common-centroid core, shown below the block diagram.

```
 rail_a ──R_seg── rail_b          vdd (joins rail_a), vss, ibias, clk
   │                │
 tap_a            tap_b
 ┌─┴────────────────┴─┐ out_p  ┌─────────┐ pre_p  ┌──────────────────┐ dec   ┌───────────┐
 │ tap_network        ├───────►│ preamp  ├───────►│ latch            ├──────►│ sequencer ├─► scan_out
 │ chop, clamp, LPF   │ out_n  │ lvt pair│ pre_n  │ cal nfets inside │       │ (RTL)     │
 └─────────▲──────────┘        └─────────┘        └──▲────────────▲──┘       └─┬─────────┘
           │ cal, chop             core = preamp + latch  vcal_p    │ vcal_n     │ en cal chop
           │                                     ┌───────┴────────────┴──┐      │ pump_en preset
           └─────────────────────────────────────┤ cal_pump, both sides  │◄─────┤
                                                 └──────────▲────────────┘      │
                                                      pulse_gen ◄── dec, ready, pump_en, fine, clk
```

![The drawn core: preamp pair, tail and calibration pair, latch input and cross-coupled pairs, reset pfets](doc/core_layout.png)

The core (`layout/core.py`, 15.95 um by 72.75 um, drawn upright and shown turned) passes DRC, LVS
and its decision-time row in `signoff/core.toml`.

## Results

Every transistor figure below comes from the drawn core, extracted with its wiring capacitance,
between the schematics of the other cells (no other cell is drawn yet). Model figures come from the
real-number model with parameters that the model bench took from those transistors at the same
corner. They come from one `.ci/run` of a clean clone started on 2026-12-22 at 04:41 UTC (commit
2cbe06e, 69.6 minutes on 8 cores), at the corners and samples that each row names. Noise is a
.noise estimate, as ngspice's devices are silent in transient. The datasheet
([doc/datasheet.rst](doc/datasheet.rst)) has every row at every corner.

| row | limit | figure | status |
|---|---|---|---|
| whole_conversion | at least 60% of 512 decisions at +/-200 uV | 86.52 / 88.09% and 86.72 / 84.57% at +200 / -200 uV (tt, 2 samples) | met |
| whole_circuit | at least 62 of 64 at +/-2 mV | 64 of 64 at every corner, 2 samples, both signs | met |
| offset_after_cal | at most 250 uV | 1.27 to 22.06 uV over 8 samples at each corner | met |
| offset_before_cal (stretch) | reported | 0.09 to 3.60 mV over every corner (8 samples each) | reported |
| hold_drift | at most 20 uV | 0.14 to 2.03 uV (ff_hot, 3 samples, clock stopped through the hold) | met |
| decision_time | at most 4 ns | 3.73 ns (ss_hot), 1.86 ns at ff_hot | met |
| decision_memory (project) | at most 10 uV | no figure at ss_hot in that run (bench fault, mended); the mended bench alone read 1.02 (tt), 3.72 (ss_cold), 6.99 (ss_hot) and 0.00 uV (ff_hot) | see the note below |
| noise, pair_saturation, supply_current | 500 uV, 0 mV, 200 uA | 224 uV (ff_hot), 154 uV at ss_cold; 357 mV (ss_cold); 152.6 uA (tt, calibration), 133.9 uA in measurement | met |
| powerdown_current (stretch) | at most 100 nA | 941 nA (ff_hot, 85 C); 27 to 146 nA at the other corners; en low, ibias off, clock stopped | missed, stretch |
| cal_range, cal_range_start (project) | at most 250 uV after, at least 20 mV before | 15.45 to 22.42 uV after 256 decisions, from 20.45 to 20.58 mV in series with the input pair | met |
| cal_reach (project) | at least 25 mV | 29.9 to 34.6 mV reached of about 30 mV asked in 192 coarse decisions | met |
| resolution (model) | at most 8 uV, stretch 4 uV | 0.63 to 0.98 uV (ff_hot worst) | met |
| model_pump_step (model) | at most 15% | 3.8 to 7.6% (ff_hot worst) | met |
| cal_residual (project, model) | at most 250 uV | 107 to 175 uV (ff_hot worst), mean plus 3 sigma over 200 seeds from 4, 12 and 20 mV | met |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | met |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, 0 ns, 0 ns | 0; +0.079 ns (slow); +0.236 ns (fast) | met |

`make model` runs the same model with the committed tt parameters: one conversion of 2^16
counted decisions at 0, +20 and -20 uV in 0.2 s, against 11 minutes for 512 decisions a sign on
transistors.

That run ended SIGNOFF FAIL for two items that have been mended since. The memory bench at ss_hot
gave no figure, because its searches stepped on dec 4 ns into the cycle while the reader took it at
the falling edge. The planted circuit fault of the model (then the fine tails drawn at L=8) was not
caught: with the calibration gain's higher terms in the model, halving the fine steps left 182 uV
at ss_hot, under the row. It is replaced by a unit slip of the analog top's wire load on vcal_p
(`tests/faults/vcal_wire_load.patch`), which the model bench alone, patched, failed at every corner
(model_pump_step 46 to 52%). A second clean-clone run with both mends has not been made.

The drawn core alone passes DRC (KLayout and Magic), LVS and `decision_time_core` (3.73 ns worst,
ss_hot) in `signoff/core.toml`. The extracted core has about 38% less calibration gain (k_cal) than
its schematic, mostly from the wiring on its integration nodes. The coarse pump's wider delta and
larger capacitor give the range back (see the design notes). The crossings of the specification's ranges (`make crossings`, run on the
schematic before the core was drawn into every bench) are tabled in `doc/design_notes.rst`. The
open items and their reasons are in `signoff/pending`, and the failures met on the way are in
`doc/design_notes.rst`.

## Getting started

```
make          # one nominal whole-circuit conversion at tt with the product's sequencer values
make test     # checks the tools, builds everything, runs the own tests and `signoff run`
```

`make` builds the sequencer and scan tester for d_cosim and runs about 2,000 clock cycles of the
whole circuit, printing a line at each start and at the end of each measurement period, and then
the figure beside its row of the results table. On a fresh clone with the capture-flop sequencer
and the wider fine pump tails, it took 20.7 minutes on one core and read 85.35% of the decisions
at +200 uV and 87.5% at -200 uV taking the input's sign (1,991 cycles, tt, nominal sample).

`make test` checks first that every tool is there (`make tools`) and stops with a hint where one
is missing. It needs GNU make, g++, patch, ngspice 45 (with d_cosim and `vlnggen`), Verilator 5,
Icarus Verilog, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Python
3 with pytest (`python3 -m pip install pytest`, or `apt-get install python3-pytest` on Debian's own
Python), the SKY130 kit as `$PDK_ROOT/sky130A`, and the sign-off command `signoff`. `.ci/run` installs the Debian packages and pytest and then runs
`make test`. `signoff` is the project's sign-off: its last line is its verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending
list, `signoff/pending`, which `make test` prints.

| target | what it does |
|---|---|
| `make` | one nominal conversion at tt, product values, with progress |
| `make test` | tools, cosimulation libraries, lint, synthesis, own tests, `signoff run`, pending list |
| `make tools` | checks the tools and the kit |
| `make cosim` | the d_cosim libraries of the whole-circuit benches |
| `make lint`, `make synth` | Verilator lint and Yosys synthesis of the sequencer |
| `make unit` | the own tests (pytest) |
| `make signoff` | `signoff run signoff/tsuba.toml` alone |
| `make pending` | prints `signoff/pending` |
| `make crossings` | each block's shortest bench at six crossings of the ranges (outside CI; table in the design notes) |
| `make model-bench` | builds the model's Verilator testbench (sequencer around the real-number model) |
| `make model` | one conversion of 2^16 counted decisions each at 0 and +/-20 uV on the model, in under a second; `MODEL_PARAMS=` picks the parameters |

## Ports of the analog top (cells/tsuba.sp)

The subcircuit's port order is
`tsuba tap_a tap_b ibias clk en cal chop pump_en fine preset dec ready vdd vss`.

| port | kind | description |
|---|---|---|
| vdd, vss | supply | analog supply, 1.62 to 1.98 V. vdd joins the rail upstream of tap_a, so the sensor's own current never flows through the segment it measures |
| tap_a, tap_b | analog in | upstream and downstream ends of the rail segment |
| ibias | analog in | 10 uA sunk into an nfet diode, counted in the supply current. en does not cut it: the SoC turns the 10 uA off for power-down |
| clk | digital in | 100 MHz, 50% duty; high phase evaluates, low phase resets and pumps |
| en | digital in | 0 powers the preamp, the references and the pumps down |
| cal | digital in | 1 disconnects the taps and clamps out_p and out_n to vdd through copies of the pass switches |
| chop | digital in | 1 crosses the taps |
| pump_en | digital in | captured at the rising edge; that decision pumps the calibration |
| fine | digital in | captured at the rising edge with pump_en; 1 pumps with the fine pump |
| preset | digital in | 1 drives both storage nodes to vmid (0.6 vdd) with a 64 uA driver |
| dec | digital out | 1 when out_p was above out_n; valid 4 ns after the rising edge until the next decision |
| ready | digital out | 1 when this evaluation resolved; valid with dec |

The sequencer's supply joins the rail upstream of tap_a too.

## How it works

The tap network passes tap_a and tap_b through pfet switches into 0.5 pF MIM filters (a time
constant near 0.5 ns). The preamp is an nfet_01v8_lvt pair with its gates at the rail and
triode pfet loads. A replica finger stacked on a pfet diode biases the load gates so that the
load drop stays near 0.3 V without an amplifier loop: 0.27 to 0.35 V and a gain of 7.6 to 9.3
over tt, ss at 1.62 V (-40 and 85 C) and ff at 1.98 V (-40 and 85 C), from `benches/preamp_op.sp`
run at each on the schematic of the first cut. The one feedback amplifier in the sensor is the
fine pump's common-mode loop (below). Its stability case is not built yet and stands in
`signoff/pending` (`D8_cm_loop_stability`). The latch is a clocked cross-coupled latch whose input devices sit
in series with calibration nfets driven by vcal_p and vcal_n; an SR latch holds dec through the
reset phase and a `ready` flag says whether this evaluation resolved.

The preamp and latch are split for drawing into three cells. `cells/core.sp` holds only the
matched devices (the preamp's input pair and the latch's regenerative stage), `cells/preamp_bias.sp`
the mirror, replica, loads and power-down, and `cells/latch_out.sp` the clock buffer, winner flags,
hold latch and output buffers.

During calibration the taps are disconnected and both preamp inputs are clamped to vdd through
copies of the pass switches, so the preamp sees the same source impedance as when it measures.
After each decision the pulse generator fires in the clock's low phase, and the side whose path
conducted more steps down. On the coarse pump (the first FIRST_CAL - FINE_LAST decisions after
preset) a charge pulse takes a 17 fF capacitor to vmid + delta or vmid - delta (delta = 0.2
vdd), then a share pulse connects it to the 2 pF storage node, so each step is alpha (Vref -
vcal) with alpha 0.0070 up and 0.0080 down at tt (0.0052 to 0.0088 over the corners), 217 to
340 uV at the input near balance. The wide delta gives the reach that the drawn core's lower
calibration gain takes away: asked for about 30 mV, the 192 coarse decisions reach it at every
corner. On the fine pump (the last FINE_LAST and every later period) a long pfet source and nfet
sink move a fixed charge, 0.27 fC at tt, 13 to 23 times below a coarse step and 8.9 to 22.5 uV at
the input (tt, ss_hot and ff_hot, pump bench on the schematic), with a common-mode loop in place of a reference: a sense pair on each storage node
compares it with vmid and sets the source and sink currents, so the storage common mode returns
to vmid while the fine pump runs. Nothing is pumped when the decision did not resolve (ready
low). The latch's integration nodes are equalised through reset, so a decision leaves little
kick on the preamp for the next one (decision memory 0.3 to 7.8 uV on the extracted core).

## Sequencer (rtl/sequencer.sv)

The sequencer runs on the falling edge, and every output comes from a flop, so each control change
lands while the latch resets. dec and ready go straight into capture flops at the falling edge, 1 ns
after the latest allowed decision, beside the chop, pump_en, fine and counting state of that same
decision. Everything that uses them (the count, the pumped count, the reversal test) happens one
cycle later, so the controls of the next decision are already out by then. Each start presets the
storage for PRESET_CYCLES and calibrates for FIRST_CAL pumped decisions, the first FIRST_CAL -
FINE_LAST of them on the coarse pump and the last FINE_LAST on the fine one. After that, measurement
periods of MEAS_COUNTED counted decisions, chopped A B B A in quarters with BLANK decisions after
every change of cal or chop, alternate with calibration periods on the fine pump. A later calibration
period runs at least CAL_CYCLES pumped decisions and ends at the first decision whose direction
differs from the decision just before it, or at FIRST_CAL. A decision counts as one when dec XOR chop
is 1, that is when tap_a was above tap_b, with chop as it was for that decision.

Because a decision is used one cycle after it is made, one decision is always in flight when the
sequencer decides what comes next. A calibration period that ends at a reversal still pumps the
decision in flight. Where a phase or period needs an exact number of resolved decisions (each chop
phase, the first calibration, a later period that reaches FIRST_CAL), its last decision may still
fail to resolve, so the sequencer waits one guard decision, neither counted nor pumped and under the
same controls, before it moves on. A decision that did not resolve (ready low) is neither counted nor
pumped, does not enter the reversal test, and is replaced by another in the same phase. Blank and
guard decisions are never replaced.

Only the latest pair of decisions matters for the end of a period. With CAL_CYCLES at 32, the
decisions 1 0 1 1 1 ... do not end a period at 32, because the reversal came too early and none
follows. Such a period runs to FIRST_CAL. The range flag is set when the fine part of the first
calibration never reverses, or when a later period reaches FIRST_CAL pumped decisions, even if its
last decision reverses. In the first calibration we compare fine decisions only with each other, so
a change of direction at the first fine decision, or a coarse decision still in flight when the pump
turns fine, does not count as a reversal. The fine output stays high after the first calibration
until the next start, and it does nothing outside calibration.

| parameter | default | meaning |
|---|---|---|
| PRESET_CYCLES | 128 | preset at each start |
| FIRST_CAL | 256 | pumped decisions of the first calibration after preset, and the most in any later period |
| FINE_LAST | 64 | last decisions of the first calibration on the fine pump (1 to FIRST_CAL) |
| CAL_CYCLES | 32 | least pumped decisions per later calibration period |
| MEAS_COUNTED | 128 | counted decisions per period |
| BLANK | 4 | decisions neither counted nor pumped after a change of cal or chop |
| COUNTED | 65536 | counted decisions per conversion |

| port | direction | description |
|---|---|---|
| clk | in | sensor clock, 100 MHz; every flop acts on its falling edge |
| rst_n | in | asynchronous reset, active low |
| start | in | starts a conversion when seen high at a falling edge while idle |
| dec | in | decision of the latch, sampled at the falling edge |
| ready | in | 1 when the latch resolved this decision, valid with dec |
| scan_en | in | loads the scan register at the first falling edge while high, then shifts it one bit at each |
| scan_in | in | scan chain input, shifted into bit 18 |
| en | out | 1 from start until the conversion ends |
| cal | out | 1 in preset and calibration |
| chop | out | 1 crosses the taps during the B quarters |
| pump_en | out | 1 when the next decision pumps the calibration |
| fine | out | 1 selects the fine pump |
| preset | out | 1 drives both storage nodes to vmid |
| busy | out | 1 from start until the result is final |
| scan_out | out | bit 0 of the scan register |

The scan register is a 19-bit shift register of its own. The first falling edge with scan_en high
loads it from the result register, and every later one shifts it towards scan_out, LSB first, with
scan_in entering at bit 18. A scan therefore never changes the result: a scan during a conversion
reads the previous word (zeros once a start has cleared it), a second scan of a finished instance
reads the same word again, and the instances on several power domains can share one chain, scan_out to
scan_in.

| bits | field |
|---|---|
| 16:0 | count of ones |
| 17 | range flag |
| 18 | done: cleared at start, set with the final count and flag |

With the default parameters a measurement period takes 143 cycles (128 counted, 12 blank and 3
guard decisions) and a later calibration period at least 37 (4 blank and 33 pumped). A conversion
then takes 92,508 cycles (0.93 ms at 100 MHz) when every later calibration reverses at CAL_CYCLES,
and at most 206,972 cycles (2.07 ms) when each runs to FIRST_CAL. These counts follow from the rules
above. Every unresolved counted or pumped decision adds a cycle, so a latch that never resolves keeps
busy high.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit per block, sizes with their reasons |
| rtl/ | the sequencer and its d_cosim wrapper |
| benches/ | ngspice testbenches, the scan tester, `trip.py` and `memory.py`, which read trip points, the crossings configuration, and the sequencer's self-checking bench and reset test (benches/logic/) |
| model/ | the real-number model, its Verilator testbench, the model bench script and the parameters it wrote at each corner |
| flow/ | the OpenROAD flow script, its configuration and the sequencer's constraints |
| layout/ | `core.py`, which draws the core, and `plot.py`, which draws its picture |
| signoff/ | the sign-off configurations (`tsuba.toml` for every row, `core.toml` for the drawn core), the copy of the locked limits, and the pending list |
| tests/ | own tests (pytest), test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet, model description, design notes and the design review table, and the scripts that make their tables and plots |

The technique follows "IDDQ Test Using Built-In Current Sensing of Supply Line Voltage Drop"
(sections 2.1 to 2.4) and "A Practical Built-In Current Sensor for IDDQ Testing" (sections 2.D and
2.F), carried from 350 nm to SKY130 at 1.8 V.
