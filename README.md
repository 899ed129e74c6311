# aegeq

aegeq is one lane of an all-analog adaptive equalizer for an optical-link receiver in IHP SG13G2.
It is a fractionally spaced two-tap FIR, with taps at 0 and T/2 at 10 GBd, whose two weights adapt
blindly and in continuous time by the constant modulus algorithm (CMA). The weight update is

    h_k(t) = beta * integral of x_eq (A^2 - x_eq^2) x(t - k T/2) dt,   A = 100 mV single-ended

and every block is a hand-written transistor-level SPICE subcircuit on the kit's npn13G2, sg13_hv
and sg13_lv devices, poly resistors and MIM capacitors. The lane runs from one 2.5 V supply
(2.25 to 2.75 V, 0 to 85 C), keeps every npn13G2 below 1.6 V of VCE, and takes its preset sequence
from a small SystemVerilog controller in the 1.2 V logic domain.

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
                              en1, en2, wpre ----> integrator 0      integrator 1
                                                   (Gm-C) -> w0      (Gm-C) -> w1
```

The data levels are referenced to vdd: collectors and npn bases sit at H = vdd - 0.2 V, and
emitter-follower outputs at M = H - VBE drive only MOS gates. Each tap multiplier is a Gilbert cell
with the data on an undegenerated npn quad, fed through a resistive attenuator, and the weight on
a folded hv PMOS pair, so that no path stacks more than two VBE. The blocks, their ports and the
lane's levels are in [doc/blocks.rst](doc/blocks.rst).

## Results

All figures are from the schematic (no layout is drawn yet), made by `signoff run
signoff/aegeq.toml` on this revision with one ngspice thread per run. Rows in **bold** miss their
limit and stand in `signoff/pending`. CPU is per corner, or per sample for drift.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | bench CPU |
|---|---|---|---|---|---|---|---|
| delay_mean (ps) | 47 to 53 | 49.98 | 49.83 | 50.00 | 49.77 | 49.68 | 143 to 200 s |
| **delay_ripple** (ps) | at most 4 | 2.80 | 4.22 | 5.71 | 7.21 | 7.15 | (same run) |
| itune_range (uA) | 50 to 400 | 281 | 241 | 185 | 366 | 317 | (same run) |
| ota_gain (dB) | at least 60 | 69.5 | 67.8 | 66.4 | 70.8 | 68.7 | 18 to 20 s |
| ota_pm (deg) | at least 60 | 72.6 | 73.1 | 74.0 | 72.0 | 73.1 | (same run) |
| cmfb_pm (deg) | at least 45 | 66.3 | 67.6 | 67.8 | 65.9 | 66.0 | (same run) |
| tapmul_linearity (%) | at most 5 | 3.6 | 4.0 | 2.3 | 4.4 | 2.3 | 6 to 14 s |
| **errgen_zero** (x A) | 0.95 to 1.05 | 0.992 | 1.066 | 1.093 | 0.907 | 0.917 | 5 to 10 s |
| **drift** (share of samples) | at least 0.95 | 0.825 at 2.25 V, 0 C | | | | | 9 to 11 s a sample |
| **evm_typ, evm** (%) | 20 at tt, 25 | 25.4 | 27.6 | 130 | no run | 48.6 | 1000 to 1240 s |
| **h1_ratio** | -0.65 to -0.15 | +0.32 | +0.35 | +1.66 | no run | +0.17 | (lane) |
| **settle** (%) | at most 2 | 14.9 | 11.1 | 247 | no run | 13.8 | (lane) |
| **release_step** (%) | at most 1 | 0.66 | 1.11 | 1.97 | no run | 0.76 | (lane) |
| regressor_align (ps) | 10 to 100 | 86 | 70 | 61 | no run | 98 | (lane) |
| vce_max (V) | at most 1.6 | 1.47 | 1.59 | 1.58 | no run | 1.33 | (lane) |
| **vcb_min** (V) | at least -0.2 | -0.35 | -0.32 | -0.42 | no run | -0.39 | (lane) |
| power (mW) | at most 100 at tt | 96.5 | | | | | (lane) |
| ctrl_bench, ctrl_reset | 0 | 0, 0 | | | | | 0.2 s |

At ff_cold the lane bench stops in its DC weight map, where the wcm follower's self-heating
stalls the solver, so no lane figure exists there yet. The lane's main function is not there yet: the loop adapts, but within the 300-symbol pre-run it
settles with h1 on the wrong side, so the echo is not removed. The eye and weights of the tt run
are below; the design notes say what was tried.

![Lane eye at tt, symbols 201 to 300 (schematic)](doc/img/lane_eye_tt.png)
![Weight trajectories at tt (schematic)](doc/img/lane_weights_tt.png)

The two plots were made by `scripts/plot_lane.py` from the tt lane run, as `make lane` does.
The model rows (model_gap, model_converge, model_evm_ch3), the flow rows and the drawn core are
not built yet and stand in `signoff/pending`. The whole `signoff run` took 22 minutes on 8 cores
(112 CPU-minutes).

## Running it

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45 with
the kit's OSDI models, Icarus Verilog 13 and the IHP SG13G2 kit under `$PDK_ROOT`. Python packages
are in `requirements.txt`.

    python3 -m pip install -r requirements.txt
    make lane      # the lane at tt: EVM, converged weights, eye and weight plots in build/lane/
    make test      # unit tests of the measurements, then signoff run signoff/aegeq.toml, whole

`make test` is the test command that CI runs (`.ci/run`). Its last line is signoff's verdict,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending` with its reason. While designing, one bench runs at one corner with
`signoff sim signoff/aegeq.toml BENCH --corner tt`.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a file, and `aegeq_lane.spice`, the top level that the benches include |
| `rtl/`, `tb/` | the preset sequencer and its self-checking testbench |
| `benches/` | ngspice decks and Python command benches that signoff runs |
| `measure/` | EVM, group delay, timing and transfer measurements, with tests in `tests/` |
| `signoff/` | the sign-off configuration, the copy of the locked limits, and the open items |
| `doc/` | blocks and levels, the design review, and design notes |
| `scripts/` | plots of a lane run |
