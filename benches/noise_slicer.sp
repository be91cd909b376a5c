* Slicer input noise testbench

* include
* The model's noise script supplies the models and the cells.
.include ../cells/rx_afe.sp

* parameters
* Each pad sees the bench transmitter's 50 ohm and its 200 fF pad.
.param rsrc=50 cpad=200f

* supplies
Vdd vdd 0 {vdd}

* source, differential through 50 ohm a side
Vin inp_s 0 dc 0 ac 1
Ein inn_s 0 inp_s 0 -1
Rsp inp_s padp {rsrc}
Rsn inn_s padn {rsrc}
Cpp padp 0 {cpad}
Cpn padn 0 {cpad}

* front end with its termination
Xbias vdd 0 nb_ctle nb_pi rx_bias
Xafe padp padn slp sln nb_ctle vdd 0 rx_afe
Cw_slp slp 0 20f
Cw_sln sln 0 20f

* four sampler inputs, clocks low
Vclk clk 0 0
Xsa0 slp sln clk sa0p sa0n vdd 0 strongarm
Xsa1 slp sln clk sa1p sa1n vdd 0 strongarm
Xsa2 slp sln clk sa2p sa2n vdd 0 strongarm
Xsa3 slp sln clk sa3p sa3n vdd 0 strongarm

* KLU breaks .noise, so the sparse solver is forced
.options sparse
.control
set num_threads=1
noise v(slp,sln) vin dec 20 1meg 20g
setplot noise2
print onoise_total inoise_total
.endc
.end
