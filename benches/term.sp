* Receiver termination testbench

* include
* The sign-off tool supplies the models and the cell.

* parameters
.param idc=100u iac=1m
.csparam idc={idc}
.csparam iac={iac}

* supply
Vdd vdd 0 {vdd}

* pads driven in antiphase by current sources, so the cell sets its own bias
Ip 0 padp dc {idc} ac {iac}
In padn 0 dc {idc} ac {iac}

* DUT
Xterm padp padn vdd 0 rx_term

* measures
.control
set num_threads=1

* half the differential resistance, at DC
op
let r_ohm = (v(padp) - v(padn)) / (2 * idc)
print r_ohm

* Antiphase drive holds vcm at AC ground, so the legs add only conductance and Im(Y)/omega is the pad's capacitance.
ac lin 1 1g 1g
let omega = 2 * pi * real(frequency)
let cap_p = imag(iac / v(padp)) / omega * 1e15
let cap_n = imag(-iac / v(padn)) / omega * 1e15
let pad_cap_ff = cap_p
if cap_n < cap_p
  let pad_cap_ff = cap_n
end
print cap_p cap_n
print pad_cap_ff
.endc
.end
