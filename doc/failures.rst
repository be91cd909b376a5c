Design failures
===============

Each failure met while building the lane, with its cause and its fix. The runs named are schematic runs at the corner given.

Channel
-------

Ladder shunt resistive at a high loss tangent
   The trace model's ladder carried 2 % of the line's L and C but all of its conductance and dielectric branches, so the shunt of each section grew resistive as the loss tangent rose, and the ladder left the distributed line. With only the dielectric (tan δ 0.11, no copper loss), channel/trace.py's own functions gave 7.75 dB at 1 GHz for the ladder against 17.30 dB for the distributed line. A ladder whose series and shunt loss angles (R/ωL and tan δ) are equal splits exactly from its lossless rest, so the share now follows their difference at 5 GHz (4 % plus 16 times the difference, at most all of the line), and the section count follows the share so that each section stays within 0.3 rad at 5 GHz. The ladder now stays within 0.5 dB plus 3 % of the line's loss up to 5 GHz for every loss tangent from 0.001 to 0.080, above which the 14.25 dB target leaves no copper loss and the generator stops. The tan δ 0.11 dielectric gives 17.31 dB against 17.30. At the design's tan δ 0.025 the ladder holds 5.3 % of L and C in 35 sections (2 % in 30 before), and the channel bench of ``signoff sim signoff/lane.toml channel`` at commit a4dec76 measures the ladder within 1.14 dB of the line at 5 GHz, 81 % of the tolerance (trace model).

Termination
-----------

Multiplied kit resistors read as one leg
   The first termination used ``m=4`` on a kit resistor and measured 199 Ω a side. The kit's poly resistors and MIM capacitors ignore ``m`` in ngspice (the transistors honour it), so the VCM bypass capacitor lost its multiplier the same way. Each leg and each capacitor is now its own instance, and ``m`` appears only on transistors.

Pad common mode off by 50 mV
   VCM read 1.149 V against 1.200 V at tt. The plain ``diode_pd2nw_05v5`` carries a series resistance of about 1e-11 Ω, and its current near 1 V jumps in steps of 15 to 30 µA from rounding. The pads now use the kit's ESD diode variants, which carry a real series resistance.

Termination resistance outside 45 to 55 Ω
   The termination reads 42.1 Ω at ff_cold, 59.0 Ω at ss_hot and 55.4 Ω at ss_cold (49.9 Ω at tt). The poly sheet resistance moves about ±14 % between the kit's resistor corners and about 6 % more over temperature, and every kit poly resistor moves the same way. Only a trim (switched parallel legs) can hold the row. It is a stretch row, so it gates nothing, and the trim is not built.

Bias and CTLE
-------------

Source follower over the reference resistor
   The first bias cell put a source follower above the reference resistor and did not fit in 1.71 V at ss_cold. It became a common-source loop with separate mirror copies.

Bias loop oscillated
   The loop relaxation-oscillated at power-up. MIM compensation (0.56 pF to vdd and 0.38 pF to vss) gives 58 to 83° of phase margin over the corners and speeds the start-up.

Second operating point of the bias
   Widening the mirror pfets created a stable state that drew about 1.8 mA. A w=1.5 l=1 device in series with the feedback transistor caps its current and removes that state. A search with forced node voltages at each corner found no other.

Tails short of their current and out of saturation at ss_hot
   The CTLE tails (40 µm over a 4 µm diode) drew 0.94 mA at tt against 1 mA, because they sit at a Vds of 0.44 V while the diode sits at 1.04 V, and at ss_hot the first stage's tails sat 50 mV below Vdsat (ctle_ac at commit 8d33a3f). A tail of 84 µm over an 8 µm diode left the stages 38.5 and 42.6 mV above Vdsat at ss_hot, short of 50 mV (operating-point deck of the schematic cells, not kept). The diode is now 12 µm and each tail 124 µm, 10.3 times the diode, which gives 1.00 mA at tt and 95 mV of margin at ss_hot (ctle_ac at commit f103f75).

Wider bias diode pulled its reference copy up
   With the 12 µm CTLE diode, nb_ctle sits 0.2 V lower and the reference's pfet copy above it gave 105 µA at tt in place of 100 µA (operating-point deck, not kept). That copy is now 15.2 µm wide against 16 µm. The interpolator's copy got the same trim (15.6 µm) when its diode went to L = 0.5 µm.

Tail junctions written as if both sides had 16 strips
   The widened CTLE tails (31 fingers of 4 µm) first gave the drain the source's area and perimeter, 18.56 µm² and 137.28 µm, although an odd finger count leaves the drain 15 strips and the source 16. The drain on sp is now 17.4 µm² and 128.7 µm. The runs under Results were made before the correction, and the clean-clone run after it is named in the README.

Interpolator mirror headroom from outside the cell
   The unit mirrors' drains settled 37 mV below Vdsat at ss_hot (pi bench, extracted interpolator, commit f436b0a). The clkbuf output cannot give them room, because its high level is the supply and the pair's sources follow the high side. Raising the low level only raises the crossing by half as much, and the 90 mV needed would have halved the clock swing. A weaker nb_pi would have cut the unit current. The mirrors and their bias diode are now drawn at L = 0.5 µm, which keeps the cell's rows and lowers Vdsat from 0.43 to 0.31 V at ss_hot.

Unit mirrors leave saturation during a handover
   While a unit hands its current from one pair to the other, its drain falls for a moment, and at ss_hot the mirror's Vds dips 29 mV below Vdsat (``pi_mirror_step_sat_margin_mv``, pi bench at commit f103f75, extracted interpolator). The settled margin there is 71 mV. The dip is not repaired and stands in ``signoff/pending``.

Sampler
-------

Sampler favoured its previous decision
   With the NAND latch fed straight from the StrongARM, the sampler read -15 mV of offset with mismatch off. A NAND input's capacitance depends on the latch state. Two inverters now sit in front of each NAND input, and the offset with mismatch off is below 0.1 mV.

Outputs not fully precharged at the slow corners
   With 1 µm precharge devices the outputs carried memory into the next cycle (-1.4 mV at ss_cold). The output precharge devices are now 2 µm.

Offset read on an upward ramp only
   The offset bench ramped the input upward only, so the memory of the previous decision (-1.4 mV at ss_cold before the precharge fix) shifted every threshold the same way. The input now ramps up and back down at 2 mV a cycle, the offset is the mean of the two thresholds, and the bench prints their difference as ``hysteresis_mv`` (-0.7 to 3.2 mV over the 30 samples at tt in ``signoff sim signoff/lane.toml sampler_offset``, 22.7 mV of offset at 3 sigma).

Offset sigma of 9 mV
   The kit scales mismatch up with a geometry factor (1.8 for a 2/0.15 device). The input pair became 4.8/0.25 in two fingers and the cross-coupled NMOS 3/0.15 in two fingers, for a sigma of 6.9 mV over 30 samples.

Front end switched off by .if after its operating point
   The offset bench reads the front end's output common mode at its operating point, and the front end then stays in both transients, which takes a sample from about 1.7 to 2.8 CPU seconds at tt. Putting the front end inside ``.if``/``.endif`` on a parameter that ``alterparam`` clears before the ramps voids the run, because ngspice then fails on the kit's own parameters (undefined ``crdlm1``, ``rrdl`` and others). The front end stays in the deck.

Clock path
----------

Multi-finger devices without a model bin
   Some finger counts fall outside the kit's model bins at one corner only (nf=2 W=4 L=1 at tt, nf=2 W=6 L=0.15 at ff_cold), and pfet_01v8_lvt has no model below L=0.35. The clock cells use whole devices multiplied with ``m``.

Uneven interpolator steps
   The first interpolator gave steps of 19 to 45 ps, because its pairs switched too hard and its output was too fast. The clkbuf now shapes its output to a 325 to 375 ps rise, the pairs switch only about 60 % of their current, and a 300 fF MIM capacitor on each load sets a pole near 130 ps. The steps are 29 to 34 ps at tt.

Skew between c2mos outputs
   Two c2mos designs built on current-mirror amplifiers gave 25 to 100 ps between out and outb. Each side was then AC coupled into a self-biased lvt inverter, with a small cross-coupled pair between the two middle nodes (5 ps at tt with equal loads). The regular-threshold version lost its gain at ss_cold. That stage crept after every code step and was replaced (Clock crept after a code step, below).

Steering switches both off during a handover
   A plain RC on the steering gates handed a unit over in 19 to 40 ps and left both switches off for a moment. Each gate now has its own driver that rises through 16 kΩ and falls through 47 kΩ, so the gate turning on leads the one turning off. The handover takes 192 ps (10 to 90 %) at ff_cold.

Clock bench started off its running point
   From an operating point with every clock low, the bias line and the c2mos coupling nodes took 3 to 4 ns to settle at ss_cold. The bench clocks now start from vdd/2, and a code's delay is accepted only when the edges after 5.5 ns agree within 1 ps.

Clock crept after a code step
   The clock-path sweep waited 6 ns after each code step, and the pi bench read 2540 ps of control-to-clock delay at tt and 3161 ps at ss_hot. Halving the c2mos feedback resistors left the delay at 2561 ps, so the interpolator's steering network was blamed. One code step with the interpolator's differential output and the c2mos nodes recorded showed two separate causes (the pi bench's deck with the extracted interpolator, code 4 to 5 and 26 to 27). The first edge of the interpolator output that had moved half a step came 1.2 to 2.7 ns after the control edge, and every code was within 0.4 ps of its delay 3 ns after it at ss_hot. Most of that is the steering drivers: in the drawn cell the gates of the unit being handed over cross 1.16 ns after the control edge at tt (code 26 to 27) and 1.59 ns after it at ss_hot (code 8 to 9), and the output moves once they have crossed. The c2mos then added its 0.33 to 0.47 ns of delay and, at ss_hot, a tail that left clk_d 8.2, 2.1 and 0.9 ps short 2, 3 and 5 ns after the step. Each side of the old c2mos biased its coupling node from its own inverter output, so the half period that a step lengthens kicked that node, and the kick decayed with the coupling time constant. Halving the resistors doubled the kick and halved its decay. The control-to-clock delay is the first clk_d edge that has moved half a step, so it is set by the interpolator's response and the c2mos delay, counted to the next clock edge. At tt its worst code (26 to 27) was 2.21 ns of interpolator and 0.33 ns of c2mos. The c2mos is now DC coupled: a resistor-loaded pair whose common mode a loop holds at the trip point of a replica inverter. With resistor loads the common mode does not move with a phase step. clk_d now settles with the interpolator output, within 0.8 ps of its final delay 3 ns after the step at every corner, and the sweep reads each code 3 ns after its update.

Divider and demux
-----------------

Hold race after the retiming flip-flop
   With ckin = clk_d, the retiming flop's output moved within about 10 ps of the first shift stage's clock, because its clock buffer is lighter. Two minimum inverters after it restore a hold margin of 58 ps or more.

Skew between the two clock phases of a flip-flop
   Buffering ck_neg and ck_pos in series gave 45 to 60 ps of skew and 35 ps of shift-register hold at ff_cold. They are now driven in parallel from one node (9 to 32 ps).

Two-finger pfets slow at ff_cold
   A pfet_01v8 of 5.04 µm in two fingers drives 0.38 mA at ff_cold against 1.08 mA in one finger (0.80 against 0.96 mA at tt). The kit's model bin for a 2.52 µm finger is far off at ff. It delayed clk250's rise by 120 ps. The divider and demux use single-finger pfets only.

Hold lost with the keepers
   With every clocked keeper of the demux removed and all pass gates at the minimum length, each latch node carried less capacitance and every clock-to-output fell. A copy of the demux testbench that also timed the latch nodes at ff_cold gave 43 ps of hold from the retiming flop to the first shift master (61 ps with keepers), 37 ps along the shift register (60 ps), and 28 to 36 ps from a master opening to its slave closing (61 ps). The shift slaves now have pass gates 0.65 µm long, the shift masters 0.25 µm (0.2 µm on the first), and ckbuf_neg is halved, so ck_neg falls 5 ps (ff_cold) to 14 ps (ss_cold) after ck_pos. The same copy then gives 64 ps of retiming hold against the later clock phase, 72 ps along the shift register and 65 to 81 ps from master to slave at ff_cold.

Setup lost with a long retiming slave
   Pass gates 0.65 µm long in the retiming flop's slave as well restored its hold, but the half cycle from clk_db to the first shift master at ss_cold fell from 238 to 158 ps of setup against the later of the two clock phases, and the retiming flop's own margin from master to slave from 61 to 42 ps. The retiming flop keeps its keepers and minimum pass gates, so its timing and its load on ckin are those of before, and the first shift master's 0.2 µm pass gates leave 250 ps of setup against the later clock phase at ss_cold.

Divider without keepers
   A trial divider without keepers, with the demux's pass-gate lengths (0.65 µm in the slaves, 0.25 µm in the masters), gave 44 ps from a master opening to its slave closing at ff_cold in the same copy of the demux testbench, against 63 ps with keepers. The divider keeps its static flip-flops.

Bench comparison that never compared
   In an ngspice ``.control`` block, ``<`` and ``>`` inside ``let`` and ``if`` are taken as file redirection, so the first demux bench reported no errors without comparing. The bench uses ``lt`` and ``gt``, and a shifted, reversed or swapped word now shows as errors.

Node names built from a loop variable
   The demux bench's first hold measure looped over the edge even and data odd demuxes with ``foreach`` and wrote each node as ``v(x$name.retime_late)``. ngspice reads ``$name.retime_late`` as one variable name, so every measure failed and the bench printed no figures (demux bench at tt, commit 8d33a3f). The measures now name each demux's nodes in full.

Lane bench
----------

Eye width raised on a wide-open eye
   The first lane run at tt carried every bit, then stopped in the eye width. The width was scanned about the eye's highest point, which sits about 100 ps before the data instant, and the late side did not close within half a UI of it. The width is now measured about the middle of the open run that holds the highest point.

A broken word order read as a closed eye
   The eye was read against the bits at the lag that the alignment picked. With a wrong data bus that lag is wrong, and the bench reported a closed eye in place of its bit errors. The eye is now read against the bits that the placement's timing puts at each instant.

Peak-distortion eye one cursor short
   The cursor sums left out the earliest pre-cursor and the latest post-cursor on the grid, so ``pda_eye_mv`` read slightly high. Both ranges now include their last cursor.

Clock-path sweep
----------------

Codes read before the clock had settled
   With all 32 codes stepped in one transient and 4 ns of settling after each update, ss_cold rejected code 7 because its delay still moved by 1.08 ps over the reading window. clk_d crept for several ns after an update while the c2mos coupling nodes followed. Each code then settled for 5 ns, and with the extracted interpolator 6 ns, because code 8 still moved by 1.01 ps over its window 5 ns after its update at ss_hot. The DC-coupled c2mos removed the creep (Clock crept after a code step), and each code now settles for 3 ns and is read over the next 1 ns, one edge. The 1 ps criterion stays.

Divider load counted twice
   The first clock-path deck loaded clk_d with a 35 fF stand-in that already held the divider's input, and the pi_step deck added the real divider on top. clk_d now carries the wire and the other flip-flop inputs as capacitors and the divider as transistors, which moved every code about 2 ps earlier at tt.

Clock inputs loaded differently in the decks and the lane
   Each left-out demux and divider clock input of the clock-path decks was a 5 fF stand-in for its gate and a stub of wire, and clk_d carried 25 fF more for the other demuxes, while the lane had the gates and the trunk but no stub. The sweep measured the code table on about 82 fF of clk_d and the lane ran on about 58 fF (clk_d slope 26.4 V/ns in the sweep at tt, commit 8d33a3f). The clock wires, branches included, are now one file that the lane and the decks include, and a left-out input is one gate of 1.6 fF. The sweep at tt then read 32.6 V/ns, dcd -5.8 ps against -10.7, and the edge spacing error 12.4 ps against 19.1 (commit 5d5a964).

Start-up longer than the first window
   With clipped-sine bench clocks and a 10 ps step limit, the timing run at ss_hot rejected its first code: clk_d starts toggling only about 4 ns after the operating point there, and its delay still moved by 1.23 ps between the edges at 6.4 and 7.4 ns. At ss_cold the second load after start-up, at 9.4 ns, still carried the operating point's word, so q3 did not change. The first code is now read from 8 ns and the word from 10 ns, which adds 2 ns to each clock-path run.

Start-up runt taken for a load edge
   In the lane at ss_cold with clipped-sine clocks, clk_d made a runt while it left the operating point and ld was high, so the check counted a load edge 0.74 ns before the first real one. The straight fit of the load edges then put the sampling slots about 250 ps off the clock edges and read the eye at the wrong bits (-192 mV), although no bit was wrong. The lane check now reads load edges from 8 ns, the settling time that the clock-path runs allow.

Clock pulses read between coarse time points
   With the extracted interpolator, pi_step at ss_cold read a narrowest pulse of 359.6 ps against the limit of 400. The bench ran with a 50 ps step limit, and ngspice kept its 50 ps steps across c2mos edges of about 40 ps (the charge tolerance is too loose for the LTE check to shorten them), so at a constant code the high pulses scattered from 480 to 557 ps. Tighter reltol or chgtol at 50 ps cost as much as a shorter limit and moved the figure less. pi_step now runs with a 10 ps step limit, which reads the same narrowest pulse as 5 ps within 0.1 ps on three rounds, and the full run at ss_cold reads 402.8 ps.

Load after the step back left out of the timing run
   The timing run puts its step back shortly before a load edge, where a code step stretches the load-to-capture time most, but it ended 5 ns after the step back and read only the loads up to 3 ns before its end, so that load was never read. capture_after_load_ps read 2423, 2570 and 2562 ps at tt, ss_hot and ss_cold, against 2451, 2596 and 2589 ps with the load read. The run now ends 4.5 ns after the step back, and its figures fail when no load after the last update is read. The demux input delays of the logic's constraints come from the corrected figures.

Edge interpolator held while the code stepped
   With the extracted interpolator, pi_step stepped the data interpolator with the edge interpolator held still and read only clk_d and clk_db, and it found the narrowest pulse at 436.9 ps at tt and 438.5 ps at ss_cold. The logic updates both control sets at the same word clock edge, and the two interpolators share the clock buffers and the bias line. With both stepping and clk_e and clk_eb read as well, the narrowest pulse is 417.6 ps at tt and 411.3 ps at ss_cold, on clk_d after the data code goes from 0 to 30 while the edge code goes from 8 to 6. The same deck with the edge controls held reads 434.6 and 430.6 ps. The bench now steps both, and the row is still met.

Quadrant boundaries at 16 and 24 never crossed
   pi_step's one round pattern took the data code across the wrap and the edge code across 8, so the sign changes at 16 and 24, where each pair's sign turns back, were never stepped across. The bench now adds the same round half a cycle on, in which the data code crosses 16 and the edge code 24. Each pattern runs 8 rounds in its own simulation, interleaved in phase, so the bench applies as many updates as before. At commit dd9ebdd the narrowest pulse at boundaries 16 and 24 reads 420.3 and 421.6 ps at tt and 425.7 and 416.5 ps at ss_cold, against 418.5 and 408.9 ps at boundary 0 (pi_step, extracted interpolator). At ss_hot the figure moves to boundary 24, on clk_e as the edge code goes from 24 to 22, and reads 411.8 ps against 415.6 ps before. The row is still met at every corner (432.8 ps at ff_cold).

Model and logic
---------------

Slicer of the clock noise biased at its trip point
   The first clock-path ``.noise`` deck biased the clock buffers at their trip point, and the buffer's small-signal gain read 5.8 mV of noise at ss_hot. The interpolator is now fed through copies of the clock buffer's output network held at mid-swing, so the c2mos and the buffer drivers are left out of the clock noise.

Edge offset write jumped the edge set
   The logic testbench wrote EDGE_OFFSET while the loop ran, and the edge set moved from code 31 to 0 in one update and flipped esel_q while its Q pair still carried one unit, which the two-update rule forbids. The edge offset in effect now follows the register by at most 2 codes a word, in the logic and in the model.

PRBS7 checker synchronised on a stuck lane
   A word of zeros predicts zeros, so the checker synchronised on a lane stuck at zero and counted no error. PRBS7 never holds seven zeros, so such a seed is now refused and the checker stays unsynchronised.

clk125 leads clk250
   The plan has clk125 trailing clk250 by the divider's skew, but the clock-path run reads clk125 14.8 ps ahead at tt and 18 ps at ss_cold. In hardware the flops' clock-to-output of about 0.3 ns still covers it. A zero-delay simulation does not, so the logic testbench keeps clk125 1 ps behind clk250, and the flow's timing must use the measured sign.

Placement and logic a half period apart
   At tt the logic locked on code 30 and the first-cut placement chose code 14. Both place the data samplers on the same instants, because clk_d and clk_db both sample data and 16 codes are half a clock period. The lane now compares the two codes modulo 16.


Logic timing
------------

These were met taking rx_logic through the stock OpenROAD flow (*Receiver logic*, Flow). Estimates named below size the synthesised netlist in OpenROAD at the three Liberty corners with ideal clocks and no wires. Flow runs time the routed database.

Half-word count too late for its input
   The demux word settles about 2 ns before the clk250 edge that takes it, and the count of its eight edge bits went straight into the count register. The first routed run (the RTL before this fix) missed on that path by 2.65 ns at ss_100C_1v60 and 3.37 ns at ss_n40C_1v60. The pair counts are now registered at the input and summed a clk250 cycle later, so an edge bit reaches the control register one clk250 cycle later, 4 cycles in the logic bench against the limit of 4. The loop model follows the RTL. At tt (model bench, extracted interpolator) jitter tolerance went from 1.625 to 1.594 UIpp, the loop's tracking error at 1 UIpp and 1 MHz from 146.5 to 184.4 ps pp, the timing margin from 233.8 to 195.8 ps, and the worst lock time from 1.173 to 1.221 µs. At ss_cold jitter tolerance went from 1.625 to 1.531 UIpp and the lock time from 1.189 to 1.237 µs, while the tracking error read 205.6 ps pp against 223.1 and the margin 166.9 ps against 149.4. The tracking error is above the budget's line of 170 ps at both corners, and the margin still holds.

Stock synthesis slow on the loop
   The flow's own Yosys script left the path from the lock state through the loop filter to the edge control set at -5.50 ns at ss_n40C_1v60 in the estimate, against -2.02 ns for the netlist of ``flow/synth.tcl``. The flow now starts from that netlist.

Register port in every target
   CTRL.RESTART is decoded from the register port and acts at the edge that takes the write. It chose the loop filter's candidates ahead of the code targets, so with 4 ns of input delay the port led the whole path to the control sets (-2.91 ns at ss_n40C_1v60 in the estimate). rx_pi_ctrl holds both sets under a restart and in fail, so the targets now leave those cases out. The SDC gives the host 1.5 ns, which it meets only by driving the port straight from its own clk125 flip-flops.

Gain chosen ahead of the adders
   The state decode and the choice between KP_ACQ and KP_TRK led every adder of the loop filter. The gain is now a register, loaded with the state from the same vote.

Vote thresholds in set flip-flops
   The two thresholds of the vote reset to +1 and -1, so they took set flip-flops, whose clock-to-output was about 0.3 ns longer at ss_n40C_1v60, and fed two comparators. The older count is now kept negated with a reset of zero, and one compare gives both votes.

PRBS7 error count in a chain
   The mismatch count was a chain of sixteen 1-bit adds followed by a 16-bit add. It is now a tree, and the count is added to the low five bits only, with the upper bits' increment and saturation test taken from the register alone.

Targets and steps in two carry chains
   Each control set's target came from the loop filter's phase add, and its step or edge target from a second 5-bit add after it. Both now come out of one sum with the phase step.

Setup still missed after the fixes
   After these fixes the routed logic misses setup by 1.463 ns at ss_100C_1v60 and 2.637 ns at ss_n40C_1v60 (flow bench, last run), against 2.646 and 3.372 ns in the first routed run. The loop path from the loop filter's registers to the control sets is the worst at both corners, ahead of the vote and the half-word count (*Receiver logic*, Flow). Hold is met at every corner and routing is clean. The row stays open in the pending list.

Second half's flags raced by the A edge
   The first revision classified both halves of a word against one register of the previous data bit, loaded at every clk250 edge. The second half's flags load on the clk125 edge that trails the A edge, so they met the bit that the A edge had just loaded, and on the logic bench's mixed stream 990 of 1007 clk125 cycles differed from the model. Each half now takes its previous bit from a register that loads only on the other kind of edge, and bit 0 is classified against both, so b_edge only enables registers.

Pair counts at the input too deep
   With each half's pair counts registered straight from d and e, the input family read -0.946 ns at ss_n40C_1v60 before routing (``make sta`` on the first revision, commit 3d6ca76), against a target of 0.163 ns. The input now registers early and late flags, two gates from the ports, and the first half's pair counts are formed on its way to the clk125 registers.

Whole first-half count on a one-cycle clk250 path
   Summing the first half's count, rather than its pair counts, on the way to the clk125 registers left that path at -2.653 ns before routing (``make sta`` on that variant, which was not kept), because synthesis maps every path to one delay target and this path has only one clk250 cycle. Only the pair counts are formed there.

Loop registers in set flip-flops
   The edge set, the edge phase and both offsets reset to ones in some bits, and so did the step registers, the copy of KI and the sequencer's word counts. The kit's set flip-flops take about 0.5 ns longer to their output at ss_n40C_1v60 (1.53 ns against about 0.94 ns for a reset flip-flop of the same load), and these registers start the loop's longest paths. Each now holds its reset value's ones inverted, so that it resets to zero.

Edge phase from two adds in a row
   The edge phase candidates added the moved offset to the target code and then each delta, two 5-bit adds after the offset's own compare. That path, from EDGE_OFFSET to the edge phase register, was the deepest of the whole netlist (2.54 ns at tt in the mapper's own report). The edge phase register always equals the target plus the offset ahead, so its candidates now pick the edge phase moved by the offset's move and the delta together.

PRBS7 checker on the output ports' load
   The checker read the word register, which also drives the word port's 50 fF, and its count path missed by 0.757 ns before routing. It now reads its own copy of the word, a register without reset that synthesis cannot merge with the word register, and each word's mismatches wait a word in a register of their own before they join the count. PRBS_ERRORS adds the waiting mismatches, so it reads the same as before.

Every path mapped to one delay target
   ``flow/synth.tcl`` maps with ABC for 3 ns at the typical Liberty corner on every path alike, and ABC spends the slack of any shorter path on area. The revised loop's deepest paths come to about 2.4 ns at tt, so the loop families are mapped out to the 3 ns target and read -1.14 to -0.57 ns at ss_n40C_1v60 before routing (``make sta`` at commit adff2b2), and they moved by up to 0.4 ns between small changes of the RTL that left their depth alone. A copy of the script that maps for 2 ns (and runs ABC's ``cleanup`` after ``map``, see below) gives +0.540 ns on the loop to the control sets, +1.090 ns on the phase and step registers and +0.965 ns on the vote at the same commit, with the vote's path to the step registers the deepest at 2.35 ns at tt in the mapper's own report. The loop family's target is 1.494 ns, so it still misses. ``flow/synth.tcl`` now maps for 4 ns against ss_n40C_1v60 (*Receiver logic*, Flow).

Synthesis stopped in ABC's buffering
   With ``flow/synth.tcl`` set to map for 2 ns or less, ABC's ``buffer`` stopped on several revisions of the RTL with "node has no fanout", because ``map`` left one dangling node. Which revisions did so changed with unrelated details of the netlist. ABC's ``cleanup`` between ``map`` and ``buffer`` removes the node, and every revision tried then mapped. The mapping for 3 ns that the flow used then never stopped, and the flow's script now runs ``cleanup`` as well.

Revised logic not routed within the flow bench's time
   The flow bench on commit 35fee31, with the flow of that time (repair at ss_100C_1v60, 40 % utilisation), ran out of its 40 minutes in detailed routing, in the third iteration with about 2,000 violations left, and gave no routed figure. ``flow/flow.sh`` run on its own with the same flow on commit 026ab91 placed 43,174 µm² of cells after the repair that follows clock tree synthesis (53 % utilisation), and detailed routing needed about 30 iterations to reach no violation. The run took 3,421 CPU s on one core (detailed routing 2,889 s, global routing 310 s, clock tree synthesis and its repair 74 s), three times the first RTL's 1,138 s. The routed worst setup slack is -1.778 ns at ss_n40C_1v60 and -0.401 ns at ss_100C_1v60, both from the held flags through the vote to the loop filter's registers, against -2.637 and -1.463 ns for the first RTL, and ff_n40C_1v95 meets with 1.397 ns. Hold is met at all three corners (worst 0.104 ns at ff_n40C_1v95, the register port to the copy of KP_ACQ). That flow repairs setup at ss_100C_1v60 only. The flow's settings are the flow's own.

Repair at the hotter slow corner
   The flow repaired setup at ss_100C_1v60, while ss_n40C_1v60 is slower on every path of the logic. The register port's path to the control sets met at ss_100C_1v60 (0.304 ns) and was left alone, and missed by 0.498 ns at ss_n40C_1v60. The flow now repairs setup at ss_n40C_1v60.

Delay cells as port buffers
   ``buffer_ports`` chose clkdlybuf4s15_1 for every port buffer. Into an output's 50 fF it took 1.26 ns at ss_n40C_1v60, which left the word outputs 0.166 ns of slack. The flow now names buf_4.

Repair only on estimated wires
   On the revised RTL the repair after clock tree synthesis ended with no setup violation on the placement's estimated wires, and the routed logic missed by 0.567 ns at ss_n40C_1v60 (the steps of ``flow/flow.sh`` with the flow of commit 5a70676). Hold repair at ff_n40C_1v95 had put three dlygate4sd3_1 in series between reg_addr and reg_rdata, about 1.2 ns each at ss_n40C_1v60, and that path missed by 0.249 ns. The flow now repairs again on the global routes, which took the worst routed slack to -0.427 ns and the read-back path to +0.393 ns in the same placement, for about 200 CPU s more.

Detailed routing takes most of the flow's CPU
   The flow bench took 1138 CPU seconds on one core on the first RTL, 755 of them in detailed routing, which started from about 1,800 violations, most of them met1 shorts, and 158 in the global router's pin access. Detailed routing ran the same pin access again, and the router's default of three access points a pin made each pin access about three times and each routing iteration about twice as long as one point does. Global routing now keeps more of met1 and met2 free (adjustment 0.6 and 0.4) and pin access runs once, in detailed routing, with one point a pin. On the first RTL's placement, global and detailed routing went from 1,617 to 458 CPU s on the same machine. On the revised RTL, with about 40 % more cell area, the flow takes 1391 CPU s, 893 of them in detailed routing, against the 600 s aimed at.

Pin access skipped after antenna repair
   Detailed routing first reused global routing's access points (``-no_pin_access``). When antenna repair after detailed routing added a diode, the second pass found no access point on it and stopped with DRT-0218. Pin access now runs in detailed routing itself, and global routing goes without it.

Detailed routing stuck at the die's edge
   With cells placed up to 1 µm from the die's edge, two runs were left with two and with nineteen violations, most of them within 20 µm of the die's edge. One spent about 12 CPU minutes on some 30 iterations before antenna repair, and the other was stopped after 14 minutes in a single pass on stubborn tiles. A core margin of 10 µm keeps the cells off the pins, and the two runs since then reached no violation.

Revised loop still short after the flow's changes
   With every change above, the revised RTL of commit 026ab91 misses setup by 0.536 ns at ss_n40C_1v60 and meets it by 0.179 ns at ss_100C_1v60, hold and routing being clean (flow bench at commit 93d3c5e). The step candidates carry the miss, from the integral and the gain copies through the three-operand sum and its clamps to the step registers. Three more attempts on the flow side did not close it: a setup margin of 0.3 ns (the global routes' estimate of -0.93 ns against -0.81 ns, the run stopped in detailed routing), placement without timing drive (-1.058 ns against -0.567 ns) and a core utilisation of 30 % with a density of 0.5 (no fewer routing violations, stopped). The step candidates need about 0.84 ns more before routing to reach their target of 2.250 ns.

Step candidates as three-operand sums
   Each step candidate added the integral, the integral gain and the proportional gain carry-save, then tested its clamp on the finished sum. Three changes followed, and none of them changes a result. A Yosys equivalence check (``equiv_make``, ``equiv_simple``, ``equiv_induct``) of each revised loop filter against the one of commit 86fbc91, with the registered sums written out as sums of their gains, found no difference, and the kept RTL passes the logic bench's code-for-code cases unchanged. First, the sums ki + kp and ki - kp and three clamp bounds were registered, and each clamp compared the integral against its bound beside the sum. Before routing the step candidates read 1.114 ns against 1.414 ns at commit 86fbc91, because the integral now fed about twice as many adders and ABC relaxed every path up to its deepest cone, the vote into the step registers. That variant was not kept. Second, only the sum and the difference are registered, each clamp reads the top bits of the candidate's own sum, and the fraction's carry selects between codes picked for a carry of zero and of one (commit 75f0706). Before routing this read 1.119 ns on the step candidates, and ``flow/flow.sh`` on that commit missed by 0.041 ns at ss_n40C_1v60 on the vote to the step registers, with the step candidates at +0.100 ns and the control sets at +0.012 ns. Third, ABC maps for 3 ns in place of 4 (below).

ABC's area recovery up to the deepest cone
   ABC takes every start point at time zero and recovers area on any path shorter than its target, and when it can't reach the target, on any path shorter than its deepest cone. After the step candidates were shortened, that cone was the register port into the gain sums at 4 ns and the phase register into the code select at 3 ns (about 4.4 ns in ABC's own model), so shortening the RTL left the loop's slack where it was. ``flow/synth.tcl`` now maps for 3 ns. The step candidates read 1.698 ns before routing against 1.119 ns, for 1.7 % more cell area (``make sta``, commit bdd8e91 against 75f0706). The flow bench at commit bdd8e91 meets setup with 0.055 ns at ss_n40C_1v60 and 0.355 ns at ss_100C_1v60, the step candidates at 0.421 ns, with hold met and no routing violation (*Receiver logic*, Flow). Its detailed routing took 1352 CPU s against 893 s at commit 93d3c5e, 529 s of them on the last two violations.

Flow's CPU against a spread placement
   Detailed routing began from about 2,460 violations, most of them met1 shorts between two nets at the pins in the middle of a row, spread evenly over the core, and the flow bench took 1716 to 1853 CPU s on one thread. On the database after clock tree synthesis, the first iteration's count hardly moved with two access points a pin (pin access 2.7 times as long), fell to about 1,730 with met1 at 0.8 in global routing, and rose with the stock 0.2. Four runs of ``flow/flow.sh`` on one thread, each with the changes below from commit bfc6694, cut the CPU or failed before routing, and each missed a row:

   * One site of padding on each side of every cell in global and detailed placement: 1,690 violations at the start and 1055 CPU s, but setup missed by 0.241 ns at ss_n40C_1v60 on ``vote_to_clk125``, from the second late flags through the vote to the edge phase register.
   * The same padding with 35 % utilisation and a density of 0.55: global routing stopped on congestion (GRT-0116) after the repair on its routes.
   * met1 at 0.8 in global routing: 1,844 violations and 1287 CPU s, setup missed by 0.126 ns at ss_n40C_1v60 from OVERRIDE_CODE to the edge phase register.
   * met1 at 0.8 with the padding in detailed placement only: the hold repair after clock tree synthesis ended at -0.216 ns, and setup missed by 1.704 ns at ss_n40C_1v60 from d to the first early flags.

   Each change moved the repair on the global routes, which ended between -0.36 and -1.10 ns on those routes' estimate against -0.194 ns, while the routed slack at ss_n40C_1v60 had 0.055 ns in hand. The flow now keeps the placement and the repair and routes the guides for detailed routing again with met1 at 0.8 (*Receiver logic*, Flow).

Interpolator layout
-------------------

The failures below were met while drawing layout/pi.tcl. All but the last were found by Magic's DRC or the kit's KLayout deck in ``signoff run signoff/pi.toml``.

Earlier cells painted over
   Magic's ``load`` read the previous run's ``pi.mag`` and the new wiring landed on top of it, leaving old vias in place (3,460 DRC errors). The script now deletes the earlier ``.mag`` files before it draws.

Bare via boxes
   Vias painted as bare cut boxes broke the enclosure rules (via.5a, met2.5, via2.4a, met3.4) in about 3,500 places. Each via is now the kit's minimum cut with the metal overlap that the rules ask for on each side.

Metal3 pads too small
   The metal3 pads of the via stacks under via3 broke the metal3 minimum area (met3.6). They are now 0.5 µm square.

Tap ring notches
   Notches where the substrate-tap strips met at the corners broke diff/tap.1 and li.3. The strips now run from corner to corner.

MIM capacitors near other metal3
   The 12 by 12 µm output capacitors sat within 1.34 µm of the outp bus and of the riser pads (capm.11). They moved up and outward.

Metal4 notch at the capacitor plate
   A 0.2 µm notch between the metal4 strap and a capacitor's top plate broke met4.2 and met4.5b. One solid metal4 block now runs from the riser into the plate.

N diffusion far from a p tap
   The middle of the pair row lay more than 15 µm from a substrate tap (LU.2). The taps between the unit columns now reach up to the switch gates.

Risers on a 2.4 µm pitch
   At a 2.4 µm pitch the pair row's tail risers would have met the switch drain risers on metal2. The floorplan showed it before anything was drawn. The pair row uses a 2.25 µm pitch from x = 26.5 µm, so it sits 3.1 µm left of the cell's centre line, still symmetric about its own centre.

Extracted interpolator
----------------------

The drawn interpolator alone steps too far at ff_cold
   In ``signoff run signoff/pi.toml`` the extracted interpolator, driven by one clock buffer on each input, stepped 52.7 ps at ff_cold against the limit of 50, in the middle of each quadrant. In the lane each buffer drives both interpolators, so their edges are slower, and the same cell steps at most 43.3 ps. Three changes to the product were tried first. A larger output capacitor in the clock buffer slows the edge for one load: 10 µm square in place of 8.5 gave 35.8, 45.1, 39.5 and 45.4 ps at tt, ss_hot, ss_cold and ff_cold, but in the lane the slower edges narrowed the clock pulse after a code step at ss_cold to 378.7 ps (pi_step, limit 400). 11.5 µm gave 38.8 ps at ff_cold but 47.6 at ss_hot. With 10 µm and the c2mos feedback resistors halved the narrowest pulse was 392.9 ps over the three worst rounds, still short. The cause was the bench: no clock buffer of the lane drives one interpolator alone. The cell bench now hangs the second interpolator, held 8 codes ahead as in the lane, on the same four buffers, and the cell steps 39.5 ps at tt and 40.5 ps at ff_cold (``signoff sim signoff/pi.toml pi_cell --corner ff_cold,tt``). The buffer keeps 8.5 µm.

Wire resistance narrows the clock pulse
   The lane and both configurations take the extraction's wiring capacitance only. Extracted with wire resistance too, the interpolator alone steps 48.2 ps at ff_cold, within its limit, but with that netlist in both positions of the lane the narrowest clock pulse over pi_step's three worst rounds at ss_cold reads 383.6 ps against 404.2 ps with capacitance only (limit 400). The extraction with resistance costs about 8 times the CPU of the cell. The lane stays on capacitance only, and the pending list carries the finding until the c2mos follows a code step faster. Those runs predate the DC-coupled c2mos and held the edge interpolator still. On the present bench, with both interpolators stepping across every quadrant boundary, the same rounds at ss_cold read 391.6 ps with wire resistance against 408.9 ps with capacitance only (``make pi-step-rc`` at commit dd9ebdd), on clk_d as the data code steps from 30 to 31.

Longer unit mirrors did not restore the step's spread
   Between commits d73879b and db22ce3, which moved the unit mirrors from L = 1 µm to 0.5 µm and trimmed the reference's outputs to 100 µA, the number of 30 mismatch seeds whose largest step exceeds 50 ps at ss_hot rose from 5 to 11 (``make pi-mismatch``, extracted interpolator). The mirrors were then drawn at L = 1 µm with twice the width, four 5 µm fingers against a W = 8 µm, L = 1 µm bias diode, which keeps the ratio of 2.5. The cell passes DRC, LVS and its rows in ``signoff run signoff/pi.toml`` at commit e275c72. The same run of ``make pi-mismatch`` at that commit reads a largest step of 45.77 to 52.82 ps, mean 49.87 ps and sigma 1.51 ps, with 16 of 30 seeds over 50 ps, against a mean of 49.69 ps, sigma 1.65 ps and 11 seeds at commit db22ce3. The spread barely moved, so the unit mirrors are not the main source of the step's mismatch, and the mean rose. The headroom fell too. The pi bench at ss_hot (``signoff sim signoff/lane.toml pi``, extracted interpolator) reads 60 mV of settled Vds less Vdsat on both interpolators' mirrors at commit e275c72 against 71 mV at commit f103f75, and 38.7 mV below Vdsat during a handover against 29.0 mV. The mirrors stay at L = 0.5 µm.

Crossed corners
---------------

The runs of ``make crossed-runs`` at commit 80f940b put each block's shortest bench at six corners that cross process, supply, temperature and the resistor and capacitor corner in ways that the locked corners leave out (schematics, the interpolator extracted). Their figures are in the sweep record *Crossed corners*.

Termination outside 45 to 55 Ω at every crossed corner
   The termination reads 41.9 Ω with ss transistors, low resistors and -40 °C, and 59.2 Ω with ff transistors, high resistors and 125 °C, against 42.1 to 59.0 Ω over the locked corners. The poly legs follow the resistor corner and the temperature, and the transistor corner and the supply move them by less than 0.5 Ω, so no crossing adds much to the locked spread. Open, as at the locked corners: only a trim of the poly legs can hold the stretch row.

Sign-off runs
-------------

Block runs shared between benches
   The lane, model and pi benches of one sign-off run shared their block simulations through a folder of the run, so that each block deck ran once at a corner. That breaks the project's rule that benches share no results and that no script writes a cache: a bench's figures then depend on which bench reached a deck first, and a bench run alone differs from one run beside the others. The sharing was removed, and every bench simulates its own blocks again. The sign-off run costs about 20 CPU minutes more (model about 12, pi about 8, in the last run that did not share).

Logic bench stopped on a figure that a failed case left out
   With early and late swapped in rx_bbpd, the loop-latency case failed before it recorded a latency, and the bench stopped with "no figure recorded for loop_latency_clocks" in place of counting the 17 failed cases. A crash catches no fault. The bench now prints the failures and leaves out only the figure that its failed cases did not record, so that row has no value and fails on its own.


Solver settings
---------------

A step limit or tolerance chosen to save CPU is checked by running its bench again at half the step limit and a tenth of each tolerance that the deck's own options set (``--at solver_check=1``). ``make converge`` records that comparison for every such bench at tt and ss_cold (the sweep record *Convergence of the solver settings*). The lane runs below are the transistor lane's transient alone, on one set of block runs at each corner, with the extracted interpolator and schematics elsewhere.

Lane step limit of 40 ps
   The lane ran at a 40 ps step limit with reltol 2e-3, vntol 1e-4, abstol 1e-9 and chgtol 1e-13, chosen on a 150 ns lane at tt against 20 ps alone. Against its check it moved the eye width by 4.1 ps and the data instant from the eye's highest point by 15 ps at tt, and at ss_cold the width by 37.4 ps (416.0 against 453.4 ps) and the data instant from 58 to -88 ps (both read on the 1 ps grid below). With these tolerances ngspice keeps its long steps across the c2mos and demux edges of about 40 ps, so each edge lands between coarse points. At 15 ps the check moves the eye height by at most 3.1 mV, the width by 1.1 ps and the data instant by 2 ps at both corners, and the lane transient at tt took 464 CPU s against 380 s at 40 ps (trial runs side by side on a loaded machine). 20 ps failed at ss_cold, where the data instant moved by 132 ps. The lane now runs at 15 ps with the same tolerances.

Eye's highest point read on the width's grid
   The lane read the eye's highest point on the 5 ps grid of its width scan. The top of the eye is flat within about 1 mV over 30 ps, so two runs at ss_cold whose highest point lay at -88 ps read -90 and -85 ps, a move of 5 ps from the grid alone. The highest point is now searched on a 1 ps grid.

Two shoulders on the eye's top
   The eye dips by about 30 mV at the data instants, so its top has a shoulder on each side. At ss_cold with the 15 ps step limit they stand at 625.3 mV (42 ps before the instant) and 625.4 mV (88 ps after it), and at 20 ps the earlier one was higher, which moved the data instant from the eye's highest point by 132 ps against the check. The figure follows whichever shoulder is higher, so a change of a fraction of a millivolt anywhere in the lane can move it as far. At 10 ps the shoulders stand 3.2 mV apart. On the lane with the DC-coupled c2mos (commit 86fbc91, make converge's runs), the highest point at ss_cold read 43 ps at 15 ps and 36 ps in the check, a move of 7 ps against 3. The convergence check therefore reads the data instant from the middle of the eye (``sample_from_eye_middle_ps``), half way between the two offsets where the eye height falls to zero, which the steep sides of the eye set. That search spans a whole UI each side of the instant, because a data instant 100 ps from the middle clipped the earlier side at half a UI. The highest point is still printed, and no row holds either figure.

Longer step limits against the CPU budget
   To bring the sign-off run nearer its 100 CPU minutes, make converge ran on commit f17b4d2 with the lane at 20 ps, the clock-path decks at 12 ps and pi_step at 12 ps. The lane's eye height at ss_cold moved by 5.4 mV against its check (tolerance 5 mV), and the pi bench's code 29 by 0.97 ps at tt and 1.0 ps at ss_cold (tolerance 1 ps). The lane now runs at 18 ps, the clock-path decks at 11 ps and pi_step at 12 ps, which a second run holds within every tolerance (pi_step's narrowest pulse moved by 0.7 ps at ss_cold in both runs).

Device bypass and a tighter truncation tolerance
   Trial runs of the first 40 ns of pi_step at tt, outside the bench. ngspice's ``bypass=1`` took a fifth less CPU, but moved the divider's clk250 edges by up to 31 ps against the run without it, so it is not used. ``trtol=1`` with a step limit of 20 or 50 ps took as much CPU as 10 ps and moved the clock edges by up to 3.6 and 13.4 ps against a run at 5 ps, where 10 ps moved them by 0.7 ps. ``trtol=2`` with 30 ps took 30 % less CPU but moved them by up to 9.2 ps.

Both round patterns of pi_step in one simulation
   To share one operating point and one start and tail, both round patterns were run as two copies of the clock path in one deck at tt. It took 150 CPU s against 118 s for two simulations of one pattern each, because the two copies' control edges, 31.25 ps apart, shorten each other's time steps. The bench runs each pattern on its own.


Lane eye and latency
--------------------

Model eye width searched half a UI from the transistor eye's middle
   The lane measured the model's eye width about the transistor eye's middle and searched half a UI each side for its closures. The PRBS7 eye at tt is about 465 ps wide, so a model eye that sits more than about 18 ps from the transistor eye closes outside that search, and the bench can stop with "eye does not close within half a UI of the instants" on a lane that has decoded every bit. In the lane bench at tt at commit 583d95a, at the lane's own transmitter phase and 200 ps later, the model eye's closures lay -243.5 and 223.0 ps (-242.0 and 223.5 ps) from the transistor eye's middle, so 6.5 ps of the search was left. The width search now reaches a whole UI each side, and an eye that stays open that far fails as such. A unit test moves the transmitter across a whole UI on the tt pulse of ``tests/cases`` with the transistor eye 19 ps behind the model's, where the half-UI search failed at every phase.

Pad-to-word rows on the median demux delay
   ``pad_to_word4_ns`` added the median delay from a load edge to the demux outputs, 311.2 ps in the lane at tt, where the slowest output took 328.8 ps. The row now adds the slowest. The pad-to-word row added the lock run's word time of 4.001 ns, while the logic bench reads 4.060 ns. Both are one clk250 period plus the clk125 skew that the testbench harness gives, the corner's own skew held 1 ps behind clk250 in the lock run and a default of 60 ps in the logic bench, where the divider's clk125 leads by 12.6 to 18.0 ps. The lane now also runs the logic bench's word cases in Icarus at the corner's skew and adds the worst of those and the lock run's.

Jitter tolerance and spread-spectrum tracking
---------------------------------------------

These were met in the model's jitter tolerance, BER estimate and spread-spectrum run. The figures are from the model bench (``signoff sim signoff/lane.toml model``) at the corner given, on a schematic lane with the extracted interpolator, before at commit 583d95a and after with the change that adds this note.

Tolerance from one seed and one coarse step
   The search bisected 0 to 4 UIpp in 7 steps on one noise seed with the edge samplers at zero offset, so every result was a multiple of 1/32 UIpp and a seed that happened to pass set the figure. Near 1.6 UIpp the loop is at its slew limit and the pass turns on the noise. An amplitude now passes only when each of seeds 1 to 4 passes with both edge samplers at +30 mV and at -30 mV, over at least 8 SJ periods (1000 words at 1 MHz), and the bisection resolves 4/512 UIpp. At tt jtol_uipp went from 1.562 to 1.531 UIpp and at ss_hot from 1.625 to 1.5 UIpp. The worse sign differs between seeds (at tt, +30 mV for seeds 1 and 2 and -30 mV for seeds 3 and 4), so both signs are run.

A seed's own tolerance above one of its failures
   At ss_hot the first revision gave seed 2 a tolerance of 1.562 UIpp from its own bisection, although the search over every seed had seen seed 2 fail at 1.508 UIpp. The pass is not monotone in amplitude near the slew limit. Each seed's tolerance is now the highest amplitude known to pass below the lowest one known to fail, from every run made for any search.

BER estimate held at 1e-40
   The bathtub was linear and the printed estimate was clamped at 1e-40, so ber_log10 and ssc_log10_ber read -40 at every corner. The bathtub, the jitter average and the average over the loop's sampling instants are now sums of logarithms. The jitter average had also cut the Gaussian at 7 sigma, which deep in the eye drops the rare large excursion that sets the estimate, so the jitter kernel now spans the whole grid. ber_log10 at tt reads -8209.

Spread-spectrum run started in track
   The spread-spectrum row ran 600 words about the turn of the spread with the loop in track and its integral preloaded with the frequency of that moment, so it never saw acquisition. From reset at the slowest point of the spread, locked asserts at 1.27 µs at tt and the loop then slips 7 UI over 1.1 µs while the integral builds, which puts ssc_log10_ber at -3.1 over the period after locked.

Slips read from the launch index under a deep spread
   The first slip count rounded the plant's launch index of each data instant, which drifts under a spread by up to about a UI, so the count flipped between two bits 28 µs into a run whose sampling instants stayed within 90 ps of the lock point. The bit read is now found among a few bits either side of the launch index, as the sampling delay already was.

Grid check that never failed
   The bathtub's check for a uniform grid of delays used numpy's default absolute tolerance of 1e-8, which a grid in seconds always met. It now compares relative steps only.

Model noise and aperture window
-------------------------------

Window search ran one step a pass
   The first window search ran its bisection inside a ``repeat $&runs`` nested in the loop over the passes, and every pass ran once and printed no window. ngspice reads a repeat count inside a loop once, before the loop starts, when ``runs`` still held 1. The runs of each pass are now counted by a ``while``.

Early side of the window past its bracket
   The window search first took the 90 % point within 30 ps before the aperture's bracket. At tt the point lies 31 ps before the aperture (the sampling function's early tail is longer than its late one), so the far end decided like the near one and the pass failed. Each side now walks on by 30 ps while its far end decides as its near end, up to four times, then bisects to within 2 ps. The sampler timing testbench at tt (schematic) reads a window of 56.2 ps this way, and 57.1 ps bisected to within 1 ps from a 120 ps bracket.

c2mos pair slope read on the wrong edge
   The first edge run read the c2mos pair as x - y, which falls on the edge where pdp - pdn rises, so its rising crossing belonged to the other clock edge. The run now reads y - x, which rises with pdp - pdn, the edge at which the noise testbench holds the path.

Edge clock path
---------------

The runs below are the model and pi benches at commit da0bdc4, with the extracted interpolator and schematics elsewhere.

Edge interpolator measured on a stand-in load
   The clock-path sweep ran the edge interpolator into 5 fF and no c2mos and read only clk_d and clk_db, and the model gave the edge interpolator the data code table and the data duty cycle. The sweep now carries the edge c2mos, both edge samplers and the 20 fF wires of clk_e and clk_eb, and reads clk_e and clk_eb in every window. clk_e rises 16.3 to 17.6 ps ahead of clk_d at the same code at tt and 21.1 to 23.2 ps ahead at ss_cold, because clk_d also drives the demuxes, the divider and the retiming flip-flops. The duty-cycle distortion of clk_e is 0.6 ps at tt and 1.8 ps at ss_cold, against -10.7 and -14.4 ps for clk_d. The model had placed clk_e up to 17.6 ps late at tt and 23.2 ps late at ss_cold, and clk_eb up to 6.4 and 7.0 ps late. The edge sample of code c+8 now stands up to 19.1 ps (tt) and 25.6 ps (ss_cold) from a quarter cycle after its data sample, against 2.6 and 4.4 ps when the data table stood in for both, and the budget's spacing line grew from 5.1 to 38.2 ps at tt and from 8.7 to 51.2 ps at ss_cold. The jitter tolerance moved from 1.562 to 1.625 UIpp at tt and from 1.594 to 1.531 UIpp at ss_cold.

Capacitor in place of the edge samplers
   To save CPU, each edge sampler was replaced by 11.9 fF, the 21.3 fC that one draws per clock edge at tt. The edge delays moved by 0.29 to 0.33 ps at tt but by 0.60 to 0.65 ps at ss_cold, over the 0.5 ps allowed, so the sweep keeps the real samplers.

Loop gains
----------

These were met in the model's runs from reset at a constant -5000 ppm and through a whole spread-spectrum period after locked, on the model bench's plants at commit d207bde with the registers changed, and in the flow bench (``signoff sim signoff/lane.toml flow``).

Locked before the integral had settled
   With KI at 2 and LOCK_WORDS at 128, locked asserts at 1.15 µs at -5000 ppm, but the integral needs until 5.37 µs to come within 10 % of the 328 that the offset holds, and 24 UI slip after locked, the last at 3.42 µs (tt). KI at 6 with LOCK_WORDS at 384 settles the integral by 2.0 to 2.9 µs, asserts locked at about 3.26 µs and leaves no slip after it at any of the four corners on seeds 1 to 4 and 7, with ssc_log10_ber at -4263 or below and the 1 MHz tolerance at 1.617 UIpp or more. KI at 8 locked sooner but rippled within 16 of the step clamp, and KI at 12 ran away at ±5000 ppm.

New reset constants moved the logic's timing
   KI's reset value also sets three constants inside the loop filter (the copy of KI and the registered sum and difference of KI and KP_TRK), and with KI at 6 ABC mapped the vote and step paths differently. The flow bench at that RTL read -0.304 ns of setup slack at ss_n40C_1v60, from bbpd.second_early[1] to pi_ctrl.edge_set_held[2]. The gains stay at KI 2 and LOCK_WORDS 128, and ssc_tracking stays in ``signoff/pending``. Left to try is the register's reset value alone with the loop filter's constants unchanged, which ``make sta`` times exactly as before, but under which the loop's copy of KI reads 2 until the first clk125 edge after reset.
