* Receiver front end
.subckt rx_afe padp padn outp outn nb_ctle vdd vss
xterm padp padn vdd vss rx_term
xctle1 padp padn midp midn nb_ctle vdd vss ctle_stage
xctle2 midp midn outp outn nb_ctle vdd vss ctle_stage

* wire loads between the stages
Cw_midp midp vss 10f
Cw_midn midn vss 10f
.ends rx_afe
