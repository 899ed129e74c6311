Blocks, ports and levels
========================

The lane is built from eight leaf cells in ``spice/``, one cell a file, and the top level
``spice/aegeq_lane.spice``, which only wires them. The error generator is split into two leaf
cells, ``aegeq_errcore`` and ``aegeq_gradmul``, so that the drift bench can drive the gradient
multiplier's error input directly.

Levels
------

Every level that meets an npn13G2 or a folded pair is referenced to vdd.

- H = vdd - 0.2 V. Every CE collector and the base of every CE stage and quad. x0, x1, x2 and
  x_eq sit at H with a single-ended amplitude of A = 100 mV (200 mV differential), and up to
  1.3 A while the echo is uncorrected.
- M = H - VBE. Emitter-follower outputs, which feed only MOS gates.
- wcm = vdd - 0.6 V - VBE, from ``aegeq_bias`` (about 1.07 V at tt). The common mode of the
  weights and of the error signal on the folded PMOS pairs. The hv PMOS pairs need about 1 V of
  VSG at 1 mA, so wcm sits 0.4 V under the quad emitters. That keeps their tails at 0.44 V and
  their drains saturated.

Signs follow the port names. x_eq = h0 x0 + h1 x1 with h = w / w_unit, e has the sign of x_eq
while abs(x_eq) < A, g = e r, and each weight rises while g_p is above g_n.

Bias
----

``aegeq_bias`` turns the two pin currents into gate lines. Every sink in the lane is a copy of the
unit NMOS (sg13_hv_nmos, w = 10 um, l = 1 um, 100 uA at nb), and every PMOS tail a copy of the
unit PMOS (sg13_hv_pmos, w = 40 um, l = 0.5 um, 100 uA at pb, VSG about 0.89 V). The tune line ntune carries itune
through the same unit NMOS.

Ports
-----

============= ====================================================== ==================================
cell          ports, in order                                        function
============= ====================================================== ==================================
aegeq_bias    iref itune nb pb ntune wcm vdd vss                     pin currents to gate lines, wcm
aegeq_input   in_p in_n x0_p x0_n nb vdd vss                         50 ohm terminations, CE stage
aegeq_delay   a_p a_n x_p x_n xf_p xf_n ntune nb vdd vss             T/2 delay, CE output and EF output
aegeq_tapmul  d_p d_n w_p w_n o_p o_n nb pb vdd vss                  data times weight, current out
aegeq_adder   o_p o_n y_p y_n nb vdd vss                             common loads and CE gain stage
aegeq_errcore y_p y_n e_p e_n nb pb vdd vss                          e = x_eq (A^2 - x_eq^2)
aegeq_gradmul e_p e_n r_p r_n g_p g_n nb pb vdd vss                  g = e r on resistive loads
aegeq_integ   g_p g_n w_p w_n wpre_p wpre_n en1 en2 wcm nb pb        Gm-C integrator, preset, shifters
              vdd vdig vss
============= ====================================================== ==================================

Loads
-----

Each block is simulated with the load that it sees in the lane. Every delay cell output carries
one delay cell input, one tap multiplier data input and one gradient multiplier regressor input,
real or dummy, so the three delay cells see equal loads and keep equal delays.

============= =============================================================================
node          load in the lane
============= =============================================================================
x0            delay A input, tap multiplier 0 data input
x1            delay B input, tap multiplier 1 data input, dummy gradient multiplier input
x2            delay C input, gradient multiplier 0 regressor input, dummy tap multiplier input
x3            gradient multiplier 1 regressor input, dummy tap multiplier and delay inputs
x_eq          out_p and out_n (a tap multiplier data input and 50 fF per side), error core
============= =============================================================================

Error-path timing
-----------------

The path from x0 to e lasts about 110 ps at tt (x0 to x_eq about 45 ps, the error core about
60 ps), which is longer than the T/2 that the plan assumed. Tap 0 therefore takes its regressor
from x2 and tap 1 from x3, the output of a third delay cell, and each gradient multiplier delays
its regressor a little more (tau_c) in an NMOS buffer at its input. The buffer's gate resistors
and drain loads form two poles. It loads the delay line with 2 kohm differential at low
frequency, falling to about 1.6 kohm at 3 GHz, close to a tap multiplier's attenuator.

The loop's tolerance to this timing is one-sided. A regressor that arrives early lets the loop
settle on a wrong tap-1 solution, while one that arrives up to about 125 ps late still converges
to the equalizing weights. The lane bench holds the regressor between 10 and 100 ps late of e.
