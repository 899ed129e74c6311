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
- The tap quads' common loads sit about 0.05 V under H and the adder's first stage about 0.08 V
  under H, so that the reverse swings of the quads and of both adder stages stay within 0.2 V at
  1.3 A.
- wcm = vdd - 0.62 V - VBE, from ``aegeq_bias`` (about 1.06 V at tt). The common mode of the
  weights and of the error signal on the folded PMOS pairs. The hv PMOS pairs need about 1 V of
  VSG at 1 mA, so wcm sits 0.4 V under the quad emitters. That keeps their tails at 0.44 V and
  their drains saturated.

Signs follow the port names. x_eq = h0 x0 + h1 x1 with h = w / w_unit, e has the sign of x_eq
while abs(x_eq) < A, g = e r, and each weight rises while g_p is above g_n.

Bias
----

``aegeq_bias`` makes its unit current from a bandgap: a Brokaw core of npn13G2 units (2 against
16) on resistor loads, an NMOS-input error amplifier, and an output device that forces the
bandgap voltage (1.04 V) across an rppd resistor of the error core's geometry. The unit current is
therefore V_bg / R, and every I R level in the lane, A among them, is a resistor ratio. A start-up
circuit senses the core current and pulls the amplifier's output down while the core is off.

Every sink in the lane is a copy of the unit NMOS (sg13_hv_nmos, w = 10 um, l = 1 um, about
102 uA at nb), and every PMOS tail a copy of the unit PMOS (sg13_hv_pmos, w = 40 um, l = 0.5 um,
at pb). The iref pin still sinks 100 uA into a unit PMOS diode. Its copies bias the error
amplifier's tail and the start-up, so the pin must be present, but the levels no longer depend
on its value. The tune line ntune carries itune through the same unit NMOS. wcm comes from a
diode-connected npn under a 0.6 V drop. The block draws 1.1 mA at tt.

Ports
-----

============= ====================================================== ==================================
cell          ports, in order                                        function
============= ====================================================== ==================================
aegeq_bias    iref itune nb pb ntune wcm vdd vss                     bandgap V/R unit current, tune line, wcm
aegeq_input   in_p in_n x0_p x0_n nb vdd vss                         50 ohm terminations, CE stage
aegeq_delay   a_p a_n x_p x_n xf_p xf_n ntune nb vdd vss             T/2 delay, CE output and EF output
aegeq_tapmul  d_p d_n w_p w_n o_p o_n nb pb vdd vss                  data times weight, current out
aegeq_adder   o_p o_n y_p y_n nb vdd vss                             common loads, two CE stages, offset loop
aegeq_errcore y_p y_n e_p e_n nb pb vdd vss                          e = x_eq (A^2 - x_eq^2)
aegeq_gradmul e_p e_n r_p r_n rx_p rx_n g_p g_n nb pb vdd vss        g = e (r - 0.7 rx) on resistive loads
aegeq_integ   g_p g_n w_p w_n wpre_p wpre_n en1 en2 freeze wcm nb pb Gm-C integrator, preset, hold, shifters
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
x1            delay B input, tap multiplier 1 data input, dummy regressor network
x2            delay C input, regressor networks (own branch of 0, cross branch of 1), dummy tap
              multiplier input
x3            regressor networks (own branch of 1, cross branch of 0), dummy tap multiplier and
              delay inputs
x_eq          out_p and out_n (a tap multiplier data input and 50 fF per side), error core
============= =============================================================================

Loop timing
-----------

The path from x0 to e's linear part lasts about 150 ps at tt in the running lane (x0 to x_eq
about 33 ps, the error core about 115 ps with its output pole), and it is untuned. Tap 0 takes
its regressor from x2 and tap 1 from x3, the output of a third delay cell. Each gradient
multiplier's quad sees its own regressor less 0.7 of the other tap's, formed by a passive network
(620 ohm from the own tap and 885 ohm from the other tap's opposite side to each quad base). The
network passes 0.59 of r - 0.7 rx, loads each delay output with about 750 ohm a side and, with the
quad bases' 90 fF, lands each regressor within about 10 ps of e's linear part at tt.

The cross term is there for the loop's speed. The two regressors lie T/2 apart on a band-limited
signal and correlate by 0.64 in the lane, so with plain regressors the echo mode (the weights'
difference) is far slower than the gain mode. With r - 0.7 rx the loop's Jacobian, measured in
the lane at tt by ``scripts/loop_jacobian.py`` on the schematic, still has a spread of 19 between
the two modes, because each delay cell passes only about 0.5 under its lane loads and tap 1's
crossed regressor is then mostly the other tap's. At ss_hot the echo mode has no restoring force.
A behavioural model put the spread near 4, but it left out the delay cells' gain. The loop still
settles at the same weights, because both products of e with r - 0.7 rx and rx - 0.7 r average
to zero exactly where those with r and rx do.

The loop's tolerance to this timing is one-sided. A regressor about 30 ps early lets tap 1 run
away, as it did at ss_cold with an earlier attenuator, while up to about 50 ps late it converges
to the equalizing weights with a smaller h1. The lane bench fits both timings on its own
waveforms and holds each regressor between 30 ps early and 50 ps late of e's linear part.

Each weight integrates g, the gradient multiplier's output on 600 ohm loads, through a Gm-C
stage. Every lag in that path counts against the loop's fast mode: the folded pair's drain node
(about 70 ps), the gradient node with the OTA's 48 um2 input pair (about 200 ps) and the OTA's
second pole (0.62 to 0.86 GHz over corners). The loop gain is set by C_int (0.25 pF) together
with about 1.2 pF of switches and weight-pair gates on each weight node.

Offsets
-------

The adder's two gain stages, the delay line and the error core are all DC coupled, so an offset
anywhere on the way reaches x_eq, e and the gradient quads. With the kit's mismatch the tap quads'
and the adder's own offsets put x_eq up to about 50 mV a side off zero, and e and the gradient
followed. A slow loop in the adder takes y's mean back into the summing node:

- y passes 20 kohm a side into a 0.5 pF filter (8 MHz) and four-unit npn followers, which drive
  an hv NMOS pair in weak inversion (4 uA a side) with a PMOS mirror. The pair integrates onto
  1 pF at node oc.
- A correction pair with a 0.45 mA tail, gates at oc and at the mirror's diode node od, sinks the
  correction from o_p and o_n. It covers about 220 mV of offset at y. The common loads (114 ohm)
  and the first stage's degeneration (50 ohm) are scaled so that o's level and the tap gain are
  those of the adder without the pair.
- The loop's unity-gain frequency is 1.7 to 4.1 MHz over the corners, with 65 to 74 degrees of
  phase margin and 41 to 44 dB of DC gain (offset bench). PRBS7's lowest line is at 79 MHz, so the
  data passes. A loop ten times slower did not follow the offset that the tap quads add as the
  weights move, and the weights walked off.
- What remains at x_eq is the loop's own input offset, within 3 mV a side in 39 of 40 samples at
  2.25 V and 0 C (offset bench).
- The loop settles in about 1 us. The controller's preset lasts 1024 cycles (2 us), so the loop
  has settled when the weights are released.
- In a DC sweep the loop would null the swept input. The tapmul bench therefore holds its
  correction at zero, and the lane's weight map holds it at its operating point.

With the data running, e's own offset times the regressors' offset at the gradient quads is a
static gradient. The error core's loads have 16 times the area of the first cut and its output
followers four units a side, because that part of e's offset stays whatever x_eq does.

Preset and hold
---------------

The controller ``aegeq_ctrl`` holds en1 and en2 high for PRESET_CYCLES clocks after reset. en1
closes the preset switches onto wpre, and en2 shorts each OTA's inputs. en1 falls first and en2
one clock later, so the weights start integrating only after the preset switches have opened.
The hold pin passes a two-flop synchroniser and the freeze register, so freeze follows it three
clock edges later, and adapt is high only while en1, en2 and freeze are all low.

freeze has its own level shifter in each integrator. While it is high, each OTA's cascode gates
swap with those of a second pair of dump cascodes, which carry the folded currents into a node
tied to wcm through 5 kohm. The folding and sink nodes keep their levels, the weights see only off
drains and gates, and the common-mode loop's trim is sampled until release. Both swaps follow one
latch edge, so the incoming cascode conducts before the outgoing one stops. An 8 pF capacitor
between the two cascode bias lines takes the gate charge of each swap.
