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
     - Tune range 35 to 65 ps at tt; error path budget T/2 +- 20 ps.
     - Delay bench ``itune_ua`` inside the pin range (row itune_range); lane ``path_delay_ps``
       (row path_delay).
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
     - Held. The converged h1 / h0 is gated.
     - Row h1_ratio (-0.35 to -0.20) at every corner.
   * - R2-3
     - Follower outputs at M cannot drive the gradient quads, which need their bases at H.
     - serious
     - Held. The gradient multipliers take x1 and x2 at H through their attenuators, and the
       delay cells' follower outputs are monitor taps only. The added loads are in the delay bench
       and in the dummy load on x2.
     - Delay bench with the real gradient multiplier as load; lane ``path_delay_ps``.
   * - R2-4
     - The full-scale error of the drift figure is undefined, so the row can pass with twice the
       intended drift.
     - moderate
     - Held. Full scale is the error generator's simulated peak output for x_eq between 0 and A at
       2.25 V and 0 C, computed in the drift deck itself.
     - Drift bench (row drift).
