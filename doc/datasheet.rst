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
vdd, vss     supply             2.5 V analog supply (2.25 to 2.75 V) and ground
vdig         supply             1.2 V logic supply, used only by the level shifters' input side
in_p, in_n   input              data, DC coupled at vdd - 0.2 V, 50 ohm to an internal common mode per side
out_p, out_n output             x_eq, amplitude A per side at convergence, common mode vdd - 0.2 V
iref         input              100 uA bias reference, sunk from the pin
itune        input              delay tune current, 50 to 400 uA, shared by the three delay cells
wpre0_p/n    input              preset level of weight 0, around wcm (differential 0.3 V is full scale)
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
en1, en2     output    preset and input short; en1 falls after PRESET_CYCLES, en2 one clock later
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
h0 = 0.5, h1 = 0. After en2 falls the weights adapt until freeze is asserted.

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
- Hold through freeze, not through the input short. With its inputs shorted a Gm-C integrator
  still integrates its own offset, so the hold stops the OTA's output current into C_int.

Results
-------

RESULTS_TABLE

Loop
----

LOOP_SECTION

Hold
----

HOLD_SECTION

Behavioural model
-----------------

MODEL_SECTION

What is not met
---------------

UNMET_SECTION
