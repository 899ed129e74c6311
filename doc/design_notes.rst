Design notes
============

Each entry is a design failure met while building the lane, with its cause and the fix. Figures
are from schematic simulations at tt unless a corner is named.

Tap multiplier and adder
------------------------

- The first folded weight pair barely steered: 0.46 mA of 2 mA at 0.4 V. The hv PMOS needs about
  1 V of VSG at 1 mA, so with wcm at vdd - 0.4 V - VBE its tail had 0.26 V and sat in triode. We
  moved wcm to vdd - 0.6 V - VBE and dropped the source resistors, which leaves the tail 0.44 V.
- The quad's gain was 63% of I/(2 VT). A single-emitter npn13G2 has 29 ohm of emitter resistance,
  comparable with 1/gm at 1 mA. Eight emitters per quad device bring it to 4 ohm.
- One adder stage of gain 2.6 compressed 1.3 A by 3%, because the 0.2 V load drop fixes its
  degeneration at about 2 re. Two stages of 1.6 keep each within 1.4%.
- The attenuator was first set for A, not 1.3 A, at the quad, so the quad alone compressed 15%.
  It now divides by about 7, which keeps 1.3 A within 0.6 of 2 VT.

Integrator
----------

- The level shifters took 3.7 ns to set the preset switches at ss_cold, so a short preset in the
  lane bench never reached the weights. A 1 um by 1 um PMOS latch could not pull up the buffer's
  gate load. The latch now has 2 um PMOS and 20 um NMOS pull-downs and drives a small first
  buffer, which brings the delay to 1.2 ns at ss_cold.
- A narrow folding reference and a 20 uA CMFB trim let the output common mode wander by up to
  290 mV over corners. The top reference now copies the pb branch, and the CMFB trims 40 of the
  100 uA.
- Doubling the preset switches for settling raised the release step from 0.2% to 1.75%.
  Dummies at 0.7 of the switch size, not half, bring it back under 1% because the preset source
  takes more than half of the channel charge.

Delay cell
----------

- One single-emitter device a side read 30 ps at 0.1 GHz against 14 ps at 1 GHz. The npn13G2
  model's thermal pole near 34 MHz shifts the low-frequency delay. Two unit devices a side halve
  the effect but add fixed delay.
- ngspice's AC analysis gives npn13G2 self-heating with the wrong sign. A single CE stage reads
  an AC gain of 0.3376 below the thermal pole and 0.3332 above it, while its DC slope and a
  100 kHz transient both read 0.3288. Group delays from AC below about 1 GHz are therefore wrong
  for stages with self-heating, and a cell compensated against the AC curve doubles its real
  error. The delay bench takes its figures from a transient for that reason.
- With every stage at unity gain the collectors swung 0.26 V below their bases at 1.3 A. The
  first stage runs at lower gain and the last at higher gain.
- Emitter varactors on the tune line, meant to make the peaking zeros follow the trim, lost
  capacitance as itune rose and doubled the droop at tt. Fixed 20 fF MIM zeros stay.
- Without emitter zeros the fixed delay of five stages was 81 ps at the lowest itune, and six
  stages of one unit a side doubled the thermal dip. Five stages with zeros in stages 1 and 3
  stay.
- The self-heating dip at 0.1 GHz is now cancelled by a 150 kohm, 33 fF network across the first
  stage's emitters. Stronger networks fixed the ss corners but overshot at ff_cold, because the
  rhigh resistor moves 25% at its corners.

Delay ripple attempts
---------------------

The row delay_ripple (4 ps) is still missed. Each attempt was run at all five corners.

========= ============================================================ ===========================
attempt   design                                                       worst ripple
========= ============================================================ ===========================
1         five CE stages, split sinks, varactors on every collector    18.4 ps (AC)
2         shared tails, 20 fF emitter zeros in stages 1 and 3          13.9 ps (AC), 6.5 ps
                                                                       (transient) at ff_cold
3         as 2, with a thermal compensation network in stage 1         7.2 ps (transient) at
                                                                       ff_cold
========= ============================================================ ===========================

What remains is a tilt over corners. The trim moves the slow collector poles, which shifts the
delay at low frequency but hardly at 5 GHz, while the peaking zeros are fixed. The ff corners
then fall from 55 to 45 ps across the band and the ss corners rise from 46 to 54 ps. Faster
stages, or zeros that follow the trim without losing tune range, are the next step.

Drift attempts
--------------

The row drift (38 of 40 samples under 3%) is still missed. The binding term is the static offset
of the gradient multiplier's quad with the regressor at zero, which the data does not chop,
followed by the integrator OTA's input offset.

========= ============================================================ ===========================
attempt   gradient multiplier                                          samples under 3%
========= ============================================================ ===========================
1         16 units a side, undegenerated quad, 0.8 mA pair             one sample run, 3.04%
2         16 units a group with 1 kohm emitter resistors, 0.2 mA pair  37 of 40 (worst 4.23%)
3         as 2, with an NMOS regressor buffer of gain 1.25             33 of 40 (worst 3.94%)
========= ============================================================ ===========================

A larger regressor swing raised the full-scale rate by only 15%, because the quad compresses
near full switching, while the offset at zero regressor did not shrink. More quad units or more
quad current are the levers left, and both cost simulation time and power.

Error generator
---------------

- The A^2 replica first sat on the attenuator's midpoint with a PMOS source and an NMOS sink,
  whose 8.6 uA difference moved the zero crossing of e to 0.69 A. The replica chain now has
  sinks only and is matched to the squarer's common mode by resistor ratio.
- With e at vdd - 0.35 V - VBE the gradient multiplier's PMOS tail had 0.21 V and fell into
  triode. Shared common-mode resistors drop the error core by 0.2 V.
- 320 um PMOS pairs in the gradient multipliers loaded the error followers enough to make x_eq
  to e 83 ps. Halving them and doubling the follower current gave 59 ps.

Lane and benches
----------------

- In the first closed loop h1 grew alongside h0 instead of going negative. The error path from
  x0 to e takes about 110 ps, not the planned T/2, so the delay line's taps arrived early as
  regressors. A regressor delay (tau_c) was then built into the gradient multipliers, first as an
  RC ladder, which sagged the delay line's gain with frequency, and then as an NMOS buffer.
- With the buffer in place the loop still settled at h1 / h0 = +0.38. Its two poles near 1.6 GHz
  band-limit the regressor so much that a behavioural model lands on the same wrong fixed point.
  Taking the regressors one T/2 later, from x2 and x3 of a third delay cell, turned h1 towards
  negative in the lane.
- With x2 and x3 as regressors the lane at tt still ends its 300-symbol pre-run at h1 / h0 =
  +0.32 and its EVM run at 25.4%. A 100 ns run shows h1 turning negative only after about 800
  symbols, and the weights wander with a period of about two PRBS7 cycles. A buffer with less
  regressor delay (gate resistors cut from 2.5 kohm to 190 ohm) settled at h1 > 0 again, so the
  loop wants its regressors later than the AC alignment suggests, probably because the squarer's
  path is slower than the linear path that the AC figure sees. This is open.
- At ff_cold the lane bench's DC weight map stops with "timestep too small" on the wcm follower
  in aegeq_bias, whose self-heating stalls the solver when cold. A 1 Tohm shunt on every node
  did not cure it. This is open; the follower's current or a transient-based map are the next
  things to try.
- A PWL source on a 10 ps grid forced a time step every 10 ps. Keeping only the waveform's
  corners halved the lane's CPU time.
- ngspice's adc_bridge and d_cosim default to 1 ns of delay each, which moved the enables by
  2 ns. Both are set to 1 ps.
- Icarus never reset the sequencer when rst_n started low, because no falling edge occurred. The
  benches now pulse rst_n low after time zero, as a power-on reset does.
