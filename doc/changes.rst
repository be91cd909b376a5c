Changes forced by SKY130
========================

The lane recovers 2 Gb/s with a half-rate bang-bang loop. The loop's only actuators are two current-mode interpolators on a 1 GHz quadrature clock, and it closes through rx_logic in the kit's standard cells. On SKY130 the interpolator had to step coarsely and switch slowly, the logic needed more than one word clock to answer an edge sample, and the loop gain follows from both. Unless a figure names another source, it comes from the clean-clone run of ``.ci/run`` at commit 1090de9 under ``taskset -c 0,1``, which ran ``signoff run`` on ``signoff/lane.toml`` and ``signoff/pi.toml`` at all four corners with the drawn interpolator's extracted netlist in both positions of the lane. The schematic figures of the section Schematic to extracted come from the same benches with the schematic interpolator, run once outside CI at an earlier commit.

Interpolator steps
------------------

Each interpolator has 32 codes in a 1 GHz cycle, so one step is 31.25 ps, a sixteenth of the 500 ps UI. Eight units of 250 µA are steered between an I pair and a Q pair whose clocks are 250 ps apart, and sel_i and sel_q pick the quadrant. The summed output moves linearly with the weight only when the input edges are slow against the 250 ps spacing and the pairs share their current rather than switch it. On the kit's devices, with fast edges and pairs that switched fully, the first interpolator gave steps of 19 to 45 ps (*Design failures*, Clock path). An error of up to 14 ps is most of the 15.6 ps step of a grid twice as fine, so the lane keeps 32 codes and makes them even by shaping the clock.

Slow-edge clock shaping
-----------------------

Every edge that reaches the interpolator is slowed on purpose:

- The clock buffer ends in a 0.85 kΩ resistive divider and a MIM capacitor, which with the inputs of the two interpolators that it drives sets a slow edge. At tt its output rises in about 370 ps (10 to 90 %), more than a third of the period, and swings between about 1.45 and 1.75 V, which leaves the tails their headroom (a 12 ns run of the pi bench's deck with the extracted interpolators).
- That 0.35 V swing switches only about 60 % of each pair's current, which keeps the interpolation close to linear.
- Each output carries a 300 fF MIM capacitor beside its load resistor (356 Ω at tt). The resulting 130 ps output pole smooths the summed currents and evens out the steps within each quadrant.
- Each unit's two steering gates have their own drivers, which rise through 16 kΩ and fall through 47 kΩ into about 25 fF. The gate being turned on leads the one being turned off, so a handover never leaves both switches off. It takes about 190 ps (10 to 90 %) even at ff_cold, the fastest corner. A plain RC on the gates handed a unit over in 19 to 40 ps and left both switches off for a moment.
- A pair's sign changes only on the update after its weight has reached zero, so a step across a quadrant boundary takes two updates.

Without the slow handover and the two-update rule, a code step that lands just after an output crossing can make a runt of up to 62.5 ps, which the divider counts (*Design review*, DR8). With them the pi bench finds every corner monotonic on the extracted interpolator, with the largest step between 37.3 and 41.9 ps (limit 50) and INL between 2.45 and 4.57° (limit 20). In the run at commit 1090de9 the pi_step bench, which then stepped the data interpolator only, by ±1 and ±2 at 32 instants of the cycle, found the narrowest clock pulse between 436.9 ps (tt) and 444.9 ps (ss_hot) (limit 400) with no divider slip. The bench now steps both interpolators at each update, as the logic does, and reads clk_e and clk_eb as well, over 16 rounds. In the clean-clone run at commit 285830d, at a 10 ps step limit, it read 418.7, 415.8, 409.3 and 433.4 ps at tt, ss_hot, ss_cold and ff_cold with no slip, after the update that takes the data code from 0 to 30 and the edge code from 8 to 6 (*Design failures*, Edge interpolator held while the code stepped). It now also crosses the sign changes at 16 and 24 in a second round pattern, and each pattern runs 8 rounds in its own simulation. In the clean-clone run at commit 1dabc77, at the present 12 ps step limit, it reads 418.4, 408.8, 406.7 and 432.6 ps at tt, ss_hot, ss_cold and ff_cold with no divider slip. The narrowest pulses follow the update from data code 0 to 30 (edge 8 to 6) at tt and ff_cold and the update from 16 to 14 (edge 24 to 22) on clk_e at ss_hot. At ss_cold the narrowest is a high pulse of clk_d that starts 0.03 ns after the update from 30 to 31 (edge 6 to 7). In the runs before the DC-coupled c2mos, which read 402.8 ps at ss_cold, the narrowest pulses there follow the +1 step from code 6 to 7 that comes 1.5 ns after the -2 step from 8 to 6, and they are low pulses that start 0.19 to 0.28 ns after it.

The price is a clock that follows a new code slowly. The first edge of the interpolator output that has moved half a step comes 1.2 to 2.7 ns after the update, and the output settles within 0.4 ps about 3 ns after it. The c2mos adds its 0.20 to 0.41 ns of delay and, since it was DC coupled, no creep of its own, so the clock-path sweep reads each code 3 ns after its update (*Design failures*, Clock crept after a code step). The loop model takes the delay from the control register to the sampling clock from each corner's own clock-path run, so the loop figures below include it.

Loop latency
------------

Loop delay sets the bang-bang dither and the tracking error, so the logic answers an edge sample as early as the kit's standard cells allow. A flat vote over 16 transitions, the loop step and the code decode in one 8 ns clk125 cycle take 11 to 13 ns at ss_100C_1v60 with a 5 % derate. A second pipeline stage would land the code at clk250 edge k+5, past the specification's limit of 4 clk250 cycles (*Design review*, DR1).

rx_logic therefore counts early minus late on each 8-bit half-word at clk250, and decodes the three possible next control sets (down, hold and up) in the clk125 cycle before the vote, so the vote only selects one. The pair counts are registered as the half-word enters, because the demux word settles only about 2 ns before the edge that takes it. An edge bit that enters at clk250 edge k reaches the control register at the clk125 edge that trails clk250 edge k+3 at the latest. The logic bench (``loop_latency`` case, RTL in Icarus) measures 4 clk250 cycles from edge bits entering to the new control set, the limit.

The routed logic meets setup with 0.107 ns at ss_n40C_1v60 and 0.442 ns at ss_100C_1v60 (flow bench in the clean-clone runs at commits 285830d and 1dabc77, which read the same slacks), after the loop path was revised, the step candidates were restructured and ABC was set to map for 3 ns (*Design failures*, Logic timing). The worst setup path runs from deser.toggle to bbpd.first_last at ss_n40C_1v60, and *Receiver logic* (Flow) gives the slack of each path family.

The pair registers added one clk250 cycle to the loop, which went from 3 to 4 cycles, and the model's loop follows the RTL. The table compares the model bench of the clean-clone run at commit 0e9ba18, at a latency of 3, with that of the run at commit 91b1f40, at 4, both on the extracted interpolator. The clock-path figures are the same in both runs, and the other lines of the timing budget moved by at most 3.3 ps (the ISI at ss_hot, on the channel's new ladder), so the loop's tracking error carries nearly the whole change in margin.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure (model)
     - Latency
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Loop tracking error at 1 UIpp and 1 MHz, ps pp
     - 3
     - 146.5
     - 174.0
     - 223.1
     - 155.6
   * -
     - 4
     - 163.9
     - 245.5
     - 227.5
     - 170.5
   * - Jitter tolerance at 1 MHz, UIpp (at least 1)
     - 3
     - 1.625
     - 1.625
     - 1.625
     - 1.594
   * -
     - 4
     - 1.594
     - 1.594
     - 1.594
     - 1.594
   * - Margin to 500 ps, ps
     - 3
     - 233.8
     - 175.5
     - 149.4
     - 217.7
   * -
     - 4
     - 216.8
     - 107.3
     - 145.0
     - 202.9
   * - Lock time, worst of 32 start phases, µs (stretch, at most 4)
     - 3
     - 1.173
     - 1.189
     - 1.189
     - 1.172
   * -
     - 4
     - 1.221
     - 1.213
     - 1.237
     - 1.228

The tracking error grew by 17.4, 71.5, 4.4 and 14.9 ps pp at tt, ss_hot, ss_cold and ff_cold. It grew most at ss_hot, which also has the longest delay from the control register to the clock (3161 ps), and the margin there fell from 175.5 to 107.3 ps. The jitter tolerance at 1 MHz fell by 0.031 UIpp at tt, ss_hot and ss_cold and now reads 1.594 UIpp at every corner, above the limit of 1. The worst lock time grew by 0.024 to 0.056 µs.

The DC-coupled c2mos then moved the loop figures again. The table compares the run at commit 91b1f40, with the AC-coupled c2mos, with the run at commit 1090de9, both at a latency of 4 on the extracted interpolator. The control-to-clock delay comes from each run's pi bench, and the other rows from its model bench.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - c2mos
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Delay from the control register to the clock, ps (pi)
     - AC coupled
     - 2540
     - 3161
     - 2962
     - 2157
   * -
     - DC coupled
     - 2513
     - 3005
     - 3043
     - 2102
   * - Loop tracking error at 1 UIpp and 1 MHz, ps pp (model)
     - AC coupled
     - 163.9
     - 245.5
     - 227.5
     - 170.5
   * -
     - DC coupled
     - 221.0
     - 217.2
     - 182.8
     - 177.4
   * - Jitter tolerance at 1 MHz, UIpp (at least 1)
     - AC coupled
     - 1.594
     - 1.594
     - 1.594
     - 1.594
   * -
     - DC coupled
     - 1.562
     - 1.625
     - 1.594
     - 1.594
   * - Margin to 500 ps, ps
     - AC coupled
     - 216.8
     - 107.3
     - 145.0
     - 202.9
   * -
     - DC coupled
     - 162.7
     - 140.8
     - 191.7
     - 197.6
   * - Lock time, worst of 32 start phases, µs (stretch, at most 4)
     - AC coupled
     - 1.221
     - 1.213
     - 1.237
     - 1.228
   * -
     - DC coupled
     - 1.221
     - 1.213
     - 1.213
     - 1.228

Each c2mos draws 1.17 mA at tt against 0.71 mA for the AC-coupled inverters (clock-path runs at tt and ss_hot at commit f3cc782), which accounts for about 0.8 pJ/bit of the lane's energy at tt, now 11.16 pJ/bit against 10.35. The control-to-clock delay fell at tt, ss_hot and ff_cold and rose by 81 ps at ss_cold. Most of what remains is the interpolator's own steering network, whose gates cross about 1.2 to 1.6 ns after the control edge, and the drawn cell keeps it (*Design failures*, Clock crept after a code step). The tracking error rose by 57.1 ps pp at tt and 6.9 ps pp at ff_cold and fell by 28.3 at ss_hot and 44.7 at ss_cold, so the smallest margin to 500 ps is now 140.8 ps at ss_hot against 107.3. Jitter tolerance at 1 MHz reads 1.562 to 1.625 UIpp, and the worst lock time 1.213 to 1.228 µs.

The tracking error follows the shape of the code delays more than the control-to-clock delay. On the saved tt plant of the model bench at commit f3cc782, the earlier code delays alone bring it back to 164.7 ps pp, and a control-to-clock delay set anywhere from 0.5 to 3.0 ns gives 169 to 223 ps pp with no trend (the model's loop rerun on the bench's saved plant, outside CI).

Loop gain
---------

With 31.25 ps codes that land 1.1 to 1.4 words after the sample they answer, the step size sets the largest line of the timing budget. One-code steps landing 1.4 words after the sample give about 250 ps pp of tracking error at 1 UIpp and 1 MHz, half a UI (*Design review*, DR2). The loop therefore counts its phase in 1/256 of a code and takes half-code proportional steps in track, so the code itself moves on about every other vote in one direction. The architecture plan budgets 170 ps pp for this line with half-code steps (Budgets). The gain registers reset to the values below, and *Receiver logic* (Loop filter) gives the arithmetic. You can write other gains through the register port, but every loop figure here holds for the reset values only.

.. list-table::
   :header-rows: 1
   :widths: 18 14 18 50

   * - Register
     - Reset, 1/256 code
     - Step
     - Reason
   * - KP_ACQ
     - 512
     - 2 codes a vote
     - Acquire at the largest step that the loop filter allows in one word
   * - KP_TRK
     - 128
     - half a code a vote
     - Hold the tracking error near the 170 ps pp budget
   * - KI
     - 2
     - 1/128 code a vote
     - The integral, held within ±511, carries up to 2 codes a word, which covers a 0.5 % down-spread (about 1.3 codes a word)

The model's loop, bit-true to the RTL with its latency of 4 clk250 cycles, gives a tracking error at 1 UIpp and 1 MHz of 219.9, 233.3, 199.9 and 191.4 ps pp at tt, ss_hot, ss_cold and ff_cold in the clean-clone run at commit 1dabc77. Every corner exceeds the 170 ps budget, by 49.9, 63.3, 29.9 and 21.4 ps. The margins to 500 ps are 125.8, 64.5, 122.7 and 158.5 ps, against 162.7, 140.8, 191.7 and 197.6 ps in the run at commit 1090de9. Most of that loss is in other lines of the budget. The aperture window (46.8 to 77.3 ps) now stands where the aperture delay stood (23.7 to 38.5 ps in the run at commit 5bab030), and the edge-to-data spacing takes the edge interpolator's own code table, 21.7 to 33.7 ps pp (*Design review*, R3-1 and R3-5). The tracking error itself fell by 1.1 ps pp at tt and rose by 16.1, 17.1 and 14.0 ps pp at ss_hot, ss_cold and ff_cold. Jitter tolerance at 1 MHz, the worst of seeds 1 to 4 with the edge samplers at plus and minus the offset measured at the corner (21.3 to 22.9 mV), is 1.461 to 1.562 UIpp (limit 1), and the worst lock time over 32 start phases is 1.213 to 1.229 µs. In the lane's lock runs of rx_logic on each corner's model, the data code dithers over 4 codes at tt, ss_hot and ss_cold (28 to 31, 23 to 26 and 6 to 9) and over 3 at ff_cold (1 to 3).

KI also sets how fast the integral takes up a frequency offset, and at 2 it is slow against LOCK_WORDS. From reset at a constant -5000 ppm, the bottom of the 0.5 % down-spread, locked asserts at 1.15 to 1.26 µs, but the integral stays within 10 % of the value that the offset needs only from 3.66 to 4.86 µs on, and the loop slips 10 to 21 UI after locked. Over a whole spread period after locked, the BER estimate reads -3.28 to -2.90 against the stretch limit of -12. KI at 6 with LOCK_WORDS at 384 settles the integral before locked and leaves no slip after it in the model, but with those reset values the routed logic missed setup by 0.304 ns at ss_n40C_1v60. The reset values therefore stay at KI 2 and LOCK_WORDS 128, and the spread-spectrum row stays open (*Design failures*, Loop gains).

Schematic to extracted
----------------------

The interpolator is drawn by a Magic Tcl script from the kit's device generators (``layout/pi.tcl``). The cell measures 93.0 × 120.5 µm and holds the schematic's 148 devices. Its extraction carries 520 fF of wiring capacitance, where the schematic estimated 30 fF of wire loads on four nodes (5 fF on each output and 10 fF on each tail). The lane and its benches take the extraction's capacitance only, without wire resistance. The specification binds monotonicity, INL, the largest step and the eye height at the slow corner on the extracted cell. The table gives each figure with the extracted cell in both positions of the lane (the clean-clone run at commit 91b1f40) beside the same benches with the schematic interpolator (``signoff run signoff/lane.toml`` once outside CI at an earlier commit, 97.2 CPU minutes). The shift is the extracted figure less the schematic one. The schematic run had the channel's earlier ladder and a loop latency of 3, so the eye height's shift also holds the new ladder, and the model's shifts the latency of 4 as well (Loop latency). The interpolator and clock-path figures of the extracted cell are the same as in the earlier clean-clone runs. This section keeps the run at commit 91b1f40, which had the schematic run's AC-coupled c2mos and solver settings, and the datasheet gives the extracted figures of the run at commit 1090de9.

What the drawn cell changes:

- The wiring slows each code's settling. The delay from the control register to the clock grows by 200 to 520 ps, and the clock-path sweep read each code 6 ns after its update, where 5 ns was enough for the schematic, until the c2mos was DC coupled (*Design failures*, Clock crept after a code step).
- The steps are less even at tt and the slow corners (largest step up by 2.4 to 6.5 ps, INL up by 1.3 to 2.4°) and more even at ff_cold. Every interpolator row of the lane is still met, the closest being the largest step at ss_hot, 43.3 ps against 50.
- The narrowest clock pulse while the code steps falls by 17.9 ps at ss_cold to 402.8 ps, 2.8 ps above its limit of 400.
- At the same loop latency of 3, in the clean-clone run at commit 0e9ba18, the extracted cell took the loop's tracking error at ss_cold from 170.8 to 223.1 ps pp. The model's loop takes the code delays and the control-to-clock delay from the corner's own clock-path run, and there the extracted cell reads 2962 ps of control-to-clock delay against 2635 and a largest step of 40.7 ps against 34.2. With the latency of 4 as well, the tracking error at ss_cold is 227.5 ps pp and the margin to 500 ps 145.0 ps, against 211.1 on the schematic run.
- The eye height moves by at most 10.1 mV at any corner (ff_cold), and no bit or edge error appears.
- The drawn cell on its own bench (``signoff run signoff/pi.toml``), driven from the lane's four clock buffers with the second interpolator held 8 codes ahead on them as in the lane, steps 39.5 to 47.3 ps in the run at commit 91b1f40 and 39.7 to 47.5 ps in the run at commit 1090de9, worst at ss_hot, within the limit of 50 at every corner. With one interpolator on each buffer it stepped 52.7 ps at ff_cold in the clean-clone run at commit 0e9ba18, because the lighter load gave faster edges than any buffer of the lane sees (*Design failures*, Extracted interpolator).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure (bench)
     - From
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Monotonic over 32 codes (pi)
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
   * -
     - shift
     - none
     - none
     - none
     - none
   * - INL, degrees (pi)
     - schematic
     - 0.72
     - 2.06
     - 1.58
     - 4.09
   * -
     - extracted
     - 2.06
     - 4.46
     - 3.04
     - 1.96
   * -
     - shift
     - +1.34
     - +2.40
     - +1.46
     - -2.13
   * - Largest step, ps (pi)
     - schematic
     - 34.1
     - 38.3
     - 34.2
     - 39.8
   * -
     - extracted
     - 36.5
     - 43.3
     - 40.7
     - 34.2
   * -
     - shift
     - +2.4
     - +5.0
     - +6.5
     - -5.6
   * - Narrowest clock pulse while the code steps, ps (pi_step)
     - schematic
     - 446.6
     - 427.4
     - 420.7
     - 464.3
   * -
     - extracted
     - 440.8
     - 427.5
     - 402.8
     - 457.7
   * -
     - shift
     - -5.8
     - +0.1
     - -17.9
     - -6.6
   * - Divider slips while the code steps (pi_step)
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
   * -
     - shift
     - 0
     - 0
     - 0
     - 0
   * - Delay from the control register to the clock, ps (pi)
     - schematic
     - 2216
     - 2644
     - 2635
     - 1957
   * -
     - extracted
     - 2540
     - 3161
     - 2962
     - 2157
   * -
     - shift
     - +324
     - +517
     - +327
     - +200
   * - Eye height at the data instants, mVppd (lane)
     - schematic
     - 465.5
     - 645.5
     - 601.3
     - 362.8
   * -
     - extracted
     - 464.8
     - 647.0
     - 596.4
     - 352.7
   * -
     - shift
     - -0.7
     - +1.5
     - -4.9
     - -10.1
   * - Loop tracking error at 1 UIpp and 1 MHz, ps pp (model)
     - schematic
     - 170.9
     - 175.2
     - 170.8
     - 164.3
   * -
     - extracted
     - 163.9
     - 245.5
     - 227.5
     - 170.5
   * -
     - shift
     - -7.0
     - +70.3
     - +56.7
     - +6.2
   * - Jitter tolerance at 1 MHz, UIpp (model)
     - schematic
     - 1.656
     - 1.625
     - 1.625
     - 1.531
   * -
     - extracted
     - 1.594
     - 1.594
     - 1.594
     - 1.594
   * -
     - shift
     - -0.062
     - -0.031
     - -0.031
     - +0.063

Solver settings
---------------

Every long transient runs with a step limit and tolerances chosen to save CPU. ``make converge`` holds each such bench against a run at half its step limit and a tenth of each tolerance that its deck sets (``solver_check=1``), at tt and ss_cold, and the sweep record *Convergence of the solver settings* gives the comparison made on commit f17b4d2 with the present step limits, in which every one of the 178 figures stayed within its tolerance.

The lane's transient used to run at a 40 ps step limit with reltol 2e-3, vntol 1e-4, abstol 1e-9 and chgtol 1e-13. With these tolerances ngspice kept its long steps across the c2mos and demux edges of about 40 ps, so each edge landed between coarse points. Against its check at ss_cold, 40 ps moved the eye width by 37.4 ps (416.0 against 453.4 ps) and the data instant from the eye's highest point from 58 to -88 ps (*Design failures*, Lane step limit of 40 ps). The eye width of 416.0 ps at ss_cold in the run at commit 91b1f40 was therefore mostly the solver's, and the run at commit 1090de9 reads 453.8 ps there.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 50

   * - Bench
     - Before
     - Now
     - Reason
   * - lane, step limit
     - 40 ps
     - 18 ps
     - The check moves the eye height by at most 4.8 mV, the width by 0.9 ps and the data instant from the middle of the eye by 2.5 ps at tt and ss_cold. 15 ps, the limit before, moved them by 2.3 mV, 0.9 ps and 1 ps for a sixth more time points. 20 ps moved the eye height at ss_cold by 5.4 mV (a make converge run on commit f17b4d2, not kept), and in earlier trial runs the data instant from the eye's highest point at ss_cold by 132 ps.
   * - lane, eye's highest point
     - 5 ps grid
     - 1 ps grid
     - The grid alone moved the highest point by 5 ps at ss_cold.
   * - lane, data instant
     - from the highest point
     - from the middle of the eye as well
     - The eye's top has two shoulders within 0.1 mV of each other at ss_cold, and the highest point follows whichever is higher. The middle of the eye is set by its steep sides, and the check compares it (``sample_from_eye_middle_ps``).
   * - pi_step, step limit
     - 15 ps
     - 12 ps
     - With both interpolators stepping, the check at 15 ps moved the narrowest pulse by 1.9 ps at ss_cold (make converge at commit 78ac787). At 12 ps it moves it by 0.1 ps at tt and 0.7 ps at ss_cold, and at 10 ps, the limit before, by 0.2 ps at both.
   * - clock-path decks, step limit
     - 10 ps
     - 11 ps
     - A trial at 15 ps moved 18 code delays at tt by more than 1 ps against its check, and at ss_cold code 4 moved by 1.34 ps within its reading window, so the sweep failed (commit 78ac787). 12 ps moved code 29 by 1.0 ps at ss_cold, at the tolerance (a make converge run on commit f17b4d2, not kept). At 11 ps the check moves every code delay of the pi bench by at most 0.74 ps and of pi_cell by 0.39 ps, and at 10 ps by 0.57 and 0.22 ps. The timing run of the divider and demux takes the same limit.
   * - sampler_offset, threshold search
     - 2 mV a cycle
     - 2 mV a cycle, then 0.4 mV a cycle about the first result
     - With the coarse ramp alone every threshold fell on its 2 mV grid, and one sample of five at ss_cold moved by a whole step against its check (5.97 against 4.04 mV, tolerance 0.5 mV, commit 1090de9). With the fine ramp the check moves each sample by at most 0.36 mV.
   * - demux, step limit
     - 10 ps
     - 20 ps
     - The check moves the clk250 delay by 1.7 ps at tt and at ss_cold. In the trial runs 40 ps moved it by 8.7 ps at ss_cold.

The moves in the check come from the sweep record, and the trial runs are recorded in *Design failures* (Solver settings) and in each bench's own comments. The lane, pi_step and clock-path limits were raised to 18, 12 and 11 ps when CI's budget was the sign-off run's CPU time. The budget is now the wall time of CI, and the CPU minutes are only recorded, but the limits stay where ``make converge`` holds them. The 15 ps step limit cost the lane CPU. Its transient took 2.53 CPU seconds a bit at tt in the run at commit 1090de9, against 0.96 in the run at commit 91b1f40. The trial runs put the step limit's share at about a fifth (464 against 380 CPU s at tt), and the rest of the rise was not traced. CPU time also varies between runs of the same decks: a clean-clone run of ``.ci/run`` at commit 86fbc91, stopped before it ended, gave the same lane figures for 839 CPU s at tt against 996 s.
