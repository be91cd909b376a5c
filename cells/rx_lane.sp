* Receiver lane
.include rx_afe.sp
.include rx_clock_wires.sp
.include rx_clocks.sp
.include rx_slice.sp

.subckt rx_lane padp padn cki ckib ckq ckqb
+ dsel_i dsel_q dw0 dw1 dw2 dw3 dw4 dw5 dw6 dw7
+ esel_i esel_q ew0 ew1 ew2 ew3 ew4 ew5 ew6 ew7
+ de0 de1 de2 de3 do0 do1 do2 do3 ee0 ee1 ee2 ee3 eo0 eo1 eo2 eo3
+ clk250 clk250b clk125 vdd vss
xbias vdd vss nb_ctle nb_pi rx_bias
xafe padp padn slp sln nb_ctle vdd vss rx_afe
xclocks cki ckib ckq ckqb
+ dsel_i dsel_q dw0 dw1 dw2 dw3 dw4 dw5 dw6 dw7
+ esel_i esel_q ew0 ew1 ew2 ew3 ew4 ew5 ew6 ew7
+ nb_pi clk_d clk_db clk_e clk_eb clk500 clk250 clk250b clk125 ld vdd vss rx_clocks

* Data even and edge odd retime on clk_db, the others on clk_d
xde slp sln clk_d clk_db clk_d ld de0 de1 de2 de3 vdd vss rx_slice
xee slp sln clk_e clk_d clk_d ld ee0 ee1 ee2 ee3 vdd vss rx_slice
xdo slp sln clk_db clk_d clk_d ld do0 do1 do2 do3 vdd vss rx_slice
xeo slp sln clk_eb clk_db clk_d ld eo0 eo1 eo2 eo3 vdd vss rx_slice

* wire loads
Cw_slp slp vss 20f
Cw_sln sln vss 20f
Cw_nb_ctle nb_ctle vss 9f $ 60 um, rx_bias to both CTLE stages
.ends rx_lane
