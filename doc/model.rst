Real-number model
=================

``model/tsuba_model.sv`` stands in for the analog top (``cells/tsuba.sp``) wherever a record is too
long for transistors: a conversion of 2^16 counted decisions, hundreds of noisy calibrations, the
sequencer's own bench. It has the analog top's ports and makes one decision a clock cycle.

Equations
---------

At each rising edge with en high the latch decides on

.. math::

   v = v_{in}\,(1 - 2\,chop) + v_{os} + k_{cal}\,(v_{cal,p} - v_{cal,n}) + d\,t + n

where v_in is the voltage across the taps (zero while cal is high, because the taps are
disconnected), v_os the offset before calibration, t the time since preset released the storage, and
n a Gaussian draw of standard deviation sigma_n, one for each decision, from the model's own seeded
generator (xorshift64* and Box-Muller, so Icarus and Verilator draw the same numbers). dec is 1 when
v > 0. When |v| is under the unresolved band v_u, ready stays low and dec keeps its previous value.

At each falling edge after a decision that had pump_en (captured at the rising edge, with fine) and
resolved, both storage nodes move. A one lowers vcal_p and raises vcal_n, which lowers v, so
calibration is negative feedback. Each node's step is read from a table at its own voltage: coarse
or fine, up or down, five storage voltages about vmid, linear between them and along the end
segments outside. A step never reverses sign. preset sets both nodes to vmid.

Parameters
----------

Every parameter comes from a transistor run at the same corner inside the ``model`` bench
(``model/bench.py``), with the drawn core extracted and the other cells from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Parameter
     - Source
   * - sigma_n
     - ``benches/noise.sp`` as the noise row runs it: .noise output noise at the latch input from
       100 kHz to 10 GHz over the gain from the tap, with the latch's own part added
   * - k_cal
     - trip points at two storage differences about vmid, in one transient (``benches/decision.sp``)
   * - v_u
     - the resolve time at +/-100 uV and +/-1 mV in the same run give the regeneration time constant
       tau; a decision that would finish after the falling edge (5 ns) is unresolved, so
       v_u = 100 uV exp(-(5 ns - t_100) / tau)
   * - step tables
     - ``benches/model_pump.sp``: pulse_gen driving cal_pump, twelve decisions at each of five
       storage voltages, each for the coarse and the fine pump, up and down
   * - d
     - ``benches/drift.sp``: k_cal times the change of vcal_p - vcal_n over 100 us with the pump idle
       and the clock stopped
   * - v_os
     - the trip point after preset in the same drift run (nominal sample)

@@PARAMETER_TABLE@@

Figures
-------

The bench runs the sequencer RTL (``rtl/sequencer.sv``, default parameters) around the model in
Verilator (``model/model_bench.sv``) and prints:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Meaning
   * - resolution_uv
     - the standard deviation of 32 zero-input conversions of 2^16 counted decisions, each with its
       own noise seed, over the slope between conversions at +20 and -20 uV (row ``resolution``)
   * - step_error_pct
     - the model's input-referred step against the transistors': the trip-point move over 32
       calibration decisions made one way on the whole chain (``benches/model_step.sp``), from a
       storage imbalance set by ``.ic``, against the same 32 decisions in the model from the same
       storage voltages; the larger of the coarse and fine errors (row ``model_pump_step``)
   * - cal_residual_uv
     - the residual offset after the first calibration with noise, from offsets of 4, 12 and 20 mV of
       either sign, as the mean plus three standard deviations of its magnitude over 200 seeds; the
       worst case (project row ``cal_residual``)
   * - max_offset_mv
     - the largest offset, of either sign in 0.5 mV steps, from which the first calibration still
       converges (range flag clear, residual under 250 uV) for every one of three seeds

@@MODEL_NOTES@@

``make model`` runs the same testbench for one conversion each at 0 and +/-20 uV, with the committed
parameters of the typical corner (``model/params_tt.txt``, written by the model bench) or those of a
bench run given as ``MODEL_PARAMS``.
