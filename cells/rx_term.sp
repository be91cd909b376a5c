* Receiver termination
.subckt rx_term padp padn vdd vss

* pad metal
Cw_padp padp vss 115f $ 60 um bond pad over a met1 shield and its route to the ESD, estimated
Cw_padn padn vss 115f $ 60 um bond pad over a met1 shield and its route to the ESD, estimated

* ESD, kit ESD diodes of 6 fingers 10 x 0.65 um
* The plain pd2nw_05v5 has a 1e-11 ohm series resistance, which makes its current jump by
* tens of uA near 1 V in ngspice. The ESD variants have none, only the kit's 1.1 ohm.
xdnp vss padp sky130_fd_pr__diode_pw2nd_05v5_esd area=39 perim=128 $ 128 um of edge for the discharge to vss
xdpp padp vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=39 perim=128 $ 128 um of edge for the discharge to vdd
xdnn vss padn sky130_fd_pr__diode_pw2nd_05v5_esd area=39 perim=128 $ 128 um of edge for the discharge to vss
xdpn padn vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=39 perim=128 $ 128 um of edge for the discharge to vdd

* termination, four 200 ohm legs in parallel a side
xrtp1 padp vcm vss sky130_fd_pr__res_high_po_5p73 l=2.24 $ a head adds 59 ohm, so four wide legs
xrtp2 padp vcm vss sky130_fd_pr__res_high_po_5p73 l=2.24
xrtp3 padp vcm vss sky130_fd_pr__res_high_po_5p73 l=2.24
xrtp4 padp vcm vss sky130_fd_pr__res_high_po_5p73 l=2.24
xrtn1 padn vcm vss sky130_fd_pr__res_high_po_5p73 l=2.24 $ a head adds 59 ohm, so four wide legs
xrtn2 padn vcm vss sky130_fd_pr__res_high_po_5p73 l=2.24
xrtn3 padn vcm vss sky130_fd_pr__res_high_po_5p73 l=2.24
xrtn4 padn vcm vss sky130_fd_pr__res_high_po_5p73 l=2.24

* common-mode divider, 2/3 of vdd from three equal legs
xrcm1 vdd vcm vss sky130_fd_pr__res_high_po_0p35 l=7.6 $ 8.5 k a leg, 70 uA at tt and 86 uA at ff_cold
xrcm2 vcm cmb vss sky130_fd_pr__res_high_po_0p35 l=7.6 $ equal legs hold the ratio over corners
xrcm3 cmb vss vss sky130_fd_pr__res_high_po_0p35 l=7.6 $ equal legs hold the ratio over corners

* common-mode bypass
xcvcm1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 8 x 1.8 pF, 11 ohm at 1 GHz against the 25 ohm of both sides
xcvcm2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm5 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm6 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm7 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm8 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire loads of the common mode, over the eight capacitors at 0.15 fF/um
Cw_vcm vcm vss 19.5f $ 130 um, legs to two rows of four capacitors
Cw_cmb cmb vss 1.2f $ 8 um
.ends rx_term
