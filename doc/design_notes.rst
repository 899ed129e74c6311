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
- The tap quads' collectors fell 0.33 V under their bases at 1.3 A. Moving the common loads up to
  H alone brought the quads to -0.06 V but put the first adder stage at -0.2 V, because the
  reverse swings of the three stages add to a fixed total. The drops are now split: the common
  loads sit 0.05 V and the first stage's output 0.08 V under H.
- Cutting the common loads to 125 ohm alone lost 25% of the gain (h_max 1.24 at ss_hot). The
  first adder stage now has a gain of 2.5 on 2 mA, and the adder draws 5.8 mA instead of 8.
- The adder's second stage had an rsil emitter resistor under an rppd load, so its gain moved
  from 1.49 to 2.0 over corners. Both are rppd now.
- Eight-emitter quads put about 82 fF on each base. Two-emitter quads behind a divide-by-5
  attenuator put 25 fF there, are more linear, and cut the x0 to x_eq delay from 47 to 31 ps.
- Sinks of 20 units took each tap multiplier to 4.16 mA. They are 19 units, 0.1 mA under the
  tail, so one quad side cuts off only past the weights' full scale.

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
- The release step of 1.9% at ss_hot was the preset still settling. With three preset cycles the
  switches are on for about 1.5 ns at ss_hot, and the old reading (0.2 ns before en1 fell against
  0.5 ns after, before the switches had opened) saw the weight still rising towards its preset. At
  the ff corners the same reading came before the switches' opening and missed it. The lane
  bench's release run now holds the preset for eight cycles and compares each weight's mean over
  the 0.5 ns before en1 falls with its mean from 2 to 3 ns after en2 falls at the pin, past both
  switch transients. The largest excursion in between is printed as the glitch. The opening
  kicks a weight by up to 2.5% of full scale at the ff corners for about 0.2 ns, and the weight
  comes back within 0.3 ns. With the built switches the settled step is 0.77% (tt), 0.72%
  (ss_cold), 0.79% (ss_hot), 0.42% (ff_cold) and 0.37% (ff_hot), read at half the converged
  weights before the lane runs of this revision.
- A third of the switch size, with dummies at 0.7 or at 0.5 of it, gave 1.0% at tt and 3.8 to
  3.9% at ss_hot in the old reading, because the smaller switch settled the preset more slowly
  still, so the switches stay.

Hold
----

The hold steers the folded cascodes' currents into a dump node near wcm while freeze is high, as
a charge pump steers its currents, so the weights see only off drains and gates. Each entry
below was tried at tt in the hold bench with a 30 ns hold unless it names another corner.

- PMOS switches could not pass vcp to the cascode gates. vcp is 0.78 V at tt, and with body
  effect the switch's VSG sat below its threshold, so the dump gate floated and the output gate
  took nanoseconds to come back. The bias-side switches are NMOS.
- Driven straight from freeze and its complement, the dump cascode turned off before the output
  cascode turned on at release. fold_p jumped 90 to 250 mV and its charge reached w_p. Both gates
  now follow one latch edge, through an inverter on one path and a matched pass gate on the
  other, with strong bias switches and weak rail switches, so the incoming cascode conducts
  before the outgoing one stops.
- A cross-coupled NOR non-overlap generator overlapped by 340 to 430 ps, and the weight kept
  about 60% of its rate through the overlap. It was replaced by the scheme above.
- The entry kick moved the weights' common mode by 20 to 25 mV. The common-mode loop, which still
  sensed the weights but no longer drove them, swung its trim sinks and moved the dump node by
  0.4 V. The trim-sink gate is now sampled while frozen. A 10 um sample switch dropped that gate
  by 50 mV on opening, so it is 2 um, at a cost of 3 to 5 degrees of common-mode margin (ota
  bench, 52.7 to 58.0 degrees over the corners).
- Each change puts about 0.15 pC of cascode gate charge onto vcp and vcn, of opposite sign. With
  1 pF on each line vcp rose 0.12 V and took about 60 ns to recover. Under a full-scale gradient
  one folding source sits close to triode and the other folding node is starved, so the kick
  became a rate error of the weight: an exit step of 9% with 1 pF and 1.2% with 4 pF. One 8 pF
  capacitor between vcp and vcn takes both charges, and the vcp diode runs at 40 uA. An 80 uA
  diode gained little (2.4 to 2.1% at ss_cold in an earlier bench), so it stays at 40 uA.
- Cross-coupled switched capacitors that returned the output cascode's drain charge cut the entry
  step from 1.65% to 0.2% at tt, but their switches loaded the folding nodes and made it -1.3% at
  the ss corners. Without them the entry step is within 0.4% at every corner.
- Parking the PMOS cascode gates at a diode below vdd, to cut their accumulation charge, slowed
  the swing to the rail and made both steps 5 to 28% at ss_cold and tt.
- A reference ramp started 30 ns after the inputs opened left the starved folding node still
  settling, which read as an exit step of 2.4% at ss_cold. The bench now opens the inputs 300 ns
  ahead and reads 0.41%.
- Read at the half-rate instant or at the control edge, a step is uncertain by the ramp rate times
  the overlap, about 0.4% of full scale for 10 ps. The bench reads each step against a second,
  free-running run at the instant where the output and dump PMOS gates cross.
- The dump cascodes' junctions on the folding nodes lower the OTA's second pole by 7 to 8% (0.62
  to 0.86 GHz over the corners), one of the loop's lags, and the OTA draws 0.64 mA at tt against
  0.60 mA before.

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

- The first drawn delay cell (DRC and LVS clean, between two mirrored tap multipliers) was about
  13 ps slower than its schematic at the same itune, so no itune reached 50 ps at tt or ss_hot.
  Each collector net carried about 10 fF of wiring against the 3 fF estimate, and the coupling
  between each stage's two collectors added about 4 ps. Removing every extracted wiring
  capacitor as a test still left the tune span short at ff_hot, so wiring alone could not fix
  it. Stages 2 to 4 now have one npn unit a side at the same 0.3 mA, which halves the npn load on
  c1 to c3, and the varactors are 0.85 um wide instead of 0.65 um. With the earlier gradient
  multiplier as its load, the extracted cell trims to 50 ps at every corner (itune 181 to
  332 uA). With 20 fF zeros its schematic, without wiring, no longer trimmed at the ff corners
  (43.2 ps at ff_cold). With the 14 fF zeros below it reaches 50 ps there at 347 to 377 uA.
- With single units, stages 2 to 4 are drawn as dummy, p, n, dummy rows, not common centroid.
- The rebalanced cell's 20 fF emitter zeros over-peaked the drawn cell once it carried the
  regressor network's load: its delay rose from about 26 ps at 0.3 GHz to 61 ps at 4 GHz at
  ss_hot. Zeros of about 14 fF (3 um MIM) flatten the band above 0.3 GHz at tt and lengthen every
  setting, so the varactors are back at 0.85 um and core_delay_slow still passes at ff_cold.
- On the extracted netlists the delay bench took 1150 to 1700 CPU-s a corner, about five times the
  schematic's. The dummy npn13G2 devices are not the cause. Magic leaves every resistor body as a
  net of its own, held only by wiring capacitance and signoff's 1e15 ohm shunt. At ngspice's
  default pivot threshold these nets cannot pivot, so the matrix filled to 25,500 non-zeros
  against 4,200 without them. core.toml now sets pivtol=1e-20, and the extracted bench takes 516
  CPU-s at tt against 117 CPU-s for the schematic with the same options. The rest is device count,
  because every finger and every parallel resistor half is its own instance. About two thirds of
  the extra time goes to the two extracted tap multipliers that load the cell in the bench. KLU
  was faster still, but lost the DC sweep's operating points at ff_cold and the first AC operating
  point at ff_hot.
- "The temperature limiting function received NaN" comes from any npn13G2 that carries no current,
  and ngspice prints it once a run. A single device with its terminals at 0 V, or with the
  collector at vdd and the base and emitter at 0 V, prints it too, so no tie of a dummy avoids
  it. The dummies keep every terminal on vss. Alone, between ideal bias sources, the extracted
  cell needs true gmin stepping because of them. In the benches the bias cell's start-up prints
  the warning first, on the schematic as well, and the extracted cell then needs only the dynamic
  gmin stepping that the schematic needs.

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

After the regressor buffer was replaced by a passive attenuator, the same cell was run again with
the new load at every corner (not a new attempt on the cell itself):

========= ============================================================ ===========================
load      gradient multiplier input seen by the delay line                 ripple, tt and ff_cold
========= ============================================================ ===========================
first cut 2 kohm shunt and 2.5 kohm gate resistors into the buffer         2.8 and 7.2 ps
200/1.6k  200 ohm series, 1.6 kohm shunt, quad bases behind them           6.5 and 8.0 ps
600/4.8k  600 ohm series, 4.8 kohm shunt (6 kohm DC load)                  17.8 and 16.9 ps
600/800   600 ohm series, 800 ohm shunt (ratio 0.4)                        2.6 and 4.6 ps
350/1.3k  350 ohm series, 1.3 kohm shunt                                   4.5 and 7.0 ps
350/1.3k+ 350/1.3k, then 150 ohm to the quad bases                         6.9 and 8.6 ps
built     620 ohm own and 885 ohm cross branches, 750 ohm a side            (CI run, README)
========= ============================================================ ===========================

The built load gives 3.8 and 3.2 ps at ss_cold and ss_hot, which now meet the row, and 9.6 ps at
ff_hot. The cell wants 2 kohm at DC and little capacitance behind it, while the regressor wants
a large swing and some delay, so the attenuator trades the ripple against the drift row and the
loop's timing. What remains is a tilt over corners. The trim moves the slow collector poles, which shifts the
delay at low frequency but hardly at 5 GHz, while the peaking zeros are fixed. The ff corners
then fall from 55 to 45 ps across the band and the ss corners rise from 46 to 54 ps. Faster
stages, or zeros that follow the trim without losing tune range, are the next step.

The drawn cell is judged by core_delay_ripple in core.toml, with the same bench on its extracted
netlist and the regressor network as its load. Each attempt below was run at all five corners.

========= ============================================================ ===========================
attempt   drawn cell                                                   ripple, tt, ss_cold,
                                                                       ss_hot, ff_cold, ff_hot
========= ============================================================ ===========================
D1        0.95 um varactors, 20 fF emitter zeros                       19.6, 29.3, 29.4 ps; ff
                                                                       corners lost their
                                                                       operating points (KLU)
D2        0.85 um varactors, 14 fF emitter zeros                       8.6, 14.0, 13.4, 5.2,
                                                                       3.9 ps
========= ============================================================ ===========================

The zero size for D2 was chosen from AC trims of the extracted netlist with the MIM sizes edited,
read above 0.3 GHz where AC's self-heating error is small. A 2.5 um zero in stage 1 (about 9 fF)
flattened ss_hot to 2.6 ps there but pushed core_delay_fast to 48.3 ps, so the trim's reach and
the ss flatness pull the zeros in opposite directions. What remains in D2 is the ss corners'
upward tilt (40 to 55 ps at ss_hot) and a self-heating dip of 4 to 6 ps at 0.1 GHz at every
corner.

A stronger self-heating network was then tried on D2's extracted netlist, with xr_x1 and xc_x1
edited at the same 5 ns and each transient run at D2's trimmed itune, without a new search. The
ss_cold and ff_hot corners were not run, and neither network is in the cell yet.

========= ============================================================ ===========================
try       self-heating network across stage 1's emitters               ripple, tt, ss_hot, ff_cold
========= ============================================================ ===========================
D2        150 kohm, 33 fF                                              8.6, 13.4, 5.2 ps
D3a       100 kohm, 50 fF                                              5.4 ps at tt, 4.2 ps at
                                                                       ff_cold, ss_hot not run
D3b       75 kohm, 66 fF                                               2.6, 8.0, 4.6 ps
========= ============================================================ ===========================

D3b removes the 0.1 GHz dip at tt and ss_hot, but overshoots by about 2 ps at 0.15 GHz at
ff_cold, where the delay also droops to 46 ps at 5 GHz. At ss_hot the upward tilt from 42 to
54 ps is left. D3b, with a new trim search at all five corners, is the next step for tt, and the
ss tilt still needs zeros that follow the trim.

The lane's benches simulate D2's schematic, which has no wire estimates. Its delay bench reads
4.5, 4.6, 3.2, 6.5 and 5.7 ps of ripple at tt, ss_cold, ss_hot, ff_cold and ff_hot, against 5.1,
12.1, 12.0, 3.3 and 2.6 ps for the earlier cell with its wire estimates.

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

The gradient multiplier was then rebuilt for the loop's speed (600 ohm loads, 0.35 mA a side, a
passive regressor attenuator, an OTA input pair of 48 um2). Its drift was run again as it
changed:

========= ============================================================ ===========================
attempt   gradient multiplier                                          samples under 3%
========= ============================================================ ===========================
4         50 ohm degeneration, attenuator ratio 0.65                   26 of 40
5         150 ohm, ratio 0.8                                           34 of 40
6         100 ohm, ratio 0.8 (250 ohm: 33, 100 ohm ratio 0.65: 32)     32 of 40
7         100 ohm, ratio 0.4, the best delay-line load                 24 of 40
8         100 ohm, network r - 0.7 rx, 800 ohm loads                   27 of 40
built     100 ohm, network r - 0.7 rx, 600 ohm loads                   (CI run, README)
========= ============================================================ ===========================

Attempt 8 drives the own regressor to A with the other tap's at rest, so its full scale passes
0.59 of the regressor against 0.65 before. The loads set neither the offset nor the full scale
as a ratio.

The quad's offset at zero regressor (zero_pct, sigma about 1.4%) still binds, and the smaller OTA
input pair adds about 0.7% sigma to the chopped rate. The drift depends most on how far the
regressor at A switches the quad, which the delay line's load limits.

Error generator
---------------

- The first cut's error core could not be described by one cubic and one pole: a transient fit
  left 18 to 28% residual. The squarer path had memory. Its attenuator was 3% short at high
  frequency and took about 150 ps to recover, the replica bases picked up each step of v_r
  through their base-emitter capacitance, and the squarer loads had a 22 ps pole that the linear
  path lacks. Matching capacitors on the attenuator and the replica, and 240 ohm in both the
  squarer's and the replica's bases, bring the residual to about 10% and the skew within 1.7 ps
  at every corner. Resistors in the squarer's bases alone moved the zero crossing by up to 1%.
- The AC group delay at A/2 swings with the skew, because it weighs the linear part against three
  quarters of the cubic part. The transient fit's linear delay is the figure to use.

- The A^2 replica first sat on the attenuator's midpoint with a PMOS source and an NMOS sink,
  whose 8.6 uA difference moved the zero crossing of e to 0.69 A. The replica chain now has
  sinks only and is matched to the squarer's common mode by resistor ratio.
- With e at vdd - 0.35 V - VBE the gradient multiplier's PMOS tail had 0.21 V and fell into
  triode. Shared common-mode resistors drop the error core by 0.2 V.
- 320 um PMOS pairs in the gradient multipliers loaded the error followers enough to make x_eq
  to e 83 ps. Halving them and doubling the follower current gave 59 ps.
- The loop drives the output to the mean magnitude of e's two outer zero crossings, which the
  errgen bench, with one positive crossing at nominal, cannot see under mismatch. The modulus
  bench sweeps x_eq over both signs. Over 40 fixed-seed samples at 2.25 V and 0 C (schematic,
  ``signoff sim`` at tt with its ``at`` point) that mean lies at 0.83 to 1.15 A, 0.97 A on average
  with 6.9% sigma, and 31 samples fall within 0.9 to 1.1 A against 38 needed. The two crossings
  correlate by 0.52, so the spread is mostly the squarer against its A^2 replica. Matching them
  more tightly (more units, degeneration, or a Gilbert squarer) is not done on this revision.

Bias
----

- The first bandgap core had a tempco of +0.68 mV/K at 1.23 V. The npn13G2 VBE falls only about
  1.1 mV/K, so the zero tempco sits near 1.04 V, and r_2 was shortened to put bg there.
- A self-biased, mirror-loaded Brokaw failed its DC solve at the hot corners, and without
  collector resistors it latched high. The core now has resistor loads and an NMOS-input
  amplifier biased from iref.
- With the core off the amplifier lost its output range and settled at bg from 0.26 to 0.88 V. A
  shared PMOS feed keeps the collectors low, and the start-up senses core current, not bg.
- The amplifier's loop gain was 35 to 45 dB and its phase margin fell to 25 to 34 degrees once
  the loads were degenerated and density-matched. 4.5 pF on its output brings the margin to 62 to
  70 degrees in a harness with the loop broken at the output device's gate.
- Under mismatch the start-up bench first compared both ramps with one copy's operating point,
  and every sample read 0. Each ramp is now held to its own copy.
- The amplifier's margin came from a harness outside the benches that broke the loop in a copy of
  the cell. The bandgap bench now reads it from the cell itself. A test current enters the
  amplifier's output, and the impedance there is taken once with the loop closed and once with
  1 F on both amplifier inputs, which holds them still without moving the operating point. By
  Blackman's formula the loop gain is the ratio of the two, less one. The bench gives 50 dB and
  62.6 to 70.4 degrees over the five corners (schematic, ``signoff sim`` one corner a run), the
  harness's range.

Adaptation loop
---------------

- The lane bench drove the pins at half the received swing. Its source wrote twice the received
  signal and then halved it before the 50 ohm, so the loop had to converge near h0 = 2, above
  the tap multipliers' range. The source now carries twice the received swing open-circuit.
- The first gradient node had 2 kohm loads, a 300 fF filter capacitor and the OTA's 360 um2
  input pair, which alone put about 1 pF on each side, a lag of about 1.7 ns. The OTA's second
  pole at 0.31 GHz added 0.5 ns. The loads are now 600 ohm with 0.35 mA a side, the capacitor is
  gone, the input pair is 48 um2, and the second pole sits at 0.66 to 0.91 GHz over the corners.
  The lag from e to g is now about 290 ps, 70 ps of it in the folded pair's drain node.
- A behavioural model of the loop with the lane's measured filters (a 25 ps pole in each delay
  cell, about 150 ps from x0 to e) puts the echo mode about 17 times below the gain mode, against
  about 6 in the plan. The delay cells' band limit correlates the two regressors and sets that
  spread, so a loop fast enough for the echo mode rings in its gain mode.
- Loop gain and timing were set by whole lane runs (EVM; then the weights' rms movement, the
  overshoot after the half preset and the pre-run drift):

  ========= ================================================ ========================================
  run       gradient multiplier and C_int                    result
  ========= ================================================ ========================================
  1         50 ohm, ratio 0.65, 0.25 pF, tt                  8.7%; 5.7% movement, 25% overshoot
  2         the same with 0.75 pF, tt                        5.7%; 3.5%, 11%, 7.6% drift (3 periods)
  3         150 ohm, ratio 0.8, 0.73 pF, tt                  12%; settle 21%, too slow
  4         100 ohm, ratio 0.8, 0.49 pF, tt                  6.1%; 2.2%, 9%, 0.8%
  5         100 ohm, 350/1.3k attenuator, 0.26 pF            tt 5.9%, ss_cold 36% (tap 1 ran away
                                                             with the regressor 30 ps early),
                                                             ff_cold 15.5% (ringing)
  6         second section of 300 ohm, 1.0 pF                tt 8.3%, ss_cold 11.5%, ff_cold 6.8%,
                                                             but skews up to +58 ps at ff_cold
  7         second section of 150 ohm, 0.49 pF               ff_cold 29.5% (ringing)
  built     second section of 150 ohm, 1.0 pF                every corner under 20% (README)
  ========= ================================================ ========================================

  The loop gain is highest at ff_cold and its echo mode slowest at tt and the ss corners, so no
  C_int meets the pre-run drift, settle and overshoot rows together. The built point keeps EVM
  within its limit at every corner and leaves ff_cold ringing.
- The circuit's regressors correlate less than the model's (0.64 between x0 and x1 in the lane
  at tt, against about 0.8 in the model), yet the echo mode stayed slow. The gradient multipliers
  now take r - 0.7 rx, the own regressor less 0.7 of the other tap's, from a passive network
  (620 ohm own, 885 ohm cross). That leaves the loop's fixed point where it was and moves loop
  gain from the gain mode into the echo mode. Lane runs at tt (and the corners named):

  ========= ================================================ ========================================
  run       network, gradient loads, C_int                   result
  ========= ================================================ ========================================
  A         cross 0.7, 600 ohm, 1.0 pF                       EVM 2.6%, settle 2.3%, pre-run drift
                                                             3.8%, overshoot 4.7%
  B         cross 0.7, 800 ohm, 0.25 pF                      2.0%, 0.6%, 2.4%, 3.1%; ss_hot 4.1%,
                                                             settle 7.6%, overshoot 14%, h1 / h0
                                                             -0.06; ff_cold stopped in the DC map
  C         cross 0.7, 800 ohm, 0.45 pF                      1.8%, 0.3%, 2.8%, 2.7%; ss_hot 3.8%,
                                                             settle 7.0%, overshoot 11.6%; ff_cold
                                                             stopped in the DC map
  D         cross 0.5, 800 ohm, 0.45 pF                      tt and ss_hot passed the bench's 40
                                                             minutes (quarter-step DC map); the tt
                                                             pre-run's last step was 20% smaller
                                                             than C's
  E, built  cross 0.7, 600 ohm, 0.25 pF                      ff_cold 2.2%, settle 0.5%, pre-run
                                                             drift 0.15%, overshoot 7.6%
  ========= ================================================ ========================================

  Every variant equalizes far better than the plain regressors (8.4% at tt, 19.4% at ff_cold).
  The pre-run's last step at tt is still 2 to 4% of h0: from h0 = 1, h1 = 0 the echo mode has
  about 0.45 of h0 to travel with a time constant near 250 symbols, which a five-period pre-run
  does not finish. At ss_hot h0 overshoots by about 12% with the loop gain that tt needs.
- With 800 ohm gradient loads the lane's DC weight map failed at ff_cold at a weight of -0.34 V
  (npn13G2 self-heating in the bandgap core). Quarter steps between the map's levels cured it, but
  each DC point at ff_cold takes about a minute and the map took over 25 minutes. The 600 ohm loads
  keep the lane's DC solution as before, and the map completes in whole steps.
- With the regressor network as its load the trim at ff_cold stops at 400 uA, where the delay cell
  gives 48.6 ps against the 50 ps target (delay_mean holds, 47 to 53 ps).

- A capacitor on the quad bases, to delay the regressor, put capacitance on the delay line and
  raised its ripple at tt from 4.5 to 10.6 ps. A second resistor in front of the quad bases delays
  the regressor without that, as long as it stays small.
- At ff_cold the weight map's fresh DC solve at each weight stalled on npn13G2 self-heating in the
  wcm follower. The map now steps the preset sources outwards from zero with no reset, so each
  solve starts from the last one, and it completes at every corner.
- The error core's timing fitted on the lane's last 100 symbols left 25 to 50% residual, because
  near convergence e is a small remainder. The lane bench fits the error core on symbols 1 to 100,
  where the weights still carry e well away from zero (about 10% residual), and the forward sum
  and the regressors on symbols 201 to 300.
- We measured the loop's Jacobian in the lane with scripts/loop_jacobian.py, a design aid outside
  the benches: the weights held on their presets near the converged point and 10 mV off it on
  each tap in turn, the input running PRBS7, and each gradient node averaged over one period
  (three transients of 254 symbols a corner, on the lane runs of the previous revision). Its
  eigenvalues, in volts of gradient per volt of weight, with 0.7 on both taps (the tt row is the
  script's own run, the others were made the same way before it was tidied):

  ========= ============ ============ ===============================================
  corner    gain mode    echo mode    note
  ========= ============ ============ ===============================================
  tt        -0.83        -0.043       ratio 19, against about 4 in the behavioural model
  ss_cold   -0.92        -0.048
  ss_hot    -0.15        +0.002       the echo mode has no restoring force
  ff_cold   -1.89        -0.147
  ff_hot    -0.35        -0.011
  ========= ============ ============ ===============================================

  Two findings follow. The delay cell passes 0.57 of its input at low frequency (delay bench
  gain_db, -5 dB), and x1 carries 0.45 of x0's rms in the lane, so x3 is about half of x2. Tap 1's
  regressor x3 - 0.7 x2 is then mostly -x2: its own gradient rises with its own weight at every
  corner, and the two quads' regressors correlate at -0.93. Second, the loop gain falls five to six
  times from 0 to 85 C at both process corners. The error generator's full-scale gradient falls
  1.8 times (errgen, 231 to 127 mV at ss), the weight-to-h slope 1.6 times (lane weight map), and
  the integrator's gm and the CMA curvature make up the rest. The echo mode's 250 symbols at tt
  and the dead echo mode at ss_hot both come from these two, not from a lag in the loop.
- The settle figure at tt (0.3%) compared the EVM run with a pre-run that had not converged
  either. Both had left h1 near -0.43 at their ends, where the loop settles at about -0.49.
- A share for each tap, set by the cross resistor of each quad's network, was run at every
  corner the lane bench reaches (F at three). Figures are the lane bench's, schematic:

  ========= ================================= ===============================================
  run       network (tap 0, tap 1)            result
  ========= ================================= ===============================================
  F         x2 - x3, x3 - 0.25 x2             Jacobian at tt -0.97 and -0.19, at ff_hot -0.45
                                              and -0.049. tt: pre-run drift 0.22%, h1 / h0
                                              -0.35, EVM 3.4%, settle 5.7%. ss_hot: EVM 8.3%,
                                              settle 19%. ff_hot: pre-run drift 3.2%, settle
                                              9.8%
  G         x2 - 0.85 x3, x3 - 0.4 x2         Jacobian at tt -1.03 and -0.13. Pre-run drift
                                              1.3% (tt, ss_cold), 1.4% (ss_hot), 3.0% (ff_hot),
                                              0.003% (ff_cold). Settle 5.9% (tt), 9.5%
                                              (ss_cold), 12.1% (ss_hot), 0.36% (ff_cold), 1.8%
                                              (ff_hot). Overshoot 7.9% (ff_cold), 1.7% (ff_hot).
                                              EVM 3.5, 5.9, 5.6, 2.3 and 2.5%. h1 / h0 -0.43 at
                                              ss_cold, -0.05 at ss_hot
  ========= ================================= ===============================================

  Both made the echo mode faster and the pre-run converge at tt, and G met settle and overshoot
  at ff_hot. From the half preset, though, the gain mode now moves h1 towards zero first, and the
  echo mode then has most of the way to go, so settle got worse at tt and the ss corners, and
  EVM rose at four corners. Neither meets more rows than the built network, whose EVM is lower,
  so 0.7 on both taps stays. What is left is the spread of loop gain over temperature: a bias
  whose current rises with temperature in the integrator and the gradient path, so that one
  loop gain serves 0 and 85 C, comes before the shares are set again.
- The lane runs of this revision show where the slow echo mode bites (weights as h through the
  weight map, means over the pre-run's last period and over symbols 101 to 200 and 201 to 300
  of the EVM run):

  ========= ================== ================== ================== =====================
  corner    pre-run, last      EVM run, 101-200   EVM run, 201-300   reading
  ========= ================== ================== ================== =====================
  tt        1.336, -0.320      1.367, -0.371      1.377, -0.392      both still moving
  ss_cold   1.313, -0.370      1.315, -0.376      1.336, -0.417      both still moving
  ss_hot    1.108, -0.054      0.945, -0.117      1.107, -0.160      both far from rest
  ff_cold   1.465, -0.420      1.474, -0.426      1.471, -0.426      converged
  ff_hot    1.259, -0.152      1.283, -0.260      1.344, -0.285      both still moving
  ========= ================== ================== ================== =====================

  From the half preset h0 rises through small values, where e is nearly linear in y and drives
  both modes hard, so h1 passes the pre-run's end point within about 150 symbols. From h0 = 1,
  h1 = 0 the gain mode is already at rest and h1 crawls on the echo mode alone. Rows settle and
  overshoot compare the EVM run with the pre-run's last period, so at tt, ss_cold and ff_hot they
  read the pre-run's shortfall as much as the EVM run's own settling; settle meets its row only
  at ff_cold, where both runs have arrived, and ff_hot's overshoot of 14.7% is h0 passing the
  pre-run's end point on its way to rest. The mend is the echo mode's speed near rest, not the
  benches.

Crossed corners
---------------

The locked corners pair slow transistors with slow passives and fast with fast. We ran each
block's shortest bench once, outside CI, at the crossings that the supply and temperature ranges
allow, from a configuration outside the project with the same benches and its own corners:

================== ===== ===== ========== ======= =======
corner             MOS   hbt   res, cap   vdd     temp
================== ===== ===== ========== ======= =======
ff_low_hot         ff    bcs   bcs        2.25 V  85 C
ss_bcsrc_low_cold  ss    wcs   bcs        2.25 V  0 C
ss_bcsrc_high_hot  ss    wcs   bcs        2.75 V  85 C
ff_wcsrc_low_cold  ff    bcs   wcs        2.25 V  0 C
ff_wcsrc_high_hot  ff    bcs   wcs        2.75 V  85 C
================== ===== ===== ========== ======= =======

Slow and cold is the locked ss_cold. The runs were made on the schematic before the gradient
multipliers' regressor network was changed, while the delay cell's and the tap multiplier's
estimated wire loads were being taken out for their layout, so some delay and tap multiplier runs
lack those 3 to 5 fF estimates. The lane ran once, at ss_bcsrc_high_hot, where the short benches
looked worst.

=================== ================ ========== ========== ========== ========== ==========
row                 limit            ff_low     ss_bcsrc   ss_bcsrc   ff_wcsrc   ff_wcsrc
                                     hot        low_cold   high_hot   low_cold   high_hot
=================== ================ ========== ========== ========== ========== ==========
delay_mean (ps)     47 to 53         49.8       49.8       49.9       49.7       49.9
delay_ripple (ps)   at most 4        **9.5**    **11.6**   **12.8**   2.4        1.1
itune_range (uA)    50 to 400        390        358        297        321        270
ota_gain (dB)       at least 60      64.4       66.2       64.3       67.2       64.6
ota_pm (deg)        at least 60      84.1       83.8       84.3       84.5       85.0
cmfb_pm (deg)       at least 45      69.3       68.2       69.6       72.5       74.9
errgen_zero (x A)   0.95 to 1.05     0.968      0.980      1.013      0.982      1.001
errcore_skew (ps)   -5 to 5          -0.6       2.0        1.4        -0.4       -1.0
tapmul_linearity    at most 5%       2.9        1.1        1.3        **5.2**    3.3
tapmul_vcb (V)      at least -0.15   -0.126     -0.133     -0.117     -0.115     -0.117
bias_startup        1                1          1          1          1          1
drift, 8 samples    at least 0.95    **0.38**   **0.63**   **0.38**   **0.63**   **0.50**
=================== ================ ========== ========== ========== ========== ==========

- The delay ripple is a tilt that follows the passives: with bcs resistors and capacitors the
  emitter zeros of stages 1 and 3 sit too high, while the trim moves only the collector
  varactors. In a scratch copy, emitter capacitors 25% larger cut ss_bcsrc_high_hot from 12.8 to
  5.4 ps, but a fixed value cannot serve both passive corners. The mend is a zero that follows
  the trim (part of each emitter capacitor as a varactor on vc). Not done yet.
- At ff_low_hot the trim lands at 390 of the 400 uA range, with 0.5 ps of delay left above 50 ps.
- The tap multiplier's data quad has no emitter resistors, and with wcs rppd its bandgap-derived
  current falls to 3.58 mA, so at 0 C it reaches 5.2%. About 20 to 30 ohm in each quad emitter
  would mend it. Not done yet.
- Drift misses at every crossing, as it does at tt. At 85 C the full-scale gradient current falls
  to 50 to 66 uA (87 to 94 uA at 0 C), because the error core's bias does not rise with
  temperature, while the zero-regressor offset stays near 2 uA.
- The ±0.3 V weight swing reaches only h = 1.21 at ss_bcsrc_high_hot (1.35 at ss_hot), below the
  1.6 that the tap multiplier rows were meant to cover, and the tap multiplier bench judged only
  the weights that it reached. Row tapmul_range now gates that figure.
- The lane at ss_bcsrc_high_hot gave EVM 6.6% and vce_max 1.41 V, but both regressors were late
  (54.6 and 83.2 ps against 50): fast passives shorten the untuned x0 to e path to 114 ps, while
  the trimmed line stays at 50 ps a cell. h1 / h0 was -0.07. A replica of the untuned stages in
  the regressor path would move both sides together. Not done yet.

Each miss stands in signoff/pending under a crossed key.

The short benches ran again at the five crossings on this revision's schematics, with the drawn
core's delay cell (one unit a side in stages 2 to 4, 14 fF emitter zeros, no wire estimates)
and the regressor network (signoff sim on the same outside configuration, one run a bench and
crossing, 8 drift samples):

=================== ================ ========== ========== ========== ========== ==========
row                 limit            ff_low     ss_bcsrc   ss_bcsrc   ff_wcsrc   ff_wcsrc
                                     hot        low_cold   high_hot   low_cold   high_hot
=================== ================ ========== ========== ========== ========== ==========
delay_mean (ps)     47 to 53         49.8       49.7       49.8       49.7       49.8
delay_ripple (ps)   at most 4        **5.6**    **5.9**    **5.1**    **4.9**    3.2
itune_range (uA)    50 to 400        360        355        310        298        263
ota_gain (dB)       at least 60      64.4       66.2       64.3       67.2       64.6
ota_pm (deg)        at least 60      81.7       81.1       82.0       81.8       82.6
cmfb_pm (deg)       at least 45      57.1       54.9       58.7       58.4       63.5
errgen_zero (x A)   0.95 to 1.05     0.968      0.980      1.013      0.982      1.001
errcore_skew (ps)   -5 to 5          -0.6       2.0        1.4        -0.4       -1.0
tapmul_linearity    at most 5%       2.9        1.1        1.3        **5.2**    3.3
tapmul_range (h)    at least 1.6     **1.59**   1.65       **1.21**   1.95       1.73
tapmul_vcb (V)      at least -0.15   -0.126     -0.133     -0.117     -0.115     -0.117
bias_startup        1                1          1          1          1          1
drift, 8 samples    at least 0.95    **0.50**   **0.75**   **0.38**   **0.75**   **0.75**
=================== ================ ========== ========== ========== ========== ==========

The drawn cell's ripple is lower at the crossings than the earlier cell's (9.5 to 12.8 ps) but
still misses at four of them, for the same reason. tapmul_range misses at both hot crossings with
slow or low-supply transistors.

The lane ran at all five crossings on this revision, with the faster lane bench (one run a
crossing, five side by side):

=================== ================ ========== ========== ========== ========== ==========
figure              limit            ff_low     ss_bcsrc   ss_bcsrc   ff_wcsrc   ff_wcsrc
                                     hot        low_cold   high_hot   low_cold   high_hot
=================== ================ ========== ========== ========== ========== ==========
evm_pct             25               4.8        4.8        7.8        3.1        4.1
h1_over_h0          -0.35 to -0.08   -0.116     -0.245     **-0.073** -0.289     -0.104
prerun_drift_pct    at most 1        **1.40**   **3.99**   0.81       0.48       **1.55**
settle_pct          at most 2        **10.0**   **5.95**   **9.28**   1.11       **8.86**
overshoot_pct       at most 10       **14.5**   **10.8**   0.22       9.82       **12.7**
release_step_pct    at most 1        0.77       0.83       0.33       0.59       0.40
path_delay_ps                        130.8      141.1      139.5      165.4      159.9
regressor0_skew_ps  -30 to 50        32.7       29.9       39.2       -13.6      3.0
regressor1_skew_ps  -30 to 50        **52.4**   **53.2**   **66.2**   -8.8       19.5
vce_max_v           at most 1.6      1.36       1.48       1.41       1.47       1.38
vcb_min_v           at least -0.2    **-0.27**  **-0.28**  **-0.30**  **-0.31**  **-0.39**
power_mw                             91.6       92.4       114.7      76.7       94.7
cpu_s                                1400       1354       1389       1464       1375
=================== ================ ========== ========== ========== ========== ==========

The lane equalizes at every crossing. Its misses are the locked corners' misses: the slow echo
mode (settle, pre-run drift and overshoot against the pre-run's last period), h1 left near zero
at slow and hot, and the collector headroom. Tap 1's regressor lands 52 to 66 ps late at the
three crossings with fast (bcs) passives, against 50 ps: the untuned x0 to e path spreads from
131 to 165 ps over the crossings while the trimmed line holds. A replica of the untuned stages
in the regressor path would move both together. Not done yet.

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
- The lane bench took 1678 to 2141 CPU-s a corner and, with the other benches sharing the cores,
  ran out of its 40 minutes in CI. Three causes, each mended; the lane runs at tt and ss_hot gave
  the figures recorded for the runs before, to the digits recorded:

  - The DC weight map solved each of its 27 points a tap from scratch: every ``dc`` after an
    ``alter`` starts with gmin stepping, 4 to 13 minutes a corner under load. One DC sweep of a
    control voltage now walks tap 0's weight out to each side and back and then tap 1's, 75
    points from one solve, in 14 s at tt, with the same table to five digits.
  - ngspice's default sparse solver: KLU gave the same pre-run waveforms to 1e-7 mV in 0.6 of the
    CPU time, so the lane's transients use it. KLU lost the weight map's first operating point
    (a singular matrix at an OSDI resistor's internal node) where the default solver found it,
    and it breaks .noise, so those two stay on the default solver. On the delay bench's
    multi-tone transient KLU saved only 11%, and on the extracted delay cell it loses operating
    points at the ff corners, so the delay bench keeps the default solver.
  - The EVM run, the release run and the noise run need only the pre-run's result, so they run
    side by side, one ngspice each, and the pre-run saves only the nodes that it reads.

  With one other lane beside it the lane now takes 1039 CPU-s at ss_hot and 1133 at tt, in 16
  to 17 minutes; with up to eight runs sharing the cores, 1224 to 1345 CPU-s and 20 to 22 minutes
  at ss_cold, ff_cold and ff_hot.
- The drawn core's configuration had its own deck for the trim's reach, an AC run at 50 and at
  400 uA on the same circuit as the delay bench, which runs those two AC points first in its
  trim search. Both gave the same figures to 0.001 ps at every corner, so rows core_delay_fast
  and core_delay_slow now read the delay bench's gd_tune_min_ps and gd_tune_max_ps and the deck
  is gone.
- Read stage by stage (AC at 10 MHz in the delay bench's circuit at tt, itune 309 uA), the delay
  cell's gains are 0.53, 1.03, 1.03, 1.03 and 0.87, 0.50 in all. Stage 5 was sized for a gain of
  about 1.7, before the regressor networks took 750 ohm a side from every cell output. That load
  is where the cell loses the gain that leaves tap 1's regressor mostly the other tap's (see
  Adaptation loop), so stage 5's current or a lighter network is the lever on the echo mode.
  The cell is drawn, so this is a change of the layout too. Not done yet.
- With ngspice's output and error streams in one file, a note on the error stream landed in the
  middle of a printed number ('2.0Note:'), which stopped the delay bench at one crossed corner.
  The run helper keeps the two streams in files of their own and joins them in the log.
- The lane bench fitted the forward sum with a delay and a gain for each tap. x1 is a filtered
  copy of x0, so where h1 is near zero the fit traded tap 1's delay against its gain: at ss_hot
  it gave the two copies of one tap multiplier 28 ps apart, tap 1 a gain of 2.1 against tap 0's
  -0.1 while h1 / h0 was -0.05, and an x0 to e path of 138 ps, which made regressor_skew1 read
  96 ps. A fit with one delay for both taps chose x1 advanced by 16 ps. The sum is now fitted as
  one source, x0 + rho x1, where rho is h1 / h0 from the weight map at the run's own weights over
  the delay cell's gain fitted from x0 to x1. On the same waveforms the path at ss_hot is 170 ps
  and the skews 10.3 and 35.8 ps; at tt the path moves from 147.8 to 150.3 ps and the skews from
  18.0 and 31.7 to 15.6 and 32.7 ps.
- With that fit regressor_skew1 reads 52.9 ps at ff_hot against 50 (tap 0 33.2 ps). The
  regressor network's resistors cut to 0.8 of their value (496 and 708 ohm, the ratio kept) moved
  both regressors about 6 ps earlier, inside the window at tt (9.4 and 28.1 ps) and ff_hot (26.8
  and 46.1 ps), but the loop settled worse: at tt EVM 5.0% against 3.3%, settle 7.5% against
  4.7%, overshoot 10.5% against 7.1% and h1 / h0 -0.19; at ff_hot overshoot 15.6% and settle
  10.8%. As with the regressor buffer before, the loop wants its regressors late, so the network
  stays and the row stands missed at ff_hot.
- With the layout keys of the drawn delay cell and tap multiplier in the lane's configuration, so
  that the lane simulates their extracted netlists (and a pivot threshold of 1e-20 for the
  weight map's default solver), the lane at tt trimmed in 9 minutes against 2.5, took 23 minutes
  for its pre-run against 9.9 on the schematic, and ran out of its 40 minutes in the EVM run.
  Magic's resistor-body nets cost the transients as they cost the delay bench, so the lane's
  configuration keeps the schematics of both cells, and signoff/core.toml judges them drawn.

Collector headroom
------------------

Row vcb_min asks that no npn13G2 collector falls more than 0.2 V under its base during the lane's
EVM run. We screened each change by rerunning the lane bench's own EVM-run deck with the changed
netlist, printing every npn's lowest collector-to-base voltage and when it occurred, and then ran
the lane bench at tt, ss_cold, ff_cold and ss_hot.

- The gradient quads are not pulled down by the error. Their lowest point comes 0.9 to 1.6 ns
  into the run, while e is still near zero. At that moment the integrator's input short turns on
  (pre2_b falls from vdd to 0 V in about 0.5 ns), and the channel charge of its 160 um PMOS is
  drawn out of both gradient nodes, which drop together by 0.27 V at tt. After the release,
  acquisition included, the quads stay within 0.065 V of their bases at tt, ss_cold and
  ff_cold. Only capacitance on g could hold that common-mode dip off inside the gradient
  multiplier, so the gradient multiplier is unchanged. With a 1 um by 2 um pull-down on pre2_b,
  in a scratch copy of the integrator, the quads stayed above -0.072 V at tt, but that edge
  takes over 5 ns, which is too slow for the lane's short preset. The short needs a turn-on edge
  sized to the preset, or a dummy that returns its charge.
- The input stage had its bases at the pins and its collectors at H, so with unity gain a 1.3 A
  input swung each collector 0.29 V under its base. A divider was tried that held the bases about
  0.12 V under the pins (2 kohm from the pin, 34 kohm to vss, 254 fF across the 2 kohm against the base
  load). It draws 64 uA from each pin, which one tail unit pays for (2.4 mA), and 167 ohm loads
  and 69 ohm of degeneration keep the collectors at H and the gain at 1 GHz. The gain at 1 GHz
  moves by less than 1% at tt, ss_cold and ss_hot, the roll-off to 20 GHz is unchanged, and the
  group delay between 1 and 2 GHz grows by 0.1 to 0.3 ps at tt and by up to 0.8 ps at ss_cold.
- The divider's low-frequency attenuation follows the npn's base current, so below 100 MHz the
  gain is 1% (tt), 2% (ss_cold) and 3.4% (ss_hot) under its value at 1 GHz, with a time constant
  near 0.5 ns. The lane's DC weight map reads h0 3% higher at ff_cold for that reason, and row
  tapmul_range, a DC figure already missed at ss_hot, falls from 1.353 to 1.310 there. A
  stiffer divider costs current that the stage cannot give without a larger load.
- Two blocks that we did not change now set the row. The error core's cubic quad (xq_11, xq_31)
  reaches -0.22 to -0.27 V, because its bases sit at vdd - 0.4 V and its collectors at
  vdd - 0.55 V. The first stage of delay A (xq1) reaches -0.24 to -0.26 V, because it was sized
  for x0 at 1.3 A while x0 swings 1.11 (tt) to 1.19 (ff_cold) times the pins at that amplitude.

The divider is not built. It leaves the row missed at every corner, and its base-current
dependent droop below 100 MHz, with a 0.5 ns time constant, is intersymbol interference that
the two taps cannot take out. The row stays missed until the integrator's input short, the
error core's cubic quad and delay A's first stage are changed.

========= ============================================ ========== ========== ==========
run       lowest collector-to-base voltage (V)         tt         ss_cold    ff_cold
========= ============================================ ========== ========== ==========
before    lane                                         -0.313     -0.292     -0.387
before    worst device in the lane                     xgrad0     xin        xgrad0
before    input stage                                  -0.288     -0.292     -0.292
1         lane, input bases 0.12 V under the pins      -0.313     -0.257     -0.387
1         worst device in the lane                     xgrad0     xgrad0     xgrad0
1         input stage                                  -0.144     -0.162     -0.136
========= ============================================ ========== ========== ==========

The lane's other figures moved little with attempt 1:

================= ================ ================ ================
figure            tt               ss_cold          ff_cold
================= ================ ================ ================
evm_pct           2.11 to 1.99     2.50 to 2.63     2.19 to 2.29
h0                1.397 to 1.408   1.398 to 1.389   1.492 to 1.540
h1_over_h0        -0.307 to -0.304 -0.384 to -0.379 -0.313 to -0.315
settle_pct        0.32 to 0.39     3.89 to 3.80     0.50 to 0.55
path_delay_ps     149.2 to 149.3   171.0 to 171.0   134.9 to 134.2
vce_max_v         1.452 to 1.452   1.476 to 1.476   1.501 to 1.501
power_mw          93.88 to 93.58   76.41 to 76.16   115.94 to 115.57
================= ================ ================ ================

The lane's own supply now reads 0.3 mW less at tt, because the pins supply the divider current.

At ss_hot the lane bench gave vcb_min -0.241 V against -0.281 V before, now in delay A's first
stage, with the input stage at -0.149 V. Its EVM went from 4.40 to 4.49%, h1 / h0 from -0.053
to -0.046 (a row already missed), settle from 6.2 to 6.6%, the path delay from 171.4 to
173.3 ps and its power from 75.63 to 75.40 mW.

Since the lane bench's power-on level holds en1 and en2 high from the start of each run, the
input short is on from time zero and has no turn-on edge inside the run, and the input stage's
pair (xin.xq) sets the row at every corner: -0.29 V at tt, ss_cold and ff_cold and -0.28 V at
ss_hot and ff_hot (schematic, lane bench by signoff sim).

Offsets under mismatch
----------------------

No lane run used the kit's mismatch until this revision. The drift bench zeroes e from an ideal
source and drives the regressors from ideal sources at H, and the modulus bench drives the error
core from an ideal x_eq, so no mismatch run let the tap multipliers', adder's or delay line's
offsets reach the error and gradient path. Run with mismatch, the lane of the revision before
(half the nominal converged weights as presets, 300 symbols) gave EVM of 68.1, 18.1, 52.0, 36.6,
40.2 and 21.8% over samples 1 to 6 at ss_cold and 66.8% for sample 1 at tt, against 4.3 and 3.0%
without mismatch.

- Cause. With both weights at zero and the input at rest, x_eq sat up to about 50 mV a side off
  zero. The tap quads' offsets on the summing node o, amplified by the adder's two DC-coupled
  stages (about 2.5 and 1.6), and the stages' own offsets made most of it. It moved e by up to
  about 150 mV differential, and the regressors at the gradient quads carry about 10 to 17 mV of
  the delay line's own offset, so e's offset did not cancel over balanced data. Each integrator
  received up to about 15 uA with no data at all, against 0.015 uA without mismatch, and the echo
  mode, which has the least restoring force, walked first.
- Bench. The lane bench runs as bench lane_mismatch for two rows, evm_mismatch (25% at 2.25 V
  and 0 C) and evm_mismatch_typ (20% at tt), each sample from half its own converged weights and
  each printing x_eq's static offset over symbols 201 to 300. CI runs samples 1 and 2 of each,
  and ``make lane-mismatch`` six at ss_cold and three at tt.
- Attempt 1, an offset loop in the adder. y is sensed through a filter and followers by a
  weak-inversion OTA that integrates onto a capacitor and steers a correction pair on o. The
  loop had 0.17 to 0.37 MHz of unity-gain frequency. Its range first came from a 0.3 mA pair,
  which saturated in 3 of 40 offset-bench samples, and is 0.45 mA. The common loads (114 ohm)
  and the first stage's degeneration (50 ohm) were rescaled so that o's level, the tap gain and
  rows tapmul_vcb, tapmul_range and tapmul_linearity stayed where they were. With this loop the
  lane at ss_cold gave 7.0, 13.5, 5.9, none, 13.0 and 11.9% over samples 1 to 6, but its weights
  walked: samples 1 and 5 ended the pre-run with tap 1 as the main tap (h1 / h0 near -10), and
  sample 4's weights left the weight map, so that sample printed no EVM.
- The lane bench's runs had started with the integrators free, because d_cosim's outputs read
  low in the operating point, and with half a symbol on the input, so the offset loop settled
  on the wrong state and could not recover within a run. A power-on level now holds en1 and en2
  high until the controller's reset has taken effect, and the first symbol is sent as rest.
- Which offsets walk the weights. 300-symbol runs from the nominal half preset at ss_cold, with
  the kit's mismatch switched off in one group of blocks at a time, each held samples 1 and 5
  nearer their converged weights: the error core alone, the gradient multipliers and integrators
  alone, or the input stage and delay line alone. The static gradient therefore has two parts of
  about equal size, e's offset times the regressors' offset at the quads, and the gradient
  multipliers' and integrators' own offset, which row drift measures.
- An offset loop on e, settled with the input at rest as every loop here is, made no difference
  in an ideal trial (tt, samples 1 and 2: 12.6 and 7.1% against 11.1 and 7.0%). Under data the
  error core's input-referred offset is weighted by A^2 - x_eq^2, which is small at the symbol
  levels, so the part of e's offset that stays with data running is the output stage's own.
- Attempt 2, the error core's output stage matched: its loads at 16 times the area and its output
  followers four units a side. In the 300-symbol runs samples 1, 2 and 5 kept h1 near its
  converged value, and sample 4 still walked (32.6%).
- Attempt 3, the offset loop four times faster: the OTA at 8 uA into 1 pF, with a wider mirror
  that keeps its output high enough for the correction pair's tail at 2.25 V and 0 C (a 4 um
  mirror left 5 of 40 samples saturated). The loop then has 1.7 to 4.1 MHz and 65 to 74 degrees
  over the corners. A loop that settles over hundreds of nanoseconds does not follow the tap
  quads' offset as the weights move, and in sample 4 x_eq sat 26 mV off its levels at the end of
  the run. With attempts 2 and 3 the 300-symbol runs gave 8.3, 8.7, 14.4, 7.6, 6.9 and 12.3% at
  ss_cold and 6.5% at tt (sample 1).
- With all three, the lane bench's own runs (each sample's own five-period pre-run, then half of
  it) give 26.0, 10.3, 25.5, 33.7, 5.8 and 18.0% at ss_cold, three samples over 25%, and 10.3,
  9.2 and 22.0% at tt, one over 20% (``make lane-mismatch``, schematic). x_eq sits 4 to 14 mV off
  its levels over symbols 201 to 300. The weights still walk during the pre-run, about half as
  fast as with attempt 1 over the samples that walked, and to different ends: samples 1 and 3 to
  h1 / h0 of +1.8, sample 4 to -1.1. Adding devices changes every later device's
  mismatch draw, so single samples do not compare across the attempts, only their spread.
- What remains is the static gradient that no loop here removes: the gradient multipliers' and
  integrators' own offset, at 0.86 to 6.7% of the drift bench's full scale on this revision, and
  e's remaining offset times the regressors' offset, against an echo mode whose restoring force
  is many times below the gain mode's. The rows stand in ``signoff/pending``. Taking the
  regressors' offset out with a loop of their own, and the echo mode's strength, are the next
  levers.
- Row overshoot now misses at ff_cold too (12.9% against 10%; 9.4% on the revision before).
  One-corner lane runs at ff_cold (schematic, signoff sim) traced it: with the error core of the
  revision before, or its followers or loads alone as before, 12.7 to 12.9%; with the correction
  pair at half width, 12.6%; with the adder's loads and degeneration as before and the correction
  pair's drains off o, 11.0%. So about two points come from the adder's rescaled stages. The
  rest is put, by elimination, on the lane bench's new start (the power-on level and the first
  symbol at rest), which the revision before's 9.4% did not have; no run with the earlier start
  was made. At ff_cold the weights ripple with the data (w0 moves 1.5% rms over symbols 201 to
  300), and h0's largest excursion is the row's figure. The loop's gain is highest at cold: the
  review measured it falling five to six times from 0 to 85 C, and it was not measured again
  on this revision.

Behavioural model
-----------------

- A free fit of both regressor branches in the lane run traded gain against delay, because x3
  follows x2. For tap 0 it gave 0.50 and -0.16 with 34 and 51 ps, against the network's ratio of
  0.7. The gains now come from a DC deck in which r and rx move apart (0.584 and -0.409 at tt),
  and one common delay and pole are fitted in the lane run (45 ps at tt, 0.6% residual).
- The gradient deck first left the tap multiplier's weight pair off the integrator's output, and
  the fitted rate was 2.07 per ns at tt, about 2.8 times too high, because those gates are most of
  the 1.45 pF weight node. At ff_cold the model then ran a limit cycle at the PRBS7 harmonics,
  with a final EVM of 29%. The deck now loads the integrator with a tap multiplier's weight input
  (0.737 per ns at tt).
- The DC weight map lies 15% above the forward gain at the operating amplitude (0.346 against
  0.405 at tt), and the error core's linear gain in a transient is 0.87 of its DC gain. The tap
  polynomial and the error core's coefficients are scaled by the transient's linear gains, and
  the DC shapes and A are kept.
- Small negative fitted delays (down to -1.3 ps) are moved into the common pole, which keeps each
  path's group delay.
- The model does not reproduce the lane's dead echo mode at ss_hot. From the reset preset it ends
  at h1 / h0 = -0.28 there, where the lane's pre-run ends at -0.05, and at tt it ends the lane's
  five-period pre-run at -0.19 against the lane's -0.24. Its quad compression, fitted at 0.43 to
  0.6 V, carries nothing at the operating swing, and it has no input short, so its gain mode
  starts about 20 symbols earlier after release.

- The model carries the adder's offset loop: the sum less k times a correction state, which
  integrates y, so that the loop's unity-gain angular frequency is k times the rate. k comes
  from a DC sweep of the held correction in the lane, and the unity-gain frequency from the same
  Blackman impedance ratio that the offset bench reads (k = 0.314 and 2.68 MHz at tt).
- After the offset loop and the lane bench's new start went in, the error core's timing fit gave
  each part of e its own gain and traded the cubic against the linear part. At tt it put the
  cubic 150 ps late, the end of its range, with its sign flipped, and the model diverged from the
  reset preset. Model runs on fixed fits showed the loop's fixed point resting on the skew
  between the two parts (t1 and t2 of 20 and 10 ps put tap 1 as the main tap, 23.5 and 26.5 ps
  gave h1 / h0 = -0.32). The fit now holds e's DC shape, keeps its gain positive, and steps the
  skew in 1 ps against 10 ps for the delay and the pole, because its error is a valley a few ps
  wide along t2 = t1.
- A record of its own at h0 = 1, where x_eq settles at the core's amplitude and the two parts
  cancel, could not be fitted at ss_hot (31 to 37% residual in every form tried), so the error
  core is fitted on the h0 = 0.5 record with the other blocks. A record whose x_eq peaks under
  0.4 of the core's amplitude fails, because its cubic part carries too little.
- The gradient DC deck's first point stalled on the bandgap core's npn13G2 at ff_hot with the
  lane's 1 Tohm shunt once the error core's common mode moved by the output followers' change.
  It runs with 10 Gohm on every node.

KLU operating points
--------------------

- After the hold circuit went into the integrator, KLU lost the lane's transient operating point
  at the half and converged presets at tt (timestep too small at the bandgap core's npn13G2),
  while the default solver found it at once. Removing either the dump cascodes or the vcp diode's
  extra current also let KLU through, so it is the solver's margin, not a fault of the circuit.
  The lane bench now solves each transient's operating point with the default solver first and
  hands its node voltages to the KLU run as .nodeset lines. On the release run this gives the
  default solver's end weights to eight digits. The model's open-loop and gradient transients
  run without KLU, which lost their operating points at ff_cold and ss_hot.

