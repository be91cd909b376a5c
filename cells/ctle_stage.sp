* CTLE stage
.subckt ctle_stage inp inn outp outn nb vdd vss

* input pair
xmip outn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ lvt keeps the tails above 0.3 V at ss_cold
xmin outp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ lvt keeps the tails above 0.3 V at ss_cold

* split tails, 1 mA each at tt
* 10.3 times the bias diode makes up the current that the tail's lower Vds
* loses. The width holds Vds above Vdsat by 90 mV at ss_hot.
xmtp sp nb vss vss sky130_fd_pr__nfet_01v8 w=124 l=1 nf=31 ad=17.4 as=18.56 pd=128.7 ps=137.28 $ 4 um fingers like the bias diode
xmtn sn nb vss vss sky130_fd_pr__nfet_01v8 w=124 l=1 nf=31 ad=17.4 as=18.56 pd=128.7 ps=137.28 $ 4 um fingers like the bias diode

* degeneration
xrs sp sn vss sky130_fd_pr__res_high_po_1p41 l=2 $ about 740 ohm, sets about 0 dB at DC
xcs sp sn sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 0.52 pF, zero near 410 MHz

* loads
xrlp vdd outp vss sky130_fd_pr__res_high_po_5p73 l=8 $ about 530 ohm, output common mode near 1.27 V
xrln vdd outn vss sky130_fd_pr__res_high_po_5p73 l=8 $ about 530 ohm, output common mode near 1.27 V

* wire loads
Cw_outp outp vss 4f
Cw_outn outn vss 4f
Cw_sp sp vss 2f
Cw_sn sn vss 2f
.ends ctle_stage
