Design review
=============

The plan was reviewed before design started, by reviewers who saw only the requirements and the
plan, and again later by a second reading of the plan and the specification. Each row below is a
fault that a worked case showed, with the fix taken and the test or run that now covers it. Where
the covering part is not built yet, its row in ``signoff/pending`` is named.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Noise integrated as an input-referred density to 10 GHz counts the latch noise as it rises
       above the preamp pole, giving 1.4 to 4.8 mV and failing the noise, whole-circuit and
       resolution rows.
     - Serious
     - The noise bench integrates the output noise at the latch input from 100 kHz to 10 GHz and
       divides by the low-frequency gain from the tap. The latch's own noise is referred back the
       same way and both parts are printed.
     - ``noise`` bench (``noise_preamp_uv``, ``noise_latch_uv``, ``noise_uv``) at every corner.
       The model bench takes sigma_n from the same deck and prints it (``model.sigma_n_uv``).
   * - R2
     - Pumps from the rails set the storage common mode to vdd/2 whatever the preset. At ss_cold
       it falls to about 0.5 V, the calibration nfets starve and the steps grow 3 to 6 times.
     - Serious
     - Each pump charges a small kit capacitor to vmid +/- delta and shares it with the storage,
       so the step is a ratio times delta, the common mode sits at vmid and each node is limited
       to vmid +/- delta. Switches are transmission gates.
     - ``pump`` block bench (steps at five storage voltages), ``offset`` bench, and the
       ``cal_range`` project row from a storage imbalance set by ``.ic``. The model's step tables
       at every corner come from ``benches/model_pump.sp`` in the ``model`` bench
       (``model/params_<corner>.txt``).
   * - R3
     - Grounded-gate triode loads on a fixed tail move the load drop from 0.16 V (ff_hot) to
       0.55 V (ss_cold), so the gain and the input-referred step spread six times.
     - Serious
     - Load gates biased from a replica so the load drop holds between 0.2 and 0.4 V. Step
       window 60 to 150 uV.
     - ``preamp_op`` bench printing gain, load drop and pair saturation margin; ``offset`` at
       every corner.
   * - R4
     - Preset in 16 cycles through a diode reference cannot charge 2 x 2 pF, and an nfet preset
       switch has 20 mV of overdrive at ss_cold.
     - Serious
     - PRESET_CYCLES of 128, a preset driver of at least 50 uA that is on only during preset,
       transmission gates, reset held until vdd and ibias settle.
     - ``offset`` bench prints vcal at preset release; ``offset``, ``whole`` and ``conversion``
       start from a 100 ns supply ramp with discharged storage.
   * - R5
     - The first CI costing does not fit a 2-core machine, and bisection by re-running a
       transient would cost 18 CPU-hours for the offset bench alone.
     - Serious
     - Trip points inside one transient (a staircase with the pumps idle, read by
       ``benches/trip.py``), a supply ramp of 100 ns, faults on short rows, a budget redone from
       the measured cost per cycle.
     - The CI run's own time, recorded in ``doc/design_notes.rst``.
   * - R6
     - Injected noise stepped at the rising edge reaches the latch during regeneration, so
       decisions correlate and the effective noise is about 0.82 sigma_n.
     - Minor
     - The noise source steps at the falling edge and the tap filter time constant is at most
       1 ns.
     - ``whole`` and ``conversion`` benches (``trrandom`` delayed by half a period).
   * - R7
     - A decision late at the falling edge leaves a runt in the hold latch and dec mid-rail
       when the pulse generator steers.
     - Minor
     - ``pulse_gen`` captures dec and ready at the falling edge in its own latches and pumps
       nothing when the latch has not resolved. Regeneration time constant at most 0.25 ns at
       the slow corners.
     - ``decision`` bench printing ``tau_regen_ps``; the model's unresolved band
       (``model.unresolved_uv``), taken from the same resolve times.
   * - R8
     - An offset beyond the range, or a start after a long idle, makes both chop phases decide
       alike, so a period counts exactly half and a leaking domain reads as quiet.
     - Minor
     - Each start calibrates until the pump direction reverses, at most FIRST_CAL, and the
       result carries a flag set when a calibration never reversed.
     - ``tests/test_scan_tester.py`` (flag set with a sensor that never reverses, clear with one
       that does), and the ``logic`` bench's out-of-range and long-idle cases around the model
       (row ``logic_bench``).
   * - R9
     - If ibias keeps sinking in power-down the bench reads 10 uA; if the cell opens it, an
       ideal current source has no path.
     - Minor
     - The bench feeds ibias from a pfet mirror on the supply, counts it in the supply current
       and turns it off in power-down.
     - ``supply`` and ``powerdown`` benches.
   * - R10
     - Transistor calibration runs without noise, so its one-step dither understates the
       residual, which is a random walk of 120 to 170 uV rms with noise.
     - Minor
     - The model prints the noisy residual beside the transistor row.
     - ``model`` bench (``cal_residual_uv``, project row ``cal_residual`` at every corner) and the
       1,000-seed histogram of ``make record-residual`` in the datasheet.
   * - R11
     - The kit models no leakage in cap_mim_m3_1 and no gate leakage, so the bench's hold drift
       stays under 1 uV while silicon drifts more.
     - Minor
     - None in the design. The datasheet states the limitation beside the drift figure.
     - ``doc/datasheet.rst`` (Limitations).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With real noise during calibration, a 150 uV step and 225 uV of noise leave a residual
       of about 0.63 x step x noise in variance (145 uV rms), so about 8% of calibrations end
       beyond 250 uV. The transistor offset bench calibrates without noise and cannot see it.
     - Serious
     - A fine pump for the last 64 decisions, and a model bench that fails when the noisy
       residual (mean plus three standard deviations over 200 seeds, from 4, 12 and 20 mV)
       exceeds 250 uV at any corner. The model then showed the fine steps too small, not too
       large: at ss_hot 64 fine decisions of 5.3 uV could not close what the noisy coarse pump
       left (388 uV), so the fine pump's tails now carry 1.75 times the current.
     - ``model`` bench, project row ``cal_residual`` at every corner.
   * - S2
     - A step of alpha (Vref - vcal) shrinks towards the end of the range, so a 60 uV step at
       vmid reaches only 10.7 mV in 256 steps.
     - Serious
     - The pump's delta and capacitor ratio are set against the calibration gain so that 256
       steps from preset cover 20 mV, with the step limits taken at every storage voltage.
     - ``cal_range``, ``cal_range_start`` and ``cal_reach`` project rows at every corner, from
       20.5 mV in series with the input pair (``calrange`` bench).
   * - S3
     - Where the sensor's supply joins the downstream end of the segment, its own 160 uA adds
       about 430 uV of real input and a 10% change reads as 16 uA of leakage.
     - Serious
     - The analog and sequencer supplies join the rail upstream of tap_a, so their current
       bypasses the segment. Every top-level bench is wired that way.
     - ``benches/bench_parts.sp`` (``bench_rail``), ``benches/control_frame.sp`` and
       ``benches/whole_frame.sp``.
   * - S4
     - After a long idle the held correction drifts to one end of its range, the next start
       does not reverse within 256 steps and a healthy sensor is flagged.
     - Serious
     - Every start runs preset and FIRST_CAL, about 0.4% of a conversion.
     - ``tests/test_scan_tester.py`` counts one preset for each of two starts.
   * - S5
     - Conversion time varies with calibration, and a tester reading after 0.9 ms can read an
       unfinished count with a clear flag.
     - Minor
     - The scanned result carries a done bit, cleared at start and set with the final count and
       flag. The longest conversion is 206,972 cycles (2.07 ms at 100 MHz).
     - ``tests/test_scan_tester.py`` (done stays clear while busy; the tester refuses a result
       without it).

Review of the first whole circuit
---------------------------------

The first whole circuit (every block on transistors, converting at tt) was read again with its
benches and run notes, with two short runs at tt that froze the storage and stepped the input, and
the sequencer was exercised in small Icarus benches and mapped to sky130_fd_sc_hd for timing.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - With the storage frozen at balance and the input rising over 4 mV at tt, reltol 1e-3 read
       0, 1, 0, 1 across about 1 mV, where reltol 1e-5 switched once. The calibration loop's runs
       of like decisions and its 790 to 832 uV residual came from the solver.
     - Serious
     - Every bench that resolves a trip point, a step or a drift sets its own tolerance, the
       loosest that a ten times tighter run moves by under a tenth of its limit, and a noiseless
       trip window must switch exactly once.
     - The solver runs in ``doc/design_notes.rst`` (Solver settings), and ``benches/trip.py``,
       which fails any window that switches more than once.
   * - W2
     - The trip reader accepted a window that switched more than once, reading -95 uV where the
       clean run read -32 uV.
     - Serious
     - ``trip.py`` fails such a window and prints the width between its first 1 and its last 0.
     - ``tests/test_trip.py`` (a window that switches five times over 60 uV, one flipped decision,
       a blurred record).
   * - W3
     - A single pump with alpha 0.0025 reaches about 16 mV at tt in 256 decisions, and the range
       bench started beyond the range and pumped back towards vmid, the easy direction.
     - Serious
     - A coarse pump for the first 192 decisions, and a range bench that starts from preset with
       20.5 mV in series with the input pair. On the drawn core the pump needed a wider delta and
       a larger capacitor to keep its reach (D2).
     - ``calrange`` bench with the ``cal_range``, ``cal_range_start`` and ``cal_reach`` project
       rows at every corner in ``signoff/tsuba.toml``.
   * - W4
     - dec feeds the sequencer's xor, adder and state logic directly; with a 4 ns input delay the
       worst setup slack was -3.89 ns at the slow corner.
     - Serious
     - Capture flops with no logic in front take dec and ready at the falling edge beside the
       controls of their decision; all arithmetic happens one cycle later, and a phase whose last
       decision is still in flight waits one guard decision.
     - ``flow`` bench: setup slack at the slow corner with dec and ready arriving 4 ns after the
       rising edge and a 5% derate (row ``flow_setup_slack``); the whole-circuit rows.
   * - W5
     - The scan register is the result register, so a scan near the end of a conversion tears
       the word, and a second poll reads zero.
     - Serious
     - A separate shift register, loaded when scan_en rises.
     - ``logic`` bench: a scan during a conversion, a second scan of a finished instance, and a
       38-bit read of two chained instances loaded one edge before, on and one edge after the
       end of a conversion (row ``logic_bench``).
   * - W6
     - A ratio pump needs a share (1 + f) / 2 of up decisions to hold a difference D, f = D / (2
       delta), which with noise leaves 0.46 sigma_n at a 12 mV offset, 280 to 330 uV at three
       sigma with the dither.
     - Serious
     - A fine pump that moves a fixed charge (0.27 fC at tt), with a common-mode loop in place of
       a reference, so f is near zero (0.005 to 0.013 measured at 0.2 V of storage difference).
     - ``benches/pump.sp`` (step tables, idle cases); the model's check of the noisy residual
       is the ``model`` bench's ``cal_residual`` project row at every corner.
   * - W7
     - The offset rows need 32 transients of at least 256 cycles; at a tight tolerance that is
       about 260 CPU-minutes before the whole-circuit benches.
     - Serious
     - A budget built bench by bench from measured costs, with the plan's levers: no clocked
       preset, trip points by successive approximation, controls from sources, and the cheapest
       solver settings that pass the convergence check.
     - The budget table in ``doc/design_notes.rst`` and the CI run's own time (41.5 minutes in
       the last clean-clone run).
   * - W8
     - Decisions 1, 0, 1, 1, 1, ... stop a later calibration period after 32 with the flag clear.
     - Minor
     - A period ends at a reversal of the current decision against the one before it, once
       CAL_CYCLES are pumped.
     - ``tests/test_sequencer.py::test_reversal_against_the_decision_before`` and the ``logic``
       bench's flipped-decision cases around the model.
   * - W9
     - ready was internal, so an unresolved decision was counted with the previous dec and
       counted as pumped though the pulse generator skipped it.
     - Minor
     - ready is a port of the analog top and an input of the sequencer; an unresolved decision is
       neither counted nor pumped, and the next takes its place.
     - ``tests/test_sequencer.py`` (unresolved pumped and counted decisions),
       ``tests/test_scan_tester.py``, and the ``logic`` bench's unresolved-decision cases around
       the model.
   * - W10
     - 20 uV is finer than the difference of two trip points can read, each carrying about 10 uV
       of solver error.
     - Minor
     - The drift row reads k_cal times the change of vcal_p - vcal_n over the hold, with k_cal
       from two trip points in the same run.
     - ``drift`` bench (``kcal``, ``storage_change_uv``, ``drift_uv``).
   * - W11
     - The single-step budgets were left after the pump split: 20 mV in 192 coarse decisions
       needs alpha near 0.0047 at tt and a fine-to-coarse ratio of at least 11 at ss_cold.
     - Minor
     - The coarse and fine pumps state alpha or the charge of each and their ratio beside the
       devices (alpha 0.0070 up and 0.0080 down at tt, 0.27 fC, a ratio of 13 to 23 at tt, ss_hot and ff_hot over the
       corners).
     - ``cells/cal_pump.sp`` and ``benches/pump.sp``; the model bench's step tables at every
       corner (``model/params_<corner>.txt``).

Review of the drawn core
------------------------

The sensor with its core drawn and extracted in every bench was read again with its cells, layout
script, benches, sequencer, notes and pending list. The decision and drift benches were run at
single corners in copies of the tree, one offset run at tt was profiled, and ``make`` was run on a
fresh clone.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The schematic core with 27 fF on each integration node, decision bench at ss_hot: a
       calibration pair of W=8 gives k_cal 0.0325, W=4 gives 0.0428 and W=2 gives 0.0720. After
       the edge the calibration nfets sit in triode under the input pair, and a wider pair lowers
       the stack voltage that carries their control.
     - Serious
     - The wider pair is struck as a lever. The pair stays at two W=4 fingers a side, and the
       reach comes from the pump (D2).
     - The decision bench's ``kcal`` (0.0521 at ss_hot on the extracted core). No other width
       was run here.
   * - D2
     - The range bench at ss_hot on the extracted core corrected 14.0 mV of 20.6 mV at k_cal
       0.0521, and no wiring change brings the old pump to 20 mV there.
     - Serious
     - delta from 0.12 to 0.2 of vdd, the coarse capacitor from 11 to 17 fF with 1.5 times wider
       share and charge switches, and the fine charge 1.4 times larger so that 64 fine decisions
       still close a coarse step at every corner.
     - ``calrange`` bench at every corner: ``cal_range``, ``cal_range_start`` and the printed
       ``reach_uv``, measured by 192 coarse decisions forced one way from preset.
   * - D3
     - At ss_hot with 0.28 V between the storage nodes (the correction of about 19 mV) the
       +/-100 uV decisions did not resolve within their cycles.
     - Serious
     - The decision bench also runs with the storage difference that cancels 20 mV, held to
       4 ns by a project row.
     - Not built yet, listed as ``D3_decision_at_reach`` in ``signoff/pending``.
   * - D4
     - The drawn latch's nodes carry 20 to 27 fF of wiring against 4 fF integration capacitors:
       k_cal fell 38%, the decision at ss_hot takes 3.73 ns, and memory at ss_hot reads 9.3 to
       10.8 uV over three samples. The latch input quads sit 1.64 um apart in centroid.
     - Serious
     - A compact two-dimensional latch beside the preamp pair's drains, every latch net under
       10 fF, the input quads on one centroid.
     - Not built yet, listed as ``D4_compact_latch`` in ``signoff/pending``.
   * - D5
     - At ff_hot, extracted, ready falls 0.70 ns after the falling edge at which the sequencer
       samples it.
     - Serious
     - latch_out holds ready with dec through the low phase, and the flow's minimum input delay
       takes the measured figure.
     - Not built yet, listed as ``D5_ready_hold`` in ``signoff/pending``. Until latch_out holds
       ready, the flow's constraints take 0.70 ns after the falling edge as the least input delay
       of dec and ready, and the hold check of their capture flops at the fast corner passes with
       it (row ``flow_hold_slack``).
   * - D6
     - With the clock running and the pump idle at ff_hot the storage crept about 2.7 uV per
       100 us input-referred, against 0.65 to 1.87 uV with the clock stopped.
     - Minor
     - The drift bench also runs 200 decisions with the clock running and the row takes the
       larger figure.
     - Not built yet, listed as ``D6_drift_clock_running`` in ``signoff/pending``.
   * - D7
     - CI cost follows the device count, and options changed after a ``stop`` do not reach the
       resumed transient.
     - Minor
     - The CI run stays under 100 minutes on an idle 8-core machine, with 60 minutes as the aim.
     - The CI run's own time, recorded in ``doc/design_notes.rst`` (41.5 minutes in the last
       clean-clone run).
   * - D8
     - The fine pump's common-mode loop is a feedback amplifier with no stability case.
     - Minor
     - A bench that starts the storage common mode off vmid, at ss_cold and ff_hot, and prints
       its time constant and overshoot, with project rows.
     - Not built yet, listed as ``D8_cm_loop_stability`` in ``signoff/pending``. The smaller
       mirror diodes that raised the fine charge 1.4 times raised this loop's gain with it.

Review of the documents
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Power-down current stated for en low alone; the bench also turns ibias off, which en does
       not cut.
     - Minor
     - Datasheet, README row and both ibias port rows say ibias off.
     - Wording only; the ``powerdown`` bench reads the ibias-off case alone.
