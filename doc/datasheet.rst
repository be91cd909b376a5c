boreal-edge receiver lane
=========================

boreal-edge is a 2 Gb/s NRZ receiver lane for a processor's host link, on SKY130 at 1.8 V. It takes the differential signal of a lossy board trace at its pads and delivers 16-bit words at 125 MHz. A two-stage CTLE equalises the trace, four half-rate StrongARM samplers take the data and edge samples, and a bang-bang clock and data recovery loop in ``rx_logic`` places them with two 32-code phase interpolators on a 1 GHz quadrature clock that you supply. The logic also checks PRBS7 and holds a small register block. The lane is built for a short latency, from pad to word and around the loop.

Block diagram
-------------

The analog lane (``rx_lane``) is hand-written SPICE on the kit's devices, and the logic (``rx_logic``) is synthesisable SystemVerilog.

::

                         rx_lane (transistors)                                     |  rx_logic (RTL)
                                                                                   |
   padp, padn -> rx_term -> ctle_stage -> ctle_stage -> slp, sln                   |
                                                         |                         |
             +-----------------+-----------------+-------+----------+              |
      strongarm clk_d   strongarm clk_e   strongarm clk_db   strongarm clk_eb      |
      sr_latch          sr_latch          sr_latch           sr_latch              |
      demux4            demux4            demux4             demux4                |
      de0..de3          ee0..ee3          do0..do3           eo0..eo3  ------------+-> d[7:0], e[7:0]
      (words loaded on the clk_d edge that ld marks)                               |   half-word counts (clk250)
                                                                                   |   vote, loop filter (clk125)
   dsel_i, dsel_q, dw0..dw7  <-----------------------------------------------------+-- data control set
   esel_i, esel_q, ew0..ew7  <-----------------------------------------------------+-- edge control set
                                                                                   |
   cki, ckib, ckq, ckqb -> clkbuf x4 -> pi (data) -> c2mos -> clk_d, clk_db        |
                                     -> pi (edge) -> c2mos -> clk_e, clk_eb        |   word[15:0], word_valid
   clk_d -> clkdiv -> clk250, clk125, ld  -----------------------------------------+-> clk250, clk125
   rx_bias -> nb_ctle (CTLE tails), nb_pi (interpolator tails)                     |   locked, lock_fail, registers

Pins
----

The lane's pins are those of ``rx_lane`` and the logic's those of ``rx_logic``. You connect the demux words to d and e in the order of the next section, the control sets pin for pin, and the lane's clk250 and clk125 to the logic.

.. list-table::
   :header-rows: 1
   :widths: 24 10 8 18 40

   * - Pin
     - Block
     - Direction
     - Domain
     - Function
   * - padp, padn
     - rx_lane
     - in
     - analog
     - Differential line input, terminated 50 Ω a side to an internal common mode of two thirds of vdd. The line must be AC coupled (the benches use 10 nF).
   * - cki, ckib, ckq, ckqb
     - rx_lane
     - in
     - 1 GHz clock
     - Quadrature clock phases at 0°, 180°, 90° and 270°, each buffered once and shared by both interpolators
   * - dsel_i, dsel_q, dw0 to dw7
     - rx_lane
     - in
     - clk125
     - Data interpolator control set
   * - esel_i, esel_q, ew0 to ew7
     - rx_lane
     - in
     - clk125
     - Edge interpolator control set
   * - de0 to de3, do0 to do3
     - rx_lane
     - out
     - clk250
     - Words of the data even and data odd demuxes, loaded on the clk_d edge that ld marks. q0 is the first bit shifted in.
   * - ee0 to ee3, eo0 to eo3
     - rx_lane
     - out
     - clk250
     - Words of the edge even and edge odd demuxes, loaded with the data words
   * - clk250, clk250b
     - rx_lane
     - out
     - clk_d
     - 250 MHz half-word clock and its complement, retimed to clk_d. rx_logic does not use clk250b.
   * - clk125
     - rx_lane
     - out
     - clk_d
     - 125 MHz word clock, retimed to clk_d
   * - vdd, vss
     - rx_lane
     - supply
     -
     - 1.8 V supply and ground
   * - clk250
     - rx_logic
     - in
     -
     - Half-word clock
   * - clk125
     - rx_logic
     - in
     -
     - Word clock
   * - rst_n
     - rx_logic
     - in
     - async
     - Reset, asserted low asynchronously and released synchronously in each clock domain
   * - d[7:0], e[7:0]
     - rx_logic
     - in
     - clk250
     - Data and edge bits of one half-word
   * - reg_addr[3:0], reg_wdata[15:0], reg_we
     - rx_logic
     - in
     - clk125
     - Register write, taken at the clk125 edge while reg_we is high
   * - reg_rdata[15:0]
     - rx_logic
     - out
     - clk125
     - Register read data, one clk125 edge after reg_addr
   * - word[15:0], word_valid
     - rx_logic
     - out
     - clk125
     - 16-bit data word, word[0] the oldest bit, and its valid flag
   * - dsel_i, dsel_q, dw[7:0]
     - rx_logic
     - out
     - clk125
     - Data interpolator control set
   * - esel_i, esel_q, ew[7:0]
     - rx_logic
     - out
     - clk125
     - Edge interpolator control set
   * - locked, lock_fail
     - rx_logic
     - out
     - clk125
     - Lock status

Bit order
---------

The table gives the demux bit that drives each bit of d and e, the clock that samples it, and its time. d[0] is the oldest data bit and d[7] the newest, one UI (500 ps) apart, and each e[k] is sampled half a UI before d[k]. The last column counts from the clk_d edge that loads the demux words. word[7:0] holds the older half-word and word[15:8] the newer. At each corner the lane bench reads the demux words in this order and compares the data bits, and the edge bits that lie between two equal bits, with the bits sent. The logic bench checks the word order against the half-words that it sends.

.. list-table::
   :header-rows: 1

   * - Bit
     - Demux bit
     - Sampled by
     - Time after d[0], UI
     - Sampling edge before the load edge, ns
   * - e[0]
     - ee.q0
     - clk_e
     - -0.5
     - 5.75
   * - d[0]
     - do.q0
     - clk_db
     - 0
     - 5.50
   * - e[1]
     - eo.q0
     - clk_eb
     - 0.5
     - 5.25
   * - d[1]
     - de.q0
     - clk_d
     - 1
     - 5.00
   * - e[2]
     - ee.q1
     - clk_e
     - 1.5
     - 4.75
   * - d[2]
     - do.q1
     - clk_db
     - 2
     - 4.50
   * - e[3]
     - eo.q1
     - clk_eb
     - 2.5
     - 4.25
   * - d[3]
     - de.q1
     - clk_d
     - 3
     - 4.00
   * - e[4]
     - ee.q2
     - clk_e
     - 3.5
     - 3.75
   * - d[4]
     - do.q2
     - clk_db
     - 4
     - 3.50
   * - e[5]
     - eo.q2
     - clk_eb
     - 4.5
     - 3.25
   * - d[5]
     - de.q2
     - clk_d
     - 5
     - 3.00
   * - e[6]
     - ee.q3
     - clk_e
     - 5.5
     - 2.75
   * - d[6]
     - do.q3
     - clk_db
     - 6
     - 2.50
   * - e[7]
     - eo.q3
     - clk_eb
     - 6.5
     - 2.25
   * - d[7]
     - de.q3
     - clk_d
     - 7
     - 2.00

Operating conditions
--------------------

The lane runs from 1.8 V ±5 % (1.71 to 1.89 V) over -40 to 125 °C. The benches run at the four corners below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply, V
     - Temperature, °C
     - Resistors
     - Capacitors
   * - tt
     - tt
     - 1.80
     - 27
     - typical
     - typical
   * - ss_hot
     - ss
     - 1.71
     - 125
     - high
     - high
   * - ss_cold
     - ss
     - 1.71
     - -40
     - high
     - high
   * - ff_cold
     - ff
     - 1.89
     - -40
     - low
     - low

The benches drive the pads with PRBS7 at 800 mVppd from 2 × 50 Ω with 80 ps edges, through 10 nF of coupling and the project's own RLGC model of a board trace (14.25 dB at 1 GHz, pads excluded, in the channel bench of the run under Results). The trace is a ladder of 35 pi sections, which carries the loss and 5.3 % of L and C, ahead of a lossless line for the rest of the delay. The share follows the difference between the copper's and the dielectric's loss angles at 5 GHz, which holds the ladder within 0.5 dB plus 3 % of the distributed line's loss up to 5 GHz. The four clock phases are clipped sines with 48 ps edges (10 to 90 %) through 50 Ω. No compliance with a standard is claimed for the channel or the clocks.

Registers
---------

The register port runs on clk125. You must drive reg_addr, reg_wdata and reg_we from your own clk125 flip-flops, because the logic's timing constraints allow them at most 1.5 ns after the clk125 edge. Writes to read-only and unused addresses are ignored, and unused addresses read zero. The fields and the same-edge rules of writes are given in *Receiver logic*, sections Registers and Same-edge rules. You can change the gains and counts at any time, but the results below hold for the reset values.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Reset
     - Function
   * - 0x0
     - CTRL
     - rw
     - 0
     - Code override, loop restart and PRBS count clear
   * - 0x1
     - KP_ACQ
     - rw
     - 512
     - Proportional gain in acquire, 1/256 code
   * - 0x2
     - KP_TRK
     - rw
     - 128
     - Proportional gain in track and locked, 1/256 code
   * - 0x3
     - KI
     - rw
     - 2
     - Integral gain, 1/256 code
   * - 0x4
     - EDGE_OFFSET
     - rw
     - 8
     - Edge code after the data code
   * - 0x5
     - TIMEOUT_WORDS
     - rw
     - 1024
     - Words from acquire to lock_fail
   * - 0x6
     - LOCK_WORDS
     - rw
     - 128
     - Words in track before locked
   * - 0x7
     - ACQ_REVERSALS
     - rw
     - 4
     - Vote reversals that end acquire
   * - 0x8
     - OVERRIDE_CODE
     - rw
     - 0
     - Data code while the override is set
   * - 0x9
     - STATUS
     - ro
     - 0x1000
     - Loop state, lock flags, data and edge codes
   * - 0xA
     - PHASE
     - ro
     - 0
     - Loop phase P
   * - 0xB
     - INTEGRAL
     - ro
     - 0
     - Loop integral I
   * - 0xC
     - PRBS_ERRORS
     - ro
     - 0
     - Mismatches counted while the checker is synchronised
   * - 0xD
     - PRBS_STATUS
     - ro
     - 0
     - Checker synchronised

Results
-------

The extracted rows come from the clean-clone run of ``.ci/run`` at commit 1dabc77 under ``taskset -c 0,1``, with an empty HOME, which ran the unit tests and then ``signoff run`` on ``signoff/lane.toml`` and ``signoff/pi.toml`` at all four corners, the two configurations side by side and each with as many simulations at once as the machine has cores (two). That run holds the drawn interpolator's extracted netlist (wiring capacitance, no wire resistance) in both positions of the lane and in every bench that holds it, the channel's present ladder, the loop latency of 4 clk250 cycles, the DC-coupled c2mos, the solver settings that ``make converge`` checks, the clock-path sweep with the edge interpolator's own c2mos and samplers, the present bias currents and the named wire loads of *Floorplan and wire loads*, and the present model's noise, measured sampler offset, jitter-tolerance search and BER estimates. The schematic rows come from the same benches with the schematic interpolator and its estimated wire loads, run once outside CI with ``signoff run signoff/lane.toml`` at an earlier commit, with the channel's earlier ladder, a loop latency of 3, the AC-coupled c2mos, the solver settings, bias currents and wire estimates of the time and the model of the time (described under Model). Every other transistor block is a schematic with kit devices and junction areas in both runs. The extracted rows are the product's figures. Note that signoff's own table marks the lane's rows "on the schematic", although the run's netlists hold the interpolator as Magic's extraction. ``.ci/run`` took 2285 s (38.1 minutes) of wall time against the 90 minutes allowed on 2 cores, and the sign-off took 68.7 CPU minutes. ``signoff/pi.toml`` ended SIGNOFF PASS, and ``signoff/lane.toml`` SIGNOFF OPEN on the six calibration rows alone (Not met or not built).

Lane
~~~~

Bench lane, transistors. At each corner the bench runs its own block simulations, trains rx_logic on the corner's model in Icarus and runs the transistor lane on the codes that the logic holds in lock. Both eye widths are searched a whole UI each side of the data instants. The pad-to-word row takes the slowest demux output after the load edge and adds the worse of two word times of the logic, the lock run's and that of the logic bench's word cases run in Icarus at the corner's own clk125 skew (4.001 ns at every corner in the extracted run, where the word cases and the lock run agree). The schematic run took the median demux output and the lock run's word time alone. The lane checks 256 bits at each corner and ngspice's devices are noiseless in transient, so these runs prove no low error rate.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure (limit)
     - From
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - PRBS7 bit errors (0)
     - schematic
     - 0
     - 0
     - 0
     - 0
   * -
     - extracted
     - 0
     - 0
     - 0
     - 0
   * - PRBS7 bits checked (at least 254)
     - schematic
     - 256
     - 256
     - 256
     - 256
   * -
     - extracted
     - 256
     - 256
     - 256
     - 256
   * - Edge errors between equal bits (0)
     - schematic
     - 0
     - 0
     - 0
     - 0
   * -
     - extracted
     - 0
     - 0
     - 0
     - 0
   * - Edge samples checked (at least 120)
     - schematic
     - 127
     - 127
     - 127
     - 127
   * -
     - extracted
     - 127
     - 127
     - 127
     - 127
   * - Eye height at the data instants, mVppd (at least 120)
     - schematic
     - 465.5
     - 645.5
     - 601.3
     - 362.8
   * -
     - extracted
     - 460.7
     - 566.7
     - 551.8
     - 360.4
   * - Eye width, ps
     - schematic
     - 454.1
     - 438.0
     - 440.1
     - 451.7
   * -
     - extracted
     - 458.7
     - 439.3
     - 447.2
     - 457.7
   * - Model against transistor eye width, % (at most 20)
     - schematic
     - 0.96
     - 0.95
     - 1.06
     - 1.14
   * -
     - extracted
     - 0.77
     - 0.47
     - 0.99
     - 1.13
   * - Energy of the analog lane, pJ/bit (at most 28 at tt)
     - schematic
     - 10.31
     - 8.57
     - 8.71
     - 12.30
   * -
     - extracted
     - 11.48
     - 9.73
     - 9.69
     - 13.76
   * - Pad to 16-bit word, ns (at most 40)
     - schematic
     - 12.06
     - 12.24
     - 12.22
     - 11.96
   * -
     - extracted
     - 12.06
     - 12.27
     - 12.25
     - 11.99
   * - Data and edge codes held by the logic in lock
     - schematic
     - 30, 6
     - 25, 1
     - 26, 2
     - 3, 11
   * -
     - extracted
     - 29, 5
     - 25, 1
     - 8, 16
     - 2, 10
   * - Codes the data code dithered over in lock
     - schematic
     - 29 to 0
     - 24 to 27
     - 25 to 27
     - 2 to 5
   * -
     - extracted
     - 28 to 31
     - 23 to 26
     - 6 to 9
     - 1 to 3

Interpolator and clock path
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Benches pi (both interpolators' clock paths swept over all 32 codes, the edge code 8 ahead) and pi_step (code steps of ±1 and ±2 across every quadrant boundary, with the divider), transistors. pi_step steps both interpolators at each update, the edge code 8 ahead of the data code, in two round patterns. In the first the data code crosses the Q sign change at the wrap and the edge code the I sign change at code 8. The second is the first half a cycle on, so the data code crosses 16 and the edge code 24. Each crossing is made in steps of 1 and 2 both ways. A round of the first pattern takes the data code through 31, 0, 31, 1, 31, 30, 0 and 30 and back to 31 in 12 updates 1.5 ns apart, and the second through 15, 16, 15, 17, 15, 14, 16 and 14. In ``signoff run`` each pattern runs 8 rounds in its own simulation, each round 62.5 ps later in the cycle than the last and the second pattern's 31.25 ps after the first's, so every boundary sees each update at 16 instants of the cycle on its clock pair and the two patterns together at 32. ``make pi-step-full`` runs 16 rounds of each at tt and ss_cold (*Sweeps*). The bench reads the narrowest high and low pulse on clk_d, clk_db, clk_e and clk_eb and the divider slips on clk_d, and prints the narrowest pulse at each boundary on the clock pair of the interpolator that crosses it. The extracted rows read the narrowest pulse at pi_step's present 12 ps step limit, and the schematic rows with the bench and step limit of their time. The pi bench's clock path holds the four clock buffers and both interpolators, each with its c2mos and its two StrongARMs, and the lane's wire loads, and it reads clk_d, clk_db, clk_e and clk_eb at every code. The edge rows come from that sweep in the extracted run only. The last row belongs to the interpolator's own configuration, ``signoff run signoff/pi.toml``, in the same run. It judges the drawn cell, requires zero DRC errors and an LVS match, and has no schematic figure. Its bench, pi_cell, drives the cell from the lane's four clock buffers, each also loaded by the second interpolator held 8 codes ahead as in the lane, and reads each step at the cell's own output.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure (limit)
     - From
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Monotonic over 32 codes
     - schematic
     - yes
     - yes
     - yes
     - yes
   * -
     - extracted
     - yes
     - yes
     - yes
     - yes
   * - INL, degrees of the 1 GHz cycle (at most 20)
     - schematic
     - 0.72
     - 2.06
     - 1.58
     - 4.09
   * -
     - extracted
     - 3.81
     - 4.76
     - 3.47
     - 2.16
   * - Largest step, ps (at most 50)
     - schematic
     - 34.1
     - 38.3
     - 34.2
     - 39.8
   * -
     - extracted
     - 40.1
     - 42.5
     - 39.3
     - 36.5
   * - Edge interpolator monotonic over 32 codes
     - extracted
     - yes
     - yes
     - yes
     - yes
   * - Edge interpolator INL, degrees
     - extracted
     - 3.83
     - 4.91
     - 3.63
     - 2.41
   * - Edge interpolator's largest step, ps
     - extracted
     - 40.2
     - 41.9
     - 39.3
     - 36.5
   * - Delay from the control register to the clock, ps
     - schematic
     - 2216
     - 2644
     - 2635
     - 1957
   * -
     - extracted
     - 2492
     - 3010
     - 3046
     - 2105
   * - Duty-cycle distortion of clk_d and of clk_e, ps
     - extracted
     - -5.8, 0.6
     - -7.0, 1.3
     - -8.4, 2.1
     - -5.1, 1.2
   * - Largest distance of clk_e (code c+8) from a quarter cycle after clk_d (code c), ps
     - extracted
     - 12.5
     - 15.5
     - 16.8
     - 10.8
   * - Narrowest clock pulse while the code steps, ps (at least 400)
     - schematic
     - 446.6
     - 427.4
     - 420.7
     - 464.3
   * -
     - extracted
     - 418.4
     - 408.8
     - 406.7
     - 432.6
   * - Narrowest pulse at boundaries 0, 8, 16 and 24, ps
     - extracted
     - 418.4, 420.8, 419.8, 420.6
     - 411.4, 418.1, 419.9, 408.8
     - 406.7, 425.5, 422.3, 412.5
     - 439.3, 432.6, 434.1, 439.8
   * - Divider slips while the code steps (0)
     - schematic
     - 0
     - 0
     - 0
     - 0
   * -
     - extracted
     - 0
     - 0
     - 0
     - 0
   * - Largest step of the drawn interpolator at its own output, driven from the lane's clock buffers, ps (at most 50)
     - extracted
     - 40.7
     - 47.9
     - 43.1
     - 39.4

The pi_step rows come from the present bench, which steps both interpolators at once. The earlier bench, at commit 1090de9, made two runs a corner (the data code through 7, 8, 7, 9, 7, 6, 8 and 6, and through 31, 0, 31 and 1) with the edge interpolator held still, and read 436.9, 444.9, 438.5 and 443.1 ps at tt, ss_hot, ss_cold and ff_cold. In the extracted run the narrowest pulses follow the update that takes the data code from 0 to 30 and the edge code from 8 to 6 at tt and ff_cold, and the update from 16 to 14 (edge 24 to 22) on clk_e at ss_hot. At ss_cold the narrowest is a high pulse of clk_d that starts 0.03 ns after the update from 30 to 31 (edge 6 to 7). The pulses are narrower than those of the earlier bench because the two interpolators disturb each other through the clock buffers and the bias line that they share: the same deck with the edge controls held at code 7, run once outside the bench at commit 5e6fc87, read 434.6 ps at tt and 430.6 ps at ss_cold on clk_d, and even the held clk_e narrowed to 463.8 and 447.8 ps there as the data code stepped. With 16 rounds the figure read 1.2 ps wider at tt than with 32 and the same at ss_cold, and single clocks moved by up to 12.2 ps, because each clock sees only half of the instants and its complement the other half (runs at commits 5e6fc87 and 16674e4, 15 ps step limit). In the extracted run the bench took 141.1, 129.4, 128.5 and 129.7 CPU s at tt, ss_hot, ss_cold and ff_cold for both patterns, at a 12 ps step limit.

Headroom
~~~~~~~~

Benches ctle_ac and pi, transistors, in the extracted run. Each row gives the smallest Vds less Vdsat of the devices named (Vsd less \|Vdsat\| for the c2mos load supply), with Vdsat read at the operating point from the devices that the netlist holds. ctle_ac reads each CTLE stage's two tails at the operating point. The pi bench reads the unit mirrors of both interpolators and the data c2mos's tail and load supply over every code's settled window of its sweep, and again over the whole sweep, code steps included. The settled rows are locked at 50 mV or more, and no locked row judges the figures with the code steps. The schematic run had no headroom figures.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure (limit)
     - Window
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - First CTLE stage's tails, mV (at least 50)
     - operating point
     - 213.4
     - 94.6
     - 146.2
     - 328.5
   * - Second CTLE stage's tails, mV (at least 50)
     - operating point
     - 277.4
     - 106.7
     - 185.9
     - 443.3
   * - Data interpolator's unit mirrors, mV (at least 50 settled)
     - settled
     - 246.2
     - 71.6
     - 190.3
     - 425.0
   * -
     - code steps
     - 69.4
     - -29.0
     - 37.8
     - 175.7
   * - Edge interpolator's unit mirrors, mV (at least 50 settled)
     - settled
     - 246.1
     - 71.7
     - 190.2
     - 425.1
   * -
     - code steps
     - 69.8
     - -27.2
     - 37.7
     - 175.5
   * - Data c2mos tail, mV (at least 50 settled)
     - settled
     - 220.6
     - 98.9
     - 172.4
     - 297.8
   * -
     - code steps
     - 220.3
     - 98.9
     - 172.4
     - 291.1
   * - Data c2mos load supply, mV (at least 50 settled)
     - settled
     - 136.9
     - 66.3
     - 264.7
     - 162.3
   * -
     - code steps
     - 134.7
     - 65.4
     - 263.0
     - 160.8

Every settled row is met, the closest being the c2mos load supply at ss_hot (66.3 mV) and both interpolators' mirrors there (71.6 and 71.7 mV). While the code steps, the unit mirrors of both interpolators leave saturation at ss_hot, by 29.0 mV on the data interpolator and 27.2 mV on the edge one, and keep 37.8 and 37.7 mV at ss_cold. That figure stands in the pending list (Not met or not built).

Demux and divider
~~~~~~~~~~~~~~~~~

demux4 holds 100 devices from commit 8d4f552 (196 before) and clkdiv 126. The demux retimes its bit in a static flip-flop with clocked keepers and shifts it through four dynamic master-slave stages without keepers, whose nodes are rewritten every 1 GHz cycle. The word latches take their bits from the masters of shift stages 2 to 5 (the fifth is a master only) while ck is high after the load edge, and hold them dynamically for the 4 ns between loads. A latch of ld that is transparent while ck is low gates them, so ld must not change near a rising edge of ck. The divider keeps its static flip-flops.

The table gives the demux bench before (commit bfc6694) and after (commit 8d4f552), each corner run on its own with ``signoff sim signoff/lane.toml demux --corner CORNER -j 1``, schematics. The bench checks 64 words at each corner. The divider is unchanged, and its clk250 delay moves by up to 5 ps with the solver's time steps.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - Commit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Word errors
     - bfc6694
     - 0
     - 0
     - 0
     - 0
   * -
     - 8d4f552
     - 0
     - 0
     - 0
     - 0
   * - ld high, ns
     - bfc6694
     - 1.017
     - 1.039
     - 1.024
     - 0.996
   * -
     - 8d4f552
     - 1.022
     - 1.040
     - 1.032
     - 1.002
   * - clk_d to clk250, ps
     - bfc6694
     - 451.6
     - 603.7
     - 598.9
     - 345.1
   * -
     - 8d4f552
     - 447.4
     - 598.5
     - 598.1
     - 345.1
   * - Supply current of the divider and four demuxes, µA
     - bfc6694
     - 1015
     - 984
     - 933
     - 1051
   * -
     - 8d4f552
     - 880
     - 856
     - 810
     - 911

The model bench's timing run (``signoff sim signoff/lane.toml model --corner CORNER -j 1``, the interpolator extracted) reads the word 74 ps earlier after its load edge at tt (323.6 against 397.4 ps) and 119 ps earlier at ss_cold (422.8 against 541.6 ps). The clk250 edge that takes the word (2423 ps after the load edge at tt, 2562 ps at ss_cold), the skew of clk125 on clk250 (-14.69 and -17.83 ps), the jitter tolerance and the lock time are unchanged.

The lane bench (``signoff sim signoff/lane.toml lane --corner CORNER -j 1``) ran both commits side by side, one simulation each on a shared machine, so the CPU times compare with each other but not with those of other runs. Every bit and edge figure, the eye, the latency and the model's eye width are the same at both commits. The lane's transient takes about a fifth less CPU.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt, bfc6694
     - tt, 8d4f552
     - ss_cold, bfc6694
     - ss_cold, 8d4f552
   * - Bit errors, edge errors
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - Eye height, mVppd
     - 464.7
     - 464.7
     - 596.9
     - 596.9
   * - Eye width, ps
     - 463.4
     - 463.4
     - 453.8
     - 453.8
   * - Pad to 16-bit word, ns
     - 12.05
     - 12.05
     - 12.19
     - 12.19
   * - Energy, pJ/bit
     - 11.16
     - 11.04
     - 9.402
     - 9.296
   * - Lane transient, CPU s
     - 481.2
     - 376.7
     - 456.2
     - 338.2
   * - Lane transient, CPU s a bit
     - 1.769
     - 1.385
     - 1.677
     - 1.243
   * - Whole bench, CPU s
     - 720.7
     - 598.5
     - 639.9
     - 506.8

Model
~~~~~

Bench model. The model is built at each corner from the model bench's own block simulations (the pulse through pads, trace and front end, both interpolators' clock paths at all 32 codes, the sampler aperture and window, the ``.noise`` runs and the sampler offset testbench on mismatch seeds 1 to 30), so its schematic rows rest on the schematic interpolator and its extracted rows on the extracted one. The schematic rows were taken with a loop latency of 3 clk250 cycles, the AC-coupled c2mos and the model of that time, and the extracted rows with the present 4, the DC-coupled c2mos and the present model, so the two differ by more than the interpolator (*Changes forced by SKY130*, Loop latency). The model of the schematic run gave the edge interpolator the data code table, read clock jitter at the interpolator output only, counted the aperture delay in the budget, assumed a sampler offset of 30 mV at 3 sigma (the specification's limit), searched the jitter tolerance on one noise seed in steps of 1/32 UIpp with the edge samplers at zero offset, held every BER estimate at a floor of -40 and ran the spread-spectrum estimate from track over one turn of the spread. The rows that the present model alone gives have no schematic figure.

In CI the jitter tolerance is computed at 1 MHz only. An amplitude passes only when each of seeds 1 to 4 keeps the BER estimate at or below 1e-12 with both edge samplers at plus the corner's sampler offset and again at minus it, over at least 8 SJ periods (1000 words at 1 MHz). The search tries 4 UIpp and then bisects to 4/512 UIpp, and the row gives the worst seed. The sampler offset is measured in the same bench, which runs the sampler offset testbench on mismatch seeds 1 to 30 at its corner and at the front end's output common mode, and takes the larger side of mean and 3 sigma (``sampler_offset_used_mv``). Every BER estimate assumes that offset on its worse side, the corner's slicer noise and clock jitter in the table and random data with the corner's ISI. The estimates are log10 figures with no floor. Clock jitter is the root-sum-square of the clkbuf, interpolator and c2mos terms, each read by ``.noise`` at its own crossing and divided by its own slope, and slicer noise adds the StrongARM's input-referred noise in its integration phase to the front end's. The budget's aperture line is the aperture window, the 10 to 90 % width of the sampling function from the sampler timing testbench at the front end's common mode, in place of the aperture delay, which data and edge samplers share and the loop absorbs.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure (limit)
     - From
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Jitter tolerance at 1 MHz for a BER estimate of 1e-12, UIpp (at least 1)
     - schematic
     - 1.656
     - 1.625
     - 1.625
     - 1.531
   * -
     - extracted
     - 1.562
     - 1.461
     - 1.523
     - 1.531
   * - Jitter tolerance, best seed and spread over seeds 1 to 4, UIpp
     - extracted
     - 1.570, 0.008
     - 1.500, 0.039
     - 1.555, 0.031
     - 1.562, 0.031
   * - Sampler offset taken into the model, larger side of mean and 3 sigma over seeds 1 to 30, mV
     - extracted
     - 22.25
     - 22.66
     - 21.27
     - 22.87
   * - Loop tracking error at 1 UIpp and 1 MHz, ps pp
     - schematic
     - 170.9
     - 175.2
     - 170.8
     - 164.3
   * -
     - extracted
     - 219.9
     - 233.3
     - 199.9
     - 191.4
   * - Residual ISI, statistical eye at 1e-12, ps pp
     - extracted
     - 44.1
     - 64.1
     - 52.1
     - 51.0
   * - Edge-to-data spacing error, ps pp
     - extracted
     - 24.9
     - 31.0
     - 33.7
     - 21.7
   * - Edge samplers' offset over the crossing slope, ps pp
     - extracted
     - 13.2
     - 11.1
     - 9.4
     - 18.2
   * - Duty-cycle distortion, ps pp
     - extracted
     - 5.8
     - 7.0
     - 8.4
     - 5.1
   * - Sampler aperture window (10 to 90 %), ps
     - extracted
     - 58.2
     - 77.3
     - 65.9
     - 46.8
   * - Random jitter, ps rms
     - extracted
     - 0.57
     - 0.83
     - 0.56
     - 0.52
   * - TJ = DJ + 14.07 RJrms, ps
     - schematic
     - 283.7
     - 315.3
     - 288.9
     - 285.5
   * -
     - extracted
     - 374.2
     - 435.5
     - 377.3
     - 341.5
   * - Margin to 500 ps, ps
     - schematic
     - 216.3
     - 184.7
     - 211.1
     - 214.5
   * -
     - extracted
     - 125.8
     - 64.5
     - 122.7
     - 158.5
   * - Clock jitter from ``.noise`` over the slope, ps rms
     - schematic
     - 0.34
     - 0.48
     - 0.37
     - 0.33
   * -
     - extracted
     - 0.47
     - 0.77
     - 0.51
     - 0.35
   * - Clock jitter of clkbuf, interpolator and c2mos, ps rms
     - extracted
     - 0.11, 0.33, 0.31
     - 0.17, 0.53, 0.54
     - 0.11, 0.38, 0.31
     - 0.08, 0.27, 0.22
   * - Slicer noise of the front end and the sampler, mV rms
     - extracted
     - 0.96, 0.59
     - 1.06, 0.75
     - 0.98, 0.48
     - 0.82, 0.50
   * - Slicer noise, total, mV rms
     - extracted
     - 1.13
     - 1.29
     - 1.09
     - 0.96
   * - BER estimate at the lock point, log10
     - extracted
     - -6073
     - -7303
     - -1.005e4
     - -4752
   * - Lock time, worst of 32 start phases, µs (stretch, at most 4)
     - schematic
     - 1.172
     - 1.181
     - 1.173
     - 1.164
   * -
     - extracted
     - 1.221
     - 1.229
     - 1.213
     - 1.228
   * - BER estimate while tracking a 0.5 % down-spread, log10 (stretch, at most -12)
     - schematic
     - -40
     - -40
     - -40
     - -40
   * -
     - extracted
     - -3.28
     - -2.91
     - -2.90
     - -3.18
   * - UI slipped after locked in that run, and the last slip after locked, µs
     - extracted
     - 5, 0.92
     - 6, 0.98
     - 6, 1.25
     - 5, 0.88
   * - From reset at -5000 ppm: locked, µs
     - extracted
     - 1.26
     - 1.15
     - 1.15
     - 1.15
   * - At -5000 ppm: UI slipped after locked, and the last slip after locked, µs
     - extracted
     - 10, 1.56
     - 13, 1.74
     - 21, 2.87
     - 15, 2.14
   * - At -5000 ppm: integral within 10 % of the value that the offset needs from, µs
     - extracted
     - 3.66
     - 3.76
     - 4.86
     - 4.12

The spread-spectrum row runs from reset at the slowest point of the spread, with the integral cleared, through the whole 30.3 µs period of a 0.5 % down-spread at 33 kHz after locked asserts. Locked asserts while the integral is still building, and the loop slips 5 or 6 UI after it, so the estimate reads -3.28 to -2.90 against the stretch limit of -12. The schematic run's figure came from 600 words about one turn of the spread, started in track with the integral preloaded, and sat on the floor of -40 that the estimate then had. The smallest margin to 500 ps is 64.5 ps at ss_hot, where the aperture window (77.3 ps), the ISI (64.1 ps pp) and the tracking error (233.3 ps pp) are all at their largest.

Pads, sampler and channel
~~~~~~~~~~~~~~~~~~~~~~~~~

Benches term and sampler_offset, transistors, in the extracted run. The pads, the termination and the sampler hold no interpolator, so these rows are schematic figures in either run.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure (limit)
     - From
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Pad capacitance, fF (at least 200)
     - schematic
     - 224
     - 241
     - 234
     - 206
   * - Termination, Ω (stretch, 45 to 55)
     - schematic
     - 49.9
     - 59.0
     - 55.4
     - 42.1
   * - Sampler offset at 3 sigma, mean less and plus 3 sigma over 30 mismatch samples, mV (within ±30)
     - schematic
     - -22.3, 19.3
     - -22.7, 19.4
     - -21.3, 18.2
     - -22.9, 19.6
   * - Mean and sigma of the 30 samples, mV
     - schematic
     - -1.49, 6.92
     - -1.62, 7.01
     - -1.56, 6.57
     - -1.62, 7.08
   * - Front end's output common mode at the sampler, mean of the 30 samples, V
     - schematic
     - 1.273
     - 1.156
     - 1.187
     - 1.390

The sampler offset runs its 30 mismatch samples at every corner (the row sampler_offset_corners, where the locked row sampler_offset holds tt alone on the same samples). Its testbench holds the bias and the front end with the pads on the termination's divider, reads the front end's output common mode at the operating point and ramps the sampler about it, so each sample is read at its own common mode with the front end's mismatch in it. The deck loads the latch with the demux's input pass gates and clock inverters, 1 fF each, in place of the whole demux4, which moved four mismatch samples at each of tt, ss_cold and ff_cold by under 0.05 mV and runs each sample about nine times faster (runs at commit 4d8c0a2, recorded in the deck). The sampler timing testbench, from which the model takes the aperture and its window, searches at the same common mode. The model bench runs the same testbench on the same seeds at its corner and takes the same figure (Model).

The channel rows come from the channel bench of the extracted run, on the ladder whose share of L and C is sized to the loss angles, and the lane and model rows above are on that ladder too.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure (limit)
     - Bench
     - From
     - Value
   * - Trace loss at 1 GHz, pads excluded, dB (14.0 to 14.5)
     - channel
     - trace model
     - 14.25
   * - Channel pulse against the inverse FFT of S21, % (at most 5)
     - channel
     - trace model
     - 0.003
   * - Ladder against the distributed line up to 5 GHz, largest loss difference, dB
     - channel
     - trace model
     - 1.14

Logic
~~~~~

Bench logic, the RTL in Icarus under cocotb, and bench flow, the routed logic, both in the extracted run (commit 1dabc77). The logic bench's plant is the tt model that ``make plant`` kept in ``tests/cases/plant_tt.json`` at commit 5f11912, with the edge clock path in the sweep, before the model took the measured sampler offset, the present bias currents and the named wire loads. No process corner bears on the logic bench's rows. The flow bench synthesises rx_logic to 5689 sky130_fd_sc_hd cells with 410 flip-flops and no latch, routes it with OpenROAD-flow-scripts and times the routed layout with OpenRCX parasitics at three of the kit's Liberty corners.

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Figure (limit)
     - Value
   * - Failed cases (0)
     - 0
   * - Cases (at least 6)
     - 48
   * - Outputs unknown while reset is asserted with every other input unknown (0)
     - 0
   * - clk250 cycles from edge bits entering to the new control set (at most 4)
     - 4
   * - Worst time from the clk250 edge that takes a word's first half to the word register, ns
     - 4.060
   * - Worst setup slack of the routed logic at ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95 with a 5 % derate, ns (at least 0)
     - 0.107
   * - Worst hold slack at the same corners, ns (at least 0)
     - 0.075
   * - Detailed-routing violations (0)
     - 0

In the extracted run setup is met with 0.442 ns at ss_100C_1v60, 0.107 ns at ss_n40C_1v60 and 1.660 ns at ff_n40C_1v95, and hold with 0.247, 0.110 and 0.075 ns. The worst setup path runs from deser.toggle to bbpd.first_last at ss_n40C_1v60, and the worst hold path from bbpd.first_late[4] to bbpd.pair_early_negated[6] at ff_n40C_1v95. The constraints take the demux words' input delays from the present demux (1.893 ns max, 1.404 ns min), and *Receiver logic* (Flow) gives the slack of each path family.

Planted faults
~~~~~~~~~~~~~~

Each fault is a patch in ``tests/faults/`` that ``signoff`` applies to a copy of the project, and the row named must fail on that copy. The results are those of the faults checks in the extracted run (commit 1dabc77).

.. list-table::
   :header-rows: 1
   :widths: 34 20 22 24

   * - Fault
     - File
     - Row that catches it
     - Result
   * - Edge bus reversed where rx_lane joins its edge slices
     - ``cells/rx_lane.sp``
     - edge_errors_tt (lane, tt only)
     - caught, 48 bits (at most 0)
   * - CTLE degeneration capacitor drawn a decade small on each side (1.6 µm for 16 µm)
     - ``cells/ctle_stage.sp``
     - jtol_tt (model, tt only)
     - caught, 0 UIpp (at least 1)
   * - Early and late swapped in the phase detector
     - ``rtl/rx_bbpd.sv``
     - logic_failures (logic bench)
     - caught, 21 failed cases (at most 0)
   * - Missing via3 on each Q steering capacitor
     - ``layout/pi.tcl``
     - lvs of ``signoff/pi.toml``
     - caught, 99 nets in the layout against 91 in the schematic

Plots
-----

Loss of the trace model with and without the 200 fF pads, from an ngspice AC run of the channel model at commit a4dec76, on the present ladder (``make plots``).

.. image:: img/channel_loss.png
   :alt: Channel loss against frequency

Eye at the slicer input at ss_hot, the slow corner, with the extracted interpolator in both positions, from the lane bench at ss_hot. The plot comes from ``signoff sim signoff/lane.toml lane --corner ss_hot,tt`` at commit 0830d82 (647 mVppd, 430.3 ps), before the DC-coupled c2mos, the lane's present step limit, the present bias currents and the named wire loads, and was not redrawn for the run under Results (566.7 mVppd and 439.3 ps there). ``make lane CORNER=ss_hot`` redraws it.

.. image:: img/eye_ss_hot.png
   :alt: Eye at the slicer input at ss_hot, extracted interpolator

Bathtub of the statistical eye at tt with and without the 30 mV sampler offset, from the model bench at tt (``make plant`` at commit 5f11912, the model built on block simulations with the extracted interpolator). That run predates the measured sampler offset, which the model now takes in place of the 30 mV limit, the present bias currents and the named wire loads, and the plot was not redrawn for the run under Results. Its axis stops at -40, and the estimate itself has no floor.

.. image:: img/bathtub_tt.png
   :alt: Bathtub at tt

Data and edge codes as the model's loop trains from reset at tt, from the same ``make plant`` run.

.. image:: img/training_tt.png
   :alt: Training at tt

The drawn interpolator, 93.0 × 120.5 µm, from the layout script's GDS (``make layout-plot``).

.. image:: img/pi_layout.png
   :alt: Interpolator layout

Not met or not built
--------------------

The sign-off's pending list holds every item below at this commit. Its stretch rows gate nothing, and the other items keep the lane from a release. The figures are those of the extracted run at commit 1dabc77 unless another run is named.

- Every extracted figure takes the layout's wiring capacitance only. On the same pi_step rounds at ss_cold, run outside CI with the interpolator extracted with wire resistance too, the narrowest clock pulse reads 391.6 ps against the limit of 400, where capacitance only reads 408.9 ps (``make pi-step-rc`` at commit dd9ebdd, before the named wire loads and the present bias currents). The other corners were not run with resistance. In runs made before the DC-coupled c2mos the interpolator alone stepped 34.5 to 48.2 ps with resistance (limit 50). The pulse row therefore holds only without wire resistance. With capacitance only the extracted run reads 406.7 ps at ss_cold.
- The drawn interpolator's largest step does not hold its limit under mismatch. Over 30 fixed mismatch seeds at ss_hot, ``make pi-mismatch`` at commit db22ce3 reads 45.96 to 53.01 ps (limit 50), mean 49.69 ps and sigma 1.65 ps, with 11 of the 30 seeds over 50 ps. Unit mirrors drawn at L = 1 µm with twice the width left the spread as it was (16 of 30 over at commit e275c72), so the mirrors are not its main source, and the cell's steps are still to be reworked. Without mismatch the extracted run reads 47.9 ps at ss_hot (pi_cell).
- While the code steps, the interpolators' unit mirrors leave saturation at ss_hot, by 29.0 mV on the data interpolator and 27.2 mV on the edge one (pi bench). Settled, they keep 71.6 and 71.7 mV there, which the locked rows hold at 50 mV or more. No locked row judges the figure during steps.
- Six rows locked beyond the specification judge a sampler offset calibration that is not built yet: the residual offset after calibration over 30 mismatch samples (cal_offset, within ±5 mV at 3 sigma), calibrations that fail (cal_failures, none), the trim's reach (cal_reach, at least 45 mV), its largest step (cal_step, at most 3 mV), its monotonicity (cal_monotonic) and the trim wiring in the lane (cal_trim_wiring, no bit in the wrong place). The samplers have no offset trim and the logic no calibration, so the sampler_cal bench and the lane's trim inputs do not exist, and each item fails in every sign-off run and stands in the pending list with that reason.
- The termination reads 42.1 Ω at ff_cold, 59.0 Ω at ss_hot and 55.4 Ω at ss_cold against the stretch range of 45 to 55 Ω (49.9 Ω at tt). Only a trim of the poly legs can hold it over the resistor corners, and no trim is built. Outside CI, the crossed corners of ``make crossed`` (commit 80f940b) read 41.9 to 59.2 Ω.
- The spread-spectrum estimate (stretch) reads -3.28 to -2.90 over the four corners against -12, because locked asserts while the integral is still building and the loop slips 5 or 6 UI after it. KI at 6 with LOCK_WORDS at 384 leaves no slip after locked in the model, but the routed logic then missed setup by 0.304 ns at ss_n40C_1v60, so the reset values stay at KI 2 and LOCK_WORDS 128 (*Design failures*, Loop gains).
- The lock time (stretch) is the worst of 32 start phases in the model, each run stopped where track begins plus LOCK_WORDS words. The RTL's own lock is run from 8 start phases only, in the logic bench (1.08 to 1.20 µs on the tt plant of ``make plant`` at commit 0830d82).
