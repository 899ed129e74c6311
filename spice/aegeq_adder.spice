.subckt aegeq_adder o_p o_n y_p y_n nb vdd vss

* COMMON LOADS
* Both multipliers' quads (3.6 mA at rest) and the offset loop's correction pair (0.45 mA) share
* these. The 0.23 V drop puts o about 0.05 V under H, so the quad collectors stay within 0.13 V
* under their bases at h = 1.6 and 1.3 A.
xr_cp vdd o_p vss rppd w=2u l=0.606u b=0                                      ; 114 ohm
xr_cn vdd o_n vss rppd w=2u l=0.606u b=0

* FIRST GAIN STAGE
* The load drops 0.27 V, which puts m about 0.08 V under H. That shares the collector-base swing
* between the two stages, because with m at H the second stage's collectors fall 0.2 V under their
* bases at 1.3 A.
xq_1p m_p o_p e1_p vss npn13G2 Nx=2                                          ; 1 mA
xq_1n m_n o_n e1_n vss npn13G2 Nx=2
xr_e1p e1_p tail1 vss rppd w=4u l=0.5u b=0                                    ; 50 ohm, gain 2.8 makes up for the common loads' 114 ohm
xr_e1n e1_n tail1 vss rppd w=4u l=0.5u b=0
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

* OFFSET LOOP
* Both stages are DC coupled, so the tap quads' and the stages' own offsets reach y amplified, up
* to about 50 mV a side under mismatch. A slow Gm-C loop takes y's mean back into o through a
* correction pair. Its unity-gain frequency of 1.7 to 4.1 MHz over the corners lies far under
* PRBS7's lowest line (79 MHz), so the data passes, while the offset falls to that of the loop's
* own input stage. It must still follow the offset that the tap quads add as the weights move,
* which a loop ten times slower did not, and the weights then walked off. The loop settles in
* about 1 us while the weights are preset.
xr_sp y_p sf_p vss rhigh w=0.5u l=6.7u b=0                                    ; 20 kohm, keeps the sense load off y
xr_sn y_n sf_n vss rhigh w=0.5u l=6.7u b=0
xc_s sf_p sf_n cap_cmim w=18.3u l=18.3u                                      ; 0.5 pF, 8 MHz pole keeps the data out of the OTA's small linear range
xq_fp1 vdd sf_p fo_p vss npn13G2 Nx=1                                        ; four units a side, because each instance draws its own 10 percent area error
xq_fp2 vdd sf_p fo_p vss npn13G2 Nx=1
xq_fp3 vdd sf_p fo_p vss npn13G2 Nx=1
xq_fp4 vdd sf_p fo_p vss npn13G2 Nx=1
xq_fn1 vdd sf_n fo_n vss npn13G2 Nx=1
xq_fn2 vdd sf_n fo_n vss npn13G2 Nx=1
xq_fn3 vdd sf_n fo_n vss npn13G2 Nx=1
xq_fn4 vdd sf_n fo_n vss npn13G2 Nx=1
xn_fp fo_p nb vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; 10 uA
xn_fn fo_n nb vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* A higher y_p pulls od down, so the mirror raises oc and the correction pair sinks more from o_p.
xn_oa od fo_p ot vss sg13_hv_nmos w=20u l=5u as=3.4p ad=3.4p ps=20.7u pd=20.7u     ; 100 um2 for matching, weak inversion at 4 uA
xn_ob oc fo_n ot vss sg13_hv_nmos w=20u l=5u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xn_ot ot nb vss vss sg13_hv_nmos w=1u l=1.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 8 uA
xp_ma od od vdd vdd sg13_hv_pmos w=16u l=4u as=5.44p ad=5.44p ps=32.7u pd=32.7u      ; low VSG keeps od high enough for the correction tail at 2.25 V and 0 C
xp_mb oc od vdd vdd sg13_hv_pmos w=16u l=4u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xc_oc oc vdd cap_cmim w=25.8u l=25.8u                                        ; 1 pF with the correction pair's gates sets the unity-gain frequency

* oc sits on od when the loop has nothing to correct, so od is the pair's reference.
xn_ca o_p oc ct vss sg13_hv_nmos w=40u l=1u ng=4 as=4.8p ad=4.8p ps=44.8u pd=44.8u  ; 225 uA, 0.35 V of oc steers it fully
xn_cb o_n od ct vss sg13_hv_nmos w=40u l=1u ng=4 as=4.8p ad=4.8p ps=44.8u pd=44.8u
xn_ct ct nb vss vss sg13_hv_nmos w=9u l=1u as=3.06p ad=3.06p ps=18.7u pd=18.7u m=5   ; 0.45 mA covers about 220 mV at y

* WIRE LOADS
xcw_op o_p vss cparasitic c=10f
xcw_on o_n vss cparasitic c=10f
xcw_mp m_p vss cparasitic c=5f
xcw_mn m_n vss cparasitic c=5f
xcw_yp y_p vss cparasitic c=10f
xcw_yn y_n vss cparasitic c=10f
xcw_oc oc vss cparasitic c=5f
.ends aegeq_adder
