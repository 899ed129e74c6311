.subckt aegeq_lane in_p in_n out_p out_n iref itune wpre0_p wpre0_n wpre1_p wpre1_n en1 en2 freeze vdd vdig vss

* BIAS
xbias iref itune nb pb ntune wcm vdd vss aegeq_bias

* DELAY LINE
* Delay C only times tap 1's regressor. Every cell output carries one delay input, one tap
* multiplier input and one gradient multiplier input, real or dummy, so the three cells match.
xin in_p in_n x0_p x0_n nb vdd vss aegeq_input
xdla x0_p x0_n x1_p x1_n x1f_p x1f_n ntune nb vdd vss aegeq_delay
xdlb x1_p x1_n x2_p x2_n x2f_p x2f_n ntune nb vdd vss aegeq_delay
xdlc x2_p x2_n x3_p x3_n x3f_p x3f_n ntune nb vdd vss aegeq_delay

* DUMMY LOADS
* x1: a gradient multiplier's regressor network, both branches, and its quad's base load
xr_g1sp x1_p dg1_p vss rppd w=1u l=2.141u b=0
xr_g1sn x1_n dg1_n vss rppd w=1u l=2.141u b=0
xr_g1xp x1_n dg1_p vss rppd w=1u l=3.176u b=0
xr_g1xn x1_p dg1_n vss rppd w=1u l=3.176u b=0
xc_g1p dg1_p vss cap_cmim w=7.6u l=7.6u                                      ; 90 fF, quad base load
xc_g1n dg1_n vss cap_cmim w=7.6u l=7.6u

* x2: a tap multiplier's attenuator and its quad's base load
xr_t2sp x2_p dt2_p vss rppd w=1u l=2.859u b=0
xr_t2sn x2_n dt2_n vss rppd w=1u l=2.859u b=0
xr_t2sh dt2_p dt2_n vss rppd w=2u l=2.855u b=0
xc_t2p dt2_p vss cap_cmim w=4u l=4u                                          ; 25 fF, quad base load
xc_t2n dt2_n vss cap_cmim w=4u l=4u

* x3: a tap multiplier's attenuator and a delay cell's input
xr_t3sp x3_p dt3_p vss rppd w=1u l=2.859u b=0
xr_t3sn x3_n dt3_n vss rppd w=1u l=2.859u b=0
xr_t3sh dt3_p dt3_n vss rppd w=2u l=2.855u b=0
xc_t3p dt3_p vss cap_cmim w=4u l=4u
xc_t3n dt3_n vss cap_cmim w=4u l=4u
xc_d3p x3_p vss cap_cmim w=2.2u l=2.2u                                       ; 7 fF, delay input
xc_d3n x3_n vss cap_cmim w=2.2u l=2.2u

* TAPS AND SUM
xtap0 x0_p x0_n w0_p w0_n o_p o_n nb pb vdd vss aegeq_tapmul
xtap1 x1_p x1_n w1_p w1_n o_p o_n nb pb vdd vss aegeq_tapmul
xadd o_p o_n out_p out_n nb vdd vss aegeq_adder

* ERROR AND GRADIENTS
* e's linear part reaches the gradient multipliers about 150 ps after x0, so tap 0 takes x2 and
* tap 1 takes x3, which land a little late of e behind the multipliers' regressor networks.
xerr out_p out_n e_p e_n nb pb vdd vss aegeq_errcore
xgrad0 e_p e_n x2_p x2_n x3_p x3_n g0_p g0_n nb pb vdd vss aegeq_gradmul
xgrad1 e_p e_n x3_p x3_n x2_p x2_n g1_p g1_n nb pb vdd vss aegeq_gradmul

* WEIGHT INTEGRATORS
xint0 g0_p g0_n w0_p w0_n wpre0_p wpre0_n en1 en2 freeze wcm nb pb vdd vdig vss aegeq_integ
xint1 g1_p g1_n w1_p w1_n wpre1_p wpre1_n en1 en2 freeze wcm nb pb vdd vdig vss aegeq_integ
.ends aegeq_lane
