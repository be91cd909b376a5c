* SR latch
.subckt sr_latch s_n r_n q qb vdd vss

* input buffers
* Buffer both inputs. Driven directly, a NAND input loads the StrongARM by the latch state,
* which gave the sampler a hysteresis of up to 15 mV.
Xs1n s1 s_n vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ about 2 fF on the sampler
Xs1p s1 s_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ about 2 fF on the sampler
Xs2n s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one NAND input
Xs2p s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.68 ps=3.68 $ drives one NAND input
Xr1n r1 r_n vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ about 2 fF on the sampler
Xr1p r1 r_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ about 2 fF on the sampler
Xr2n r2 r1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one NAND input
Xr2p r2 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.68 ps=3.68 $ drives one NAND input

* set side, q = nand(s2, qb)
Xsp q s2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ demux input and wire
Xsfp q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ demux input and wire
Xsfn q qb sm vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair
Xsn sm s2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair

* reset side, qb = nand(r2, q)
Xrp qb r2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ mirrors the set side
Xrfp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ mirrors the set side
Xrfn qb q rm vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair
Xrn rm r2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair

* wire loads, 10 x 6 um cell, local metal at 0.15 fF/um
Cw_s1 s1 vss 0.3f $ 2 um
Cw_r1 r1 vss 0.3f $ 2 um
Cw_s2 s2 vss 0.45f $ 3 um
Cw_r2 r2 vss 0.45f $ 3 um
Cw_sm sm vss 0.15f $ 1 um, shared diffusion
Cw_rm rm vss 0.15f $ 1 um, shared diffusion
Cw_q q vss 1.2f $ 8 um, cross-coupled gates and the pin
Cw_qb qb vss 1.2f $ 8 um, cross-coupled gates and the pin
.ends sr_latch
