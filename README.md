# aegeq

aegeq is one lane of an all-analog adaptive equalizer for an optical-link receiver in IHP SG13G2.
It is a fractionally spaced two-tap FIR, with taps at 0 and T/2 at 10 GBd, whose two weights adapt
blindly and in continuous time by the constant modulus algorithm (CMA). The weight update is

    h_k(t) = beta * integral of x_eq (A^2 - x_eq^2) x(t - k T/2) dt,   A = 100 mV single-ended

and every block is a hand-written transistor-level SPICE subcircuit on the kit's npn13G2, sg13_hv
and sg13_lv devices, poly resistors and MIM capacitors. The lane runs from one 2.5 V supply
(2.25 to 2.75 V, 0 to 85 C), keeps every npn13G2 below 1.6 V of VCE as long as its supply takes
at least 1 us to rise and its weight presets do not exceed the converged weights (the datasheet's
levels and biasing), and takes its preset sequence and its hold from a small SystemVerilog
controller in the 1.2 V logic domain. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## Block diagram

```
            +-------+ x0  +---------+ x1  +---------+ x2  +---------+ x3
in_p/n -50R-| input |--+->| delay A |--+->| delay B |--+->| delay C |--+
            +-------+  |  +---------+  |  +---------+  |  +---------+  |
                       v               v               |               |
                 +---------+      +---------+          |               |
          w0 --->| tapmul 0|      | tapmul 1|<--- w1   |               |
                 +----+----+      +----+----+          |               |
                      +-- currents ----+               |               |
                      v                                |               |
                 +---------------------+               |               |
                 | adder: common loads |--> x_eq --> out_p/n           |
                 | and two CE stages   |               |               |
                 +----------+----------+               |               |
                            v                          |               |
                 +---------------------+               |               |
                 | error core: e =     |               |               |
                 | x_eq (A^2 - x_eq^2) |               |               |
                 +----------+----------+               v               v
                            +-------------------> gradient mult. 0  gradient mult. 1
                                                 (regressor x2)    (regressor x3)
                                                       | g0               | g1
                                                       v                  v
                      en1, en2, freeze, wpre ----> integrator 0      integrator 1
                                                   (Gm-C) -> w0      (Gm-C) -> w1
```

The data levels are referenced to vdd: collectors and npn bases sit at H = vdd - 0.2 V, and
emitter-follower outputs at M = H - VBE drive only MOS gates. Each tap multiplier is a Gilbert cell
with the data on a two-emitter npn quad behind a divide-by-5 attenuator, and the weight on a
folded hv PMOS pair, so that no path stacks more than two VBE. Each gradient multiplier takes its
own regressor less 0.7 of the other tap's from the delay line through a passive resistor network,
which speeds the loop's slow echo mode, and puts e on its own folded PMOS pair. A bandgap-derived
V/R reference in the bias block makes A a resistor ratio. The path is DC coupled, so a slow
offset loop in the adder holds x_eq's mean at zero through a correction pair on the summing
node. The controller (`rtl/aegeq_ctrl.sv`) presets the weights after reset, for 1024 clocks by
default so that the offset loop settles, and its asynchronous hold input reaches both
integrators as freeze through a two-flop synchroniser; freeze steers each OTA's output current
away from its integrating capacitor, so a held weight droops by leakage alone. The blocks, their
ports, the levels and the loop's timing are in [doc/blocks.rst](doc/blocks.rst).

## Results

All figures here are from the schematics, the drawn core's below from its extracted netlists and
the model's from the Verilog-A model fitted to the schematics. Each comes from one clean-clone
`.ci/run` on eight cores (`make test`: both sign-off configurations side by side, one ngspice
thread a run), made on this revision's circuits, benches and configurations before its documents
were written. Rows in **bold** miss their limit and stand in `signoff/pending`. CPU is per corner,
or per sample where the row takes samples; the full table with every figure is in the datasheet.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | bench CPU |
|---|---|---|---|---|---|---|---|
| delay_mean (ps) | 47 to 53 | 49.7 | 49.7 | 49.8 | 49.7 | 49.7 | 197 to 277 s |
| **delay_ripple (ps)** | at most 4 | 4.5 | 4.6 | 3.2 | 6.5 | 5.7 | (same run) |
| itune_range (uA) | 50 to 400 | 309 | 274 | 244 | 377 | 347 | (same run) |
| ota_gain (dB) | at least 60 | 66.6 | 66.3 | 64.6 | 67.0 | 63.7 | 70 to 89 s |
| ota_pm (deg) | at least 60 | 81.2 | 80.7 | 80.8 | 81.7 | 81.8 | (same run) |
| cmfb_pm (deg) | at least 45 | 55.0 | 52.7 | 52.7 | 58.0 | 57.3 | (same run) |
| hold_entry, hold_exit (%) | at most 1 | 0.40, 0.52 | 0.04, 0.41 | 0.09, 0.19 | 0.16, 0.51 | 0.01, 0.20 | 8.5 to 15.5 s |
| hold_droop (% per 100 symbols) | at most 0.01 | 1.8e-6 | 6.4e-6 | 4.8e-6 | 4.6e-6 | 9.0e-6 | (same run) |
| hold_droop_mismatch | at most 0.01 in each of 16 | 3.1e-6 to 6.3e-6 at 2.25 V, 0 C | | | | | (same run) |
| tapmul_linearity (%) | at most 5 | 2.6 | 1.8 | 1.8 | 3.9 | 2.9 | 12 to 29 s |
| tapmul_vcb (V) | at least -0.15 | -0.11 | -0.11 | -0.10 | -0.11 | -0.12 | (same run) |
| **tapmul_range (h)** | at least 1.6 | 1.78 | 1.77 | 1.35 | 2.03 | 1.63 | (same run) |
| errgen_zero (x A) | 0.95 to 1.05 | 0.991 | 0.998 | 1.013 | 0.983 | 0.984 | 33 to 49 s |
| errcore_skew (ps) | -5 to 5 | 0.7 | 1.6 | 0.8 | 0.1 | -0.5 | (same run) |
| **modulus** (share of samples) | at least 0.95 | 0.775 at 2.25 V, 0 C | | | | | 7 to 14 s |
| bias_startup | 1 | 1 | 1 | 1 | 1 | 1 | 7 to 8 s |
| bias_stability (deg) | at least 45 | 65.8 | 67.0 | 70.4 | 62.6 | 66.4 | under 2 s |
| offset_loop_pm (deg) | at least 45 | 68.5 | 65.2 | 73.4 | 67.6 | 74.5 | 1.2 to 9.9 s |
| offset_residual (share of samples) | at least 0.95 | 0.975 at 2.25 V, 0 C | | | | | (same run) |
| **drift** (share of samples) | at least 0.95 | 0.60 at 2.25 V, 0 C | | | | | 25 to 60 s |
| evm_typ, evm (%) | 20 at tt, 25 | 3.7 | 3.0 | 5.8 | 2.5 | 4.9 | 1276 to 1556 s |
| model_gap (points) | at most 3 | 0.2 | 1.3 | 2.5 | 0.8 | 0.4 | (lane) |
| **h1_ratio** | -0.35 to -0.08 | -0.24 | -0.28 | -0.05 | -0.29 | -0.12 | (lane) |
| model's h1 / h0 on the same run | for information | -0.23 | -0.26 | -0.04 | -0.32 | -0.11 | (lane) |
| **prerun_drift (%)** | at most 1 | 3.4 | 4.8 | 0.6 | 0.8 | 1.5 | (lane) |
| **settle (%)** | at most 2 | 5.0 | 2.6 | 8.5 | 0.6 | 9.9 | (lane) |
| **overshoot (%)** | at most 10 | 7.9 | 7.0 | 5.7 | 12.9 | 14.6 | (lane) |
| release_step (%) | at most 1 | 0.77 | 0.70 | 0.79 | 0.41 | 0.36 | (lane) |
| held_move, held_release (%) | at most 0.3, 1 | 0.12, 0.28 | | | | | (lane) |
| regressor_skew0 (ps) | -30 to 50 | 22 | 3 | 16 | 25 | 38 | (lane) |
| **regressor_skew1 (ps)** | -30 to 50 | 39 | 17 | 41 | 37 | 58 | (lane) |
| vce_max (V) | at most 1.6 | 1.40 | 1.42 | 1.32 | 1.46 | 1.33 | (lane) |
| **vcb_min (V)** | at least -0.2 | -0.29 | -0.29 | -0.28 | -0.29 | -0.28 | (lane) |
| power (mW) | at most 100 at tt | 95.2 |  |  |  |  | (lane) |
| evm_mismatch_typ (%), samples 1 and 2 | at most 20 | 10.3, 9.2 | | | | | 842 to 872 s |
| **evm_mismatch (%)**, samples 1 and 2 | at most 25 | | 26.0, 10.3 | | | | (same run) |
| model_converge (symbols) | at most 20,000 | 125 | 168 | 371 | 101 | 171 | 316 to 421 s |
| model_evm_ch3 (%), stretch | at most 15 | 4.6 | 5.0 | 7.2 | 4.3 | 3.1 | (same run) |
| ctrl_bench, ctrl_reset | 0 | 0, 0 | | | | | under 1 s |
| flow_violations | 0 | 0 | | | | | 88 s |
| flow_setup, flow_hold (ns) | at least 0 | 0.298, 0.104 | | | | | (same run) |

Without mismatch the lane equalizes at every corner with EVM of 2.5 to 5.8%. At tt the pre-run's
last PRBS7 period holds h0 = 1.35 and h1 = -0.32, and the EVM over symbols 201 to 300 after the
half preset is 3.7%, of which the .noise estimate (1.43 mV rms) adds 0.3 point. The echo mode is
slow near rest: from the pre-run's start at h0 = 1, h1 = 0, h1 still crawls after five periods,
while from the half preset it passes the pre-run's end point within about 150 symbols, so settle
and overshoot, which compare the two runs, read the pre-run's shortfall too. At ss_hot tap 1
hardly equalizes (h1 / h0 = -0.05). The Verilog-A model, fitted by the lane bench from its own
block simulations and run on the same stimulus and presets, lies within 2.5 points of the
transistors' EVM at every corner. The flow's slacks are the worst over its slow and fast corners
with a 5% derate.

Under the kit's mismatch the lane does not equalize in every sample. With the input at rest
the adder's offset loop holds x_eq within 3 mV of zero in 39 of 40 samples at 2.25 V and 0 C,
but with the data running the weights still walk off in some samples, driven by the gradient
multipliers' and integrators' own offset and by e's remaining offset times the regressors'
offset. At 2.25 V and 0 C, six fixed-seed samples give 26.0, 10.3, 25.5, 33.7, 5.8 and 18.0%
against 25%, and at tt three give 10.3, 9.2 and 22.0% against 20% (`make lane-mismatch`,
schematic; CI runs samples 1 and 2 of each as rows evm_mismatch and evm_mismatch_typ).

![Lane eye at tt, symbols 201 to 300 (schematic)](doc/img/lane_eye_tt.png)
![Weight trajectories at tt (schematic)](doc/img/lane_weights_tt.png)

The two plots were made by `scripts/plot_lane.py` from the tt lane run of that `.ci/run`, as
`make lane` does. The clean-clone `.ci/run` of the table took 57.5 minutes on 8 cores and about
350 CPU-minutes: the lane's configuration ran for 57 minutes (44 for its rows, then 12.5 for its
three planted faults, of which the model fault's five model benches are most) beside the drawn
core's (23 minutes). Each lane corner took 1276 to 1556 CPU-s, of which the model's fits are 141
to 185 s; tt is the largest because it alone adds the held run. Each of the four lane runs under
mismatch took 842 to 872 CPU-s. That is over the 30 minutes that CI aims at, and a machine with
two cores would need about three hours. The misses found at crossed corners, run once outside CI on
the revision before the hold, stand in `signoff/pending` (doc/design_notes.rst, Crossed corners).

Current of each block at tt, from its own bench (the input stage's is its design value):

| block | bench figure | current (mA) |
|---|---|---|
| aegeq_input | 25 unit sinks | 2.5 |
| aegeq_delay, three | delay ``icell_ma`` | 3 x 3.82 |
| aegeq_tapmul, two | tapmul ``tapmul_ma`` | 2 x 3.95 |
| aegeq_adder | tapmul ``adder_ma`` | 6.26 |
| aegeq_errcore | errgen ``errcore_ma`` | 3.88 |
| aegeq_gradmul, two | errgen ``gradmul_ma`` | 2 x 1.46 |
| aegeq_integ, two | ota ``idd_ua`` | 2 x 0.64 |
| aegeq_bias | startup ``bias_ma`` | 1.10 |
| lane | lane ``power_mw`` / 2.5 V | 38.1 |

## Drawn core

The delay cell and the tap multiplier are drawn by `layout/core.tcl` in Magic, from the kit's
device generators and its npn13G2 and rhigh cells, and placed as one delay cell between two
mirrored tap multipliers. `signoff/core.toml` checks DRC, LVS and extraction, plants a layout
fault (an emitter trunk on the wrong track, which LVS must refuse), and runs the delay cell's own
rows on the extracted netlists of both cells, with the cell loaded as delay A in the lane, at the
lane's five corners.

![Drawn core: the delay cell between two mirrored tap multipliers](doc/core_layout.png)

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | bench CPU |
|---|---|---|---|---|---|---|---|
| core_delay_fast (ps), itune 50 uA | at most 47 | 35.4 | 40.0 | 45.2 | 28.7 | 32.6 | 574 to 742 s |
| core_delay_slow (ps), itune 400 uA | at least 53 | 66.8 | 71.6 | 75.2 | 59.1 | 62.3 | (same run) |
| core_delay_mean (ps) | 47 to 53 | 49.9 | 49.7 | 49.7 | 49.7 | 49.9 | (same run) |
| **core_delay_ripple (ps)** | at most 4 | 8.6 | 14.0 | 13.4 | 5.2 | 3.9 | (same run) |
| itune (uA), for information | pin range 50 to 400 | 257 | 222 | 164 | 320 | 285 | (same run) |

The extracted cell draws 3.77 mA at tt and trims to 50 ps at every corner. Its ripple meets the
row only at ff_hot, because the emitter zeros stay fixed while the trim moves the collector
poles, so the band tilts upwards at the ss corners, and the self-heating network leaves a dip of
about 5 ps at 0.1 GHz (design notes, Delay ripple attempts). On the extracted netlists the delay
bench costs about 3.2 times the schematic's CPU (640 against 201 CPU-s at tt in the same run),
and `signoff/core.toml` took 23 minutes of wall time beside the lane's configuration. The lane's
benches in `signoff/aegeq.toml` still simulate the schematics of both drawn cells, which no
longer carry wire estimates: with the extracted netlists the lane at tt took 23 minutes for its
pre-run alone and ran out of its 40 minutes (design notes, Lane and benches).

## Running it

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45 with
the kit's OSDI models, OpenVAF for the Verilog-A model, Icarus Verilog 13, OpenROAD with Yosys and
the OpenROAD flow scripts under `$FLOW_HOME` for the control logic, Magic and KLayout's Python
module for the layout, and the IHP SG13G2 kit under `$PDK_ROOT`. Python packages are in
`requirements.txt`.

    python3 -m pip install -r requirements.txt
    make lane             # the lane at tt: EVM, converged weights, eye and weight plots in build/lane/
    make lane-mismatch    # the lane under mismatch: six samples at 2.25 V and 0 C and three at tt, in build/lane_mismatch/
    make layout           # the drawn core's GDS in build/layout/
    make flow             # the control logic through the stock OpenROAD flow, in build/flow/
    make model-converge   # the model from reset at every corner over 20,000 symbols, in build/model/
    make model-echo       # the model at tt over echo strengths 0 to 0.5
    make model-amplitude  # the model at tt over input amplitudes 0.5 to 1.5 A
    make test             # unit tests of the measurements, the layout, then both sign-off configurations

`make test` is the test command that CI runs (`.ci/run`). After the unit tests and the layout it
runs `signoff run signoff/aegeq.toml`, the lane's rows on the schematics, and beside it
`signoff run signoff/core.toml`, the drawn core, whose report follows the lane's. Each prints
its own verdict as its last line, and the revision is signed off only when both read
`SIGNOFF PASS`; make fails when either run fails. `SIGNOFF OPEN` means that
every failing item is listed in `signoff/pending` with its reason. While designing, one bench
runs at one corner with `signoff sim signoff/aegeq.toml BENCH --corner tt`, and the delay bench
runs on the extracted delay cell with `signoff sim signoff/core.toml delay --corner tt`.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a file, and `aegeq_lane.spice`, the top level that the benches include |
| `rtl/`, `tb/` | the preset sequencer with its hold, and its self-checking testbench |
| `model/` | the Verilog-A lane model, its block fits and its runs |
| `flow/` | the stock OpenROAD flow's configuration, constraints and script for the control logic |
| `benches/` | ngspice decks and Python command benches that signoff runs |
| `measure/` | EVM, group delay, timing and transfer measurements, with tests in `tests/` |
| `layout/` | `core.tcl`, the Magic script that draws the delay cell and the tap multiplier, and the kit cells it reads |
| `signoff/` | the lane's configuration (`aegeq.toml`), the drawn core's (`core.toml`), the copy of the locked limits, and the open items |
| `doc/` | the datasheet, blocks and levels, the design review, and design notes |
| `scripts/` | plots of a lane run, the model, the datasheet's curves and the core layout, and the loop's Jacobian measured in the lane |
| `tests/cases/` | the planted circuit, model, logic and layout faults, patches that signoff applies to a copy |

