Floorplan and wire loads
========================

Only the interpolator is drawn. Every other block is a schematic, and its wires are estimated from the floorplan below and written as named capacitors to vss (``Cw_<node>``), each with its length beside it. A block that is drawn loses these capacitors, because its extraction carries its own.

Capacitance per micrometre
--------------------------

The figures come from the kit's Magic extraction rules (``sky130A.tech`` under ``$PDK_ROOT/sky130A/libs.tech/magic``, the nominal ngspice style). A minimum-width met1 wire of 0.14 µm over the substrate has 25.78 aF/µm² of area capacitance and 40.57 aF/µm of fringe on each edge, or about 0.085 fF/µm alone, and each neighbour at minimum spacing adds up to 44 aF/µm of sidewall coupling. met2 is close to it (17.5 aF/µm² and 37.76 aF/µm). The estimates therefore use:

.. list-table::
   :header-rows: 1

   * - Wire
     - fF/µm
     - Reason
   * - Local met1 and met2 inside a block, routes between blocks, bias lines
     - 0.15
     - the fringe of both edges and about one neighbour
   * - Clock pairs (pdp and pdn, pep and pen, clk_d and clk_db, clk_e and clk_eb)
     - 0.2
     - each runs beside its complement, whose opposite swing doubles the coupling

The four bench clock phases run in the order ki, kq, kib, kqb, so no phase runs beside its complement, and they take 0.15 fF/µm.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Size, µm
     - Placement
   * - rx_term with its pads
     - 130 × 70
     - left edge, pads outward, the eight common-mode capacitors in two rows of four
   * - ctle_stage, two
     - 40 × 30 each
     - right of the pads, in line
   * - rx_bias
     - 40 × 40
     - below the CTLE
   * - rx_slice, four (strongarm 12 × 8, sr_latch 10 × 6, demux4 40 × 21)
     - 60 × 22 each
     - one column of 88 µm right of the CTLE, from the bottom data even, edge even, data odd, edge odd, each with its sampler and its demux clock inputs on the clock side
   * - c2mos, two, and clkdiv (two rows of 26 × 10)
     - 35 × 30 each, clkdiv 26 × 20
     - one column right of the slices, the data c2mos next to the slices' middle
   * - pi, two (drawn)
     - 93.0 × 120.5 each
     - stacked right of the c2mos column, the data interpolator below, outputs toward the c2mos
   * - clkbuf, four
     - 20 × 15 each
     - right of the interpolators, between their input sides

Routes between blocks
---------------------

The hierarchy files hold the routes between blocks, and the clock routes are in one file (``cells/rx_clock_wires.sp``) that rx_clocks and every clock-path deck include, so that the clock-path sweep, its timing run and pi_step see the same wire on each clock as the lane. A deck that leaves out a cell on a clock keeps that cell's input as a capacitor of one gate (1.6 fF for a demux or divider clock input), never as a wire.

.. list-table::
   :header-rows: 1

   * - Net
     - Route
     - Length, µm
     - fF
   * - ki, kib, kq, kqb
     - clock buffer to the inputs of both interpolators
     - 100
     - 15 each
   * - nb_pi
     - rx_bias to both interpolators
     - 250
     - 37.5
   * - pdp, pdn / pep, pen
     - interpolator to its c2mos
     - 30 / 40
     - 6 / 8 each
   * - clk_d
     - c2mos to the slice column and along it (110), branches of 10 to the data even sampler, four demux ck inputs, the ckin of edge even and data odd, and the divider
     - 190
     - 38
   * - clk_db
     - as clk_d (110), branches to the data odd sampler and the ckin of data even and edge odd
     - 140
     - 28
   * - clk_e, clk_eb
     - edge c2mos to its sampler, one matched pair
     - 80
     - 16 each
   * - ld
     - divider to the four demux ld inputs
     - 150
     - 22.5
   * - slp, sln
     - second CTLE stage to the four samplers
     - 130
     - 20 each
   * - midp, midn
     - first CTLE stage to the second
     - 65
     - 10 each
   * - nb_ctle
     - rx_bias to both CTLE stages
     - 60
     - 9

Inside a block, a node between two adjacent devices takes 1 to 3 µm, a node that crosses a row or runs along several gates (a flip-flop output to the next row, ck_neg and ck_pos of the divider and demux) takes its length, and each output takes its run to the cell edge. The routes of rx_slice (sampler to latch, 3 fF, and latch to demux, 8 fF) were kept as they were.
