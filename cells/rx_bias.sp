* Receiver bias reference
.subckt rx_bias vdd vss nb_ctle nb_pi

* reference loop, I = Vgs(mn1) / R
xr s vss vss sky130_fd_pr__res_high_po_0p35 l=20.4 $ about 21 kohm, same poly as the CTLE loads
xmn1 x s vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 uA/um, Vgs rises with T and cancels the poly TC
xmn3 y x t vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ loop gain

* Cap the current of mn3 below what mn1 sinks at full gate drive. Without it the loop
* has a second operating point with s near vdd and several mA drawn.
xmnl t vdd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.75 of mn1

* pmos mirror, 50 uA a branch
xmp1 y y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ wide lvt, saturated at ss_hot
xmp2 s y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ copy of mp1 into xr
xmpb x y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ copy of mp1 into mn1

* loop compensation
* The split between vdd and vss precharges x close to its final level during the supply
* ramp, which starts the loop and overdrives the outputs for a few ns. Keep the ratio.
xcx1 x vdd sky130_fd_pr__cap_mim_m3_1 w=16.6 l=16.6 $ 0.56 pF
xcx2 x vss sky130_fd_pr__cap_mim_m3_1 w=13.6 l=13.6 $ 0.38 pF

* start-up
xmps x nb_ctle vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standard vt, off once nb_ctle is up

* outputs, 100 uA each at tt
* The loop follows the poly corner, so each output gives about 90 to 92 uA at
* ss_hot and ss_cold and 113 uA at ff_cold.
xmpc nb_ctle y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15.2 l=0.5 nf=4 ad=2.204 as=3.306 pd=16.36 ps=24.54 $ 0.95 of twice mp1, the wide CTLE diode below gives it more drop
xmpp nb_pi y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15.6 l=0.5 nf=4 ad=2.262 as=3.393 pd=16.76 ps=25.14 $ 0.975 of twice mp1, the short diode below gives it more drop
xmnc nb_ctle nb_ctle vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ three 4 um fingers, low Vdsat for the CTLE tails
xmnp nb_pi nb_pi vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ L=0.5 like the interpolator's unit mirrors

* wire loads
Cw_x x vss 2f
Cw_y y vss 4f
Cw_s s vss 2f
Cw_t t vss 0.3f $ 2 um
Cw_nb_ctle nb_ctle vss 1.5f $ 10 um, to the cell edge
Cw_nb_pi nb_pi vss 1.5f $ 10 um, to the cell edge
.ends rx_bias
