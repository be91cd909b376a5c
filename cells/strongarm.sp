* StrongARM sampler
.subckt strongarm inp inn clk outp outn vdd vss

* clocked tail
Xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2 fingers, fast start

* input pair
* The pair is nfet_01v8 rather than lvt because at this size the kit gives it about 20 % less
* threshold mismatch. A common mode of 1.1 V still leaves it 0.35 V of overdrive at ss_cold.
Xinp xp inp tail vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.25 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76 $ 1.2 um2 for offset, shared drain
Xinn xn inn tail vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.25 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76 $ 1.2 um2 for offset, shared drain

* cross-coupled pair
Xlnp outp outn xp vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ wide for matching, short for speed
Xlnn outn outp xn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ wide for matching, short for speed
Xlpp outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, turns on after the decision
Xlpn outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, turns on after the decision

* precharge while clk is low
Xpop outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ settles fully at ss_cold, no memory
Xpon outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ settles fully at ss_cold, no memory
Xpxp xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small node
Xpxn xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small node

* wire loads, 12 x 8 um cell, local metal at 0.15 fF/um
Cw_tail tail vss 0.45f $ 3 um
Cw_xp xp vss 0.45f $ 3 um
Cw_xn xn vss 0.45f $ 3 um
Cw_outp outp vss 1.2f $ 8 um, cross-coupled gates and the pin
Cw_outn outn vss 1.2f $ 8 um, cross-coupled gates and the pin
.ends strongarm
