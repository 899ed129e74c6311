.subckt aegeq_integ g_p g_n w_p w_n wpre_p wpre_n en1 en2 freeze wcm nb pb vdd vdig vss

* INPUT PAIR
* A higher g_p pulls more current out of fold_n, so w_n falls and w_p rises.
xn_in_p fold_n g_p tail vss sg13_hv_nmos w=48u l=1u ng=4 as=10.3p ad=9.1p ps=57u pd=49u   ; 48 um2, 140 fF of gate on the gradient node
xn_in_n fold_p g_n tail vss sg13_hv_nmos w=48u l=1u ng=4 as=10.3p ad=9.1p ps=57u pd=49u
xn_tail1 tail nb vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u              ; unit sink
xn_tail2 tail nb vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xn_tail3 tail nb vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* FOLDING SOURCES
* Own 5 uA/sq reference at l = 2 um, because the pb unit's low Vov would make these the largest offset term.
* Its current is a copy of the nlo branch, so it tracks pb over the corners.
xn_btop vtop nlo vss vss sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u               ; 10 uA, copy of the nlo branch
xp_btop vtop vtop vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp_src_p fold_p vtop vdd vdd sg13_hv_pmos w=95u l=2u ng=4 as=25.1p ad=18p ps=145u pd=97u   ; 250 uA, 100 uA left for the cascode
xp_src_n fold_n vtop vdd vdd sg13_hv_pmos w=95u l=2u ng=4 as=25.1p ad=18p ps=145u pd=97u

* CASCODES
xp_cas_p w_p vcp_out fold_p vdd sg13_hv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u   ; 100 uA
xp_cas_n w_n vcp_out fold_n vdd sg13_hv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xn_cas_p w_p vcn_out sink_p vss sg13_hv_nmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u   ; low Vdsat for the 0.58 V low end at ss_cold
xn_cas_n w_n vcn_out sink_n vss sg13_hv_nmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u

* HOLD STEERING
* While frozen the cascode currents run into dump instead of the weights. The dump cascodes copy
* the output ones, so the folding and sink nodes keep their levels through a hold. The weights then
* see only off drains and gates, and droop by leakage alone.
xp_dmp_p dump vcp_dump fold_p vdd sg13_hv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xp_dmp_n dump vcp_dump fold_n vdd sg13_hv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xn_dmp_p dump vcn_dump sink_p vss sg13_hv_nmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xn_dmp_n dump vcn_dump sink_n vss sg13_hv_nmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xr_dump dump wcm vss rppd w=1u l=19.25u b=0                                    ; 5 kohm, carries only the common-mode error

* CASCODE GATE SWITCHES
* Each cascode gate goes to its bias through a strong switch and to its rail through a weak one,
* and main_on and dump_on change together, so the incoming cascode is on before the outgoing one
* turns off and the folding nodes do not jump.
xn_out_bias vcp_out main_on vcp vss sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xp_out_rail vcp_out main_on vdd vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn_dump_bias vcp_dump dump_on vcp vss sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xp_dump_rail vcp_dump dump_on vdd vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn_outn_bias vcn_out main_on vcn vss sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xn_outn_rail vcn_out dump_on vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_dumpn_bias vcn_dump dump_on vcn vss sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xn_dumpn_rail vcn_dump main_on vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Every change brings one PMOS cascode gate down to vcp and one NMOS gate up to vcn, about 0.15 pC
* each, of opposite sign, so one 8 pF capacitor between the two bias lines takes both. A release
* must not shift vcp, because the folding sources sit close to triode at a full-scale gradient.
xc_vcp vcp vcn cap_cmim w=73u l=73u

* OUTPUT SINKS
* A fixed 60 uA at 2.5 uA/sq plus 40 uA from the common-mode loop, so the loop covers the corners.
xp_blo nlo pb vdd vdd sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u                 ; 10 uA
xn_blo nlo nlo vss vss sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xn_fix_p sink_p nlo vss vss sg13_hv_nmos w=48u l=2u ng=4 as=12.7p ad=9.12p ps=74.12u pd=49.52u
xn_fix_n sink_n nlo vss vss sg13_hv_nmos w=48u l=2u ng=4 as=12.7p ad=9.12p ps=74.12u pd=49.52u
xn_cmf_p sink_p ncm_hold vss vss sg13_hv_nmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xn_cmf_n sink_n ncm_hold vss vss sg13_hv_nmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u

* CASCODE BIAS
xn_bcp vcp nb vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=4               ; 40 uA, so vcp recovers from the gate charge
xp_bcp vcp vcp vdd vdd sg13_hv_pmos w=2u l=2.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=4
xp_bcn vcn pb vdd vdd sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u                 ; 10 uA
xn_bcn vcn vcn vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* COMMON-MODE FEEDBACK
xp_cmt_a cmt_a pb vdd vdd sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u           ; 20 uA tails
xp_cmt_b cmt_b pb vdd vdd sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp_cma_w vss w_p cmt_a vdd sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xp_cma_r ncm wcm cmt_a vdd sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xp_cmb_w vss w_n cmt_b vdd sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xp_cmb_r ncm wcm cmt_b vdd sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xn_cmd ncm ncm vss vss sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u         ; 20 uA, 1:2 to the trim sinks
* The trim sinks keep their gate voltage while frozen. Otherwise the common-mode loop, which still
* sees the weights but no longer drives them, winds up and swings the dump node by 0.4 V.
xn_cm_hold ncm_hold main_on ncm vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; small, its charge lands on 0.5 pF of sink gates

* INTEGRATING CAPACITORS
xc_int_p w_p vss cap_cmim w=13u l=13u                                          ; C_int, 0.25 pF with 1.2 pF of switches and weight-pair gates; more slows the echo mode, less rings at ss_hot
xc_int_n w_n vss cap_cmim w=13u l=13u

* PRESET SWITCHES
* Dummies on the weight side take back the channel charge at release. They are 0.7 of the switch,
* not half, because the 100 ohm preset source takes more than half of the charge.
xn_sw_p w_p pre1 wpre_p vss sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u     ; about 200 ohm with the pmos
xp_sw_p w_p pre1_b wpre_p vdd sg13_hv_pmos w=80u l=0.45u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xn_sw_n w_n pre1 wpre_n vss sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xp_sw_n w_n pre1_b wpre_n vdd sg13_hv_pmos w=80u l=0.45u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xn_dm_p w_p pre1_b w_p vss sg13_hv_nmos w=28u l=0.45u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u
xp_dm_p w_p pre1 w_p vdd sg13_hv_pmos w=56u l=0.45u ng=4 as=14.8p ad=10.6p ps=86.12u pd=57.52u
xn_dm_n w_n pre1_b w_n vss sg13_hv_nmos w=28u l=0.45u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u
xp_dm_n w_n pre1 w_n vdd sg13_hv_pmos w=56u l=0.45u ng=4 as=14.8p ad=10.6p ps=86.12u pd=57.52u

* INPUT SHORT
* PMOS only, because the inputs sit within 0.35 V of vdd.
xp_short g_p pre2_b g_n vdd sg13_hv_pmos w=160u l=0.45u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u

* LEVEL SHIFTERS
xn_i1 en1_b en1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_i1 en1_b en1 vdig vdig sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_l1a ls1_b en1 vss vss sg13_hv_nmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.68u pd=40.68u   ; wins over the latch at vdig 1.08 V, ss, 0 C
xn_l1b ls1 en1_b vss vss sg13_hv_nmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xp_l1a ls1_b ls1 vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_l1b ls1 ls1_b vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_s1 ls1s ls1 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; small first buffer keeps the latch fast
xp_s1 ls1s ls1 vdd vdd sg13_hv_pmos w=5u l=0.45u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xn_b1a pre1 ls1s vss vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp_b1a pre1 ls1s vdd vdd sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xn_b1b pre1_b pre1 vss vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp_b1b pre1_b pre1 vdd vdd sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

xn_i2 en2_b en2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_i2 en2_b en2 vdig vdig sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_l2a ls2_b en2 vss vss sg13_hv_nmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xn_l2b ls2 en2_b vss vss sg13_hv_nmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xp_l2a ls2_b ls2 vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_l2b ls2 ls2_b vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_s2 ls2s ls2_b vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_s2 ls2s ls2_b vdd vdd sg13_hv_pmos w=5u l=0.45u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xn_b2a pre2_b ls2s vss vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xp_b2a pre2_b ls2s vdd vdd sg13_hv_pmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.68u pd=40.68u

xn_i3 freeze_b freeze vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_i3 freeze_b freeze vdig vdig sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_l3a ls3_b freeze vss vss sg13_hv_nmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xn_l3b ls3 freeze_b vss vss sg13_hv_nmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xp_l3a ls3_b ls3 vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_l3b ls3 ls3_b vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_s3 ls3s ls3 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_s3 ls3s ls3 vdd vdd sg13_hv_pmos w=5u l=0.45u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xn_s3a steer_a ls3s vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp_s3a steer_a ls3s vdd vdd sg13_hv_pmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xn_s3b steer_b vdd ls3s vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; pass gate, as slow as the inverter beside it
xp_s3b steer_b vss ls3s vdd sg13_hv_pmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xn_b3a dump_on steer_b vss vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp_b3a dump_on steer_b vdd vdd sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xn_b3b main_on steer_a vss vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp_b3b main_on steer_a vdd vdd sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* WIRE LOADS
xcw_w_p w_p vss cparasitic c=10f
xcw_w_n w_n vss cparasitic c=10f
xcw_g_p g_p vss cparasitic c=10f
xcw_g_n g_n vss cparasitic c=10f
xcw_fold_p fold_p vss cparasitic c=5f
xcw_fold_n fold_n vss cparasitic c=5f
xcw_pre1 pre1 vss cparasitic c=5f
xcw_pre1_b pre1_b vss cparasitic c=5f
xcw_pre2_b pre2_b vss cparasitic c=5f
xcw_main_on main_on vss cparasitic c=5f
xcw_dump_on dump_on vss cparasitic c=5f
xcw_vcp_out vcp_out vss cparasitic c=5f
xcw_vcp_dump vcp_dump vss cparasitic c=5f
xcw_vcn_out vcn_out vss cparasitic c=5f
xcw_vcn_dump vcn_dump vss cparasitic c=5f
xcw_dump dump vss cparasitic c=10f
xcw_ncm_hold ncm_hold vss cparasitic c=5f
.ends aegeq_integ
