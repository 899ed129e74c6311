.subckt aegeq_bias iref itune nb pb ntune wcm vdd vss

* IREF INPUT
* The pin sinks iref, so the reference is a PMOS diode from vdd; pb is its gate.
xp_ref iref iref vdd vdd sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.7u pd=80.7u  ; unit PMOS, 100 uA at VSG 0.89 V (tt), low Vov for tails with 0.4 V
xp_mir nb pb vdd vdd sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.7u pd=80.7u    ; one unit into the NMOS diode
xr_pb iref pb vss rppd w=1u l=2u b=0                                                  ; ties gate to drain, no DC current
xn_ref nb nb vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u     ; unit NMOS, 100 uA at VGS 1.06 V (tt)

* ITUNE INPUT
xp_tune itune itune vdd vdd sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.7u pd=80.7u
xp_tmir ntune itune vdd vdd sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.7u pd=80.7u
xn_tune ntune ntune vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u

* WEIGHT COMMON MODE
* wcm = vdd - 0.6 V - VBE, 0.4 V under the quad emitters. The hv PMOS pairs need about 1 V of VSG,
* so this keeps their tails 0.44 V and their drains well inside saturation.
xr_wcm vdd hwcm vss rppd w=1u l=11.27u b=0                                            ; 3 kohm, 0.6 V at 200 uA
xn_wcm1 hwcm nb vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u m=2 ; 200 uA through the drop resistor
xq_wcm vdd hwcm wcm vss npn13G2 Nx=1                                                  ; follower, tracks the quads' VBE
xn_wcm2 wcm nb vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u m=2  ; 200 uA follower bias
.ends aegeq_bias
