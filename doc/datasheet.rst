aegeq lane datasheet
====================

aegeq is one real-valued lane of an all-analog adaptive equalizer for an optical-link receiver in
IHP SG13G2. It is a fractionally spaced two-tap FIR with taps at 0 and T/2 at 10 GBd, whose two
weights adapt blindly and in continuous time by the constant modulus algorithm (CMA):

.. code-block:: text

   x_eq(t) = h0 x(t) + h1 x(t - T/2)
   h_k(t)  = beta * integral of x_eq (A^2 - x_eq^2) r_k(t) dt,   A = 100 mV single-ended

Every block is a transistor-level circuit on the kit's npn13G2, sg13_hv and sg13_lv devices, rppd
resistors and MIM capacitors, running from one 2.5 V supply (2.25 to 2.75 V, 0 to 85 C). A small
controller in the 1.2 V logic domain sequences the preset and the hold. The lane is meant to be
placed four times, as one path each of a dual-polarization butterfly, which is not part of this
IP.

Every figure below names the run that made it and whether it comes from the schematic, the
extracted layout or the behavioural model. "CI run" means the clean-clone ``.ci/run`` of this
revision recorded in the README, whose benches ran on one ngspice thread each.

Pins
----

============ ================== =====================================================================
pin          direction          function
============ ================== =====================================================================
vdd, vss     supply             2.5 V analog supply (2.25 to 2.75 V) and ground; the supply must
                                take at least 1 us to rise (see Levels and biasing)
vdig         supply             1.2 V logic supply, used only by the level shifters' input side
in_p, in_n   input              data, DC coupled at vdd - 0.2 V, 50 ohm to an internal common mode per side
out_p, out_n output             x_eq, amplitude A per side at convergence, common mode vdd - 0.2 V
iref         input              100 uA bias reference, sunk from the pin
itune        input              delay tune current, 50 to 400 uA, shared by the three delay cells
wpre0_p/n    input              preset level of weight 0, around wcm (differential 0.3 V is full
                                scale); a preset must not exceed the converged weights (see Levels
                                and biasing)
wpre1_p/n    input              preset level of weight 1
en1, en2     input, vdig logic  from the controller: en1 forces the weights to their presets, en2
                                shorts the integrators' inputs one clock longer
freeze       input, vdig logic  from the controller: stops both integrators' output current (hold)
============ ================== =====================================================================

The controller ``aegeq_ctrl`` (``rtl/aegeq_ctrl.sv``) runs from a 500 MHz clock in the vdig
domain.

============ ========= ==================================================================
port         direction function
============ ========= ==================================================================
clk          input     500 MHz
rst_n        input     asynchronous reset, low active; a reset restarts the preset
hold         input     asynchronous; freezes both weights after a two-flop synchroniser
en1, en2     output    preset and input short; en1 falls after PRESET_CYCLES (1024), en2 one clock later
freeze       output    synchronised hold, to the integrators
adapt        output    high while the weights are free to adapt
============ ========= ==================================================================

Levels and biasing
------------------

Collectors and npn bases sit at H = vdd - 0.2 V, and emitter-follower outputs at M = H - VBE,
which drive only MOS gates. The weights and the error signal sit around wcm = vdd - 0.62 V - VBE
(about 1.06 V at tt). Every current in the lane is a copy of a bandgap-derived unit of
V_bg / R, so the amplitude A that the loop converges to is a resistor ratio.

The delay of each cell is set by itune. It is set once per corner by a trim search for a mean
group delay of 50 ps from 0.1 to 5 GHz. The trimmed values in the CI run are:

======================= ===== ======= ====== ======= ======
itune (uA)              tt    ss_cold ss_hot ff_cold ff_hot
======================= ===== ======= ====== ======= ======
schematic               309   274     244    377     347
extracted delay cell    257   222     164    320     285
======================= ===== ======= ====== ======= ======

The weights are preset with en1 high through 100 ohm sources at wpre. The reset preset is
h0 = 0.5, h1 = 0. After en2 falls the weights adapt until freeze is asserted. The adder's offset
loop settles in about 1 us, so a preset must last at least that long. The controller's default of
1024 cycles (2 us at 500 MHz) covers it.

A weight preset must not exceed the converged weights; the reset preset h0 = 0.5, h1 = 0 is
within. A larger preset, up to the 0.3 V full scale, drives x_eq far above A while the loop
acquires, and was seen to take the error core's output followers past the 1.6 V VCE limit (1.65
to 1.70 V at tt and ff_cold from w0 = 0.3 V, or from w0 = 0.2 V with w1 = -0.05 V, in lane runs
on the schematic outside CI, on the revision before the adder's offset loop).

The 2.5 V supply must take at least 1 us to rise from zero. While the bandgap core is still off,
its npn13G2 collectors sit a PMOS diode under vdd with the emitters near ground, and a faster ramp
puts them above 1.6 V of VCE before the core starts (2.0 to 2.4 V with a 20 ns ramp and 1.63 to
1.99 V with 100 ns, in start-up runs on the schematic outside CI); with 1 us they stay at or under
1.48 V at every corner, and the whole lane ramped in 2 us stays at 1.46 V.

Design decisions
----------------

The 1.6 V limit on every npn13G2's VCE and the single 2.5 V supply forced the following choices.

- Two data levels, H and M. A follower's output cannot feed another npn stage, because at
  ss_cold that leaves no room for degeneration and puts 2 VBE across the device.
- Folded weight pairs. Each Gilbert tap multiplier carries the fast data on a two-emitter npn
  quad behind a divide-by-5 attenuator and the slow weight on a folded sg13_hv PMOS pair, so no
  path stacks more than two VBE. A stacked Gilbert cell does not fit 2.25 V at 0 C.
- Gm-C integrators. Each weight is the charge on C_int driven directly by a folded-cascode OTA,
  as in the reference design (All-Analog Adaptive Equalizer for Coherent Data Center
  Interconnects, Section III-B). A preset only forces a node, so no loop is opened at release.
- The amplitude A is a bandgap V/R current times a resistor of the same kind, so it does not
  follow the resistor corners (errgen_zero 0.98 to 1.01 A).
- The error core times the cubic part of e against its linear part within 5 ps, and each
  regressor is taken from the delay line two and three cells down, so that it lands within
  30 ps early to 50 ps late of e's linear part.
- Crossed regressors. Each gradient multiplier takes its own regressor less c = 0.7 of the other
  tap's, through a passive network at its quad. The loop then integrates M (e x) with
  M = [[1, -c], [-c, 1]], a preconditioned CMA. Its fixed points are the plain CMA's, because M
  is invertible for c < 1, but its dynamics and the meaning of beta are not the specification's
  plain gradient. It was chosen because the two regressors lie T/2 apart on a band-limited signal
  and correlate strongly, which left the echo mode far slower than the gain mode.
- An offset loop in the adder. The signal path is DC coupled from the pins to the gradient
  quads, because coupling capacitors for a 79 MHz pattern line would load every node. Under
  mismatch the tap quads' and the adder's offsets put x_eq up to about 50 mV a side off its
  levels, and e and the gradient followed. A Gm-C loop holds y's mean at zero through a
  correction pair on the summing node. Its unity-gain frequency (1.7 to 4.1 MHz) lies far under
  PRBS7's lowest line, and it is fast enough to follow the offset that the tap quads add as the
  weights move.
- Hold through freeze, not through the input short. With its inputs shorted a Gm-C integrator
  still integrates its own offset, so the hold stops the OTA's output current into C_int.

Results
-------

Every row at every corner, from the CI run. "from" names the netlist: the schematic, the
drawn cells' extracted netlists, the Verilog-A model fitted to the schematic, the RTL in Icarus,
or the routed control logic. Rows outside their limits stand in ``signoff/pending`` (What is not
met, below).

============================ =============== ======= ======= ======= ======= ======= =========
row                          limit           tt      ss_cold ss_hot  ff_cold ff_hot  from
============================ =============== ======= ======= ======= ======= ======= =========
delay_mean (ps)              47 to 53        49.7    49.7    49.8    49.7    49.7    schematic
delay_ripple (ps)            at most 4       4.5     4.6     3.2     6.5     5.7     schematic
core_delay_mean (ps)         47 to 53        49.9    49.7    49.7    49.7    49.9    extracted
core_delay_ripple (ps)       at most 4       8.6     14.0    13.4    5.2     3.9     extracted
core_delay_fast (ps), 50 uA  at most 47      35.4    40.0    45.2    28.7    32.6    extracted
core_delay_slow (ps), 400 uA at least 53     66.8    71.6    75.2    59.1    62.3    extracted
itune_range (uA)             50 to 400       309     274     244     377     347     schematic
ota_gain (dB)                at least 60     66.6    66.3    64.6    67.0    63.7    schematic
ota_pm (deg)                 at least 60     81.2    80.7    80.8    81.7    81.8    schematic
cmfb_pm (deg)                at least 45     55.0    52.7    52.7    58.0    57.3    schematic
hold_entry (%)               at most 1       0.40    0.04    0.09    0.16    0.01    schematic
hold_exit (%)                at most 1       0.52    0.41    0.19    0.51    0.20    schematic
hold_droop (% / 100 sym.)    at most 0.01    1.8e-6  6.4e-6  4.8e-6  4.6e-6  9.0e-6  schematic
tapmul_linearity (%)         at most 5       2.6     1.8     1.8     3.9     2.9     schematic
tapmul_vcb (V)               at least -0.15  -0.11   -0.11   -0.10   -0.11   -0.12   schematic
tapmul_range (h)             at least 1.6    1.78    1.77    1.35    2.03    1.63    schematic
errgen_zero (x A)            0.95 to 1.05    0.991   0.998   1.013   0.983   0.984   schematic
errcore_skew (ps)            -5 to 5         0.7     1.6     0.8     0.1     -0.5    schematic
bias_startup                 1               1       1       1       1       1       schematic
bias_stability (deg)         at least 45     65.8    67.0    70.4    62.6    66.4    schematic
offset_loop_pm (deg)         at least 45     68.5    65.2    73.4    67.6    74.5    schematic
evm (%)                      20 at tt, 25    3.7     3.0     5.8     2.5     4.9     schematic
model_gap (points)           at most 3       0.2     1.3     2.5     0.8     0.4     model
h1_ratio                     -0.35 to -0.08  -0.24   -0.28   -0.05   -0.29   -0.12   schematic
prerun_drift (%)             at most 1       3.4     4.8     0.6     0.8     1.5     schematic
settle (%)                   at most 2       5.0     2.6     8.5     0.6     9.9     schematic
overshoot (%)                at most 10      7.9     7.0     5.7     12.9    14.6    schematic
release_step (%)             at most 1       0.77    0.70    0.79    0.41    0.36    schematic
regressor_skew0 (ps)         -30 to 50       22      3       16      25      38      schematic
regressor_skew1 (ps)         -30 to 50       39      17      41      37      58      schematic
vce_max (V)                  at most 1.6     1.40    1.42    1.32    1.46    1.33    schematic
vcb_min (V)                  at least -0.2   -0.29   -0.29   -0.28   -0.29   -0.28   schematic
model_converge (symbols)     at most 20,000  125     168     371     101     171     model
model_evm_ch3 (%), stretch   at most 15      4.6     5.0     7.2     4.3     3.1     model
============================ =============== ======= ======= ======= ======= ======= =========

Rows at one point (CI run):

============================== ================================ ============================ =========
row                            limit                            figure                       from
============================== ================================ ============================ =========
power (mW), tt                 at most 100                      95.2                         schematic
drift, 2.25 V and 0 C          at least 38 of 40 samples        24 of 40 (0.60)              schematic
modulus, 2.25 V and 0 C        at least 38 of 40 samples        31 of 40 (0.775)             schematic
offset_residual, 2.25 V, 0 C   at least 38 of 40 samples        39 of 40 (0.975)             schematic
evm_mismatch_typ (%), tt       at most 20 in samples 1 and 2    10.3, 9.2                    schematic
evm_mismatch (%), 2.25 V, 0 C  at most 25 in samples 1 and 2    26.0, 10.3                   schematic
hold_droop_mismatch            at most 0.01 in each of 16       3.1e-6 to 6.3e-6             schematic
held_move, tt (%)              at most 0.3                      0.12                         schematic
held_release, tt (%)           at most 1                        0.28                         schematic
ctrl_bench, ctrl_reset         0                                0, 0                         RTL
flow_violations                0                                0                            routed
flow_setup, flow_hold (ns)     at least 0, slow and fast        0.298, 0.104                 routed
============================== ================================ ============================ =========

.. figure:: img/group_delay_extracted.png

   Group delay of the extracted delay cell, loaded as delay A in the lane, at each corner's
   trimmed itune (multi-tone transient of the delay bench in ``signoff/core.toml``, CI run).

.. figure:: img/drift_samples.png

   Update rate with the error input zeroed over the drift bench's 40 fixed-seed samples at 2.25 V
   and 0 C (schematic, CI run).

.. figure:: core_layout.png

   The drawn core: the delay cell between two mirrored tap multipliers (``layout/core.tcl``).

Loop
----

The loop converges where the averaged gradient is zero. Near that point its Jacobian has a fast
gain mode (h0 and h1 together) and a slow echo mode (their difference). The lane's own Jacobian,
measured by ``scripts/loop_jacobian.py`` in the tt lane on the schematic, has a spread of 19
between the two at tt, and no restoring force on the echo mode at ss_hot. The cause is the delay
line's gain, not the loop's lags. Each delay cell passes only about 0.4 to 0.5 of its input under
its lane loads, so the regressors at the gradient quads are small and tap 1's crossed regressor is
mostly the other tap's. The model's fits on the schematic put the three cells at 0.27 to 0.65
over the five corners (model bench).

From the half preset the EVM run passes the pre-run's end point within about 150 symbols, while
the five-period pre-run from h0 = 1, h1 = 0 is still moving on the echo mode. The rows that
compare the two runs (settle and overshoot) and the pre-run's own drift therefore read the echo
mode's shortfall. The loop gain also falls five to six times from 0 to 85 C, because every current
in the lane is a flat bandgap V/R, so no C_int serves both ends.

.. figure:: img/lane_eye_tt.png

   Eye over symbols 201 to 300 at tt (schematic, lane bench of the CI run).

.. figure:: img/lane_weights_tt.png

   Weight trajectories at tt (schematic, lane bench of the CI run).

Hold
----

A hold asserted at the controller's hold pin reaches freeze three clock edges later, through a
two-flop synchroniser and the freeze register. freeze stops both integrators' output current:
each OTA's cascode currents are steered into a dump node near wcm, so the weight nodes see only
off drains and gates, and the folding nodes keep their levels. The common-mode loop's trim is
sampled while frozen. The input short (en2) is not a hold, because it still passes about 5% of the
gradient and leaves the OTA's offset integrating.

Hold bench on aegeq_integ under a full-scale gradient (schematic, CI run). Steps are in % of the
0.3 V full scale, read against a free-running copy of the same run.

=========================== ======== ======== ======== ======== ========
figure                      tt       ss_cold  ss_hot   ff_cold  ff_hot
=========================== ======== ======== ======== ======== ========
step at entry (%)           0.40     0.04     0.09     0.16     0.01
step at release (%)         0.52     0.41     0.19     0.51     0.20
droop (% per 100 symbols)   1.8e-6   6.4e-6   4.8e-6   4.6e-6   9.0e-6
time to 1% droop (ms)       5.7      1.6      2.1      2.2      1.1
=========================== ======== ======== ======== ======== ========

Over 16 fixed-seed mismatch samples at 2.25 V and 0 C the droop lies at 3.1e-6 to 6.3e-6% per
100 symbols (1.6 to 3.3 ms to 1%).

The time to 1% is extrapolated from the droop over a 1 us hold. A held weight droops by leakage
alone, so a hold keeps the weights within 1% of full scale for at least 1 ms at every corner and
over the mismatch samples. With data running at tt, a weight held for about 100 symbols moves by
0.12% of full scale, the data's feedthrough onto the held node, and the release from hold
moves it by 0.28% (lane bench, tt, schematic, CI run).

Behavioural model
-----------------

``model/aegeq_lane.va`` holds one Verilog-A module for each block, compiled by OpenVAF and run in
ngspice. Every block carries its measured group delay as a chain of poles, because the loop's
fixed point rests on its timings. Its parameters come from block simulations that the bench runs
at the same corner: the delay trim, the lane's DC weight map and transfer, a 60-symbol open-loop
lane transient with the weights forced (each cell's gain and delay from its own input and output
in the lane's loads, the regressor networks' common delay, the error core's two delays), and
decks of a gradient multiplier and an integrator loaded as in the lane (the networks' gains, the
gradient's gain and the integrator's rate, leak and offset), and the adder's offset loop (its
correction gain from a DC sweep of the held correction, its unity-gain frequency from the loop's
impedance ratio). The error core's timing is fitted with its DC shape held, because a free gain
for each part traded the cubic against the linear part. The crossed regressor network is a
coupled two-port, because each branch ends on the other cell's antiphase.

Model bench at the five corners (model fitted to the schematic, CI run):

============================== ====== ======= ====== ======= ======
figure                         tt     ss_cold ss_hot ff_cold ff_hot
============================== ====== ======= ====== ======= ======
symbols to EVM under 20%       125    168     371    101     171
h1 / h0 after 20,000 symbols   -0.37  -0.44   -0.35  -0.33   -0.31
EVM of the last 100 (%)        3.90   3.94    3.00   3.14    4.65
EVM, 1 + 0.3 z^-1/2 + 0.1 z^-1 4.6    5.0     7.2    4.3     3.1
delay A gain                   0.44   0.44    0.38   0.47    0.41
delay B gain                   0.60   0.61    0.50   0.65    0.55
delay C gain                   0.36   0.39    0.27   0.43    0.29
error core's own A (mV)        99.6   100.7   99.5   101.6   97.3
============================== ====== ======= ====== ======= ======

Delay B passes more than A and C because the regressor networks couple it to C (DR-40). The
three-tap channel's figure is the specification's stretch row (below 15%). On the lane bench's
own 300-symbol run the model's EVM lies 0.2 to 2.5 points from the transistors' at every corner
(model_gap), and its h1 / h0 within 0.04 of the lane's (-0.04 against -0.05 at ss_hot, -0.23
against -0.24 at tt).

The model converges from the reset preset to below 20% EVM within 101 to 371 symbols at every
corner, against the specification's 20,000, and rests after 20,000 symbols at h1 / h0 of -0.31 to
-0.44. It does not reproduce the lane's dead echo mode at ss_hot, where the lane's five-period
pre-run ends at -0.05, nor the lane's pre-run at tt, which ends at -0.24 still moving. On the
lane's own 300-symbol run the two agree (above); the lane bench prints both loops' h1 / h0 side
by side.

.. figure:: img/model_converge_tt.png

   Model from the reset preset at tt, 20,000 symbols (``make model-converge``).

The long records on the model are make targets, run once on this revision at tt:

===== ========================= =========== ==================
echo  symbols to EVM under 20%  h1 / h0     EVM of last 100 (%)
===== ========================= =========== ==================
0.0   145                       -0.26       2.43
0.1   141                       -0.32       2.88
0.2   133                       -0.35       3.40
0.3   125                       -0.37       3.90
0.4   119                       -0.38       4.22
0.5   117                       -0.38       4.26
===== ========================= =========== ==================

================= ========================= =========== ==================
input amplitude   symbols to EVM under 20%  h1 / h0     EVM of last 100 (%)
================= ========================= =========== ==================
0.50 A            365                       -0.39       3.67
0.75 A            177                       -0.39       3.71
1.00 A            125                       -0.37       3.90
1.25 A            111                       -0.36       3.97
1.50 A            101                       -0.34       4.12
================= ========================= =========== ==================

No record failed. A half-amplitude input takes three times as long to converge, because the
gradient shrinks with the input.

What is not met
---------------

Every miss below stands in ``signoff/pending`` with its figure and reason.

- Delay ripple. The group delay varies by 4.5 to 6.5 ps from its mean at four corners on the
  schematic and by 3.9 to 14.0 ps on the extracted cell, against 4 ps. The emitter zeros stay
  fixed while the trim moves the collector poles, so the band tilts at the ss corners, and the
  self-heating network leaves a dip near 0.1 GHz.
- Drift. 24 of 40 mismatch samples at 2.25 V and 0 C update at under 3% of the full-scale rate,
  against 38. The gradient quad's offset at zero regressor binds. The drift bench takes its full
  scale with 118 mV of regressor at the quad, while the lane's quads see 14 to 29 mV rms, so the
  lane's own drift is about five times the bench's figure.
- The echo mode at ss_hot. The lane converges to h1 / h0 = -0.050 there, outside -0.35 to -0.08,
  because each delay cell passes only 0.4 to 0.5 under its loads and the echo mode has no
  restoring force. EVM still passes there (5.8%), because the NRZ echo at T/2 leaves the second
  half of each symbol clean.
- The loop's speed. The pre-run's last two periods differ by 1.5 to 4.8% at three corners against
  1%, the weights sit 2.6 to 9.9% from their converged values at symbol 200 at four corners
  against 2%, and h0 overshoots by 12.9% at ff_cold and 14.6% at ff_hot against 10%. The echo
  mode is slow, and the loop gain falls five to six times from 0 to 85 C because every current
  is a flat bandgap V/R.
- The modulus under mismatch. 31 of 40 samples hold the mean of e's two outer zero crossings
  within 0.9 to 1.1 A, against 38 (0.83 to 1.15 A, 6.9% sigma).
- Tap 1's regressor lands 57.6 ps after e's linear part at ff_hot, against 50 ps.
- The weight swing reaches h = 1.35 at ss_hot against 1.6, because the folded weight pair's
  overdrive grows at slow and hot.
- Collector headroom. An npn collector falls 0.28 to 0.29 V under its base during the EVM run,
  against 0.2 V, in the input stage's pair at every corner.
- The lane under mismatch. The offset loop holds x_eq within about 3 mV of zero with the input
  at rest, but with the data running the weights still walk off in some samples, driven by the
  gradient multipliers' and integrators' own offset and by e's remaining offset times the
  regressors' offset, against a weak echo mode. Over six fixed-seed samples at 2.25 V and 0 C the
  EVM is 26.0, 10.3, 25.5, 33.7, 5.8 and 18.0% against 25%, and over three at tt 10.3, 9.2 and
  22.0% against 20% (``make lane-mismatch``, schematic). So the lane does not equalize under
  mismatch in every sample.
- The lane has not been run on the drawn cells' extracted netlists. Its benches simulate the
  schematics of the drawn cells, because on the extracted netlists the lane at tt ran out of its
  40 minutes.
- At the crossed corners of supply, temperature and passives, run once on the revision before the
  hold, the delay ripple, tap linearity and range, tap 1's regressor timing, drift and the same
  loop rows miss.
