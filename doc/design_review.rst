Design review
=============

The plan was reviewed against the specification before any design work, by reviewers who had no part in it and who worked concrete cases through it. A second review of the plan added three cases (R2-1 to R2-3). After the routed logic missed setup by 2.637 ns at ss_n40C_1v60, the loop path was revised, and a third review read the revision against the specification and worked the logic's sequences through it (L3-1 to L3-5). Each finding below is kept with its failing case, its severity, the fix and the test or run that covers it. Where that test is not built yet the entry says pending, and the matching item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR1
     - high
     - A flat 16-transition vote, loop step and code decode in one 125 MHz cycle takes 11 to 13 ns at ss_100C_1v60 with a 5 % derate. A second stage lands the code at k+5, past the loop-latency limit of 4 clk250 cycles.
     - Early-minus-late counts per half-word at clk250, the three candidate codes decoded ahead, and the vote only selects one.
     - The logic bench's ``control_words_against_model`` cases compare rx_logic's control sets with ``boreal.loop`` every clk125 cycle on random streams, and ``loop_latency`` measures the loop_latency row (4 clk250 cycles with the pair counts registered at the input, limit 4). The flow bench meets flow_setup, flow_hold and flow_routing on the routed logic: setup slack 0.355, 0.055 and 1.560 ns at ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95, hold slack 0.212, 0.042 and 0.064 ns, and 0 routing violations in the clean-clone run at commit 1090de9.
   * - DR2
     - high
     - One-code steps landing 1.4 words after the sample give about 250 ps pp of tracking error at 1 UIpp and 1 MHz, which the first budget undercounted.
     - Half-code proportional steps in track mode, the code landing 1.1 to 1.4 words after the sample, and a budget line taken from the loop model at the jitter-tolerance point.
     - The model bench prints every budget line at 1 UIpp and 1 MHz at every corner (``budget_*_ps``), with the loop line taken from the closed loop on the corner's plant, and the jtol row. KP_TRK resets to half a code.
   * - DR3
     - high
     - A loop model that applies each code on the word boundary is about 70 ps optimistic at 1 UIpp.
     - The model applies each code where it lands, from the two loop delays measured at the corner.
     - Known-answer tests in ``tests/test_loop.py``: one-code steps landing 40 % into word n+2 limit-cycle over 5 codes, and over 3 on the word boundary. The logic bench's ``closed_loop_against_model`` case runs the RTL and ``boreal.loop.closed_loop`` on the same plant and compares them code for code.
   * - DR4
     - high
     - A peak-distortion eye and a 254-bit PRBS7 eye of the same pulse differ by 16 to 40 %, so the model eye-width row would judge the wrong quantity.
     - The compared model eye superposes the pulse on the same PRBS7 bits at the same phase. Peak distortion stays for the budget and the BER.
     - The lane compares its transistor eye width with the corner's pulse superposed on the same bits at the same phase (model_eye_width row, 0.12 to 0.48 % at the four corners in the clean-clone run at commit 1090de9, on the extracted interpolator). The superposition (``boreal.placement.superpose``) has a unit test. The model bench prints the peak-distortion eye and the statistical eye beside it, and ``tests/test_pda.py`` checks a pulse with a long tail, on which the two eyes differ.
   * - DR5
     - high
     - The bang-bang loop samples half a UI from the median crossing, 80 to 105 ps after the eye's highest point, so a 150 mVppd eye reads 111 to 122 mVppd where it is sampled.
     - The front end is designed for 200 mVppd at the eye's middle at ss_hot. The edge offset stays at its reset default of 8 codes at every corner (see R2-1).
     - The lane prints ``sample_from_eye_peak_ps`` and ``eye_height_mv`` at the data instants. eye_height row at every corner.
   * - DR6
     - medium
     - Codes found without the clock path (clkbuf, pi, c2mos, the StrongARM's clock-to-sample delay) misplace the data sampler by 0.4 to 0.8 UI.
     - The placement takes the delay from the bench TX to the slicer input from the pulse, and the delay from the bench clock to the sampling instant for every code, from loaded block simulations at the corner.
     - The lane bench runs both block simulations at its corner, prints ``placement_error_ps`` and ``sample_from_eye_peak_ps``, and the prbs rows judge the result.
   * - DR7
     - high
     - An operating point taken with the TX's first bit charges the AC-coupling capacitors and leaves about -360 mV at the slicer. A short time constant gives ±77 mV of baseline wander.
     - The bench TX holds zero differential through the operating point and 20 ns of settling, and the coupling time constant is 1 µs (10 nF with 100 Ω).
     - The lane prints ``slicer_mean_mv`` over the checked bits. prbs_errors_tt row.
   * - DR8
     - high
     - A code step landing just after an output crossing can make a runt of up to 62.5 ps that the divider counts. A +2 step from code 7 flips sel_i while its pair still carries a unit.
     - A pair's sign changes only on the update after its weight reached zero, and each interpolator unit moves its current over at least 150 ps.
     - The pi_step bench at every corner (rows pi_min_pulse and pi_slips): both interpolators step at each update, the edge code 8 ahead, with ±1 steps inside a quadrant and ±1 and ±2 steps across the wrap on the data code (31 to 1, 30 to 0) and across the I boundary on the edge code (6 to 8, 7 to 9 in two updates), each landing at 16 instants of half a cycle against clk_d and at the other 16 against clk_db. The narrowest pulse is read on clk_d, clk_db, clk_e and clk_eb. The two-update rule is in ``boreal.pistep.update_sequence``. The logic's unit tests compare rx_pi_ctrl with it on every ±1 and ±2 step from each of the 32 codes, and the logic bench checks every control step it sees. An edge-offset write moves the edge set 2 codes a word, so it never jumps across a boundary.
   * - DR9
     - high
     - ss at -40 °C, the highest-threshold point of the range, was judged by no row.
     - The corner ss_cold is added, and the flow times at ss_n40C_1v60 too.
     - Every row runs at ss_cold in ``signoff run``, and the flow bench times the routed logic at ss_n40C_1v60 beside ss_100C_1v60 and ff_n40C_1v95. ss_n40C_1v60 is the worst of the three, with 0.055 ns of setup slack against 0.355 ns at ss_100C_1v60 in the clean-clone run at commit 1090de9.
   * - DR10
     - high
     - Nothing checks the transistor edge path, so a reversed edge bus leaves every data row met.
     - The lane compares each edge sample lying between two equal sent bits.
     - Rows edge_errors and edge_bits at every corner, and edge_errors_tt at tt alone. The lane comparison's unit tests reverse and swap the edge bus on a synthetic lane and see edge errors. The planted fault ``tests/faults/edge_bus_reversed.patch`` reverses both edge buses where rx_lane joins its slices, and ``signoff run`` must see edge_errors_tt fail (69 edge errors in 127 at tt when the patched lane was run with ``signoff sim``).
   * - DR11
     - medium
     - clk125 trails clk250 by one divider stage, which the half-word to word path loses from its hold margin.
     - The half-word register loads only on the clk250 edge between two clk125 edges, and the SDC gives clk125 its measured skew. The divider now retimes both to clk_d (R2-3), which shrinks that skew.
     - The logic bench's ``word_order_after_reset`` cases release reset at 8 points across both phases of clk125 mid-run and check the word order against the half-words sent. The SDC gives clk125 the skew that the lane's timing run measures, and the flow bench meets flow_hold at the three Liberty corners.
   * - R2-1
     - high
     - The model picking a new edge offset at each corner gives figures that a shipped part, running the reset default, can't reach.
     - One fixed edge offset, the reset default of 8 codes, at every corner in the lane placement and later in the model.
     - EDGE_OFFSET resets to 8 in the logic and in the model's loop, and the lane runs the edge interpolator at the logic's data code plus 8 at every corner (``boreal.placement.edge_code``, with a unit test).
   * - R2-2
     - high
     - The interpolator rows and the eye height bind on the extracted interpolator, but one configuration of kind models judges them on the schematic.
     - A configuration of kind analog for pi with DRC, LVS and its row on the extracted netlist, and the lane instantiating that netlist in both positions.
     - ``signoff run signoff/pi.toml`` at every corner: DRC in the kit's KLayout deck and Magic's full rules, LVS, and the row pi_cell_step on the extracted cell alone (bench pi_cell). In ``signoff/lane.toml`` the pi carries its layout key, so the lane (both interpolators), model, pi and pi_step benches simulate the extracted netlist, and the rows pi_monotonic, pi_inl, pi_step, pi_min_pulse, pi_slips, eye_height, prbs_errors and edge_errors are judged on it. The cell bench drives the cell from the lane's four clock buffers, each loaded by the second interpolator as in the lane (*Design failures*, Extracted interpolator). The planted fault ``tests/faults/pi_missing_via3.patch`` drops the via3 of each Q steering capacitor in ``layout/pi.tcl``, and LVS of ``signoff/pi.toml`` must fail on it.
   * - R2-3
     - high
     - One clk250 edge rippled through two TSPC stages can't capture four demuxes whose data change 250 ps apart at every corner.
     - Each demux4 retimes its sampler's bit to clk_d (through clk_db for the data-even and edge-odd samplers), shifts on clk_d, and loads its word on the clk_d edge that the divider's ld marks. Every divider output is retimed to clk_d.
     - The lane rows prbs_errors and edge_errors, which check all 16 bits of the words in their fixed order at every corner. The demux bench (``make demux``) reads 64 words at a corner, with no error at the four corners in plain ngspice.
   * - L3-1
     - high
     - Comparing the B-edge count with the negated A-edge count leaves the vote 3.98 ns from count registers that load on B edges (-1.065 ns routed at ss_n40C_1v60). A vote register at clk125 lands the code at k+6, and one at the B edge puts the compare on the pair-to-count path.
     - Both halves are held in clk125 registers for the whole word: the second half's early and late flags load from the input at the word's clk125 edge, and the first half's pair counts are formed from its flags on the way there. The sign of the eight pair counts is formed in one clk125 cycle with no timing exception, and two registered copies of it drive the control sets and the loop filter with the sequencer.
     - loop_latency row, 4 clk250 cycles (limit 4). The unit test ``bbpd_vote`` checks both copies of the vote on every word. ``make sta`` prints the vote family before routing. The vote family meets setup after routing with 0.444 ns at ss_n40C_1v60 in the flow bench of the clean-clone run at commit 1090de9 (*Receiver logic*, Flow, gives the family at commit bdd8e91).
   * - L3-2
     - high
     - A margin of 0.3 ns before routing leaves -0.2 to -1.3 ns after it, since routing cost the first RTL 0.5 to 1.6 ns, and the flow repaired only at ss_100C_1v60.
     - Each family of paths must close before routing with 0.3 ns plus what routing cost it in the last routed run, the clk250 families on their own lines, and the flow repairs at ss_n40C_1v60.
     - ``make sta`` prints every family against its target from the family table of the flow. At commit bdd8e91 every family but b_edge and loop_to_sets meets its target before routing, and after routing every family meets setup at both slow corners (*Receiver logic*, Flow). The clean-clone run at commit 1090de9 gives the same routed figures, the least being b_edge at 0.055 ns and loop_to_sets at 0.185 ns at ss_n40C_1v60.
   * - L3-3
     - high
     - The edge target moves by the data delta plus the offset's move, up to 4 codes a word. With P at code 25, the offset at 8 and the edge set at code 1, a write of EDGE_OFFSET = 12 with a +1 vote in acquire gives an edge target of code 5, outside five candidates about code 1.
     - A register holds the coming word's edge phase (data code plus the offset moved a word ahead), the five edge candidates centre on it, and an EDGE_OFFSET write reaches the edge set one word later.
     - The logic bench's ``decode_against_next_set`` compares every candidate of both interpolators' decoders in rx_pi_ctrl with ``boreal.loop.next_set`` for each of the 36 legal present sets, every base code and every delta whose step lies within the rule's 7 codes (5,400 candidates). ``edge_offset_write_in_acquire`` runs that case in rx_logic code for code against the model.
   * - L3-4
     - medium
     - With the steps registered a word ahead, a gain written at edge n reaches the phase only at n+2. In track with I = 0 and P = 0x0400, KP_TRK written from 128 to 256 and votes of 0 then +1 give code 4 where the model gave code 5, so the model is no longer bit-true.
     - A write of KP_ACQ, KP_TRK, KI or EDGE_OFFSET takes effect from the second clk125 edge after it, in the RTL, in *Receiver logic* and in ``boreal.loop``.
     - The logic bench's ``gain_and_offset_writes_in_track`` writes each of the four in track and compares rx_logic with the model code for code. Known answers in ``tests/test_loop.py`` for each register's timing.
   * - L3-5
     - medium
     - A restart that acts on the state bits only misses the same-edge rule. In track with I = 300 and KP_TRK = 128, a restart with a +1 vote and then a zero vote moves P by 428 and 302 where the model holds it, 2.85 codes off.
     - As the last select, a restart holds P and both control sets, clears I and loads the step registers with +KP_ACQ, -KP_ACQ (within ±512) and zero, which reset loads too.
     - The logic bench's ``restart_in_track`` (I at 511 in track, KP_ACQ = 300, a +1 vote at the restart) and ``reset_in_track`` compare rx_logic with the model code for code.

Third review of the landed lane
-------------------------------

A design review of the landed lane read every cell, bench and model module, made short confirming runs on the schematic cells, and ran the lane and the model on cases that the benches had not seen. Its findings are below, those on the model and the benches (R3-1, R3-2, R3-5 and R3-8 to R3-10) and those on the circuits' own margins (R3-3, R3-4, R3-6 and R3-7). Their figures come from the benches named in each entry, on a schematic lane with the extracted interpolator.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R3-1
     - high
     - The clock-path sweep ran the edge interpolator into 5 fF with no c2mos and read clk_d and clk_db only, and the model gave the edge interpolator the data code table and duty cycle. With the lane's loads, clk_e runs 16.3 to 17.6 ps ahead of clk_d at tt (21.1 to 23.2 ps at ss_cold) and clk_eb 5.0 to 7.0 ps ahead of clk_db, so the model's edge instants were that late.
     - The sweep carries the edge c2mos, both edge StrongARMs and the clk_e and clk_eb wires of the lane, and reads clk_e and clk_eb at every code. The plant takes the edge code table and the edge duty cycle from that run, and the budget's spacing line takes the edge sample of code c+8 against the data sample of code c for both clock phases.
     - Unit tests in ``tests/test_clockpath.py`` and ``tests/test_budget.py`` (known shifts and duty cycles in both orders, clk_e and clk_eb swapped, missing or stuck). The model, lane and pi benches print ``edge_spacing_error_ps``, ``edge_dcd_ps`` and the edge interpolator's monotonicity, INL and steps at every corner in ``signoff run``.
   * - R3-2
     - high
     - The jitter tolerance was one bisection of 7 steps on one noise seed with the edge samplers at zero offset, so every result was a multiple of 1/32 UIpp. Of seeds 1 to 8, three failed at 1.594 UIpp, and the BER estimate was held at a floor of 1e-40 where the bathtub underflowed.
     - An amplitude passes only when each of seeds 1 to 4 passes with both edge samplers at +30 mV and at -30 mV (the specification's limit for the untrimmed offset), over at least 8 SJ periods, and the search resolves 4/512 UIpp. A seed's tolerance is the highest amplitude known to pass below the lowest known to fail, because the pass is not monotone near the loop's slew limit. The bathtub and every BER average are sums of logarithms, with no floor.
     - Unit tests in ``tests/test_jtol.py`` and ``tests/test_stateye.py`` (resolution, the every-seed rule with each seed the failing one, the worse offset sign in both orders, log10 of Q(20), Q(40) and Q(60)). The model bench prints ``jtol_uipp`` (worst over the seeds), ``jtol_uipp_best`` and ``jtol_seed_spread_uipp`` at every corner, and the jtol row holds the worst.
   * - R3-3
     - high
     - The sampler offset ran 30 samples at tt only with the input common mode fixed at 1.25 V, while the front end's output common mode is 1.30 V at tt, 1.20 V at ss_hot, 1.21 V at ss_cold and 1.41 V at ff_cold. The model assumed 30 mV of offset at 3 sigma without measuring it. The drawn interpolator had no mismatch run, and its largest step without mismatch comes within 2.7 ps of 50 ps at ss_hot.
     - The offset testbench holds the bias and the front end with the pads on the termination's divider, reads the front end's output common mode at the operating point and ramps the sampler about it (``vcm_v``). The row ``sampler_offset_corners`` in ``signoff/lane.toml`` runs its 30 samples at every corner. The model bench runs the same testbench on the same seeds 1 to 30 at its corner and takes the larger side of mean and 3 sigma (``sampler_offset_used_mv``) into both the BER estimate and the edge samplers of the jitter tolerance. ``make pi-mismatch`` runs the drawn cell's bench on 30 fixed seeds at ss_hot and records every seed. The sampler timing testbench, from which the model takes the aperture and its window, searches at the same common mode.
     - ``signoff sim signoff/lane.toml sampler_offset`` at each corner (commit d73879b, schematics): 22.30, 23.05, 21.43 and 23.03 mV at 3 sigma at tt, ss_hot, ss_cold and ff_cold, sigma 6.93, 7.14, 6.63 and 7.13 mV, against 22.23, 23.26, 22.34 and 21.59 mV at 1.25 V. The StrongARM draws the same mismatch as before at each seed, and the front end's mismatch moves the common mode by 12 to 16 mV rms. The model bench at tt reads 22.30 mV, the row's own figure. ``make pi-mismatch`` (commit d73879b, extracted cell) reads 45.58 to 52.12 ps, over 50 ps at 5 of 30 seeds, each at a quadrant handover, and INL 6.44 to 17.01°. With the unit mirrors at L = 0.5 µm for headroom (R3-4) it reads 45.96 to 53.01 ps, over 50 ps at 11 of 30 seeds (commit db22ce3), and mirrors drawn at L = 1 µm with twice the width did not narrow the spread (*Design failures*, Extracted interpolator). The cell's margin is pending as ``pi_step_mismatch``. The sampler timing testbench (commit b96b0c1, schematics) reads the common mode as 1.270, 1.153, 1.182 and 1.386 V and the aperture window as 58.24, 77.30, 65.91 and 46.83 ps at tt, ss_hot, ss_cold and ff_cold, against 58.21, 67.76, 60.11 and 52.55 ps at 1.25 V, and the model bench at ss_hot loses 9.5 ps of budget margin to it (74.0 to 64.5 ps) with the jitter tolerance unchanged at 1.461 UIpp. Unit tests in ``tests/test_offset.py``, ``tests/test_sampler.py`` and ``tests/test_sweeps.py``.
   * - R3-4
     - medium
     - The bias currents sat below their comments, and the slow corners left tails out of saturation. The CTLE tails drew 0.94 mA at tt against 1 mA (0.77 mA at ss_hot), and at ss_hot the first stage's tails sat 50 mV below Vdsat (ctle_ac at commit 8d33a3f, schematic). The interpolator's unit mirrors settled 37 mV below Vdsat at ss_hot (pi bench at commit f436b0a, extracted interpolator).
     - The CTLE bias diode is 12 µm and each tail 124 µm, 10.3 times the diode, which lowers Vdsat and makes up the current that the tail's lower Vds loses. The unit mirrors and their bias diode are drawn at L = 0.5 µm, which lowers their Vdsat from 0.43 to 0.31 V at ss_hot within the cell's rows. The reference's output copies are trimmed to 15.2 and 15.6 µm so that each gives 100 µA at tt (90.2, 92.1 and 113.4 µA at ss_hot, ss_cold and ff_cold). The tails now draw 1.00 mA at tt, which raises the pair's peaking from 13.08 to 14.07 dB and lowers its output common mode from 1.297 to 1.270 V (1.200 to 1.153 V at ss_hot), and the afe_pulse eye falls from 430.0 to 420.2 mV at tt. The lane at tt reads an eye height of 451.5 mVppd against 465.9 and 11.36 pJ/bit against 11.04 (lane bench, schematic lane with the extracted interpolator, commits f103f75 and 8d33a3f), and pi_step's narrowest pulse reads 409.3 ps against 408.8 at ss_cold and 413.8 against 415.6 at ss_hot.
     - ctle_ac prints ``ctle1_tail_sat_margin_mv`` and ``ctle2_tail_sat_margin_mv`` from each tail's own operating point. The pi bench prints the worst Vds − Vdsat of the unit mirrors of both interpolators and of the c2mos tail and load supply, with Vdsat read at the operating point from the devices that the extracted netlist holds and Vds over every code's settled window (``tests/test_headroom.py``). Rows of the lane configuration hold each at 50 mV or more. At commit f103f75 the smallest are 95 and 107 mV for the CTLE stages, 71 mV for the mirrors, 99 mV for the c2mos tail and 66 mV for its load supply, all at ss_hot. During a handover the mirrors still dip 29 mV below Vdsat at ss_hot, which stands in ``signoff/pending``. ``signoff run signoff/pi.toml`` passes DRC, LVS and its rows.
   * - R3-5
     - medium
     - The clock noise deck replaced the clkbuf drivers by ideal sources and read at the interpolator output, so clkbuf and c2mos noise were missing. The slicer noise deck held every sampler in precharge. The budget counted the sampler's aperture delay (24 to 39 ps) as deterministic jitter, although data and edge samplers share it and the loop absorbs it.
     - The clkbuf, the interpolator and the c2mos input pair are each read by ``.noise`` at their own crossing and divided by their own slope from the same corner's runs, and the three add root-sum-square. The StrongARM's input-referred noise in its integration phase is added to the front end's over the band that its sampling window sets. The budget's aperture line is the 10 to 90 % width of the sampling function, measured on the sampler timing testbench and named ``aperture_window``.
     - Unit tests in ``tests/test_noise.py``, ``tests/test_sampler.py`` and ``tests/test_budget.py``. The noise deck checks its source resistors against 4kTR on every run. The model bench prints ``rj_clkbuf_ps``, ``rj_pi_ps``, ``rj_c2mos_ps``, ``noise_frontend_mv``, ``noise_sampler_mv`` and ``aperture_window_ps`` at every corner. The c2mos inverters behind its input pair are not counted, because at the DC crossing they sit balanced and ``.noise`` there has no meaning.
   * - R3-6
     - medium
     - pi_step stepped the data code across the wrap and the edge code across 8 only, so the sign changes at 16 and 24 were never stepped across. The pending row on wire resistance set a narrowest pulse over three rounds with resistance (383.6 ps, edge interpolator held, before the DC-coupled c2mos) against a figure with capacitance only from the whole run (409.3 ps), which were not the same rounds.
     - The bench runs a second round pattern half a cycle on, so the data code crosses 16 and the edge code 24, both interpolators stepping by ±1 and ±2 both ways across every boundary. Each pattern runs 8 rounds in its own simulation with their phases interleaved, so every boundary sees each update at 16 instants of the cycle and the two together at 32, in as many updates as before. ``make pi-step-full`` runs 16 rounds of each at tt and ss_cold, and ``make pi-step-rc`` runs the bench's own rounds at ss_cold with capacitance only and with wire resistance. The pending row compares those two.
     - Unit tests in ``tests/test_pi_step.py`` (each boundary crossed both ways by 1 and 2, a pattern set missing a boundary, a direction or a step size fails, interleaved update times, the narrowest pulse per boundary in both orders) and ``tests/test_sweeps.py``. At commit dd9ebdd pi_step reads 418.5 ps at tt and 408.9 ps at ss_cold (at least 400) with 0 slips, and boundaries 16 and 24 read 420.3 and 421.6 ps at tt and 425.7 and 416.5 ps at ss_cold. At ss_hot boundary 24 sets the figure at 411.8 ps, where the earlier bench read 415.6 ps, and ff_cold reads 432.8 ps. Over the four corners the bench took 451 CPU s against 450 s before. The 16-round record reads 418.5 and 408.8 ps. With wire resistance the same rounds at ss_cold read 391.6 ps, and ``pi_wire_resistance`` stays pending.
   * - R3-7
     - medium
     - c2mos, clkbuf, strongarm and sr_latch carried no wire loads, and clkdiv and demux4 only on ck_neg and ck_pos, although the demux's hold rests on its two delay inverters and the divider on a skew of 10 to 30 ps between ck_neg and ck_pos. rx_lane had no wire on the demux and divider clock inputs, while the clock-path decks added 5 fF stand-ins of wire and gate for them, so the code table was measured on about 82 fF of clk_d and the lane ran on about 58 fF.
     - Every internal and output node of every schematic leaf carries a named wire load, its length from the floorplan of *Floorplan and wire loads* at 0.15 fF/µm (the kit's Magic extraction rules for met1 and met2). The clock routes, with a branch to each demux and divider clock input, are in one file that rx_clocks, the lane and every clock-path deck include, and a deck keeps each left-out clock input as one gate (1.6 fF). clk_d now carries 38 fF of wire and seven clock inputs in the lane and in the decks alike. The demux bench prints the hold margin of the retimed bit against the first shift master's closing, and the skews of ck_pos on ck_neg in the divider and in the demux.
     - ``tests/test_clockpath.py`` checks that the lane and the decks instantiate the same wire subcircuits, that each deck counts the seven clk_d and two clk_db clock inputs once, and the branch sums. Demux bench, schematics, before (commit 8d33a3f with the new measures) and after (commit 5d5a964): hold margin 78.6 to 104.0 ps at tt, 130.2 to 169.3 ps at ss_cold and 62.4 to 84.1 ps at ff_cold; divider skew 15.5 to 16.7, 26.9 to 29.1 and 19.7 to 19.8 ps; 64 words without error at each. Lane bench at tt, the interpolator extracted: eye height 465.9 to 463.9 mVppd, eye width 463.1 to 463.5 ps, latency 12.05 to 12.09 ns, data instant from the eye's middle -9 to 5 ps, no bit or edge error. The clock-path sweep at tt reads a clk_d slope of 32.6 V/ns against 26.4, dcd -5.8 ps against -10.7, code 0 at 667.3 ps against 662.6, INL 3.43 against 3.45 degrees and the largest step 39.1 against 39.4 ps. pi_step at tt reads a narrowest clock pulse of 418.7 against 418.5 ps. At tt the lane bench took 174.5 CPU s against 167, the pi bench 43.6 against 37.2 and the demux bench 26.4 against 25.9, and the model bench 82.0 against 84.1. ss_hot, and pi_step, pi_cell and the lane at corners other than tt, were not run with the wires.
   * - R3-8
     - low
     - The pad-to-word rows took the median delay from a load edge to the demux outputs (311.2 ps at tt, where the slowest output took 328.8 ps), and the lane added the lock run's word time of 4.001 ns where the logic bench reads 4.060 ns.
     - The slowest demux output is taken. The lane also runs the logic bench's word cases in Icarus at the corner's clk125 skew and adds the worst of those and the lock run's word time. The 59 ps between the two benches is the logic bench's default clk125 skew of 60 ps, where the divider's clk125 leads clk250 by 12.6 to 18.0 ps.
     - Unit tests in ``tests/test_lane_check.py`` and ``tests/test_logicrun.py`` (unequal delays in both orders, the Icarus word time at 30 ps and at -14.65 ps of skew). The lane prints ``worst_logic_word_ns`` beside ``latency_ns`` at every corner.
   * - R3-9
     - high
     - With the transmitter some 200 ps from the lane's own phase, a lane that decoded every bit could stop in the model's eye width, which was searched only half a UI about the transistor eye's middle while the model eye can sit up to about 19 ps from it.
     - The eye width is searched a whole UI each side of the instants, and an eye that stays open that far, or is closed everywhere, fails by name. Both widths are still taken at the same phase.
     - ``tests/test_lane_eye.py`` moves the transmitter across a whole UI in 17.3 ps steps on the tt pulse of ``tests/cases`` with the transistor eye 19 ps behind the model's, where the half-UI search failed at every phase. The lane bench at tt ran at its own phase and 200 ps later.
   * - R3-10
     - low
     - At -5000 ppm (the bottom of the 0.5 % down-spread) locked asserts at about 1.2 µs and the loop then slips until about 3.4 µs while the integral builds, but the spread-spectrum estimate started in track with the integral preloaded and never saw it. *Receiver logic* said in two places that clk125 trails clk250 and in a third that it leads, and the eye plots' titles said PRBS7 whatever the pattern.
     - The spread-spectrum estimate runs from reset through a whole spread period after locked, and the model bench prints the slips after locked in that run and at a constant -5000 ppm. *Receiver logic* says that clk125 leads clk250 at the ports, as the divider's timing run reads (-14.65 ps at tt). The eye plot's title names the pattern read from the bits sent. Gains that settle the integral before locked (KI 6, LOCK_WORDS 384) are pending, because the routed logic missed setup with them (*Design failures*, Loop gains).
     - The model bench prints ``ssc_slip_ui_after_lock``, ``ppm_slip_ui_after_lock``, ``ppm_last_slip_after_lock_us`` and ``ppm_integral_settle_us`` at every corner, and ``tests/test_jtol.py`` counts slips on a known offset. ``ssc_tracking`` stands in ``signoff/pending`` with its figure. ``tests/test_lane_eye.py`` checks the pattern names.
