.subckt aegeq_input in_p in_n x0_p x0_n nb vdd vss

* TERMINATION
* The pins are DC coupled at H, so the centre tap floats to H and only needs a CM decoupling cap.
xr_tp in_p tcm vss rppd w=4u l=0.5u b=0                                     ; 50 ohm per side
xr_tn in_n tcm vss rppd w=4u l=0.5u b=0
xc_tcm tcm vss cap_cmim w=10u l=10u                                          ; 150 fF, CM return above 1 GHz

* CE STAGE
* Unity gain, so x0 carries the received amplitude A. Collectors at H with 0.2 V across the loads.
xq_p x0_n in_p e_p vss npn13G2 Nx=2                                          ; 1.25 mA, near peak fT for two emitters
xq_n x0_p in_n e_n vss npn13G2 Nx=2
xr_ep e_p tail vss rppd w=4u l=0.88u b=0                                     ; 75 ohm, gain one with the lane's load
xr_en e_n tail vss rppd w=4u l=0.88u b=0
xr_lp vdd x0_p vss rppd w=2u l=0.96u b=0                                     ; 160 ohm, 0.2 V at 1.25 mA
xr_ln vdd x0_n vss rppd w=2u l=0.96u b=0
xn_tail tail nb vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u m=25  ; 2.5 mA

* WIRE LOADS
xcw_p x0_p vss cparasitic c=10f
xcw_n x0_n vss cparasitic c=10f
.ends aegeq_input
