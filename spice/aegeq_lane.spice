.subckt aegeq_lane in_p in_n out_p out_n iref itune wpre0_p wpre0_n wpre1_p wpre1_n en1 en2 vdd vdig vss

* BIAS
xbias iref itune nb pb ntune wcm vdd vss aegeq_bias

* DELAY LINE
xin in_p in_n x0_p x0_n nb vdd vss aegeq_input
xdla x0_p x0_n x1_p x1_n x1f_p x1f_n ntune nb vdd vss aegeq_delay
xdlb x1_p x1_n x2_p x2_n x2f_p x2f_n ntune nb vdd vss aegeq_delay

* DUMMY LOAD ON X2
* Delay A sees delay B and a tap multiplier, so x2 gets a copy of the tap multiplier's attenuator
* and the delay input's 7 fF. This keeps the two cells' delays equal without 9 mA of dummy cells.
xr_dsp x2_p dm_p vss rppd w=1u l=3.08u b=0
xr_dsn x2_n dm_n vss rppd w=1u l=3.08u b=0
xr_dsh dm_p dm_n vss rppd w=2u l=1.91u b=0
xc_dmp dm_p vss cap_cmim w=5u l=5u                                           ; 38 fF, quad base load
xc_dmn dm_n vss cap_cmim w=5u l=5u
xc_dxp x2_p vss cap_cmim w=2.2u l=2.2u                                       ; 7 fF, delay input
xc_dxn x2_n vss cap_cmim w=2.2u l=2.2u

* TAPS AND SUM
xtap0 x0_p x0_n w0_p w0_n o_p o_n nb pb vdd vss aegeq_tapmul
xtap1 x1_p x1_n w1_p w1_n o_p o_n nb pb vdd vss aegeq_tapmul
xadd o_p o_n out_p out_n nb vdd vss aegeq_adder

* ERROR AND GRADIENTS
* x_eq reaches e about T/2 after x0, so x1 and x2 line up with e as the regressors.
xerr out_p out_n e_p e_n nb pb vdd vss aegeq_errcore
xgrad0 e_p e_n x1_p x1_n g0_p g0_n nb pb vdd vss aegeq_gradmul
xgrad1 e_p e_n x2_p x2_n g1_p g1_n nb pb vdd vss aegeq_gradmul

* WEIGHT INTEGRATORS
xint0 g0_p g0_n w0_p w0_n wpre0_p wpre0_n en1 en2 wcm nb pb vdd vdig vss aegeq_integ
xint1 g1_p g1_n w1_p w1_n wpre1_p wpre1_n en1 en2 wcm nb pb vdd vdig vss aegeq_integ
.ends aegeq_lane
