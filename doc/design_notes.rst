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
   The benches give a step of 0.5 ns or 0.1 ns and let the error control choose. The supply
   current agreed within 0.5 % between the two at tt (122.9 and 122.9 uA in calibration).
