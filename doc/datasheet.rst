tsuba-drop datasheet
====================

tsuba-drop is a built-in quiescent-current (IDDQ) sensor for SKY130 at 1.8 V. It sits beside a short
segment of a core VDD rail, reads the IR drop across it and returns a count through scan. With a
segment of 10 squares at 10 mOhm a square, 10 uA of leakage gives 1 uV, so one conversion of 2^16
decisions tells a domain that leaks a few microamps more than it should. Put one instance on each
power domain and chain their scan registers: wafer-sort IDDQ screening then names the domain that
leaks, where one global reading would hide it.

A clocked latch is held near its metastable point, so each decision is a coin toss biased by the
input. The sequencer counts the tosses that follow the input's sign. Calibration periods null the
latch's offset on two charge-pumped storage voltages, and the input is chopped A B B A within each
measurement period, so what offset remains cancels in the count.

Headline figures
----------------

.. list-table::
   :header-rows: 1
   :widths: 34 40 26

   * - Figure
     - Value
     - From
   * - Resolution of one conversion of 2^16 counted decisions
     - 0.63 to 0.98 uV at the four corners (limit 8 uV)
     - model
   * - Offset after the first calibration, before chopping
     - 22.1 uV worst over 8 mismatch samples at each corner (limit 250 uV)
     - extracted core
   * - Offset after the first calibration with noise (mean plus 3 sigma)
     - 175 uV (ff_hot) worst (limit 250 uV)
     - model
   * - Calibration reach, input-referred
     - 29.9 mV at least
     - extracted core
   * - Noise, input-referred
     - 154 to 224 uV rms
     - .noise estimate, extracted core
   * - Decision time at +/-100 uV
     - 3.73 ns (ss_hot) worst (limit 4 ns)
     - extracted core
   * - Conversion time at 100 MHz
     - 0.93 ms, at most 2.07 ms
     - RTL
   * - Analog supply current at 100 MHz, tt
     - 152.6 uA
     - extracted core
   * - Sequencer
     - 8,675 um2 of standard cells; no violation, +0.079 ns setup slack (slow) and +0.236 ns hold slack (fast) after the route
     - routed
   * - Drawn analog core
     - 15.95 um by 72.75 um
     - layout

Every figure names where it comes from: the model (with parameters from the extracted core at the
same corner), the extracted core (the drawn common-centroid core with its wiring capacitance, every
other cell from its schematic with estimated wire loads), the RTL or the routed sequencer. Noise in a
transistor run is a .noise estimate, because ngspice's devices are silent in transient. The figures
come from the clean-clone run named under Results, except where a line says otherwise.

What changed from the 350 nm form
---------------------------------

The technique is the stochastic flip-flop converter of "IDDQ Test Using Built-In Current Sensing of
Supply Line Voltage Drop" (sections 2.1 to 2.6) and "A Practical Built-In Current Sensor for IDDQ
Testing", built there in 350 nm at 3.3 V and 40 MHz. The changes below carry it to SKY130 at 1.62 to
1.98 V and 100 MHz.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Part
     - 350 nm form
     - tsuba-drop, and why
   * - Input stage
     - The taps drive the flip-flop's pull-down pair directly (section 2.2); input-referred noise
       1.2 mV simulated, 1.5 mV measured on the flip-flop alone.
     - An nfet_01v8_lvt preamplifier with its gates at the rail sits ahead of the latch, with
       triode pfet loads biased from a replica. Its gain of 6 to 15 divides the latch's offset and
       noise (185 to 224 uV in all), and the lvt pair stays in saturation at 1.62 V, -40 C and the
       slow corner, where a standard pair at the rail would not.
   * - Transmission circuit
     - pfet pass devices into nfet gate capacitors, outputs clamped to VDD and equalised during
       calibration (section 2.1).
     - Kept, with four pfet cross-over switches that also chop and with cap_mim_m3_1 filters of
       about 0.5 ns. Chopping within each period cancels the offset that calibration leaves and the
       storage drift during the period.
   * - Calibration storage
     - Gate capacitance of MOS devices as reservoirs, with balanced gate leakage (section 2.3).
     - 2 pF cap_mim_m3_1 on each side. The kit models no gate or MIM leakage, so a MOS reservoir
       would show no leakage in simulation either, and the MIM capacitor keeps its value over the
       whole storage range.
   * - Calibration pump
     - Pull-up and pull-down pumps from the rails through junction capacitance, with diodes
       limiting the range. Up and down steps differ (125 and 4 uV up, 31 uV down) and the range
       follows the supply (section 2.3, 3.1).
     - A coarse ratio pump charges a 17 fF MIM capacitor to vmid +/- delta and shares it with the
       storage, so a step is alpha (Vref - vcal), set by a capacitor ratio and delta rather than by
       vdd. The storage common mode sits at vmid and each node stays within vmid +/- delta. A pump
       from the rails set the common mode near vdd/2, which at 1.62 V and -40 C starved the
       calibration nfets. A fine pump moving a fixed charge (long-channel source and sink, 0.27 fC
       at tt) closes the last coarse step, because a ratio pump pulls the storage back by alpha times
       its difference every decision and with noise leaves a residual that grows with the offset.
   * - Preset
     - None; calibration starts from where the storage was.
     - A driver of at least 50 uA takes both storage nodes to vmid at every start, so a long idle
       cannot leave the storage at the end of its range.
   * - Data detector
     - Turns a decision into a count pulse or a pair of non-overlapping pump pulses (section 2.4).
     - pulse_gen captures pump_en and fine at the rising edge and dec and ready at the falling edge
       and fires non-overlapping charge and share pulses in the low phase. A decision that did not
       resolve pumps nothing.
   * - Counter and scan
     - Two 24-bit ripple counters that turn into the scan chain in scan mode (section 2.5).
     - A synthesised sequencer (sky130_fd_sc_hd) with a 17-bit count, a range flag and a done bit,
       read through a separate shift register, so a scan never tears or clears a result and several
       instances share one chain.
   * - Control
     - From the tester: calibration and measurement periods alternate under external control
       (section 2.6), 200 calibration and 500 measurement cycles.
     - On chip: preset, a first calibration of 256 decisions (192 coarse, 64 fine), then measurement
       periods of 128 counted decisions, chopped A B B A, with calibration periods of at least 32
       decisions that end at a reversal. The range flag reports an offset that calibration could not
       reach.
   * - Clock
     - 40 MHz, limited by the test fixture.
     - 100 MHz. The latch decides within 4 ns of the rising edge, the sequencer captures at the
       falling edge, and the pumps act in the low phase.

Block diagram and ports
-----------------------

::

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

The analog top is ``cells/tsuba.sp`` (``tsuba tap_a tap_b ibias clk en cal chop pump_en fine preset
dec ready vdd vss``) and the sequencer is ``rtl/sequencer.sv``. An SoC connects clk, rst_n, start,
scan_en, scan_in, scan_out and busy, the taps and the bias, and the sequencer drives the analog
top's controls.

.. list-table:: Ports seen by the SoC
   :header-rows: 1
   :widths: 15 12 73

   * - Port
     - Kind
     - Description
   * - vdd, vss
     - supply
     - analog supply, 1.62 to 1.98 V. vdd joins the rail upstream of tap_a, so the sensor's own
       current never flows through the segment it measures. The sequencer's supply joins there too.
   * - tap_a, tap_b
     - analog in
     - upstream and downstream ends of the rail segment
   * - ibias
     - analog in
     - 10 uA sunk into an nfet diode, counted in the supply current. en does not cut it: the SoC
       turns the 10 uA off for power-down
   * - clk
     - in
     - 100 MHz, 50% duty
   * - rst_n
     - in
     - asynchronous reset of the sequencer, active low; every output is 0 in reset
   * - start
     - in
     - starts a conversion when seen high at a falling edge while busy is low
   * - scan_en, scan_in
     - in
     - the first falling edge with scan_en high loads the scan register, every later one shifts it;
       scan_in enters at bit 18
   * - scan_out
     - out
     - bit 0 of the scan register
   * - busy
     - out
     - 1 from start until the result is final

Sequencer timing
----------------

The latch evaluates in the clock's high phase. dec and ready are valid 4 ns after the rising edge,
and the sequencer captures them at the falling edge in flops with no logic in front, beside the
controls that the decision was made under. The count, the pumped count and the reversal test use that
capture one cycle later. Every control (en, cal, chop, pump_en, fine, preset) comes from a flop on the
falling edge, so it changes while the latch resets, and pulse_gen captures pump_en and fine at the next
rising edge.

.. list-table:: Timing of the sequencer's ports, as constrained in ``flow/sequencer.sdc``
   :header-rows: 1
   :widths: 30 70

   * - Port
     - Constraint
   * - dec, ready
     - arrive at most 4.0 ns after the rising edge, captured at the falling edge; change again no
       earlier than 0.70 ns after the falling edge (ready at ff_hot on the drawn core)
   * - en, cal, chop, pump_en, fine, preset
     - launched at the falling edge, settled 1.0 ns before the next rising edge
   * - start, scan_en, scan_in, rst_n
     - from SoC flops on the rising edge, 0.1 to 2.0 ns after it; rst_n timed for recovery and removal
   * - busy, scan_out
     - to SoC flops on the rising edge, 2.0 ns before it

A conversion starts with 128 preset cycles and a first calibration of 256 pumped decisions (192 on the
coarse pump, 64 on the fine one). Measurement periods of 128 counted decisions, chopped A B B A in
quarters with 4 blank decisions after each change of cal or chop, then alternate with calibration
periods on the fine pump, which end at the first reversal after 32 pumped decisions or at 256. A
decision is a one when dec XOR chop is 1, so when tap_a was above tap_b. Because a decision is used one
cycle after it is made, each chop phase and each period that needs an exact number of resolved
decisions ends with one guard decision, neither counted nor pumped. An unresolved decision (ready low)
is neither counted nor pumped and is replaced.

A measurement period then takes 143 cycles and a later calibration period at least 37. A conversion
takes 92,508 cycles (0.93 ms at 100 MHz) when every calibration period reverses at 32 decisions, and at
most 206,972 cycles (2.07 ms) when each runs to 256.

.. list-table:: Scan register (19 bits, LSB first)
   :header-rows: 1
   :widths: 20 80

   * - Bits
     - Field
   * - 16:0
     - count of ones (decisions with tap_a above tap_b)
   * - 17
     - range flag: the fine part of the first calibration never reversed, or a later calibration
       period reached 256 decisions. The count is then not to be trusted.
   * - 18
     - done: cleared at start, set with the final count and flag

Reading a result: wait for busy to fall (or poll done), raise scan_en for 19 falling edges per
instance in the chain, and read scan_out after each. The count N1 of 2^16 gives the input as
(N1 - 2^15) over the slope, which the resolution row states at +/-20 uV.

Results
-------

The table below has one line for each row of ``signoff/tsuba.toml``, from the clean-clone CI run started on 2026-12-22 at 04:41 UTC on commit 2cbe06e (``.ci/run``, 69.6 minutes on 8 cores). A corner
column gives the figure there, or its least and greatest over the mismatch samples where the row
has them; the worst is taken against the row's limit, and the margin is its distance from the limit.
The drawn core's own rows (DRC, LVS and its decision time alone) are judged in
``signoff/core.toml`` and pass. Rows that are missed are listed, with their reasons, in
``signoff/pending``.

In that run the memory bench gave no figure at ss_hot (decision_memory reads "not measured"): its
searches stepped on dec 4 ns into the cycle, while a decision near the trip point there resolved
later and the reader took dec at the falling edge. The searches now step after the falling edge,
and the memory bench alone (``signoff sim signoff/tsuba.toml memory`` at the four corners) then
read 1.02 (tt), 3.72 (ss_cold), 6.99 (ss_hot) and 0.00 uV (ff_hot) against 10 uV.

.. include:: results.rst

Main curves
-----------

.. include:: records.rst

Power and area
--------------

The analog top draws 152.6 uA from vdd at 100 MHz at tt while it calibrates (133.9 uA while it
measures), about 0.27 mW, including the 10 uA of ibias. With en low, ibias off and the clock stopped
it draws 27 to 941 nA over the corners (``powerdown`` bench, extracted core with the other cells as
schematics), which misses the 100 nA stretch row at ff_hot, 85 C. en does not cut ibias, so a bias
left on keeps its 10 uA flowing through the sensor in power-down.

The sequencer, routed by the stock OpenROAD flow on sky130_fd_sc_hd (``flow`` bench), takes
8,675 um2 of standard cells in a 134 um by 134 um die at 40% utilisation, against a budget of
6,000 um2. OpenSTA puts its power at 1.92 mW at 100 MHz at the typical corner with a toggle rate
of 0.1 on every input, 1.19 mW of it in the clock tree. A clock gate that stops the sequencer's
clock while it is idle would save that between conversions. It is not built.

Only the core is drawn. The other cells are simulated from their schematics with estimated wire
loads. Their MIM capacitors alone (the two 2 pF storage capacitors, the references' and bias
lines' capacitors and the tap filters) take 2,880 um2, which MOS devices can sit under.

.. figure:: core_layout.png
   :width: 100%

   The drawn core (``layout/core.py``, picture by ``layout/plot.py``): the preamp's input pair, the
   latch's input, calibration and cross-coupled pairs, each in common centroid with dummies.

Limitations
-----------

Hold drift. The kit models no leakage in cap_mim_m3_1 and no gate leakage in its MOS models, so the
hold-drift figure (0.14 to 2.03 uV over 100 us at ff_hot, 85 C, from junction leakage alone) is a lower
bound for silicon. Calibration periods come every 180 cycles or so (1.8 us), and chopping within each
period cancels a drift that is linear over the period, so the design keeps a wide margin against this
row. A part whose storage drifts faster shows it as a growing residual in the later calibration
periods long before it shows in the count.

Noise. ngspice's devices are silent in transient, so the noise of this clocked circuit is a
.noise estimate of the preamp and latch at their balance point, and the whole-circuit benches
inject it at the tap. The model carries the same figure.

Common-mode loop. The fine pump's sense pairs hold the storage common mode at vmid through a
feedback loop. No bench has yet started the common mode away from vmid to show it settle
(``D8_cm_loop_stability`` in ``signoff/pending``).

Decisions far off balance. With the storage difference that cancels about 19 mV, the drawn latch
at ss_hot did not resolve +/-100 uV within its cycle, while +/-1 mV resolved in 3.5 ns. The
decision-time row is held at balance only (``D3_decision_at_reach``).

ready. The drawn latch_out lets ready fall 0.70 ns after the falling edge at ff_hot, and the
sequencer's constraints take that figure as the least input delay of dec and ready
(``D5_ready_hold``).

Model. The model's calibration gain, steps and noise come from the transistor runs at each corner
(``doc/model.rst``). Its pump steps read 3.8 to 7.6% below the whole chain's, its largest converging
offset (42 to 64 mV) lies on the calibration gain's tangent beyond the measured span, and it has no
common-mode loop.
