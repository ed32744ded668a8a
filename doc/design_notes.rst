Design notes
============

Each entry is a failure met while building the first cut at the typical corner: what was seen,
why, what was changed, and the run that showed it. Run folders are under ``build/signoff/`` and
are rebuilt by ``signoff sim`` or ``signoff run``; helper decks for single blocks were run by hand
with the kit's ``tt`` library.

Circuits
--------

Preamp loads out of triode at the slow cold corner
   With regular ``pfet_01v8`` loads the load drop of 0.3 V could not keep the loads in triode at
   ss, 1.62 V, -40 C. The loads are now ``pfet_01v8_lvt``. Shown by the preamp operating-point
   deck at ss, 1.62 V, -40 C.

Preamp gain spread from the bias mirror
   Small mirror devices copied with ``m=`` share one mismatch draw, and the tail-to-replica ratio
   moved the gain from 6 to 11.8 over mismatch samples. All three mirror devices now use L = 4 at
   about 0.2 V of overdrive, as separate instances. Shown by a 30-sample preamp run at tt.

Latch hysteresis from the stack nodes
   The nodes between the input and calibration devices charged in subthreshold during reset and
   kept about 1.5 mV of the previous decision. They are shorted until the clock edge. Shown by
   the latch trip-point runs at tt.

Pump steps depend on the solver tolerance
   A pump step is about 5e-4 of the storage voltage, and with the default ``reltol`` of 1e-3 the
   measured steps were off by 2 to 30 % and moved with the time step. The pump deck sets
   ``reltol=1e-5``. Shown by ``benches/pump.sp`` at tt.

Transmission gates at mid-rail
   Standard-threshold gates measured 8.5 MOhm at mid-rail at ss, -40 C, 1.62 V, against 73 kOhm
   for ``lvt`` devices, so the pump and preset gates use ``lvt`` devices. Stacking them did not
   lower the hold leakage at ff, 85 C (0.28 pA, junction leakage that does not depend on L), so
   the storage-side gates are single short devices. Shown by the pump hold deck at ff, 1.98 V,
   85 C.

Benches
-------

Noise pass at an unpowered operating point
   The first whole-circuit run sized the injected noise from an operating point taken with the
   supply ramp still at 0 V, so the gain from the tap came out as 3.7e-5 and the noise as
   1.35 V. The supply source now starts at vdd in the noise pass (``powered``). Shown by
   ``signoff sim signoff/tsuba.toml whole --corner tt``.

Noise input source without an AC value
   ``.noise`` refuses a ``trrandom`` source with no AC value, and its vectors are then missing.
   The source carries ``dc 0 ac 1`` beside ``trrandom``. Same run.

Two cosimulation libraries in one ngspice process
   The sequencer and a separate scan tester, each built by ``vlnggen``, crashed ngspice because
   both libraries export the same class names. The benches now load one model,
   ``benches/bench_cosim.sv``, holding the product wrapper and the tester.

Progress output inside figure lines
   ngspice ends its progress line with a bare carriage return, so a ``$display`` from the tester
   landed on the same line. Each report line now starts with a newline.

Transient step cap
   ``tran 20p ...`` also caps the internal step at 20 ps, which cost 500 points a clock cycle.
   The benches give a step of 0.5 ns (0.1 ns for the supply bench) and let the error control
   choose. The supply current in calibration came out at 122.9 uA with both a 20 ps and a 100 ps
   step at tt, while a 1 ns step moved the measurement-phase figure from 104 to 111 uA.

Load polarity lost across the noise pass
   After the noise pass gained a short transient (for the latch's integration gain), the first
   whole-circuit conversion ran at the negative input and read 0 of 64 ones in both conversions.
   The tester's polarity output started at 1, and in the transient that followed the first one
   and a reset it read 0 from the start. Every output of the tester now starts at 0 (the load is
   reversed while ``negative`` is high). Shown by ``signoff sim signoff/tsuba.toml whole
   --corner tt``, sample 1, and by a small deck with an ideal sensor that runs two transients
   with a reset between them.

Integration gain under mismatch
   With mismatch, the latch's own offset (about 9 mV sigma at its input) turned the
   integration round in sample 2, and the latch noise estimate found no split. The gain is now
   taken with 6 mV across the segment (about 50 mV at the latch), along the sign of the input
   split. At tt without mismatch it moved from 2.172 to 2.161, so the integration is linear
   there. Shown by the whole bench at tt, samples 1 and 2, and the noise bench at tt.

Preamp wake-up before a trip point
   The calibration-range run started its first staircase 4 cycles after en, while the preamp
   takes about 90 ns to wake (its L = 4 mirror carries about 1.9 pF of gate), so its first two
   decisions were 1 at -32 mV. The staircase now starts 20 cycles after en. Shown by
   ``signoff sim signoff/tsuba.toml calrange --corner tt``.

Blurred trip points after calibration
   Read at tt without noise, the decisions after calibration alternate over about 750 uV of
   input instead of switching once (about 1.3 mV in the calibration-range run, where the storage
   is far from balance). Newton's tolerance alone is about reltol x 1.5 V = 1.5 mV at the latch
   input, about 180 uV at the tap, and the rest is not yet explained. ``trip.py`` now counts the
   zeros of a staircase that starts below and ends above the trip point, which gives the point
   of equal odds and equals the midpoint for a clean switch. Shown by the offset bench at tt
   (``offset_cal_uv`` = 32 uV nominal).

Cost of the cosimulation benches
   ngspice lowers trtol from 7 to 1 when a circuit holds XSPICE devices, and the whole-circuit
   benches then cost about 1.2 s of CPU a clock cycle at tt, against about 0.4 s for the
   analog-only benches. Restoring trtol = 7 (``set xtrtol=7``) made the whole bench about three
   times faster but gave 61 of 64 decisions at +2 mV where trtol = 1 gave 64 (tt, sample 1), so
   the cosimulation benches keep ngspice's own setting. The whole and conversion benches pass
   short values to the sequencer instead (PRESET_CYCLES 16, FIRST_CAL 128, and MEAS_COUNTED 256
   for the conversion), which cuts about a third of their cycles.

Calibration range at tt
   The ``cal_range`` row asks for at most 250 uV after 256 cycles from an imbalance worth at
   least 15 mV, set by ``.ic`` on the storage. Four runs of
   ``signoff sim signoff/tsuba.toml calrange --corner tt`` are recorded, all on the schematic:

   ==========  ===============  ==============  ==========================================
   imbalance   start            after 256       note
   ==========  ===============  ==============  ==========================================
   0.20 V      18.7 mV          about 1.1 mV    first staircase before the preamp woke
   0.22 V      22.8 mV          1360 uV
   0.17 V      13.7 mV          1297 uV         start below 15 mV, so ``cal_range_start``
   0.19 V      18.7 mV          1234 uV         the bench as it now stands
   ==========  ===============  ==============  ==========================================

   The residual does not grow with the start, so the range is not what limits it. It is the
   same loop error that the offset row shows (below). The row stays in ``signoff/pending``.

Offset after calibration
   The offset bench (8 samples at each corner) leaves up to 832 uV after 256 calibration cycles
   (ss_hot; tt 790 uV, ff_hot 346 uV, ss_cold 146 uV), against 250 uV. A rerun of tt sample 6
   with the storage voltages written out shows the loop wandering instead of dithering by one
   step: runs of up to 15 like decisions, stretches of 0011 patterns, and a storage difference
   that swings between -3.5 and +8.7 mV (about -270 to +680 uV at the input). That points to a
   decision that depends on the one before it, or to charge that each decision moves onto the
   storage through the calibration gates, by about a step or more. It is the first recorded
   attempt at the row and the cause is open. Chopping cancels this offset in the count, which is
   why the whole-circuit rows are met. Shown by ``signoff run signoff/tsuba.toml`` (offset
   bench) and by the tt sample 6 deck rerun with ``wrdata`` of the storage nodes.

Drift staircase too narrow
   The drift bench read its trip points on a +/-300 uV staircase, and 2 of 3 ff_hot samples ended
   calibration beyond it, so they gave no figure. The staircase now spans +/-1 mV in 10 uV
   steps, and the transient's largest step is 10 ns so the 100 us hold costs a few thousand
   points instead of 200,000 (it had taken 16 minutes a run). Samples 1 and 2 still end
   calibration more than 1 mV off and give no figure, which is the loop error above. Sample 3
   read the same trip point (-86 uV) before and after the hold, less than one 10 uV step apart. Shown by
   ``signoff run`` and by ``signoff sim signoff/tsuba.toml drift --corner ff_hot``.

CI cost and budget
------------------

The plan budgeted 32,000 simulated clock cycles of the top at an estimated 0.2 s a cycle. The
first full ``signoff run signoff/tsuba.toml`` on this 8-core machine measured, with 8 runs at a
time:

=====================  ======  =============  =======================  ===============
bench                  runs    cycles a run   wall time a run          CPU a cycle
=====================  ======  =============  =======================  ===============
whole (cosimulation)   8       about 520      480 to 560 s             about 1.0 s
conversion             2       about 1,510    about 1,500 s            about 1.0 s
offset                 32      545            about 400 s              about 0.75 s
drift                  3       about 650      about 950 s              (hold, see above)
calrange               1       about 430      175 s                    about 0.4 s
supply                 1       72             43 s                     about 0.6 s
=====================  ======  =============  =======================  ===============

That is about 33,000 cycles, near the plan's count, but at 0.75 to 1 s a cycle rather than 0.2 s:
the top holds about 270 MOSFETs, and ngspice lowers trtol to 1 wherever an XSPICE device is
present. The whole spec check took 55 minutes and the fault check 1 minute, so the sign-off run
took 57 minutes against the aim of 30 for the whole CI. On 2 cores the same run would take
about 4 hours. The run schedules the benches in the order of the specification's rows, so the
two conversion runs, the longest, start only after the offset, noise, decision, drift and whole
runs, and run alone at the end. A whole ``.ci/run`` in a clean clone then took 50 minutes of
wall time and 291 CPU-minutes. Bringing CI near 30 minutes needs a cheaper cycle
(fewer devices in ``pulse_gen``, a verified looser trtol) or fewer offset cycles; this is listed
as ``ci_time`` in ``signoff/pending``.
