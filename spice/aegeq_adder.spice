.subckt aegeq_adder o_p o_n y_p y_n nb vdd vss

* COMMON LOADS
* Both multipliers' quads (3.6 mA at rest) share these. The 0.25 V drop puts o about 0.05 V under
* H, so the quad collectors stay within 0.13 V under their bases at h = 1.6 and 1.3 A.
xr_cp vdd o_p vss rppd w=2u l=0.718u b=0                                      ; 128 ohm
xr_cn vdd o_n vss rppd w=2u l=0.718u b=0

* FIRST GAIN STAGE
* The load drops 0.27 V, which puts m about 0.08 V under H. That shares the collector-base swing
* between the two stages, because with m at H the second stage's collectors fall 0.2 V under their
* bases at 1.3 A.
xq_1p m_p o_p e1_p vss npn13G2 Nx=2                                          ; 1 mA
xq_1n m_n o_n e1_n vss npn13G2 Nx=2
xr_e1p e1_p tail1 vss rppd w=4u l=0.686u b=0                                  ; 62 ohm, gain 2.5
xr_e1n e1_n tail1 vss rppd w=4u l=0.686u b=0
xr_l1p vdd m_p vss rppd w=2u l=1.813u b=0                                     ; 270 ohm
xr_l1n vdd m_n vss rppd w=2u l=1.813u b=0
xn_tail1 tail1 nb vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u m=20  ; 2 mA

* SECOND GAIN STAGE
* Emitter and load resistors are both rppd, so the gain does not follow a second resistor's corners
* and temperature coefficient.
xq_2p y_p m_p e2_p vss npn13G2 Nx=4                                          ; 1.8 mA, four emitters keep the internal resistance small
xq_2n y_n m_n e2_n vss npn13G2 Nx=4
xr_e2p e2_p tail2 vss rppd w=6u l=0.655u b=0                                  ; 40 ohm, gain 1.6
xr_e2n e2_n tail2 vss rppd w=6u l=0.655u b=0
xr_l2p vdd y_p vss rppd w=4u l=1.442u b=0                                     ; 111 ohm, y at H
xr_l2n vdd y_n vss rppd w=4u l=1.442u b=0
xn_tail2 tail2 nb vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u m=36  ; 3.6 mA

* WIRE LOADS
xcw_op o_p vss cparasitic c=10f
xcw_on o_n vss cparasitic c=10f
xcw_mp m_p vss cparasitic c=5f
xcw_mn m_n vss cparasitic c=5f
xcw_yp y_p vss cparasitic c=10f
xcw_yn y_n vss cparasitic c=10f
.ends aegeq_adder
