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
  x0 to e takes 105 ps, not the planned T/2, so x2 lined up with tap 0's error and tap 1 adapted
  like tap 0. The gradient multipliers now delay their regressors by the difference, as the
  error-path compensation of All-Analog Adaptive Equalizer for Coherent Data Center
  Interconnects, Section III-A.
- A PWL source on a 10 ps grid forced a time step every 10 ps. Keeping only the waveform's
  corners halved the lane's CPU time.
- ngspice's adc_bridge and d_cosim default to 1 ns of delay each, which moved the enables by
  2 ns. Both are set to 1 ps.
- Icarus never reset the sequencer when rst_n started low, because no falling edge occurred. The
  benches now pulse rst_n low after time zero, as a power-on reset does.
