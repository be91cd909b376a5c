* Sampler slice
.subckt rx_slice inp inn clk ckin ck ld q0 q1 q2 q3 vdd vss
xsa inp inn clk sp sn vdd vss strongarm
xsr sp sn dec decb vdd vss sr_latch
xdm dec ckin ck ld q0 q1 q2 q3 vdd vss demux4

* wire loads
Cw_sp sp vss 3f
Cw_sn sn vss 3f
Cw_dec dec vss 8f
.ends rx_slice
