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

RESULTS_TABLE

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
