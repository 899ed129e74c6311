.subckt aegeq_bias iref itune nb pb ntune wcm vdd vss

* BANDGAP CORE
* A Brokaw cell on resistor loads. Each side carries VT ln 8 / r_1, about 20 uA, and bg = VBE + 2 VT ln 8 r_2 / r_1
* sits at 1.04 V, within 1 mV from 0 to 85 C at tt.
xp_top top top vdd vdd sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.68u pd=80.68u               ; a VSG under vdd, so no VCE reaches 1.5 V at 2.75 V
xr_ca top ca vss rppd w=1u l=58u b=0                                                                 ; 15 kohm, 0.3 V
xr_cb top cb vss rppd w=1u l=58u b=0
xq_a1 ca bg e vss npn13G2 Nx=1
xq_a2 ca bg e vss npn13G2 Nx=1
xq_b1 cb bg eb vss npn13G2 Nx=1
xq_b2 cb bg eb vss npn13G2 Nx=1
xq_b3 cb bg eb vss npn13G2 Nx=1
xq_b4 cb bg eb vss npn13G2 Nx=1
xq_b5 cb bg eb vss npn13G2 Nx=1
xq_b6 cb bg eb vss npn13G2 Nx=1
xq_b7 cb bg eb vss npn13G2 Nx=1
xq_b8 cb bg eb vss npn13G2 Nx=1
xq_b9 cb bg eb vss npn13G2 Nx=1
xq_b10 cb bg eb vss npn13G2 Nx=1
xq_b11 cb bg eb vss npn13G2 Nx=1
xq_b12 cb bg eb vss npn13G2 Nx=1
xq_b13 cb bg eb vss npn13G2 Nx=1
xq_b14 cb bg eb vss npn13G2 Nx=1
xq_b15 cb bg eb vss npn13G2 Nx=1
xq_b16 cb bg eb vss npn13G2 Nx=1
xr_1 eb e vss rppd w=1u l=10.3u b=0                                                                  ; 2.7 kohm, 20 uA from 55 mV
xr_2 e vss vss rppd w=1u l=29.5u b=0                                                                 ; 7.7 kohm, sets the zero temperature coefficient

* ERROR AMPLIFIER
* The tail current comes from the iref pin, not from the core. The loads have the output pair's current density and
* source drop, so g sits on d at balance and the amplifier adds little systematic offset.
xn_a g ca t vss sg13_hv_nmos w=40u l=2u as=13.6p ad=13.6p ps=80.68u pd=80.68u                        ; 10 uA a side
xn_b d cb t vss sg13_hv_nmos w=40u l=2u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xp_la g d sa vdd sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xp_lb d d sb vdd sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xr_sa vdd sa vss rppd w=1u l=80u b=0                                                                 ; 21 kohm, 0.21 V as on xr_so
xr_sb vdd sb vss rppd w=1u l=80u b=0
xn_tail t tb vss vss sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u                    ; 20 uA
xn_tdio tb tb vss vss sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp_tc tb iref vdd vdd sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u                 ; a fifth of the pin current
xp_in iref iref vdd vdd sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.68u pd=80.68u              ; the pin sinks 100 uA at vdd - 0.89 V (tt)
xc_c g vdd cap_cmim w=55u l=55u                                                                      ; 4.5 pF, over 60 deg of loop margin at every corner

* V/R OUTPUT
* bg across the load sets the unit current, so every I R level in the lane is a resistor ratio. The load is made of
* units of the error core's r_d, so that both carry the same share of contact resistance over the corners.
* Source resistors on xp_o and xp_n bound the current that a DC iteration can push into nb. Without them the DC
* solve of this block with the error generator failed at ss_cold.
xp_o bg g so vdd sg13_hv_pmos w=80u l=1u as=27.2p ad=27.2p ps=160.7u pd=160.7u                       ; 101.8 uA at tt, the nb current the lane was sized with
xr_so vdd so vss rppd w=1u l=8u b=0                                                                  ; 2.1 kohm
xr_l1 bg rl1 vss rppd w=1u l=3.39u b=0                                                               ; 947 ohm unit
xr_l2 rl1 rl2 vss rppd w=1u l=3.39u b=0
xr_l3 rl2 rl3 vss rppd w=1u l=3.39u b=0
xr_l4 rl3 rl4 vss rppd w=1u l=3.39u b=0
xr_l5 rl4 rl5 vss rppd w=1u l=3.39u b=0
xr_l6 rl5 rl6 vss rppd w=1u l=3.39u b=0
xr_l7 rl6 rl7 vss rppd w=1u l=3.39u b=0
xr_l8 rl7 rl8 vss rppd w=1u l=3.39u b=0
xr_l9 rl8 rl9 vss rppd w=1u l=3.39u b=0
xr_l10 rl9 rl10 vss rppd w=1u l=3.39u b=0
xr_l11 rl10 vss vss rppd w=1u l=2.8u b=0                                                             ; trims the unit current at tt

* UNIT LINES
xp_n nb g sn vdd sg13_hv_pmos w=80u l=1u as=27.2p ad=27.2p ps=160.7u pd=160.7u                       ; copy of xp_o into the nb diode
xr_sn vdd sn vss rppd w=1u l=8u b=0
xn_ref nb nb vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u                     ; unit NMOS, VGS 1.06 V (tt)
xn_pb pbd nb vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xr_pbs pb pbd vss rppd w=1u l=19u b=0                                                                ; 5 kohm, xn_pb's drain near its gate, pb within 2% of nb
xp_ref pb pb vdd vdd sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.68u pd=80.68u                 ; unit PMOS, VSG 0.89 V (tt), low Vov for tails with 0.4 V

* START-UP
* xp_det copies the core current and holds s low. With the core off, s rises and xn_kick pulls g down until the core
* carries about a third of its current, where the amplifier has the range to finish.
xp_det x top vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u                    ; 2 uA with the core running
xn_x x tb vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u                         ; 0.6 uA
xn_inv s x vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_su s iref vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u                      ; 0.6 uA
xn_kick g s vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ITUNE INPUT
xp_tune itune itune vdd vdd sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xp_tmir ntune itune vdd vdd sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xn_tune ntune ntune vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* WEIGHT COMMON MODE
* wcm = vdd - 0.62 V - VBE, 0.4 V under the quad emitters. The hv PMOS pairs need about 1 V of VSG, so this keeps
* their tails 0.44 V and their drains well inside saturation. The npn is a diode rather than a follower, which holds
* its VCE at VBE. xr_wcm is 3.5% longer than a follower's would be because the sink sits at a lower drain voltage.
xr_wcm vdd hwcm vss rppd w=1u l=11.66u b=0                                                           ; 3.1 kohm, 0.62 V at 200 uA
xq_wcm hwcm hwcm wcm vss npn13G2 Nx=1
xn_wcm wcm nb vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u m=2                ; 200 uA
xc_wcm wcm vss cap_cmim w=36.5u l=36.5u                                                              ; 2 pF against the gate loads
.ends aegeq_bias
