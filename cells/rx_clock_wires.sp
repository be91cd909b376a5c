* Clock wires of the lane

* The lane, rx_clocks and every clock-path deck include this file, so the
* benches see the same wire on each clock as the lane. Lengths follow the
* floorplan of the lane in *Floorplan and wire loads*. Clock pairs take
* 0.2 fF/um because each runs beside its complement, and other wires
* 0.15 fF/um. Gates are not counted here.

.subckt clock_wires ki kib kq kqb nb_pi pdp pdn pep pen clk_d clk_db vss

* clock buffers to the inputs of both interpolators
* The four phases run in the order ki, kq, kib, kqb, so no wire runs beside
* its complement and each takes 0.15 fF/um.
Cw_ki ki vss 15f $ 100 um
Cw_kib kib vss 15f $ 100 um
Cw_kq kq vss 15f $ 100 um
Cw_kqb kqb vss 15f $ 100 um

* bias from rx_bias to both interpolators
Cw_nb_pi nb_pi vss 37.5f $ 250 um at 0.15 fF/um

* interpolators to their c2mos
Cw_pdp pdp vss 6f $ 30 um
Cw_pdn pdn vss 6f $ 30 um
Cw_pep pep vss 8f $ 40 um
Cw_pen pen vss 8f $ 40 um

* clk_d, its trunk along the slices and a branch to each clock input
Cw_clk_d clk_d vss 22f $ 110 um, from the c2mos and along the four slices
Cw_clk_d_sampler clk_d vss 2f $ 10 um, data even sampler
Cw_clk_d_demux clk_d vss 8f $ 4 x 10 um, ck of the four demuxes
Cw_clk_d_retime clk_d vss 4f $ 2 x 10 um, ckin of edge even and data odd
Cw_clk_d_divider clk_d vss 2f $ 10 um, divider ck

* clk_db, as clk_d
Cw_clk_db clk_db vss 22f $ 110 um, from the c2mos and along the four slices
Cw_clk_db_sampler clk_db vss 2f $ 10 um, data odd sampler
Cw_clk_db_retime clk_db vss 4f $ 2 x 10 um, ckin of data even and edge odd
.ends clock_wires

.subckt edge_clock_wires clk_e clk_eb vss

* edge c2mos to the edge samplers, one matched pair
Cw_clk_e clk_e vss 16f $ 80 um
Cw_clk_eb clk_eb vss 16f $ 80 um
.ends edge_clock_wires

.subckt word_clock_wires ld vss

* divider to the ld input of each demux
Cw_ld ld vss 22.5f $ 150 um at 0.15 fF/um
.ends word_clock_wires
