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

Every corner on a converged solver
----------------------------------

These entries come from the second step, which closes the transistor rows at every corner. The
runs named are ``signoff sim`` runs on the schematic, or the decks that such a run wrote, rerun
with ``ngspice -b`` after one line of solver options was changed.

Trip points by successive approximation
   The offset, drift and calibration-range benches read each trip point with a search of 12
   decisions, which halves its step after each decision (8 mV first, 16 mV in the
   calibration-range bench), followed by a staircase of 8 decisions across 80 uV about its
   result. ``trip.py`` reads the staircase and fails it unless it switches exactly once. A trip
   point costs 20 decisions where the 64-step staircase cost 64, and it is read to half a
   staircase step (5.7 uV) rather than 31 uV. The preset now runs with the clock held low, so
   its 1.28 us cost almost nothing. The offset bench simulates 306 decisions.

Solver settings of the offset bench
   The offset bench at tt, nominal and sample 6, was rerun with each setting below on the first
   cut's single pump (``signoff sim signoff/tsuba.toml offset --corner tt``, then the written
   deck with its options line changed). The staircase then stepped 5.7 uV. CPU time is ngspice's
   own on a machine loaded with about 12 runs on 8 cores.

   ======================  ==========  ==============================  =========================
   options                 points      nominal raw / after (uV)        sample 6 raw / after (uV)
   ======================  ==========  ==============================  =========================
   defaults                34,600      first search wrong (297 s)      first search wrong (265 s)
   trtol=1                 77,200      3.0 / 19.3 (624 s)              3246.4 / 66.7
   chgtol=1e-16            96,400      2.6 / 21.4 (761 s)              3250.7 / 20.6 (781 s)
   reltol=1e-4             89,300      1.0 / 19.3 (750 s)              window after calibration
                                                                       switched 3 times over
                                                                       5.8 uV (712 s)
   ======================  ==========  ==============================  =========================

   At the defaults the first search ended beyond its staircase, the symptom of the W1 review
   row. Every other setting agrees on the raw trip points within 4 uV. After calibration the
   single pump leaves the storage one coarse step (about 60 uV at the input) either side of
   balance, so the figure depends on the last decision and sample 6 read 66.7 uV at trtol=1
   against 20.6 uV at chgtol=1e-16. At 5.7 uV a step, three of six tt samples at trtol=1 and
   sample 6 at reltol=1e-4 switched three times within one step, so the staircase now steps
   11.4 uV. trtol=1 is the cheapest setting that reads every window.

Clock running through the drift hold
   The drift bench with the new trip searches did not finish at ff_hot in 30 minutes (22 and 29
   CPU-minutes in two runs). The search include set defaults for run_cycles and t_restart after
   the deck had set its own, and a later ``.param`` wins, so the clock and the search's update
   pulse ran through the whole 100 us hold. A rerun of the first 3 us with every node written
   out showed the clock still toggling after its last planned cycle. The include now sets no
   defaults. The decision index also stands still while the clock is stopped, so nothing steps
   every 10 ns in the hold. The drift run then took 3 CPU-minutes. Shown by
   ``signoff sim signoff/tsuba.toml drift --corner ff_hot``.

Drift from the preset storage
   The drift row needs the storage near balance, the calibration gain and a hold with the pump
   idle, and not a calibration. The bench now starts from the preset, where both nodes sit at
   vmid, reads a trip point, pumps 16 decisions one way with 2 mV at the input, reads a second
   trip point (the two give k_cal), holds for 100 us with the clock stopped, and reads a third.
   The drift is k_cal times the change of the mean storage difference between the second and
   third windows. After the restart the first search read about 30 uV low at ff_hot for a few
   decisions, so the last search was moved 20 decisions after the restart, and in the first
   full run the window after the hold of sample 2 still switched three times within one 22.9 uV
   step. The drift needs no trip point after the hold, so the bench now restarts the clock for 12
   decisions and ``trip.py`` reads the median storage difference over them (the median, because
   the restart kicks the storage by about 60 uV at its first edge). The storage also creeps by
   about 0.1 uV a decision while the clock runs with the pump idle. The bench simulates 72
   decisions and takes about 4 CPU-minutes. ``trip.py`` took the clock period from the first and
   last edges, which the hold spoils, and now takes the median interval. Tests with a stopped
   clock and with a kicked first sample cover both. At ff_hot over the row's 3 samples:
   k_cal = 0.072 to 0.099, a storage change of -2.32 to 4.09 uV and a drift of 0.03 to 0.41 uV
   on the schematic (``signoff sim signoff/tsuba.toml drift --corner ff_hot``).

Calibration-range offset in the preamp loads
   A threshold shift on one load finger of the preamp cannot give 20 mV: in the preamp
   operating-point deck at tt, a shift of -0.5 V on one finger moved the outputs apart by
   130 mV (about 11 mV at the input), and larger shifts take the pair out of saturation. The
   bench shifts all four load fingers of each side, by +0.13 V on one side and -0.13 V on the
   other. With 0.1 V the run at tt started at 15.2 mV and ended at 64 uV after 256 decisions
   (``signoff sim signoff/tsuba.toml calrange --corner tt``).

Coarse and fine pump
   The single ratio pump (alpha 0.0025) could not both reach 20 mV and leave a small residual:
   4968 uV after 256 decisions at ff_hot. ``cal_pump`` now has a coarse ratio pump (11 fF
   against 2 pF, alpha 0.0053 at tt and 0.0029 to 0.0057 over the corners) for the first 192
   decisions and a fine pump that moves a fixed charge (a long source and sink fed for the
   1.5 ns share window, 0.12 fC at tt, about 19 times below a coarse step) for the last 64 and
   every later period. A fixed charge has no pull towards vmid, so a common-mode loop trims the
   source and sink currents. The storage switches are stacked L=0.5 low-Vt transmission gates.
   ``benches/pump.sp`` (reltol 1e-5) gave, at tt / ss_cold / ss_hot / ff_hot, fine steps of 9.0 /
   7.0 / 6.4 / 19.8 uV and coarse steps of 174 / 148 / 142 / 269 uV at the input, and a range
   after 192 coarse decisions of 28.8 / 21.9 / 23.2 / 39.8 mV. The top carries 317 MOSFETs
   against 250 before, and the offset run at tt, nominal, gave 2.67 uV raw and 4.75 uV after
   calibration in 782 CPU-seconds (``signoff sim signoff/tsuba.toml offset --corner tt``).

Fewer devices in the pump's control path
   Nearly all of a transient's CPU time goes into device evaluation, about 10 ms a time point
   for the whole top, so the count of MOSFETs sets the cost of every bench. pulse_gen lost its
   dec latch (latch_out holds dec from the decision through the low phase) and its ready latch,
   which now shares the slave of the pump_en flop, and the four coarse charge lines became two
   active-low lines, one for each direction. cal_pump makes only one polarity of en, preset and
   the charge lines. pulse_gen went from 122 to 92 MOSFETs, cal_pump from 80 to 64 and the top
   from 317 to 271. A shortened offset deck at tt (to 2500 ns) took 212 CPU-seconds against 287.
   Two failures on the way: driving the pump switches' true gates straight from pulse_gen opened
   the nfets before the pfets, the charge injected into the 11 fF pump capacitors changed sign,
   and the coarse range at ss_cold fell from 21.9 to 20.7 mV. The charge lines are therefore
   active low, so the pfets still open first. Driving the fine sources straight from pulse_gen's
   NOR3 cut the p-side fine step from 59.5 to 43.5 uV of storage while the n side stayed at
   60.8 uV, because the long device's channel charge splits by the edge rate at its source end.
   share and the fine lines keep their two local inverters. The pump bench then held its steps,
   range, preset and pulse widths within 1% at all four corners (``signoff sim`` of
   ``benches/pump.sp``), and the offset run at tt, nominal, read 6.85 uV raw and 19.33 uV after
   calibration (``signoff sim signoff/tsuba.toml offset --corner tt``).

KLU for the transistor-only benches
   The same offset run with ``.options klu`` gave the same figures (2.67 and 4.75 uV) and the
   same number of time points (74,969 against 74,715) in 647 CPU-seconds against 782 with
   Sparse, which ngspice uses here unless told. The offset and calibration-range decks now
   select KLU. The drift deck does not: the first 20 us of its run at ff_hot (sample 1, with
   its 100 us hold at a 10 ns maximum step) took 106 CPU-seconds and 13,564 points on Sparse,
   and over 250 CPU-seconds on KLU without finishing, and three whole drift runs on KLU were
   stopped after 30 CPU-minutes each. The whole-circuit deck with KLU for its transient stopped at 35 ns with
   "Timestep too small" during the supply ramp (``signoff sim signoff/tsuba.toml whole
   --corner tt``), and the same deck on Sparse ran to its end, so the cosimulation benches stay
   on Sparse.

Calibration-range offset in the input pair
   The load shifts built 17.7 to 20.8 mV, which moves with the corner. The bench now shifts the
   threshold of every finger of the input pair, by +10.25 mV on one half and -10.25 mV on the
   other, which puts 20.5 mV at the input at every corner. With the coarse and fine pump it
   read 20.67 / 20.57 / 20.69 / 20.77 mV before and 214 / 372 / 592 / 391 uV after calibration
   at tt / ss_cold / ss_hot / ff_hot (``signoff sim signoff/tsuba.toml calrange``), the first run of
   this bench with the new pump.

Calibration through another input impedance
   With 20.5 mV built into the input pair, the calibration loop ended dithering about balance,
   yet the trip point read afterwards through the taps sat 214 uV (tt) to 592 uV (ss_hot) away,
   and the residual grows with the offset that the loop cancels. The preamp's outputs stand
   about 170 mV apart at balance, so the latch kicks its inputs unequally. During calibration
   the tap network held the preamp inputs with weak L=0.5 clamps and a short between them, a
   few kOhm, and while measuring with two 550 Ohm pass switches, so the kick left a different
   input error at the edge in each mode, and the loop cancelled the wrong one. Decks written by
   ``signoff sim signoff/tsuba.toml calrange``, rerun with one cell changed:

   ==========================================  ===========  ===========
   calibration clamp                           tt (uV)      ss_hot (uV)
   ==========================================  ===========  ===========
   L=0.5 W=1 clamps and short (as drawn)       214          592
   short widened to W=6 L=0.15                 111
   clamps copied from the pass switches        118          11.4
   as above, out_n clamped to tap_b            102.6
   ==========================================  ===========  ===========

   The clamps are now copies of the pass switches, with no short. The last row wires the
   calibration exactly as the measurement, so the 100 uV left at tt came from something that
   only the calibration has. It was the latch's decision memory (below): the calibration's
   decisions alternate, so each one meets the previous decision's kick in full, while the
   staircase after it runs in like decisions. With the integration nodes equalised as well, the
   sign-off run read 22.6, 5.6, 4.9 and 23.2 uV after calibration at tt, ss_cold, ss_hot and
   ff_hot.

Calibration range with every fix in place
   With the trimmed pump, the matched clamps and the equalised integration nodes, the
   calibration-range bench at ``trtol=1`` read 22.2, 153.1 and 203.8 uV after calibration at tt,
   ss_cold and ff_hot, and no figure at ss_hot, where the search after calibration ended above
   its trip point and the staircase then alternated 0 1 0 1 over 60 uV. The same deck at
   ``reltol=1e-4 trtol=1`` read 4.85 uV at ss_hot, with twice the time points (148,708, 934
   CPU-seconds), so ``trtol=1`` alone does not converge for this bench, whose preamp outputs
   stand 170 mV apart. The calibration-range deck now sets ``reltol=1e-4`` as well (``signoff
   sim signoff/tsuba.toml calrange --corner ss_hot``). The offset bench at ss_cold, samples 1 to
   4, read every window at ``trtol=1`` on the same cells, 3.6 to 24.9 uV after calibration, so it
   keeps its setting.

Offset bench tolerance on the final cells
   The offset bench at tt, samples 1 and 2, was rerun at ``reltol=1e-4 trtol=1`` against the
   sign-off run's ``trtol=1``: 1026.2 and 1497.3 uV raw, 8.1 and 9.9 uV after calibration,
   against 1018.9 and 1498.3 uV, 3.5 and 2.1 uV. The figures moved by at most 7.8 uV, under a
   tenth of the 250 uV row, at about twice the time points (162,000, 19 to 20 CPU-minutes a
   run), so ``trtol=1`` stands for this bench.

Offset bench tolerance at ss_cold
   The same check at ss_cold, samples 1 to 6, on the schematic core before the kickback fix,
   read 897, 1558, 1330, 996, 2225 and 1986 uV before and 7.84, 7.86, 3.47, 0.68, 6.22 and 4.09
   uV after calibration at ``reltol=1e-4 trtol=1``, against the sign-off run's 914, 1557, 1330,
   987 and 2193 uV before and 3.63, 18.46, 24.93, 3.94 and 47.63 uV after at ``trtol=1``, where
   sample 6 gave no figure. Four samples moved by under 25 uV, a tenth of the row, but sample 5
   moved by 32 uV before and 41 uV after calibration, and sample 6 reads at the tighter setting,
   so its unread window came from the solver rather than the latch. The tighter runs took
   167,000 time points and 14 to 23 CPU-minutes each, about twice the cost of ``trtol=1``. The
   bench keeps ``trtol=1`` (the check at tt passed, and 32 runs at twice the cost would not fit the
   CI), so at ss_cold its figures carry up to about 40 uV of solver error, and
   ``signoff/pending`` lists it (``offset_tolerance_ss_cold``). Shown by ``signoff sim
   signoff/tsuba.toml offset --corner ss_cold --samples 6`` with the deck's options changed. The
   same check on the drawn core ("Solver checks on the drawn core") moved the bench to
   ``reltol=1e-4``.

Calibration-range bench tolerance
   The calibration-range deck was rerun at ``reltol=1e-5 trtol=1`` against the sign-off run's
   ``reltol=1e-4`` on the same cells. After calibration it read 7.44 uV at tt and 16.29 uV at
   ss_hot, against 22.57 and 4.85 uV, and 20.669 and 20.696 mV before, against 20.670 and
   20.694 mV. The largest move, 15.1 uV, is under a tenth of the 250 uV row, so ``reltol=1e-4``
   stands. The tighter runs took 318,000 and 352,000 time points and 21 and 28 CPU-minutes with
   three to five other runs on the machine, while the sign-off run's took 161,000 and 149,000 points and
   25 and 21 CPU-minutes with eight. A point costs fewer Newton iterations at the tighter
   setting, and a loaded machine slows each one (``signoff sim signoff/tsuba.toml calrange
   --corner tt,ss_hot`` with the deck's options changed).

Hold leakage with the stacked switches
   The storage switches are now stacked L=0.5 low-Vt transmission gates, and the fine pump's
   long source and sink also sit on the storage. At ff_hot over the row's 3 samples the storage
   difference moved by 10.4 to 52.1 uV over the 100 us hold, a drift of 1.0 to 4.9 uV at the
   input with k_cal of -0.095 to -0.097, against -2.3 to 4.1 uV and 0.03 to 0.41 uV with the
   single short switches and no fine pump. The leakage grew rather than fell, so the stacked
   switches are not what sets it. The fine pump's source and sink are the likely path, which no
   run has isolated yet. The row (20 uV) and the design target (10 uV) are met (``signoff sim
   signoff/tsuba.toml drift --corner ff_hot --samples 3``, with the cells of the final top).

Decision memory at the slow cold corner
   The memory bench (``benches/memory.sp``) interleaves decisions forced by 250 uV either way
   with two successive-approximation searches, one for a decision made after a 1 and one after
   a 0, and reads 20.4 uV between their trip points at ss_cold, nominal, with each decision
   leaning away from the last. With the nodes written out 0.1 ns before the edge, the preamp
   outputs after a 1 sat 208 uV below those after a 0 at the same input. After a decision the
   winner's integration node is tied to its low regenerating node through the cross-coupled
   nfet and the loser's is not, so at the falling edge the two integration nodes rose up to
   0.5 V apart and kicked the preamp outputs by +65 mV and then -25 mV, of which the preamp kept
   200 uV at the next edge. A pfet across the integration nodes changed nothing, because both
   start at vss, where it is off. An nfet on ``clk_b`` gave 4.4 uV at W=1 and 2.2 uV at W=2,
   which is drawn. With it, ss_cold reads 0.4 to 4.3 uV over 8 samples and tt 0.13 to 1.0 uV
   (``signoff sim signoff/tsuba.toml memory --corner ss_cold --samples 8``).

Forcing steps read as memory
   The first memory bench held each forcing input until 4 ns before the test decision, and the
   taps and the preamp kept about 2.5% of that step at the edge: at ss_cold 250 uV of forcing
   read -9.0 uV and 500 uV read +3.5 uV. The forcing input now returns to the test level 1 ns
   after its edge, and the two amplitudes read 20.4 and 19.5 uV.

Memory bench solver
   At ``trtol=1`` alone the memory bench read 11.8 uV at ss_cold, against 3.8 uV at reltol 1e-4
   and 3.5 uV at 1e-5, so it sets ``reltol=1e-4 trtol=1``. With the equaliser, 1e-5 moves the
   figure from 2.22 to 2.03 uV, under a tenth of the 10 uV row. The offset benches run at
   ``trtol=1`` alone, so part of the blur in their windows may be the solver's.

Decision search ahead of the drawn latch
   With the integration equaliser drawn, ``decision_time_core`` gave no value at ss_cold and
   ss_hot. The bench's search moved its estimate 2.5 to 3.3 ns after each edge, and the
   extracted latch at ss reaches mid-rail about 2.9 ns after it, so some steps went the wrong
   way and the trip point came out at 488 uV instead of 60 uV. The update now runs 3.6 to 4.4 ns
   after the edge, and ``signoff run signoff/core.toml`` passed with 2.21, 3.16, 3.56 and 1.83 ns
   at tt, ss_cold, ss_hot and ff_hot (against 2.16, 3.09, 3.40 and 1.79 ns before).

Memory of the drawn core
   The extracted core reads 13.7 uV of memory at ss_cold, leaning towards repeating the last
   decision, and 14.6 uV with the equaliser. 0.1 ns before the edge its regenerating,
   integration and stack nodes still differ by 47 uV, 0.5 mV and 5.9 mV, so its reset devices,
   sized for the schematic, do not finish within the low phase under 17 to 30 fF of wiring.
   Shown by the memory bench with the core's layout key in a copy of the configuration.

Whole-circuit frame read a stopped transient as failed
   The check that voids a run whose transient stopped before the tester finished compared
   ``finished`` with vdd / 2, while the stop condition fires at 0.5 V, so the first run with it
   failed after reading 64 of 64 at both signs. It now uses the stop condition's level. Shown by
   ``signoff sim signoff/tsuba.toml whole --corner tt --samples 0``.

Windows that switch within one step at ss_cold
   In the clean-clone sign-off run, 4 of 8 offset samples at ss_cold gave no figure (1 of 8 at
   ss_hot and at ff_hot): a verifying window, before or after calibration, switched three times within one 21.3 uV
   step (22.9 uV at 1.8 V scales with vdd). The same happened at ff_hot in one of three drift
   samples before the drift stopped reading a trip point after its hold. The decisions there
   depend on the one before by about one step, which is the latch's own memory rather than the
   solver's, since reltol 1e-4 left the same one-step blur at tt. Where the windows read, the
   offset after calibration is 3.5 to 91.1 uV at tt and 84 to 179 uV at ss_cold, so the loop
   itself meets the row. The next lever is in the latch (a stronger reset of the stack and
   integration nodes) rather than a coarser staircase, which would only hide it.

Drawn core
----------

``layout/core.py`` draws ``core`` with ``klayout.db`` into ``build/gds/core.gds``, and
``signoff run signoff/core.toml`` judges it (DRC in KLayout's deck and Magic's full rules, LVS,
extraction, and the decision time of the extracted core). Rows from the bottom: the preamp pair
over two rows in two-finger units A B B A, then the tail switch around the calibration pair A B B
A, the latch's input pair and its cross-coupled nfets each as a cross quad over two rows, the
reset pfets, and the cross-coupled pfets A B B A. Dummies share the outer diffusion and sit on
the neighbouring net, so LVS drops them. The block is 15.95 um by 72.75 um (1160 um2). The
failures met on the way:

li.3 on short-gate dummies
   KLayout found 10 errors and Magic 30, at a 0.08 um notch between a dummy's local-interconnect
   tie and its contact pad. The tie is now one full-height rectangle. Shown by
   ``signoff run signoff/core.toml --only drc,lvs``.

Cells without a layout in an analog configuration
   Listing preamp_bias and latch_out in ``signoff/core.toml`` stopped the row with "has no layout
   yet". Only ``core`` is listed, and the decision deck's own copies of the other two cells serve
   as bench parts.

Offset from one-sided wiring
   The first full run read -1.6 mV of offset and no decision at ss_cold. Shared-net trunks ran on
   one side and the outer bus of one half lay beside the tap strip. Averaging each p/n pair of
   capacitors in the extracted netlist took the offset from -1.37 mV to -21 uV, which confirmed
   the cause. The bus stacks are now mirrored, shared nets are wired to both sides, and supply
   lines run either side of each band. With single-row A B B A pairs on separate diffusions,
   integ_n coupled 1.6 fF to regen_p against 0.7 fF on the other side, so the latch's input and
   cross-coupled pairs became cross quads. The p and n mirror capacitances now agree within
   0.4 fF.

clk_int shorted to both rails
   LVS found clk_int on vdd and vss, with via.4a, met1.2 and met1.6 errors, where vias on the gate
   band's supply lines landed with no metal 1 under them. Those vias are gone.

Wiring load on the latch nodes
   With met3 trunks over the block the latch nodes carried 20 to 24 fF and the core decided
   nothing at ss_hot or ss_cold. Removing only the regen and integ wiring capacitance from the
   netlist gave 1.98 ns, so the regen buses moved outermost with a free track between the
   halves, the reset pfets moved beside the cross-coupled nfets and the calibration row back
   under the input pair. A wider bus pitch (0.7, 0.9 and 1.2 um) moved the totals by at most
   3 fF. The extracted core now decides in 2.16 ns at tt, 3.09 ns at ss_cold, 3.40 ns at ss_hot
   and 1.79 ns at ff_hot (``decision_time_core``), against 1.09 ns on the schematic at tt, and
   its regeneration time constant is 106 ps against about 40 ps. Its nets carry 17 to 30 fF
   (pre 29.6, pair_tail 30.3, integ 23.7, regen 20.5 and 20.9, clk_int 20.8 fF), where the
   schematic's estimates were 1 to 4 fF. A denser latch is the next lever if the whole-circuit
   rows suffer.

Lock failed for every configuration
   ``signoff/tsuba.limits.toml`` differed from the locked copy, whose rows had been reordered
   longest first. It was copied again with ``rsync -rl --exclude pending ../shared/lock/ .``.

Decision memory on the extracted core
   With the extracted core in the models configuration, the offset bench at tt read decisions
   that alternated 1, 0, 1, 0 across a staircase of 11.4 uV steps, about 30 uV of memory from
   one decision to the next, and its first search ended outside its staircase. The drift bench at
   ff_hot, with 22.9 uV steps, gave k_cal = 0.058, a storage change of 1.18 uV over the hold and
   0.07 uV of drift. The extracted offset run also took 16 CPU-minutes against about 10 for the
   schematic. The extracted core's latch nodes carry 17 to 30 fF of wiring (see Drawn core), so
   the reset and equalising devices sized for the schematic may not clear them within the low
   phase; that is not yet shown. Until a denser latch is drawn, ``signoff/tsuba.toml`` keeps the
   schematic core, and the extracted rows are listed in ``signoff/pending``
   (``extracted_rows``). Shown by ``signoff sim signoff/tsuba.toml offset --corner tt`` and
   ``... drift --corner ff_hot`` with the core's layout key in place.

Kickback from the drawn latch
   With the core's layout key in a copy of the configuration, the memory bench read 13.97 uV at
   ss_cold and 48.1 uV at ss_hot. Written out 0.1 ns before each test edge and compared between
   a decision made after a 1 and one made after a 0, the last decision was held in three places
   (the differences are between the two histories, so they are smaller than the imbalances
   quoted above). The stack nodes differed by 1.9 mV, because the W=0.42 equaliser is near
   threshold at the 0.66 V stack level at ss_cold, and this part leans towards repeating the last
   decision. The integration nodes differed by 0.58 mV under 24 fF of wiring, leaning away from
   it. The largest part sat in the preamp outputs. As the latch resolves, the winner's
   regenerating node dumps charge into its integration node through the cross-coupled nfet, and
   the input pair's gate carries that 0.2 V bump to the same side's preamp output, about 25 mV.
   The extracted latch resolves about 2.2 ns after the edge against 0.75 ns on the schematic,
   and its preamp outputs settle with about 1.4 ns against 0.7 ns, so 70 to 110 uV of the kick
   were left at the next edge. With the stack and integration nodes equalised by hand in the
   extracted netlist, the memory still read -13.9 uV at ss_cold and -39 uV at ss_hot, and taking
   20 fF of wiring off the preamp outputs halved it. A regen_p/regen_n equaliser moved it by
   under 1 uV, so it is not drawn.

   The stack equaliser is now W=1 and the integration resets W=0.75. Each integration node also
   drives the other side's preamp output through an nfet gate of L=0.72, W=1, which makes the
   bump common mode. The neutraliser's size sets the figure: 0.6 um2 read 1.0 uV at ss_cold and
   -12.2 uV at ss_hot, 0.76 um2 read 5.1 and -7.4 uV, and 1.2 um2 read +14 uV at ss_cold. With
   0.72 um2:

   ========  =================  =================  ==================
   corner    memory, schematic  memory, extracted  decision_time_core
   ========  =================  =================  ==================
   tt        0.05 uV            1.48 uV            2.26 ns
   ss_cold   0.13 uV            3.55 uV            3.25 ns
   ss_hot    0.86 uV            7.82 uV            3.73 ns
   ff_hot    0.12 uV            0.34 uV            1.86 ns
   ========  =================  =================  ==================

   The neutralisers and the wider input row add about 4 fF to each integration node (integ 27.4
   fF, pre 31.3 fF), so the extracted core decides up to 0.17 ns later. Over three mismatch
   samples the extracted memory read 3.5 to 4.2 uV at ss_cold and 9.3 to 10.8 uV at ss_hot, so
   ss_hot has no margin left under mismatch (the row is judged on the nominal run). The trip
   point of the extracted core moved from 43 to 83 uV to 107 to 115 uV at ss_hot, likely from the
   0.48 fF difference between pre_p and pre_n to vss, which calibration removes. The next lever is
   less wiring on the preamp outputs and the latch nodes. Shown by ``signoff sim
   signoff/tsuba.toml memory --corner ss_cold --samples 0`` (and ``ss_hot``, ``--samples 3``) with
   the core's layout key in a copy of the configuration, and ``signoff run signoff/core.toml``.
   From here on ``signoff/tsuba.toml`` runs every bench on the extracted core.

Planted supply fault on the drawn core
   The planted fault that drove the latch tail from clk_b was a patch to ``cells/core.sp``. With
   the drawn core in every bench, a schematic patch no longer reaches the simulated netlist. The
   same slip planted in ``layout/core.py`` raised the supply current only to 183.8 uA at tt, under
   the 200 uA row that caught it on the schematic (the cause of the difference was not looked
   into). Aimed at the decision-time row, it left no decision to measure, and the sign-off's fault
   check counts only a row that goes from pass to a measured fail, so the clean-clone run failed
   its fault check. The planted fault is now a slip in ``cells/latch_out.sp``: the clock driver's
   nfet takes its gate from clk instead of clk_b, so it fights the pfet through half of every
   period, and the supply row reads 278.5 uA at tt (``signoff sim signoff/tsuba.toml supply
   --corner tt`` on a patched copy).

Device probes in the extracted core
   The extraction renumbers the core's devices, so two benches that reached into them stopped
   with "no such device". The preamp bench read the input pair's Vds - Vdsat from its fingers,
   and now reads it from two probe copies of a finger outside the circuit, held by ideal sources
   at each half's terminal voltages (356.5 mV at ss_cold on the extracted core, as before on the
   schematic). The calibration-range bench shifted the fingers' thresholds, and now runs a copy of
   the analog top (``benches/range_frame.sp``) with 10.25 mV in series with each of the core's
   inputs, opposite in sign, which is the same offset at every corner: 20.57 mV before
   calibration at ss_cold. ``tests/test_range_frame.py`` holds the copy to ``cells/tsuba.sp``.

Calibration gain of the drawn core
   The decision bench's k_cal (the trip-point move at the tap per volt of storage difference) is
   0.0521 at ss_hot on the extracted core, against 0.0726 on the schematic of the same core and
   0.0838 on the schematic before the kickback fix. The drift bench at ff_hot reads 0.0586
   against 0.0955. The calibration range and every input-referred pump step shrink with it. The
   same decision deck at ss_hot was rerun with the wiring of one group of nets taken out of the
   extracted netlist:

   ======================  =======  ==============
   wiring taken out        k_cal    decision (ns)
   ======================  =======  ==============
   none                    0.0521   3.73
   stack nodes (18 fF)     0.0477   3.61
   preamp outputs (31 fF)  0.0515   3.61
   regenerating nodes      0.0614   2.76
   integration nodes       0.0681   3.20
   ======================  =======  ==============

   So the 27 fF on each integration node costs most of the gain, and the 20 fF on the
   regenerating nodes the rest. The levers are shorter integration and regeneration buses, the
   integration capacitors (about 4 fF each, drawn for kT/C noise when the schematic had 1 to 4 fF
   of wiring, and the extracted noise is 224 uV at ff_hot), or a wider calibration pair. None is
   drawn yet. Runs with ngspice in copies of the run folder of ``signoff sim signoff/tsuba.toml
   decision --corner ss_hot`` and its .spiceinit, with the capacitors removed by a script.

   The first sign-off run with the drawn core in every bench confirmed it: from 20.45 to 20.61 mV
   before calibration, the calibration-range bench read 5.10 uV at ff_hot (where vdd, and with it
   delta, is largest) but 3122, 2432 and 6608 uV at tt, ss_cold and ss_hot after 256 decisions.
   The whole-circuit benches, which calibrate only 64 decisions, still read 64 of 64 everywhere,
   but two of their sixteen conversions and both negative conversions of the conversion bench
   ended with the range flag set, because the 16 fine decisions of their short start did not
   reverse. ``cal_range`` is listed in ``signoff/pending``.

   The solver checks behind the offset, calibration-range and memory benches were all run on the
   schematic core (the range check with its old threshold-shift offset). None is repeated on the
   extracted core or the series-offset frame yet, so their figures above rest on settings shown
   converged for another netlist (``extracted_tolerance`` in ``signoff/pending``). They were
   repeated later ("Solver checks on the drawn core").

Coarse reach of the drawn core
   The calibration pair cannot carry the reach: a wider pair lowers k_cal (see the review), and
   with the 0.12 vdd delta of the first pump the storage difference can never exceed 0.39 V at
   1.62 V, which at the drawn core's small-signal k_cal of 0.052 (ss_hot) is 20.2 mV before the
   pump has slowed at all. delta is therefore now 0.2 vdd (vhi, vmid and vlo at 0.80, 0.60 and
   0.40 of vdd), the coarse capacitor 17 fF in place of 11 fF with share and charge switches 1.5
   times wider, and the fine charge 1.4 times larger so that 64 fine decisions still walk more than
   one coarse step. The attempts, with ``benches/pump.sp`` (schematic, reltol 1e-5) at the four
   corners, each named by what changed from the first pump:

   =========================================  ====================================================
   attempt                                    result
   =========================================  ====================================================
   delta 0.2 vdd, 17 fF, fine sources W=0.63  the divider put vmid 6 mV under the preset driver's
                                              level (preset error 5.7 mV at tt), so its resistors
                                              were recomputed from the kit's sheet and end
                                              resistance
   as above, divider mended                   cal_range 30.8, 5.9, 3.3 and 2.6 uV at tt, ss_cold,
                                              ss_hot and ff_hot (extracted), but the fine up and
                                              down steps at vmid 24 to 52% apart, because the
                                              wider sources kick their bias lines harder
   fine sources L=2.67 instead of W=0.63      steps 10 to 12% apart, and the fine pump leaks
                                              towards vmid more (f 0.019 at ss_cold)
   fine mirror diodes W=1.7 instead of 2.55   steps 3 to 7% apart, f 0.005 to 0.013 (chosen)
   delta 0.2 or 0.18 vdd, 23 fF, W=0.84       a coarse step of 410 uV at ss_cold, which 64 fine
                                              decisions walk only 1.1 times
   =========================================  ====================================================

   Steps at vmid, up and down, in uV of storage, and input-referred with the decision bench's
   k_cal of the extracted core (0.0474, 0.0938, 0.0521 and 0.0534):

   ========  ===================  ====================  =================  =================  ========
   corner    coarse up / down     alpha up / down       fine up / down     input, coarse /    64 fine
                                                                           fine (uV)          / coarse
   ========  ===================  ====================  =================  =================  ========
   tt        2511 / 2894          0.0070 / 0.0080       83.8 / 80.8        256 / 7.8          1.95
   ss_cold   1719 / 1687          0.0053 / 0.0052       36.9 / 35.8        320 / 6.8          1.37
   ss_hot    1970 / 2196          0.0061 / 0.0068       52.5 / 48.8        217 / 5.3          1.56
   ff_hot    2871 / 3488          0.0073 / 0.0088       140.1 / 130.8      340 / 14.5         2.73
   ========  ===================  ====================  =================  =================  ========

   The coarse-to-fine ratio is 23 to 47 (33 at tt), and the fine step stays under 25 uV at
   every corner. (The fine pump's tails were later made 1.75 times stronger, see "Noisy first
   calibration at ss_hot": the ratio is now 13 to 23 and the fine step 8.9 to 22.5 uV.) The cal_pump supply rises from 11.1 to 11.2 uA idle and from 13.0 to 13.7 uA
   while the coarse pump runs at tt.

   With it, ``signoff sim signoff/tsuba.toml calrange`` on the extracted core read 7.7, 3.4, 21.1
   and 32.2 uV after calibration at tt, ss_cold, ss_hot and ff_hot, from 20.45 to 20.61 mV
   (before the reach run was added to the bench), against 3122, 2432, 6608 and 5.1 uV with the
   first pump. The storage then stands 0.18 V (ss_cold) to 0.32 V (tt) apart.

Measuring the reach
   The calibration-range bench now also measures the coarse reach. After its calibration it holds
   the clock for 1.44 us, presets the storage again and runs 192 coarse decisions from there with
   an input held at the taps. Held 100 mV the other way, so that every decision would go one way,
   the run showed what the drawn latch does far off balance. At ss_cold the storage stopped at
   0.372 V, where the decisions no longer resolved and so no longer pumped, and a trip-point search
   that followed read dec stuck at 1 from -6 mV to -25 mV, because its update came before the slow
   latch had decided. At tt one decision turned at 0.51 V with the input still 100 mV away. The
   correction is very far from linear in the storage difference there (the trip point moved by
   about 110 mV at ss_cold for 0.37 V of storage, against 20.5 mV for 0.18 V), and the latch is
   slow and keeps a memory of its last decision, which is the review's finding on the decision at
   the edge of the reach. A search after a run that asked for about 30 mV also failed at three
   corners (the staircase started above the trip point, or switched three times over 32 uV).

   So the bench now asks for about 30 mV and searches nothing afterwards: 20.5 mV is built in and
   -10 mV is set at the input (scaled by the corner's rail resistance, -9.3 to -14.0 mV). Once the
   trip point has crossed the held input the decisions turn back and the pump dithers about it, so
   a turn within the 192 decisions shows that the coarse pump reached the distance between the
   first trip point and the held input, which ``trip.py`` prints as ``reach_uv``. A run that never
   turns gives no figure. The project row ``cal_reach`` holds it to at least 25 mV. On the records
   of the run above, cut before its search, the rule read 30.6, 29.9, 34.6 and 30.5 mV at tt,
   ss_cold, ss_hot and ff_hot, every run turning back. The printed figure is therefore the demand
   where it is met, and the pump's own reach, measured with the input 100 mV away, is larger. The
   reach adds 195 decisions and a 1.44 us hold with the clock stopped to each of the four runs.

   The rule first counted one turn anywhere in the run, which a single stray decision far off
   balance would also give (the run held 100 mV away turned once at tt). It now also needs the
   run to start one way and both outcomes in its last quarter. The clean-clone run's records
   meet it unchanged: they go one way for 79 to 120 decisions and turn 30 to 81 times after.

Reference droop under the larger coarse capacitor
   The divider's 200 fF reference capacitors were said to hold vhi within a few mV. With vhi and
   vlo written out in ``benches/pump.sp`` while the coarse pump runs at 0.68 vdd, a charge pulse
   pulls vhi down by 21 to 43 mV at its worst and 10 to 19 mV on average over the corners, and
   vlo likewise. The step tables, alphas and reach above were measured with this droop in place,
   so they stand, but the comment was wrong and is corrected. A larger reference capacitor or a
   stiffer divider would give the pump a steadier delta. Neither was tried
   (``signoff sim benches/crossings.toml pump`` with two measures added, in a copy of the tree).

Solver checks on the drawn core
   Every tenfold check was repeated on the extracted core with the final pump, in copies of the
   tree with one options line changed (``signoff sim signoff/tsuba.toml BENCH --corner C``).

   The offset bench at ss_cold, samples 1 to 8, after calibration, in uV:

   ========  ========  ===============  ===============  ===============
   sample    raw (uV)  ``trtol=1``      ``reltol=1e-4``  ``reltol=1e-5``
   ========  ========  ===============  ===============  ===============
   1         813       32.47            11.15            11.15
   2         1461      3.66             5.68             2.29
   3         943       25.80            1.17             3.09
   4         306       1.20             9.44             10.79
   5         1283      18.44            10.15            10.48
   6         771       3.90             5.77             3.89
   7         2693      32.50            1.31             0.87
   8         214       3.90             6.25             1.14
   ========  ========  ===============  ===============  ===============

   ``trtol=1`` alone, the bench's old setting, moved by up to 31.2 uV (sample 7) at reltol 1e-4,
   over a tenth of the 250 uV row, as it had on the schematic. ``reltol=1e-4`` moved by at most
   5.1 uV at 1e-5, so the offset deck now sets ``reltol=1e-4 trtol=1``. Its runs took about 159,000
   time points against 67,000 at ``trtol=1`` and 327,000 at 1e-5, and 6 to 10 CPU-minutes each with
   8 to 12 runs on the machine. The raw offsets moved by at most 14.7 uV.

   The calibration-range bench at reltol 1e-5 against its own 1e-4 read 19.17 against 23.58 uV
   after calibration at tt, 20.520 against 20.518 mV before, and a reach of 30.64 against 30.64 mV,
   all well within a tenth of their rows, so ``reltol=1e-4`` stands. At ss_hot the 1e-5 run gave
   no figure: its search after calibration read a 1 at -184 uV right after two decisions at
   +16.6 and +5.4 mV, then 0 at every later input, so its staircase lay wholly below the trip
   point. With the storage 0.28 V apart the drawn latch decides close to the search's update
   time and keeps some 200 uV of its last large input, which the run at 1e-4 happened not to
   meet (30.04 uV). It took 524,000 time points and 21 CPU-minutes.

   The memory bench at ss_cold read 3.66 uV at reltol 1e-5 against 3.55 uV at its 1e-4. The drift
   bench at ff_hot, samples 1 to 3, read 1.58, 0.42 and 1.94 uV at ``reltol=1e-4 trtol=1`` against
   1.62, 0.43 and 1.91 uV at its ``trtol=1``, with k_cal of -0.054 to -0.057.

   The whole-circuit bench with the new pump (``--samples 2`` at ss_cold and tt) read 64 of 64 at
   both signs, with the range flag set in one sample at each, because the short start's 16 fine
   decisions walk only part of a coarse step.

Sequencer, model and flow
-------------------------

Setup slack of dec and ready
   With dec feeding the count, the pumped count and the state logic directly, the routed sequencer
   had -5.39 ns of setup slack at the slow corner (dec and ready arriving 4 ns after the rising
   edge, captured at the falling edge, 5% derate), through the 17-bit count. dec and ready now go
   into capture flops with nothing in front, and the arithmetic runs a cycle later. Because the
   controls of the next decision are then already out, a chop phase or a period that needs an
   exact number of resolved decisions waits one guard decision before it ends. The routed design
   then had +0.079 ns at the slow corner, the worst path being ready through its input buffer into
   its capture flop. Shown by ``signoff sim signoff/tsuba.toml flow`` before and after the change.

   The whole-circuit bench at tt with the new sequencer (``signoff sim signoff/tsuba.toml whole
   --corner tt``, schematic cells around the extracted core) read 64 of 64 at both signs, and the
   range flag stayed clear in both conversions.

The present chop in the count
   A slip that counts dec XOR chop with the present chop in place of the captured one cannot be
   seen at any output: every counted decision is followed by another at the same chop, counted or a
   guard. The planted logic fault is therefore a phase whose count test forgets the decision in
   flight, so each phase counts one decision more than its share. The logic bench fails 54 checks
   with it (``tests/test_logic.py``, the planted-fault case).

Noisy first calibration at ss_hot
   The model bench at ss_hot put the noisy residual after the first calibration (mean plus three
   standard deviations over 200 seeds) at 388 uV from a 20 mV offset and 184 uV from 4 mV, against
   250 uV. The coarse ratio pump holds a large storage difference only with most decisions one
   way, so with 211 uV of noise its 192 decisions end about 0.8 sigma_n off, with a spread of about
   a coarse step. At 5.3 uV a step, and slowed by the same noise, the 64 fine decisions walk only
   part of that. The fine pump's tails now carry 0.87 uA a pair in place of 0.5 (XNB with 2.3 tail
   widths in place of four), which makes the fine steps 1.55 to 1.72 times larger (pump bench at tt,
   ss_hot and ff_hot: 13.0, 8.9 and 22.5 uV at the input). Runs of the model testbench with the
   ss_hot tables of that model run scaled gave, at 20 mV:

   ============ ================ ===================================================
   fine scale   residual (uV)    note
   ============ ================ ===================================================
   1.0          388              the cells as they were
   1.5          231              too close to the row
   1.66         193              the change taken (tails 1.75 times)
   2.0          147              two tail widths; about 27 uV a fine step at ff_hot
   ============ ================ ===================================================

   At tt with sigma_n raised to ff_hot's 224 uV, a fine step of 29 uV still left 184 uV, so the
   upper end is not what limits the step. The model bench at every corner, with the new cells,
   then read 107 to 175 uV (ff_hot worst, 134 uV at ss_hot).

   With the old tables, the 1,000-seed record (``make record-residual`` at tt) also set the range
   flag in 7 of 3,000 first calibrations and left one at 276 uV with the flag clear. With the new
   tables no calibration set the flag and the largest residual was 199 uV.

Fine steps read with both nodes at one level
   The first step tables of the model bench took both storage nodes to the same level, as the
   pump bench does. The common-mode loop then pulls hard against that level, and the fine steps
   swung from 12 to 158 uV across the five levels at tt. ``benches/model_pump.sp`` holds the two
   nodes mirrored about vmid instead, which is how a calibration leaves them, and the fine steps
   come out flat (82 uV at tt with the old tails). Shown by the model bench at tt.

Linear calibration gain in the model
   The model's pump step missed its row at every corner: the whole chain's coarse step read 18
   to 25% above the model's, while the model's storage moves agreed with the transistors' within
   3%. For 32 coarse decisions to go one way, the step experiment starts 0.22 to 0.30 V off
   balance, and there the trip point lies 20 to 27% beyond k_cal times the storage difference (at
   0.30 V at tt, 17.93 mV against 14.17 mV). Trip points of the core at +/-0.05 to +/-0.4 V of
   storage difference at the four corners chose the form:

   ===================================== ===================================================
   gain                                  fit
   ===================================== ===================================================
   cubic through 0.35 V                  up to 7.2% off in between at ss_hot, 3.2% at tt
   cubic through 0.3 V                   6.6% low at 0.35 V at ss_hot
   cubic and fifth order, through D, D/2 within 1.2% from 0.1 to 0.35 V at every corner
   ===================================== ===================================================

   The polynomial alone then ran away beyond the measured span at ss_cold, where the latch stops
   deciding reliably above about 0.25 V and the span ends at 0.213 V, so every offset up to
   100 mV converged in the reach search. Beyond the span the gain now follows its tangent. The
   step error is then 3.8 to 7.6% (ff_hot worst). Shown by ``signoff sim signoff/tsuba.toml model``
   at the four corners, before and after.

   The higher terms also lower the noisy residual. Holding the storage difference that cancels
   20 mV takes less difference with a gain that rises, so the coarse pump ends closer to balance.
   With the fine steps halved again (the planted fault below) the residual at ss_hot read 182 uV,
   where the linear model had read 446 uV.

Memory search read dec before it settled
   The clean-clone run gave no decision-memory figure at ss_hot: the search after a forced 0
   never saw a 0. The bench's searches stepped on dec 4 ns into the cycle, while the reader takes
   dec at the falling edge. Near the trip point a decision at ss_hot resolved after 4 ns, so each
   step followed the previous dec and the search walked away from the trip point. The searches now
   step 5.05 to 5.85 ns into the cycle, after the falling edge and before the next slot's input.
   The memory bench alone then read 1.02 (tt), 3.72 (ss_cold), 6.99 (ss_hot) and 0.00 uV (ff_hot).
   Shown by ``signoff sim signoff/tsuba.toml memory`` at the four corners.

Planted fault of the model
   The first planted circuit fault for a model row, the fine pump's tails drawn at L=8, failed
   cal_residual at ss_hot with 446.6 uV while the model's gain was linear. With the higher terms
   it left 182 uV there, and at ss_cold its step experiment stopped with no figure, so the
   clean-clone run found it not caught. A slip of the analog top's wire load on vcal_p (3p for
   3f) replaces it: the p storage node then holds about 5 pF in the whole chain, while the model's
   step tables come from cal_pump and pulse_gen alone, so the row model_pump_step fails.
   A first candidate, the tail mirror drawn at W=9.6 for 0.96, made the ss_hot fine down step
   reverse, and the bench stopped there with no figure.

Crossings
---------

Each block's shortest bench was run once at the crossings of the specification's ranges (``make
crossings``, which is ``signoff sim benches/crossings.toml`` at the six corners below, nominal, on
the schematic of the final cells). ff_low_hot is ff at 1.62 V and 85 C, the rc corners put the
resistors and capacitors at the opposite extreme to the transistors, and ss_cold is the locked
corner, for comparison. Fine and coarse steps are the up plus the down step of the pump bench at
vmid, times k_cal from the decision bench at the same corner.

===========  ========  ========  =======  =======  ==========  ==========  ==========  ==========
corner       decision  pair      noise    supply   power-down  preamp      fine step   coarse
             (ns)      margin    (uV)     (uA)     at 85 C     gain, BW    (uV)        step (uV)
                       (mV)                        (nA)        (MHz)
===========  ========  ========  =======  =======  ==========  ==========  ==========  ==========
ff_low_hot   1.30      177       340      108.6    516         7.4, 275    15.9        205
ss_cold      1.61      356       226      83.3     25          9.3, 332    6.4         139
tt_rc_high   1.15      275       280      122.6    146         8.2, 326    7.7         172
tt_rc_low    1.15      275       279      125.7    142         8.2, 326    9.8         165
ss_rc_low    1.61      356       227      85.1     25          9.3, 332    7.9         136
ff_rc_high   0.95      210       345      166.3    950         7.6, 304    14.4        270
===========  ========  ========  =======  =======  ==========  ==========  ==========  ==========

Every row holds at every crossing (decision time 4 ns, pair margin 0 mV, noise 500 uV, supply
200 uA), and so does the fine-step budget of 25 uV, except the stretch power-down current of 100 nA, which is missed at
the ff and tt crossings as it is at ff_hot. The fine pump's tails were widened after this table
(about 1.6 times the fine step at tt, ss_hot and ff_hot), which puts ff_low_hot near 25 uV; the
crossings were not run again. The noise runs needed the cosimulation library that
their frame loads, so they ran after ``make cosim``. No block stopped working, so no crossing
became a row of its own.

CI cost and budget
------------------

Nearly all of a transient's CPU time goes into device evaluation, about 10 ms a time point for
the whole top at 170 to 250 time points a clock cycle, so the budget is runs times cycles times
the cost of a cycle at each bench's tolerance. The clean-clone ``.ci/run`` of the final cells
took 80.7 minutes of wall time and 538 CPU-minutes on this 8-core machine with nothing else
running (CPU time a run is ngspice's own, wall time from the run folders):

=====================  ======  ===============  ======================  ==========================
bench                  runs    decisions a run  time a run              tolerance
=====================  ======  ===============  ======================  ==========================
offset                 32      306              7.2 to 11.5 CPU-min     trtol=1, KLU
calrange               4       306              21.1 to 24.6 CPU-min    reltol=1e-4, trtol=1, KLU
whole (cosimulation)   8       about 400        about 18 min wall       ngspice's own (trtol=1)
conversion             2       about 1,390      27 to 29 min wall       ngspice's own (trtol=1)
drift                  3       72 and a hold    3.1 to 3.3 CPU-min      trtol=1
memory                 4       49               3.4 to 4.1 CPU-min      reltol=1e-4, trtol=1
=====================  ======  ===============  ======================  ==========================

The 32 offset runs take 275 CPU-minutes, half of the whole, and the calibration-range runs 93.
The levers the plan names are used: no clocked preset, trip points by successive approximation,
controls from sources, the cheapest setting that passed each bench's convergence check, a
control path with 46 fewer MOSFETs, KLU where it is safe, and a 64-decision calibration in the
whole-circuit benches. The run is still over the budget of 60 minutes and the aim of 30, so
``ci_time`` stays in ``signoff/pending``. The next levers are the offset bench's cost a cycle
(fewer devices in latch_out and the tap network's decode) and the calibration-range bench's
tolerance, which doubles its time points.

With every bench on the extracted core, the first clean-clone ``.ci/run`` took 78.9 minutes of
wall time. Its CPU time by bench: offset 289 CPU-minutes (7.4 to 11.1 a run), calibration range
64 (about 16 a run on a machine that was emptying), memory 12, drift 12, while the eight
whole-circuit runs took 9 to 11 minutes each and the two conversion runs 33 and 34 (wall time
from their run folders, as the stop condition leaves no CPU count). The whole-circuit benches now
hold the scan tester's reset for 16 cycles instead of 40 (the supply ramps in 100 ns and the
sensor stays powered down until start), which ends each run 240 ns earlier; ss_cold read 64 of
64 at both signs with it on the schematic. The second clean-clone run, with the same cells, took
72.7 minutes. ``ci_time`` stays in ``signoff/pending``.

With the final pump, the offset bench at ``reltol=1e-4`` and the reach run in the
calibration-range bench, the clean-clone ``.ci/run`` took 41.5 minutes of wall time and 292
CPU-minutes (user time of the whole run) on this 8-core machine with nothing else running, so
``ci_time`` left ``signoff/pending``. A second clean-clone run, with ``../shared`` beside it so
that the lock was compared too, took 44.4 minutes after the review fixes and gave the same
figures. Wall time a run is taken from the run folders:

=====================  ======  =================  =====================  ========================
bench                  runs    decisions a run    time a run             tolerance
=====================  ======  =================  =====================  ========================
offset                 32      306                5.5 to 6.4 CPU-min     reltol=1e-4, trtol=1, KLU
calrange               4       501 and a hold     8.9 to 9.8 CPU-min     reltol=1e-4, trtol=1, KLU
whole (cosimulation)   8       about 400          3.1 to 3.5 min wall    ngspice's own (trtol=1)
conversion             2       about 1,370        11.2 to 11.4 min wall  ngspice's own (trtol=1)
drift                  3       72 and a hold      0.9 CPU-min            trtol=1
memory                 4       49                 0.9 to 1.0 CPU-min     reltol=1e-4, trtol=1
=====================  ======  =================  =====================  ========================

The offset runs take about 159,000 time points each, against 67,000 at ``trtol=1``, yet cost
less than the 7.4 to 11.1 CPU-minutes that the previous clean-clone run measured at ``trtol=1``,
and the cosimulation runs a third of their earlier wall time. The same decks at ``trtol=1`` took
4.4 to 5.1 CPU-minutes in this session with 12 runs on the machine, so the machine or its load
rather than the decks accounts for most of the difference; no run isolated it.

With the model, flow and logic benches and two more planted faults, the clean-clone ``.ci/run``
started on 2026-12-22 took 69.6 minutes on 8 cores. The model bench costs 7.5 to 7.8
CPU-minutes a corner (step experiment about 3, pump tables 1.3, the new gain trip points 1.2),
and its planted fault runs it again at every corner. Its rows come in the middle of the limits
file, so they start after the offset runs have filled the machine. The flow bench took about 2
minutes and the logic bench seconds. This is over the plan's 60 minutes and under the bound of
100, and stands in ``signoff/pending`` as ``ci_time``.

Solver settings tried for the budget
   On the first 2,100 ns of the offset deck at tt (the preset and 60 decisions) ngspice took
   15,340 time points, 2,910 of them rejected, and 74,301 Newton iterations, 4.8 a point. Loading
   the devices took 74 of the 104 CPU-seconds, factoring 13 and solving 4, so the cost follows
   devices times iterations. None of the settings below made the bench cheaper at the same
   accuracy:

   ==========================  =====================================================================
   setting                     result
   ==========================  =====================================================================
   ``itl4=30``, ``itl4=100``   the same 74,301 iterations and 15,340 points, so no point fails
                               Newton and the rejections come from the truncation error
   ``bypass=1``                74,445 iterations, no gain
   ``trtol=2``                 tt samples 1 and 2 gave no figure (the first verifying window starts
                               above the trip point), so it does not converge
   ``method=gear``             3.8 and 5.0 uV after calibration, 1,046 and 1,500 uV before, within
                               19 uV of ``reltol=1e-4``, but 99,000 to 102,000 time points against
                               75,000, 766 to 796 CPU-seconds a run
   ==========================  =====================================================================

   The extracted core costs more again. Run beside the schematic on the same short deck, it took
   14,968 points and 68,146 iterations but 157 CPU-seconds against 123. Its netlist holds 73
   devices (split fingers and the dummies) in place of 33, the likely cause, not isolated by a run. Runs in ``/tmp`` copies of the
   tree with one option changed, ``signoff sim signoff/tsuba.toml offset --corner tt``.
