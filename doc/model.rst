Real-number model
=================

``model/tsuba_model.sv`` stands in for the analog top (``cells/tsuba.sp``) wherever a record is too
long for transistors: a conversion of 2^16 counted decisions, hundreds of noisy calibrations, the
sequencer's own bench. It has the analog top's ports and makes one decision a clock cycle.

Equations
---------

At each rising edge with en high the latch decides on

.. math::

   v = v_{in}\,(1 - 2\,chop) + v_{os} + g(D) + d\,t + n, \qquad D = v_{cal,p} - v_{cal,n}

.. math::

   g(D) = k_{cal}\,D + k_3\,D^3 + k_5\,D^5 \qquad (|D| \le D_s)

where v_in is the voltage across the taps (zero while cal is high, because the taps are
disconnected), v_os the offset before calibration, t the time since preset released the storage, and
n a Gaussian draw of standard deviation sigma_n, one for each decision, from the model's own seeded
generator (xorshift64* and Box-Muller, so Icarus and Verilator draw the same numbers). dec is 1 when
v > 0. When the magnitude of v is under the unresolved band v_u, ready stays low and dec keeps its previous value.

Beyond the span D_s, where no trip point was measured, g continues along its tangent at +/-D_s. The
gain rises away from balance: at 0.35 V of storage difference the trip point lies 30% beyond
k_cal D at tt, 58% at ss_hot and 14% at ff_hot, and 24% beyond it at 0.213 V at ss_cold. A cubic
through that point alone was off by up to 7% in between at ss_hot, so the model carries a
fifth-order term as well, which fits within 1.2% from 0.1 V to 0.35 V at every corner. With a
linear gain the model's coarse step read 18 to 25% below the whole chain's, because the step
experiment runs 0.22 to 0.30 V off balance.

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
   * - k_3, k_5, D_s
     - ``benches/model_gain.sp``: trip points at storage differences of +/-D and +/-D/2 about vmid,
       found by successive approximation in one transient, with D = 20 mV / k_cal and at most
       0.35 V, because the drawn latch decides slowly beyond about 0.25 V at ss_cold. The two pairs
       give both terms, and D_s is the larger pair's storage difference. Each search is checked by
       two decisions 50 uV either side of its result.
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

.. list-table:: Parameters at each corner (``model/params_<corner>.txt``, written by the model bench
   run of the nominal sample with the extracted core)
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - sigma_n (uV)
     - 184.6
     - 153.8
     - 210.9
     - 224.1
   * - k_cal
     - 0.0474
     - 0.0940
     - 0.0523
     - 0.0534
   * - k_3 (1/V^2), k_5 (1/V^4)
     - 0.061, 0.455
     - 0.407, 1.84
     - 0.112, 1.09
     - 0.034, 0.200
   * - D_s (V)
     - 0.351
     - 0.213
     - 0.350
     - 0.351
   * - v_os (uV)
     - -24.5
     - -72.0
     - -98.0
     - 54.4
   * - d (uV/us)
     - -0.0005
     - -0.0011
     - -0.0007
     - -0.0020
   * - v_u (uV)
     - 2e-10
     - 0.0018
     - 0.093
     - 3e-14
   * - vmid (V)
     - 1.080
     - 0.968
     - 0.972
     - 1.192
   * - coarse step up / down at vmid (mV)
     - 2.65 / 2.93
     - 1.75 / 1.69
     - 2.05 / 2.21
     - 3.03 / 3.55
   * - fine step up / down at vmid (uV)
     - 140 / 134
     - 67 / 69
     - 85 / 87
     - 219 / 203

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
       storage voltages, each side read as the move of the calibration term through its own gain;
       the larger of the coarse and fine errors (row ``model_pump_step``)
   * - cal_residual_uv
     - the residual offset after the first calibration with noise, from offsets of 4, 12 and 20 mV of
       either sign, as the mean plus three standard deviations of its magnitude over 200 seeds; the
       worst case (project row ``cal_residual``)
   * - max_offset_mv
     - the largest offset, of either sign in 0.5 mV steps, from which the first calibration still
       converges (range flag clear, residual under 250 uV) for every one of three seeds. Offsets
       whose storage difference lies beyond D_s depend on the tangent, so this figure is an
       extrapolation

The figures of the last model bench run (``signoff sim signoff/tsuba.toml model`` at the four
corners, before the clean-clone sign-off run, which repeats them):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - resolution_uv
     - 0.69
     - 0.63
     - 0.98
     - 0.98
   * - step_error_pct (coarse / fine)
     - 5.7 / 3.2
     - 5.5 / 6.1
     - 2.7 / 3.8
     - 7.6 / 5.6
   * - cal_residual_uv
     - 139
     - 107
     - 134
     - 175
   * - max_offset_mv
     - 42
     - 64
     - 49.5
     - 42

The model's steps stay 3 to 8% below the whole chain's at every corner, while its storage moves
agree with the transistors' within 0.5 to 2.5%, so the gap is in the gain: the whole analog top's
calibration gain is 4 to 8% above that of the core-only deck that gives k_cal and the higher terms.
Why was not traced. The model has no common-mode loop: the fine pump's up and down steps differ by
a few per cent, so the model's storage common mode walks while the transistors' is held at vmid,
which leaves D and the flat fine steps unchanged.

``make model`` runs the same testbench for one conversion each at 0 and +/-20 uV, with the committed
parameters of a corner (``model/params_<corner>.txt``, written by the model bench, ``CORNER=tt`` by
default) or those of a bench run given as ``MODEL_PARAMS``. The long records (transfer curve,
resolution against N, residual histogram) are make targets too, shown in the datasheet.
