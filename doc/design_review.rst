Design review
=============

The plan was reviewed before design by readers who had no part in it. They worked concrete
cases through it by hand and with small behavioural models of the loop, and ran no circuit
simulation. A second reading of the plan and the specification added four cases (R2-1 to R2-4),
also without simulation. Each finding is listed with the run or test that now covers it. Where a
covering run still misses its limit, the row is open in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DR-1
     - Follower outputs at the data level leave a following npn stage no room at ss_cold and put
       2 VBE across it, over the 1.6 V VCE limit.
     - serious
     - Two levels: H for collectors and npn bases, M = H - VBE for follower outputs, which feed
       only MOS gates.
     - Lane bench ``vce_max_v`` (row vce_max) and ``vcb_min_v`` (row vcb_min) at every corner,
       over the whole EVM run; ``vce_min_v`` is printed beside them.
   * - DR-2
     - Common loads that drop 0.25 V cannot carry the converged tap-0 signal, so the loop winds w0
       into its clip.
     - serious
     - Common loads at H - 0.2 V and a two-stage degenerated gain stage in the adder; the quads run
       undegenerated on attenuated data (see R2-1).
     - Tap multiplier bench: ``lin_err_pct`` (row tapmul_linearity) and ``h_max`` at every
       corner; lane ``h0`` and EVM.
   * - DR-3
     - EVM normalised to the mean amplitude reads 0.6% with the weights frozen at half their
       preset.
     - serious
     - EVM normalised to A, phase taken from the pre-run, reset preset h0 = 0.5 and h1 = 0.
     - ``tests/test_evm.py`` (a frozen half preset reads 50%, a factor of two and a swapped sign
       are caught); lane ``h1_over_h0`` and ``settle_pct``.
   * - DR-4
     - One 10% area draw per npn instance gives 1.5% sigma of drift from the gradient multiplier
       alone, so 38 of 40 samples pass with about 2.5% probability.
     - serious
     - Matched npns as separate unit instances; e on the folded lower pair so its offset is chopped
       by the data.
     - Drift bench, 40 samples at 2.25 V and 0 C (row drift).
   * - DR-5
     - Benches that share nothing repeat the trim and the pre-run, and CI does not fit on two
       cores.
     - serious
     - 300-symbol pre-run, an explicit time limit on the lane bench, faults only on short benches.
     - CPU seconds of every bench in the README's results table.
   * - DR-6
     - The correlated regressors give a slow mode four times slower than one weight alone.
     - serious
     - Slow mode of 50 symbols or less; integrator poles three times above the fast mode.
     - Lane ``settle_pct`` (row settle) at every corner.
   * - DR-7
     - A Miller integrator's summing node has no common mode.
     - serious
     - Gm-C integrator: the gradient loads set the OTA's input level and the CMFB its output.
     - OTA bench at every corner (rows ota_gain, ota_pm, cmfb_pm); drift bench.
   * - DR-8
     - Between en1 and en2 a Miller OTA would run open loop and integrate its offset.
     - moderate
     - With Gm-C no loop opens; en1 releases the preset switches, en2 shorts the OTA inputs one
       clock longer.
     - Lane ``release_step_pct`` (row release_step); control testbench order checks (row
       ctrl_bench).
   * - DR-9
     - The kit's corners move an RC delay by 0.78 to 1.25 times, so a 40 to 60 ps tune range
       misses ff_cold.
     - moderate
     - Tune range 35 to 65 ps at tt; error path budget T/2 +- 20 ps. The built error path is
       about 110 ps, so the budget became an alignment of the regressors with e (see the review of
       the regressor delay below).
     - Delay bench ``itune_ua`` inside the pin range (row itune_range); lane ``path_delay_ps``
       printed, and the regressors' skew against e gated (rows regressor_skew0 and
       regressor_skew1, see DR-14 and DR-22).
   * - DR-10
     - At 85 C the OTA's cascodes leave no room at the end of the weight swing.
     - moderate
     - ota_gain is the lowest gain over the whole swing the weights use.
     - OTA bench at every corner (row ota_gain).
   * - DR-11
     - A model of static gains drops the 50 ps from x0 to e and misses the transistors' EVM by
       5 to 9 points.
     - moderate
     - Every model block carries its measured group delay as a pole chain.
     - Row model_gap, once the model is built (open).
   * - DR-12
     - A square-law pair is linear only to about 0.6 Vov, too little for x_eq at 200 mV.
     - moderate
     - The error generator's pairs are degenerated or see only attenuated signals.
     - Error generator bench ``zero_cross_ratio`` (row errgen_zero) and its transfer.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R2-1
     - A quad with 0.2 V across its emitter resistors hardly multiplies, because a degenerated
       pair's gain barely depends on its tail current; removing the resistors alone lets 200 mV
       switch the quad.
     - serious
     - Held. The tap quads are undegenerated, with eight emitters each so the kit's 29 ohm emitter
       resistance does not degenerate them, and a resistive attenuator keeps 1.3 A within 0.6 of
       2 VT. The gain is recovered in the adder's two stages.
     - Tap multiplier bench: ``lin_err_pct`` within 5% and ``h_max`` above 1.3 at every corner.
   * - R2-2
     - With the second integrator dead, CMA settles at h0 = 0.79 and the EVM rows pass while
       nothing is equalised.
     - serious
     - Held. The converged h1 / h0 is gated. The range comes from a behavioural model of the loop
       with the lane's measured forward response: -0.235 with ideal blocks, -0.34 to -0.42 with
       the band limit of the built path, and down to -0.61 in the fuller models. The gate sits
       outside that spread and well away from a dead (0) or wrong-signed tap.
     - Row h1_ratio at every corner, now -0.35 to -0.08 (see the review of the first cut).
   * - R2-3
     - Follower outputs at M cannot drive the gradient quads, which need their bases at H.
     - serious
     - Held. The gradient multipliers take x2 and x3 at H through an NMOS buffer, and the delay
       cells' follower outputs are monitor taps only. The added loads are in the delay bench and
       in the lane's dummy loads.
     - Delay bench with the real gradient multiplier as load; rows regressor_skew0 and
       regressor_skew1. The buffer itself was later removed (DR-14).
   * - R2-4
     - The full-scale error of the drift figure is undefined, so the row can pass with twice the
       intended drift.
     - moderate
     - Held. Full scale is the error generator's simulated peak output for x_eq between 0 and A at
       2.25 V and 0 C, computed in the drift deck itself.
     - Drift bench (row drift).

Review of the regressor delay
-----------------------------

The built error path from x0 to e lasts 105 to 130 ps at tt, not the planned T/2, so the delay
line's taps alone arrive early as regressors, and the first closed loop adapted h1 positive. The
change puts a regressor delay in front of each gradient multiplier's quad. It was reviewed in the
same way as the plan, by a reader with no part in it, using AC runs of the lane, the delay bench
and a behavioural model of the loop built from the lane's measured responses.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - RD-1
     - A passive RC ladder on the delay line falls from kilohms at DC to 1 to 2 kohm at high
       frequency, so x1's gain sags with frequency and the delay cell's ripple rises from 4.3 ps
       to 10 to 19 ps.
     - serious
     - A buffer stage at the gradient multiplier's input isolates the delay line, and its load
       network carries the delay.
     - Delay bench with the gradient multiplier as load (row delay_ripple).
   * - RD-2
     - One RC pole of 65 ps loses 3 to 7 dB at 2.5 to 5 GHz and slows the weights' slow mode by
       1.4 to 2 times against an ideal delay.
     - serious
     - A buffered delay with gain, and the settle row to show the result.
     - Lane ``settle_pct`` (row settle).
   * - RD-3
     - An alignment taken from correlation peaks in the running lane moves with h1 / h0, and at
       convergence the error's correlation peak falls under 0.3, so the figure wanders or fails.
     - serious
     - Alignment by AC at x_eq = 0 with the weights at the reset preset, over 0.5 to 3 GHz.
     - Replaced by transient fits in the running lane (rows regressor_skew0 and
       regressor_skew1), which time e's linear part apart from its cubic part (DR-13, DR-14).
   * - RD-4
     - The loop's timing tolerance is one-sided. Regressors early by 0 to 25 ps make it converge
       to a stable tap-1 solution (h0 near -0.1, h1 near +0.9), while late ones hold to +125 ps,
       so a symmetric gate is the wrong shape.
     - moderate
     - Aim about 50 ps late and gate 10 to 100 ps late.
     - Rows regressor_skew0 and regressor_skew1 (-30 to +50 ps, DR-22).
   * - RD-5
     - In the reference design's terms this is the regressor-side delay (tau_c), while tau_e
       delays the linear x_eq factor inside the error generator, which has its own 18 ps skew
       between its linear and squared paths.
     - minor
     - Named tau_c. The error generator's internal skew is left as it is, because its transfer
       bench shows the zero crossing within 1% at tt.
     - Error generator bench (row errgen_zero).

Two cases held in the review: at the same delay an RC ladder changes the fixed point by at most
0.011 in h1 / h0 and 1.5 points of EVM against an ideal delay, and the ladder's corner tracking
leaves the alignment within 13 ps of its tt value at ss_hot and ff_cold. The review estimated
that a third delay cell would take the lane over its 100 mW limit.

After the review the buffered regressor (RD-1, RD-2) was built and gated (RD-3, RD-4), yet the
lane at tt still settled with h1 / h0 = +0.38. A behavioural model with the buffer's measured
band limit reproduced that wrong fixed point, and a lane run with the regressors taken one T/2
later, from x2 and x3, turned h1 towards negative. The delay cells had meanwhile dropped to about
3.8 mA each, so a third cell fits: the lane draws about 96 mW at tt. The third cell is now in the
lane. That later step was reviewed only by these runs, not by a reader with no part in it.

Review of the first cut
-----------------------

The first cut ran on transistors, but at the end of its 300-symbol pre-run the loop stood at
h1 / h0 = +0.32 at tt, with 25.4% EVM. Its netlists, waveforms and figures were read against a
behavioural model of the continuous-time loop by readers with no part in the design, and a
second reading of the resulting plan added DR-21 to DR-25. The lane was then rebuilt along the
fixes below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DR-13
     - The error core's cubic part had no timing budget against its linear part. AC at
       x_eq = 0 cannot see it, and 10 ps early makes tap 1 the main tap.
     - serious
     - A budget of +-5 ps at every corner, measured in a transient at the operating amplitude.
       The squarer's memory (attenuator, replica bases, squarer loads) was removed so that one
       cubic and one pole describe the core.
     - Error generator bench ``skew_ps`` (row errcore_skew) at every corner, with
       ``fit_residual_pct``; ``tests/test_skew.py``.
   * - DR-14
     - The regressor buffer's gate resistors and drain loads put two poles near 1.6 GHz in the
       regressor path, slower than the error path, which slows the echo mode three to four
       times.
     - serious
     - The buffer is gone. A passive resistor network feeds each gradient quad, with one pole
       near 35 ps at the quad bases, and each regressor is timed by its delay-line tap and that
       network.
     - Lane ``regressor0_skew_ps`` and ``regressor1_skew_ps`` from the lane's own waveforms
       (rows regressor_skew0 and regressor_skew1, -30 to +50 ps) at every corner.
   * - DR-15
     - The loop was several times too slow for a 300-symbol record.
     - serious
     - Faster gradient path (see DR-21). Each gradient quad takes its own regressor less 0.7 of
       the other tap's, which moves loop gain from the gain mode into the echo mode without
       moving the fixed point, and C_int falls from 1.0 to 0.25 pF. A Jacobian measured in the
       lane still puts the echo mode 19 times below the gain mode at tt, because the delay cells
       pass about 0.5 each (delay bench gain_db, -5.8 dB at tt; 0.44 fitted in the lane), and
       the loop gain falls five to six times from 0 to 85 C. Settle, pre-run drift and overshoot
       stay open at some corners (design notes, adaptation loop).
     - Lane ``settle_pct`` (row settle), ``w0_move_pct`` and ``w1_move_pct``, and EVM (rows
       evm_typ and evm) at every corner.
   * - DR-16
     - A 300-symbol pre-run ends before h1 has turned, so the preset is not half the converged
       weights.
     - serious
     - The pre-run runs five whole PRBS7 periods from h0 = 1, h1 = 0 (see DR-23, DR-24).
     - Lane ``prerun_drift_pct`` (row prerun_drift) at every corner.
   * - DR-17
     - A is iref times an rppd resistor, so the error's zero crossing follows the resistor
       corners.
     - moderate
     - A bandgap-derived V/R reference makes A a resistor ratio.
     - Error generator bench ``zero_cross_ratio`` (row errgen_zero); start-up bench (row
       bias_startup) at every corner.
   * - DR-18
     - The lane bench stopped at ff_cold in its DC weight map.
     - moderate
     - The map steps the weights outwards from zero without a reset, so every DC solve starts
       from the last one, and the bias's wcm npn is now diode-connected.
     - Every lane figure printed at all five corners.
   * - DR-19
     - The lane drew 96.5 mW at tt against 100 mW.
     - moderate
     - The adder and tap multipliers were cut (common loads nearer H, two-emitter quads), which
       pays for the faster gradient path.
     - Lane ``power_mw`` (row power) and the current table in the README.
   * - DR-20
     - The tap quads' collectors fell 0.32 to 0.42 V under their bases at 1.3 A.
     - moderate
     - The reverse swing is split between the common loads (about 0.05 V under H) and the first
       adder stage (about 0.08 V under H), with quads of two emitters behind a divide-by-5
       attenuator.
     - Tap multiplier bench ``vcb_min_v`` (row tapmul_vcb) and lane ``vcb_min_v`` (row vcb_min)
       at every corner.
   * - DR-21
     - The gradient node's 2 kohm loads, 300 fF filter capacitor and 1.7 pF of OTA gate make a
       0.6 to 1.2 ns lag, and the OTA's second pole adds 0.5 ns, so a fast loop rings.
     - serious
     - No filter capacitor; 600 ohm loads with 3.5 times the current; an OTA input pair of
       48 um2 instead of 360 um2, and its second pole moved from 0.31 GHz to 0.66 to 0.91 GHz
       over the corners.
     - OTA bench ``p2_ghz`` and rows ota_gain, ota_pm and cmfb_pm; lane ``overshoot_pct`` of
       the weight step from the half preset (row overshoot) at every corner.
   * - DR-22
     - With a narrow window the regressor timing cannot hold over corners, because the x0 to e
       path is untuned.
     - serious
     - The window is -30 to +50 ps around e's linear part. The lane bench fits both taps' path
       to the sum as one cell, because a free fit of each tap traded tap 1's delay against its
       gain where h1 is near zero. The x0 to e path is 130 to 174 ps in the running lane over
       the corners, and x2 and x3 behind the regressor network land 15.6 and 32.7 ps late at tt
       and within -4 to +36 ps at four corners; tap 1 misses at ff_hot with 52.9 ps (design
       notes, lane and benches).
     - Rows regressor_skew0 and regressor_skew1 at every corner.
   * - DR-23
     - PRBS7 makes the weights jitter with its 127-symbol period, so a window of 100 symbols
       cannot tell settling from pattern.
     - serious
     - The converged weights are the mean of the last whole period, and the drift is the
       difference between the last two periods' means.
     - Row prerun_drift.
   * - DR-24
     - A longer pre-run costs CI time.
     - serious
     - The pre-run starts at h0 = 1, h1 = 0. It runs five periods, not three, because the echo
       mode is slower than planned. The lane bench's weight map now solves once instead of 54
       times, its transients use KLU, and its EVM, release and noise runs go side by side, so it
       takes 17 to 22 CPU-minutes a corner against its 25-minute budget (README results table).
     - Lane ``cpu_s`` in the README's results table.
   * - DR-25
     - The power budget did not close before the bandgap and the new gradient path.
     - serious
     - Adder and tap multiplier cuts (DR-19).
     - Row power and the README's current table.

Review of the corners-and-core landing
--------------------------------------

The lane landed with EVM of 2.4 to 4.7% at the five corners and its core drawn and extracted.
Its netlists, the tt lane's waveforms, the drift bench's 40 samples, an eight-sample mismatch run
of the error core and a behavioural model of the loop with the lane's cell poles were read and
run against each other by readers with no part in the design, and a second reading of the
resulting plan added DR-35 to DR-41. Most fixes change the delay line, the bias or the error core,
and are not built on this revision. Their rows stand in ``signoff/pending`` with the figures of
the last run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DR-26
     - Each delay cell passes 0.50 under its lane loads, so the gradient quads see 10% and 6% of
       x0, tap 1's crossed regressor is mostly the other tap's, and the echo mode is slow at tt
       and has no restoring force at ss_hot (h1 / h0 = -0.05).
     - serious
     - Regressors and tap inputs of equal effective amplitude, by lighter loads, line gain and
       per-tap scaling within the power budget (DR-35). Not built on this revision.
     - Rows h1_ratio, prerun_drift, settle and overshoot at every corner (pending), and the
       model's converged h1 / h0 printed beside the lane's.
   * - DR-27
     - On a unity-gain line the cross share 0.7 sends the loop from the reset preset to tap 1 as
       the main tap.
     - serious
     - The share is chosen again with the repaired line. Not built on this revision, which keeps
       0.7 on today's line.
     - The model bench's converged h1 / h0 from the reset preset at every corner, and row
       h1_ratio.
   * - DR-28
     - The loop gain falls five to six times from 0 to 85 C, because every current is a flat
       bandgap V/R, so no C_int serves both ends.
     - serious
     - Tail currents that track temperature, with the VT residual in one current-ratio stage
       (DR-36, DR-39). Not built on this revision.
     - Rows settle and overshoot at every corner (pending).
   * - DR-29
     - The drift bench takes full scale with 118 mV of regressor at the quad, about five times
       the lane's own gradient, so its figure reads low by that factor.
     - serious
     - The drift bench's drive follows the regressor level that the lane prints, once the line's
       gain is repaired. Not built on this revision.
     - Row drift (pending).
   * - DR-30
     - Under mismatch the modulus that the loop converges to spreads by about 15%, past the 5%
       that the EVM budget gives it, and no EVM row can see it.
     - serious
     - A project row on the mean magnitude of e's two outer zero crossings over 40 samples at
       2.25 V and 0 C. The squarer and its replica are not rematched on this revision, so the
       row misses (31 of 40 samples within 0.9 to 1.1 A).
     - Row modulus, bench ``modulus`` (pending).
   * - DR-31
     - The crossed regressors premultiply the gradient by [[1, -c], [-c, 1]], so the loop's
       dynamics are not the specified update.
     - moderate
     - Kept as a design decision, stated in the datasheet with its reason. The fixed points are
       the plain CMA's, because the matrix is invertible for c < 1.
     - The model's gradient multipliers carry the crossed network, and the datasheet's design
       decisions.
   * - DR-32
     - With its inputs shorted a Gm-C integrator still drives its OTA's offset current into C_int,
       so a hold through the input short lasts nanoseconds.
     - moderate
     - A hold that stops the OTA's output current into C_int, through its own level-shifted
       control (freeze) from the control logic's synchronised hold input.
     - Hold bench on aegeq_integ at every corner and under mismatch, and the lane's held run at
       tt.
   * - DR-33
     - The lane runs on the drawn cells' schematics, which carry no wiring, and the extracted
       netlists cost 2.4 times the schematic's CPU.
     - moderate
     - The lane stays on the schematics in CI. Its run on the extracted cells is not made on this
       revision.
     - Pending row core.
   * - DR-34
     - A project document quoted the behavioural model's mode spread (about 4) as the lane's.
     - minor
     - The block notes quote the lane's measured spread of 19 at tt.
     - The datasheet's loop section.
   * - DR-35
     - A unity-gain line costs 10 to 18 mW at today's loads, because the regressor branches end on
       the neighbouring output's antiphase, and a small-signal gain row can be met while stage 5
       clips.
     - serious
     - The budget is equal effective regressors and tap inputs within 95 mW at tt, and any gain
       of the delay cell is taken at 1.3 A. Not built on this revision.
     - Row power, and the lane's regressor amplitudes once printed.
   * - DR-36
     - Currents that track temperature still leave the loop gain 2.3 to 2.9 times apart, because
       the quads and the squarer scale with VT whatever their tails carry.
     - serious
     - The VT residual goes into one stage whose gain is a current ratio, or the quads are
       degenerated. Not built on this revision.
     - Rows settle and overshoot (pending).
   * - DR-37
     - With a spread of 12 to 20 and a factor-2 temperature range, an echo mode of 100 symbols
       needs a gain mode faster than the loop's 0.7 ns of lags allows.
     - serious
     - Gain mode at least 12.5 symbols and echo mode at most 100 at every corner, a spread of 4
       or less as the target. Not built on this revision.
     - Rows overshoot and prerun_drift (pending).
   * - DR-38
     - A three-period pre-run leaves 2.3 to 5.2% between its last periods, and the extracted lane
       takes about 57 CPU-minutes at its slowest corner.
     - serious
     - Five periods stay, the lane stays on the schematics in CI, and the model bench carries its
       own trim and fits within 8 CPU-minutes a corner.
     - CPU of each bench and of the whole run in the README.
   * - DR-39
     - Tails that track temperature against fixed fold currents cut one side of the tap quads off
       at 85 C and starve the OTA's cascodes.
     - moderate
     - Only the tracking share is added to the fold currents. Not built on this revision, whose
       currents are all flat.
     - Rows tapmul_range, tapmul_vcb and the ota rows at every corner.
   * - DR-40
     - Each regressor branch ends on the other cell's antiphase, so delays B and C differ from
       delay A in the lane and a model that copies delay A gets the regressors wrong.
     - moderate
     - The model fits each cell from its own input and output in the lane's loads, and the
       regressor networks as a coupled two-port.
     - Row model_gap at every corner.
   * - DR-41
     - The input short is 50 to 80 ohm across the gradient node's 1.2 kohm source, so a weight
       held by it still adapts at about a twentieth of its rate.
     - moderate
     - Hold through freeze (DR-32); the input short is used only at release.
     - Hold bench, and the lane's held run at tt.

Lane under mismatch
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - M-1
     - Under mismatch x_eq sat up to 50 mV off; weights walked off (EVM 18 to 68%,
       2.25 V, 0 C).
     - serious
     - Adder offset loop, matched error core output stage; weights still walk.
     - Rows evm_mismatch (pending), evm_mismatch_typ, offset_residual, offset_loop_pm.

Conditions of use
-----------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - U-1
     - A preset above the converged weights, or a supply rising faster than 1 us, took an npn13G2
       past 1.6 V VCE, undocumented.
     - moderate
     - Stated in the datasheet and README.
     - Lane and start-up runs outside CI.
