Design review
=============

The plan was reviewed before design work began, by working concrete cases through it at the worst corner, and again later on a second reading. Each finding below is kept with its failing case, its severity, the fix, and the test or run that covers it. Figures are from ``signoff run signoff/himslope.toml`` on the committed tree of 2026-12-23 (himslope, Results), on the schematic, unless a row says otherwise. The rows from D1 on name their own runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - RANGE=0 at the fast corner. With the IREF copy in triode and D near VDD, D must fall about 1.9 V at the handoff while M7 keeps following X into R1, which gave 11 mV of overshoot by hand.
     - serious
     - The dump PMOS M8 at D takes the IREF that M7 does not, so the copy stays saturated and D moves little.
     - Rows overshoot_r0 and overshoot_r1 at every corner: worst 1.04 mV (RANGE=0, slow) and 0.33 mV (RANGE=1, slow). The drawn core adds 16 fF on D in its extraction, and with it the whole circuit gives 0.86 mV (RANGE=0) and 0.27 mV (RANGE=1) at slow (``signoff sim signoff/himslope.toml ramp_r0 --corner slow``, and ramp_r1).
   * - R2
     - EN falls after a ramp and rises again. With only X switched, Y is dragged to the M5 junction clamp, and the restart steps VSO_INT and shortens the ramp below 0.56 ms.
     - serious
     - First fix: Y grounded through a strong switch and X emptied through a long-gate switch (W/L = 1/8). Since finding M2 the array is held discharged by one switch between its plates (W/L = 1/8), with the charge current running through M4 and M5 as diodes, so Y is pulled up, never down, while the array empties, and both plates rest at the multiplier's operating point. The VSO_INT switch is W/L = 10/0.45.
     - ramp_r0 and ramp_r1 restart after 20 us of EN low from the settled state, and the restart gives the same 10-90% time as the fresh start at every corner. Row disable_y: lowest Y 336 mV (fast) against -300 mV. Row disable_plates, now the larger of the voltage across the array and X's distance from its rest level 10 us after EN falls: at most 0.68 mV (fast), in the extracted view of the clean-clone ``.ci/run`` on ea9b295. An operating-point run with EN low, outside CI, gave 122 to 159 Ohm for the VSO_INT switch over the corners.
   * - R3
     - The bench bias's source resistance moved ICH by 14 to 22% with the corner, in the same direction as the capacitor corner.
     - serious
     - The fixture drives IBIAS with 1 uA, 100 MOhm to VDD and 1 pF, and a plain NMOS diode holds the pin at one VGS. The ratio N+1 = 11 is centred on the typical ramp (0.80 ms).
     - Rows ramp_time_r0 and ramp_time_r1 at every corner with that fixture: 0.72 to 0.89 ms and 2.85 to 3.54 ms. The model's ICH block run is not built yet.
   * - R4
     - VDD ramps with EN high. The comparator decides SS_DONE before VTH exists, and with a slow supply X outruns IREF, so VSO_INT has no ramp.
     - serious
     - IREF_OK (a 0.5 uA IREF copy against a 0.4 uA sink) holds the ramp in reset until IREF is up, and SS_DONE is held low while the ramp is in reset. The first power-up runs also showed SS_DONE high and VSO at 0.55 V while VDD was below 1 V, so a VDD-presence flag on the VDDL side (hold) now gates SS_DONE and holds the buffer's gain stage on through start-up (Design failures).
     - Rows powerup_fast_step, powerup_slow_step: VSO at most 0.09 mV before release; powerup_fast_done, powerup_slow_done: no early SS_DONE, at every corner.
   * - R5
     - A clocked sequencer run as cell transistors in the long transients would take the whole CI budget.
     - serious
     - The sequencer runs in d_cosim (Icarus) in the ramp, mismatch, disable and power-up benches, with EN low acting asynchronously. CLK comes from a smooth source with no breakpoints and no pin capacitance, because a pulse source cost ten times the ramp's timepoints (Design failures).
     - ``.ci/run`` prints each bench's run times. In the run above all bench runs took 504 s summed, 67 s of wall time on 8 cores, against the 30-minute budget. With the sequencer, ramp_r0 at tt took 4439 timepoints against 4054 without it.
   * - m1
     - A hysteresis band centred on VTH puts the rising trip within the spread of the final value, so SS_DONE might never set.
     - minor
     - VTH is the rising trip, and the hysteresis shunt lowers the threshold only once the output is high.
     - Function rows (SS_DONE rises exactly once per ramp, after VSO has passed 90%) at every corner, with vso_final at 1.188 V or more at mean -3 sigma. The comparator bench cmp_dc gives a rising trip of 1.149 to 1.151 V, 54 to 58 mV of hysteresis below it, and one edge on a 4 ms ramp carrying 1 mV of ripple (rows cmp_hysteresis, cmp_edges).
   * - m2
     - M4's drain swings with X while M5 sits at one VGS, and DIBL at short L moves the ratio by up to 43%.
     - minor
     - M4 and M5 have L = 2 um, M4 is ten separate units of M5, and the ratio is centred on the typical ramp.
     - Rows ramp_time_r0 and ramp_time_r1.
   * - m3
     - With CLK stopped, EN low never reaches the switches through the synchroniser.
     - minor
     - EN low resets the ramp core directly in lvl, with no clock in the path. In the sequencer, EN low clears every flop asynchronously, as RST_N low does, so ramp_en and SS_DONE fall with CLK stopped. Only the release passes the two-flop synchroniser.
     - Row disable_time: 0.69 us at most (slow) with EN through the sequencer, whose clear is asynchronous, so the fall does not wait for a clock edge. Row logic_bench, case en_low_clock_stopped (EN low after the ramp and mid-ramp with CLK stopped): ramp_en and SS_DONE are low 1 ns after EN falls, the ramp stays off until CLK runs again, and ramp_en then rises on the second edge. The bench had no failure in ``signoff run signoff/himslope.toml --only spec,faults -j 2 --out build/seq_run``.
   * - A1
     - VDD is up and VDDL is still 0. Both inputs of the EN up-shifter are low, its latch can settle at 'run', and VSO ramps with nothing enabled.
     - serious
     - A weak leak on the EN shifter, present only while its output is high, and a capacitive skew settle the latch at EN low when VDDL is absent.
     - Rows powerup_vddl_hold (VSO at most 3.7 mV while VDDL is absent) and powerup_vddl_ramp (the ramp starts only after VDDL), at every corner.
   * - A2
     - At release X jumps to VGS5 on its parasitics, and a follower with 50 times the W/L of M5 drives VSO_INT to about 40 mV at once, a step that asks the buck for inrush.
     - serious
     - M7 has the W/L of one M5 unit, so at release it carries about the diode current and VSO_INT starts near 0.
     - Rows early_slope_r0 and early_slope_r1 (steepest slope from release to 10% over the mean 10-90% slope): 0.82 to 0.89 against 2 at first; a foot and a jump of VSO_INT at the knee came later (finding M2), and with the plates held at the diode voltage the rows read 0.76 to 0.80 in the extracted view of the clean-clone ``.ci/run`` on ea9b295. The model takes X's rest level, the follower's start and the buffer's transfer and recovery near ground from block runs.
   * - A3
     - The inductor-current row has no load, window or starting output voltage. At the end of a ramp the capacitor current of the output must vanish, and on a restart the output is still up while VSO starts from 0, so the row cannot pass as written or passes with a window that hides a surge.
     - serious
     - The model bench drives an averaged buck (benches/model/buck.inc) with a stated load of 3.3 Ohm (1.0 A at 3.3 V). Its output is held at ground through 10 Ohm while the controller is off, and EN stays low for 500 us before each restart, so every start begins below 20 mV (the bench fails otherwise). The controller is enabled at the ramp core's release, and the inductor current is judged from that release to the handoff, where VSO first passes 95% of its settled value (the rising trip of SS_DONE). The row inductor_peak bounds the peak current of the whole record at 1.13 A (doc/model_grid.md).
     - Rows inductor_monotonic and inductor_peak on the model bench at tt, slow and fast in both views (``signoff sim signoff/himslope.toml model --corner tt,slow,fast -D ramp_layout=``, the same at slow and fast with the extracted core, and ``make model_plots`` at tt). inductor_peak: at most 1.031 A. inductor_monotonic was met at RANGE=0 and missed at RANGE=1 until finding M2 was fixed; in the clean-clone ``.ci/run`` on ea9b295 it is met at every corner in both views (README, Results).
   * - A4
     - Only a configuration of kind models exists, which judges schematics. A layout that raises CD from 50 fF to 250 fF would double the overshoot and pass every check.
     - serious
     - signoff/ramp.toml (kind analog) holds the drawn core to DRC, LVS and its own rows, and in signoff/himslope.toml the ramp cell takes its layout through the ramp_layout variable, so every row of the specification runs on the extracted core. ``-D ramp_layout=`` runs the schematic view.
     - ``signoff run signoff/ramp.toml -j 2 --out build/ramp_run`` ends SIGNOFF PASS. ramp_r0, ramp_r1, disable and final meet their rows at slow and fast on the extracted core (datasheet, Ramp core layout). ``.ci/run`` runs the whole configuration in both views; on ea9b295 both end SIGNOFF PASS.
   * - L1
     - The first DRC run of the drawn core failed NW.e1 at the M8 row: the row's NWell enclosed the NWell tie strip by 0.4 um, against 0.62 um inside ThickGateOx.
     - minor
     - The row's NWell and ThickGateOx reach 0.8 um beyond the tie strip.
     - DRC of ``signoff run signoff/ramp.toml``: no violation.
   * - L2
     - The layout script's first rule for the ends of R1 looked only at the nets already placed at the top, so every internal node of the chain landed in both the upper and the lower channel.
     - minor
     - Each unit puts its shared end on the side where that net already is, above or below. The script stops when a local net reaches two channels.
     - ``make layout`` and LVS of ``signoff run signoff/ramp.toml``.
   * - L3
     - The estimated wire loads of the ramp schematic are ideal capacitors, which LVS refuses in a drawn cell.
     - minor
     - They are removed from circuits/ramp.spice. The extraction carries the wire loads of the drawn core, and the schematic view runs without them.
     - LVS of ``signoff run signoff/ramp.toml``.
   * - L4
     - The extraction puts 208 fF on Y (most of it bottom plate to substrate) against the 60 fF estimated, which lifts X ahead of Y at release (finding A2).
     - minor
     - None needed so far. M7 still starts near the diode current.
     - Rows early_slope_r0 on the extracted core: 0.86, 0.89 and 0.82 at tt, slow and fast (``signoff sim signoff/himslope.toml ramp_r0 --corner tt``, slow, fast).
   * - L5
     - A slip in the layout script that drops the bottom-plate straps of the array on the X spine.
     - test
     - The planted fault cap_bottom_on_x (signoff/faults/cap_bottom_on_x.patch) keeps the check honest.
     - faults of ``signoff run signoff/ramp.toml``: LVS fails on the patched copy (Y keeps no capacitor).
   * - C1
     - The V-to-I converter held a 0 V and a 0 A source (vprobe, iprobe) and the buffer a 0 V source (vloop) for their loop benches, ideal elements inside the product netlist.
     - minor
     - vti brings its feedback out as two pins (fb at the follower's source, fbg at the op-amp input) and buf as out and fb. himslope.spice joins each pair, and the loop benches instantiate the blocks with the pair apart and their own probe between. vti_loop holds a copy of the top level with only the vti pair apart, and tests/test_benches.py keeps that copy equal to circuits/himslope.spice and circuits/ free of sources.
     - Rows vti_phase_margin and buffer_phase_margin give the same figures before and after (``signoff sim signoff/himslope.toml vti_loop buf_loop --corner tt,slow,fast``): 76.08, 93.18 and 62.75 deg for the V-to-I loop and 68.45, 75.12 and 64.10 deg for the buffer at tt, slow and fast.
   * - C2
     - The EN latch's skew capacitors were cparasitic, the kit's wire-load estimate, while the latch's reset with VDDL absent rests on them. powerup_vddl's deck from ``signoff sim``, rerun in ngspice at tt, slow and fast with both capacitors removed, brought the latch up in run at tt and slow, and VSO ramped to 187 mV with nothing enabled.
     - serious
     - Two MOS capacitors of W/L = 2/2 um, a PMOS from en_hb to VDD and an NMOS from en_hi to VSS, each in inversion only while its node leans toward run. Half the area still held reset at every corner while VDDL was absent (en_hi at most 1.44 V, against 0.97 to 1.09 V as drawn). A 9.8 fF MIM was tried first and stopped powerup_vddl at tt on a timestep error (Design failures).
     - Rows powerup_fast_step, powerup_fast_done, powerup_slow_step, powerup_slow_done, powerup_vddl_hold and powerup_vddl_ramp at every corner, and at the crossings: VSO at most 0.09 mV before release and 3.7 mV while VDDL is absent.
   * - C3
     - SS_DONE rose up to 108 mV above VDDL (fast) and fell 85 mV below VSS (tt) at its edges, because the down-shifter's output devices took the full VDD swing on their gates.
     - serious
     - The NOR drives an inner node, and two VDDL inverters drive the pin. The first is long (W/L = 1/4 and 4/4 um), so the output stage answers its own gate-drain charge. The comparator's output inverter is long as well (L = 2 um), after which the timestep errors at the comparator trip that the first versions met are gone at tt, slow and fast (Design failures).
     - Row ss_done_excursion (done_edges) at most 50 mV beyond VSS or VDDL, from ``signoff sim signoff/himslope.toml done_edges --corner tt,slow,fast``: 88, 79 and 108 mV before, 16.2, 17.0 and 10.4 mV after at tt, slow and fast.
   * - C4
     - The gm/ID tables were built at tt and 27 C for L up to 8 um, while the circuits use 10, 20 and 150 um and are judged at ss and ff, and the delay tables of the logic cells did not exist.
     - minor
     - ``make gmid`` builds the tables at tt 27 C, ss -40 C and ff 105 C for every length found in circuits/ (build/gmid/CORNER/). ``make delay`` builds delay and 20-80% output slew against 2 to 200 fF for the inverters, level shifters and SS_DONE gate of lvl and cmp, from the device lines in circuits/, at the same corners with VDD and VDDL of each (build/delay/CORNER.csv). Size comments cite table, length and corner.
     - ``make gmid`` runs in CI. ``make delay`` runs outside CI in 1.5 minutes.
   * - C5
     - No run covered the crossings of the specification's ranges: slow process cold at 3.6 V, fast and slow process hot at 3.0 V, sf and fs, and slow and fast transistors against the other passives.
     - minor
     - ``make crossings`` runs the shortest bench of each block at seven crossings from benches/crossings.toml, outside signoff/ so CI does not run it, and judges every row that those benches feed.
     - doc/crossings.md: every row met wherever the bench ran to the end. powerup_vddl at ss_bcs first stopped on a timestep error at the comparator trip. The benches with a comparator trip or a latch flip now set trtol=1, and every bench then completes at every crossing.
   * - R6
     - A fixed-seed mismatch run at tt (30 samples, fresh start) gave a 10-90% time sigma of 9.5% at -40 C and RANGE=0, so mean +3 sigma reached 1.05 ms, and the slow corner would put about 3% of parts past 1.04 ms. M5 (W/L = 4/2 at gm/ID 28) alone put about 6% on the ratio N+1.
     - serious
     - Contributors found by runs with mismatch on one device group at a time (Design failures). M5 and the ten M4 units are W/L = 8/10, xmn5 is five copies of the pin diode in series, and the bias bank's PMOS reference and charge units are W/L = 8/16. N = 10 is kept and centres RANGE=0 on 0.823 ms at tt.
     - Rows ramp_mc_r0 and ramp_mc_r1 (mean -/+ 3 sigma of 30 samples at slow and fast against the specification's windows), stretch rows ramp_sigma_r0 and ramp_sigma_r1 (sigma/mean at tt at -40, 27 and 105 C, at most 3%). In ``signoff run signoff/himslope.toml --only spec,faults -j 2 --out build/final_spec``: mean -/+ 3 sigma 0.817 to 0.959 ms (slow) and 0.717 to 0.797 ms (fast) at RANGE=0, 3.224 to 3.859 ms and 2.826 to 3.160 ms at RANGE=1; sigma/mean at tt 2.69%, 2.19% and 1.76% at RANGE=0 and 3.01% (missed by 0.01%), 2.38% and 1.86% at RANGE=1, at -40, 27 and 105 C.
   * - R7
     - EN low for 200 ns mid-ramp or after settling. The reset lasted only as long as EN low, the array was partly emptied, and VSO stepped back up by 170 to 570 mV within about 1 us, with SS_DONE rising three times in one record.
     - serious
     - The reset path in lvl holds rst until 13.2 to 13.5 us after the request (EN low or IREF_OK low) ends, whatever its width, from a 0.36 pF timer that the request precharges and a 50 nA sink discharges. The hold is in the analog path, so the sequencer is not the only guard.
     - Bench restart (EN low for 50 ns, 200 ns and 1 us, mid-ramp and after settling) with rows restart_slope, restart_overshoot and restart_done, and bench iref_drop (VREF to 0 for about 2 us mid-ramp and after settling) with rows iref_restart_slope, iref_restart_overshoot and iref_restart_done, at every corner. The planted fault reset_hold_bypassed is caught by restart_slope. Same run: early slope at most 1.18 (slow), overshoot at most 1.53 mV (fast), no wrong SS_DONE edge, at every corner on both benches. With the fault planted, restart_slope reads 9.5 (tt), 35.3 (slow) and 8.2 (fast), VSO is 1.1 V at some releases, and 2 or 3 releases have wrong SS_DONE edges.
   * - A5
     - The larger M4 and M5 put about 1.3 pF on Y. At release X leads Y by VGS5 x C_Y / C (65 mV at tt, from a trace of ramp_mc_r0), and with M7 at 4/2 the early slope at slow and RANGE=0 reached 2.49.
     - serious
     - M7 is W/L = 2/4, sized at -40 C against that lead. X then reaches VDD - 0.40 V at the slow corner's handoff, and bias_dc sweeps X that far for ich_spread.
     - Rows release_step_r0 and release_step_r1 (rise of VSO in the first 5 us after release, at most 15 mV and 3.75 mV, every corner, every one of 30 mismatch samples), early_slope_r0 and early_slope_r1, and ich_spread. Same run: rise at most 1.68 mV (RANGE=0) and 0.66 mV (RANGE=1) over 30 samples at tt, and at most 1.75 mV and 0.70 mV over the 30 samples of ramp_mc_r0 and ramp_mc_r1 at slow and fast; early_slope at most 1.17 (slow); ich_spread at most 0.0086%.
   * - V1
     - VREF falls from 0.6 V to 0 in 1 us from the settled state (iref_drop). VSO rises 8.3 mV (tt) to 11.6 mV (fast) above its settled value for about 0.3 us before the reset pulls it to 0.
     - minor
     - None. The V-to-I loop cannot follow an edge of 0.6 V/us, so the edge couples through the op-amp's input pair and IREF briefly rises by 0.6% before it falls with VREF (Design failures). The event is a collapsing reference, and a pulse of 0.3 us is far beyond the bandwidth of the buck's loop.
     - A traced run of iref_drop at tt outside CI. The rows of iref_drop judge each restart up to 20 us before the next drop.
   * - B3, logic
     - VDD dips for 100 us after a finished ramp while VDDL, CLK, RST_N and EN stay up. hold and IREF_OK reset the core and VSO ramps again from 0, but the sequencer sees no EN edge, so SS_DONE stays high and the old RANGE is reused. A buck that hands over on SS_DONE then starts with no soft start.
     - serious
     - The sequencer takes the core's state as the input ready. ready and done low together clear SS_DONE, its arming, the filter count and the synchronisers at once (finding D2), and ramp_range follows RANGE until the core is released again, where RANGE is held anew. ready is down-shifted in lvl (finding B3, analog).
     - Row logic_bench, cases core_restart and restart_clock_stopped, on the testbench's behavioural core: dips after the ramp and mid-ramp with RANGE changed before them, with CLK running and stopped. SS_DONE falls within about 1 ns of ready, RANGE is taken at each restart and held from then on, and SS_DONE rises 50 to 60 us after the comparator of each new ramp. No failure in the clean-clone ``.ci/run`` on cf416b5.
   * - S1
     - A slip in the SS_DONE filter that sets SS_DONE at a count of 2, so three clocks of cmp high are enough.
     - test
     - The planted fault done_after_three_clocks (signoff/faults/done_after_three_clocks.patch) keeps the check honest.
     - Caught in both views by the faults check of the clean-clone ``.ci/run`` on cf416b5. logic_bench reads 26 failures on a patched copy (``scripts/logic_bench.sh``).
   * - M1
     - The averaged buck with a 24 kHz crossover (66 deg) follows VSO closely, so the release step of the ramp (about 6 mV in 5 us at tt) comes through as a pulse of the output capacitor's current. The transistors' VSO of the model bench at tt, replayed into the buck, gave a dip of the inductor current of 5.8 mA after release at RANGE=0.
     - serious
     - The type II network crosses over at 5.9 kHz with 86 deg of phase margin (zero at 1.6 kHz, pole at 60 kHz), and the controller is enabled at the release. The same replay then gave no dip (Design failures).
     - Figure il_dip_r0_ma of the model bench: 0 mA at tt, slow and fast in both views (``signoff sim signoff/himslope.toml model --corner tt,slow,fast -D ramp_layout=``, the same at slow and fast with the extracted core, and ``make model_plots`` at tt).
   * - M2
     - VSO rests at 2.5 to 3.7 mV while the core is in reset, because the buffer's first stage cannot lift M6's gate above the input pair's tail with the input at ground. The buck sees that floor as a reference step at release, and at RANGE=1 the ramp's charging current grows too slowly to cover the decay of the resulting pulse. Under the floor lies a second step: X passes the knee of the array with M7 already conducting, so VSO_INT jumps by about 3 mV (tt) to 7 mV (slow) at RANGE=1 and 19 mV at RANGE=0 and slow, 5 to 10 us after the release.
     - serious
     - The array is held discharged with its plates shorted, at the multiplier's operating point, in place of grounded (an architecture change from the plan, which grounded the array): X leaves at the ramp's slope at release, with no foot and no lead over Y, and VSO_INT grows from about 0.5 mV along M7's exponential. M6 is 200/0.45, so the buffer's floor is under 0.3 mV, and rst pulls the buffer's first stage up, so VSO is at ground in reset. Four earlier attempts in the buffer and in M7 alone are recorded (Design failures).
     - Row inductor_monotonic at tt, slow and fast: met, dips of 0 mA at both ranges, in both views of the clean-clone ``.ci/run`` on ea9b295. The transistors' VSO replayed into the buck (``python3 scripts/start_replay.py``) gives no dip at tt, slow and fast. The model takes the buffer's recovery from the reset from a block run (Design failures, Model of the buffer's start).
   * - V2
     - VDD ramps ahead of VDDL. hold comes from the VDDL side and is low, so neither the hold clamp nor the buffer's hold acts, and VSO rose to 0.57 V at 3.6 us (tt); with the buffer held by rst instead, the reset latch's flip at 0.76 V of VDD coupled 0.32 V into VSO.
     - serious
     - A clamp on VSO in lvl, gated by a detector powered by VDD alone (a PMOS diode over a resistor and a skewed inverter), holds VSO from about 1 V of VDD until VDD is near 2 V. Below that neither clamp holds yet (datasheet, Power-up and supply dips).
     - Row powerup_vddl_hold, now judged from VDD = 1 V on: 0.17, 0.45 and 0.21 mV at tt, slow and fast (``signoff sim signoff/himslope.toml powerup_vddl restart --corner tt,slow,fast -D ramp_layout= --out build/chk2``); the bench prints the part below 1 V as vso_below_mv: 146, 186 and 93 mV.
   * - M3
     - A slip in the bias bank that loses a charge unit moves ICH by 25% at RANGE=0, and the model, which takes ICH from the same bank, follows it, so the model rows cannot see it.
     - test
     - The planted fault ich_unit_lost (signoff/faults/ich_unit_lost.patch) steers unit 4 onto unit 3's output. It sits in the bias cell, outside the drawn core, so it acts in both views.
     - ``signoff run signoff/himslope.toml --only faults -j 2 --out build/f1`` stopped after its 60-minute limit while the clean reference run of the whole specification was still going, so the patch was applied to a copy of the project. There ``signoff sim signoff/himslope.toml bias_dc --corner tt,slow,fast -D ramp_layout=`` gives ich_ratio 3.00 at every corner against 3.96 to 4.04, and the model bench at tt follows with ICH 155 nA and a 10-90% time of 1.095 ms (model within 0.17%).
   * - B2
     - With the sequencer in d_cosim, a 200 ns EN low clears its flops, and its synchronised release comes 10 to 20 us later, when the array is already empty, so the restart bench passes with the analog hold deleted.
     - serious
     - restart keeps driving the analog top directly, and iref_drop drops IREF_OK mid-ramp and after settling with no logic in the path. Both decks say why.
     - Rows restart_slope, restart_overshoot, restart_done and iref_restart_slope, iref_restart_overshoot, iref_restart_done at every corner, and the planted fault reset_hold_bypassed, caught by restart_slope until the plate switch (finding M2) and by restart_done since. With the ready shifter and VSO clamp in lvl, ``signoff sim signoff/himslope.toml restart iref_drop --corner tt,slow,fast -D ramp_layout= -j 1 --out build/final_direct`` gave an early slope of at most 1.09 (slow), overshoot at most 1.54 mV (fast) and no wrong SS_DONE edge on both benches, and with the fault planted restart_slope read 7.7, 30.0 and 7.3 at tt, slow and fast. With the plates held at the diode voltage the array half empties even in a 50 ns reset, and with the fault planted the clean-clone run on 535cebe (extracted core) read restart_slope 1.77, 1.89 and 1.67, under its limit of 2, but restart_overshoot 16.9, 11.1 and 38.5 mV and one wrong SS_DONE edge at each corner, so the fault is now aimed at restart_done.
   * - B3, analog
     - With VDDL, CLK, RST_N and EN up after a finished ramp, VDD dips for 100 us. The core resets and VSO ramps again from 0, but the sequencer sees no EN edge, so SS_DONE stays high and the old RANGE is reused.
     - serious
     - lvl brings the core's state to the logic as ready, a VDDL NOR of rst and hold with the SS_DONE driver's two inverters, so ready is low in reset and while VDD is absent. The sequencer clears SS_DONE and its arming on ready low with ramp_en high, and captures RANGE again at that release. The new bench vdd_dip raises RANGE after the first ramp and cycles VDD.
     - Rows vdd_dip_step, vdd_dip_done_cleared, vdd_dip_early_done, vdd_dip_done_after and vdd_dip_range at every corner: VSO at most 12.0 mV (fast) before the release after the dip, SS_DONE low during the dip and not high again before 90%, and a second ramp of 3.29, 3.56 and 3.00 ms at tt, slow and fast, so at RANGE=1. Row ready_excursion (done_edges): 16.9, 19.9 and 10.9 mV beyond the rails. The planted fault done_kept_through_core_restart (the clear on ready removed, rebuilt with ``make logic``) is aimed at vdd_dip_done_cleared. Figures from ``signoff sim signoff/himslope.toml vdd_dip range_change --corner tt,slow,fast -D ramp_layout= -j 2 --out build/final_new`` and the done_edges run of the next row.
   * - C6
     - The power-up rows took the release as the first rise of run through half of VDD, which came as VDD began to rise, and missed VSO at 0.34 V with VDD at 0.72 V (tt), in the tree before the sequencer as well.
     - serious
     - The release is the last rise of run before VSO passes 90%. An NMOS clamp (W/L = 2/0.45 um) in lvl, gated by hold, holds VSO while VDD is below about 1.1 V and opens with the buffer's own hold (Design failures).
     - Rows powerup_fast_step and powerup_slow_step: 9.2, 6.6 and 12.0 mV and 10.9, 9.1 and 13.7 mV at tt, slow and fast, from ``signoff sim signoff/himslope.toml ramp_r0 ramp_r1 ramp_mc_r0 ramp_mc_r1 disable powerup_fast powerup_slow powerup_vddl done_edges --corner tt,slow,fast -D ramp_layout= -j 2 --out build/final_schematic``.
   * - C7
     - RANGE changed mid-ramp. The multiplier's ratio holds only in steady state, and the first landing measured a 40 mV fall of VSO.
     - serious
     - The sequencer holds RANGE from the release on. The new bench range_change raises RANGE during a RANGE=0 ramp and lowers it during a RANGE=1 ramp.
     - Rows range_change_fall (fall below the running maximum from 10% to the final value, at most 1 mV): 0.27, 0.23 and 0.31 mV at tt, slow and fast, at the comparator trip. range_change_overshoot: at most 0.40 mV (slow). range_change_held_r0 and range_change_held_r1: 0.82 to 0.89 ms and 3.00 to 3.56 ms, each ramp at the range of its start. Same run as B3.
   * - D1
     - VDDL, CLK, RST_N and EN up and the ramp settled, VDD falls in 5 us to 2.2 V, stays 20 us and returns in 5 us. Neither IREF_OK nor the VDD-presence hold reset the core, and X kept its charge, so VSO fell to 0.94 V (tt) and 0.08 V (fast) and came back within about 3 us of VDD with 17 to 27 mV of overshoot, while SS_DONE stayed high. A dip to 1.5 V for 50 us did not reset the core at fast.
     - serious
     - A supply supervisor (circuits/sup.spice) compares a high-value poly divider of VDD with VREF in a comparator with hysteresis, biased from the bias block, and its output joins the reset request beside IREF_OK in lvl. The thresholds are set by the divider's ratio against VREF. A filter of about 75 ns keeps short spikes on VDD from resetting the core. The VDD-presence hold and both VSO clamps moved from lvl into the same block, and the detector of the second clamp no longer draws a crowbar current (Design failures).
     - Rows sup_rise (2.893, 2.894 and 2.892 V at tt, slow and fast), sup_rise_mc (mean + 3 sigma of 30 samples 2.922 V at slow and 2.921 V at fast), sup_hysteresis (63.2, 64.8 and 61.3 mV), sup_edges_up, sup_edges_down and sup_unbiased from the block bench sup_dc; sup_trip (0.67, 0.80 and 0.57 us) and sup_spikes from sup_dip; sag_margin, the falling trip 272, 240 and 194 mV above the VDD at which the settled VSO has moved 1% (2.554, 2.584 and 2.633 V). The brown-out bench runs seven dips through the sequencer, from 2.9 V down to 0 V, one with a 1 us return: brownout_overshoot 6.54, 1.80 and 8.08 mV, brownout_slope at most 0.80, brownout_done_low 0.01 to 0.02 us, brownout_done 0, brownout_resets 6 and brownout_plates at most 2.11 mV. After a release on a rising VDD the reset holds 9.9 to 14.5 us from the rising threshold, against 13.2 us after EN, and the array is still empty at every release. The spike filter of about 75 ns lies well under the 0.26 to 0.29 us in which the settled VSO moves 1% in a 5 us fall (Design failures, Supervisor trip late in a fast dip). The power-up, restart, dip and disable rows hold. Extracted view of the clean-clone ``.ci/run`` on cf416b5; the schematic view agrees within 0.5 mV.
   * - D2
     - After a restart that the core makes by itself, the sequencer cleared SS_DONE only when a CLK edge sampled ready low, and ready is low for 13.2 to 13.5 us plus the reset request. A clock under about 75 kHz, or a gated clock, left SS_DONE high while VSO ramped from 0, with the old RANGE. After a 1 us drop of VREF with the ramp settled, SS_DONE stayed high for 24.6 us at 100 kHz, 33 us at 70 kHz and 45 us at 50 kHz while VSO was already at ground.
     - serious
     - ready and done low together clear SS_DONE, its arming, its count and both synchronisers at once, with no clock. The clear is qualified by the second line instead of filtered, because only the core's reset drives both low at once, so a glitch on one line cannot clear a finished ramp. The same condition clears range_locked, so RANGE is taken again at the new release. The clocked release keeps its two flops (doc/sequencer.md).
     - Row logic_bench, 0 failures over 11 cases, among them restart_clock_stopped and done_glitches, which give 38 failures against the sequencer before the core clear (doc/sequencer.md). vdd_dip runs the sequencer at 70 kHz: vdd_dip_done_clear 0.75, 0.76 and 0.75 ns at tt, slow and fast, release_delay_70k 29.2 to 29.8 us against 14.28 to 32.15 us, and every vdd_dip row holds. The flow gives 0 violations, 6000 ns of setup slack and 0.13 ns of hold slack. The planted fault done_kept_through_core_restart removes the core term of the clear and is caught by vdd_dip_done_cleared in both views. Clean-clone ``.ci/run`` on cf416b5.
   * - D3
     - release_step_r0 and release_step_r1 read VSO 5 us after the release, while the reset has left the buffer's first stage pulled up, so VSO stays on its floor for about 20 us whatever VSO_INT does. They read 0.14 to 0.21 mV at every corner and sample and could not fail. A 15 mV step of VSO_INT at the release reaches VSO 10 to 60 us later, spread over the early-slope window.
     - serious
     - The rows read VSO_INT, a port of the ramp core in both views: its highest value in the first 5 us after rst falls through half its swing, over its level where rst begins to fall, so the switches' charge kick of about -0.5 V does not count (Design failures). On VSO, the rows release_vso_r0 and release_vso_r1 hold the largest rise over any 5 us in the first 100 us after rst falls, where the buffer passes a step of VSO_INT on as its loop catches up. VSO's excursion above its 10-90% line in the first 100 us was tried first, and it cannot serve: it reads 93 to 181 mV on healthy ramps, because that line meets zero 80 us or more after the release, and a step that lasts lifts the line with it (Design failures).
     - Rows release_step_r0 and release_step_r1 at tt, slow and fast over 30 samples, extracted view: at most 5.09, 5.28 and 4.50 mV at RANGE=0 and 2.60, 2.69 and 2.28 mV at RANGE=1 (default draw at tt and -40 C, at slow and at fast, ``signoff sim signoff/himslope.toml ramp_mc_r0 ramp_mc_r1 --corner slow --at temp=-40 --samples 30 -j 2`` and the same at tt and -40 C and at fast and 105 C). The schematic view reads about 0.3 mV more at nominal (4.81, 4.93 and 4.34 mV and 2.79, 2.80 and 2.41 mV at tt, slow and fast, ``signoff sim signoff/himslope.toml ramp_mc_r0 ramp_mc_r1 --corner tt,slow,fast --samples 0 -j 2 -D ramp_layout=``). A copy of the tree with 62.5 nA injected into VSO_INT once rst falls, a 15 mV step across R1 (``signoff sim signoff/himslope.toml ramp_mc_r0 ramp_mc_r1 --corner tt --samples 30 -j 2`` in the copy, outside CI), fails both rows in all 30 samples: 18.1 to 19.3 mV against 15 mV at RANGE=0 and 16.9 to 17.8 mV against 3.75 mV at RANGE=1, at 27 C and at -40 and 105 C. The same runs read release_vso_r0 at 13.96 to 19.75 mV against 15 mV, so that row fails too, and release_vso_r1 at 12.56 to 18.34 mV against 3.75 mV, in every sample; healthy ramps read at most 6.21, 6.04 and 5.23 mV at RANGE=0 and 2.35, 2.25 and 1.63 mV at RANGE=1 (tt at -40 C, slow, fast, extracted view, 30 samples, the runs above, their raw files read again by ``python3 -m himslope.post start``). The line excursion read 100 to 181 mV there, as on healthy ramps. In the clean-clone ``.ci/run`` on cf416b5, extracted view, 30 samples at tt (27 C), slow and fast: release_step_r0 at most 5.03, 5.15 and 4.56 mV, release_step_r1 2.93, 2.90 and 2.55 mV, release_vso_r0 4.40, 4.77 and 3.77 mV and release_vso_r1 0.48, 0.59 and 0.35 mV. Since D4, 10 pF at the buffer's input makes the same 62.5 nA rise with R1 x 10 pF = 2.4 us. The copy with it, rebuilt on commit b6386e0 (3 samples at tt, schematic, outside CI), read release_step_r0 at 13.38 to 13.40 mV, now under its 15 mV, and release_vso_r0 at 14.65 to 16.68 mV, over it in some samples only, while at RANGE=1 both rows still fail (12.76 to 12.78 mV and 13.94 to 15.95 mV against 3.75 mV). A 15 mV step at RANGE=0 is therefore no longer caught in every sample. The filter itself limits how fast such a step reaches VSO. In the clean-clone ``.ci/run`` on b6386e0, extracted view, healthy ramps read release_step_r0 at most 1.06, 1.02 and 1.13 mV, release_step_r1 -0.01, -0.08 and 0.11 mV, release_vso_r0 3.38, 3.57 and 2.99 mV and release_vso_r1 0.46, 0.52 and 0.33 mV at tt, slow and fast.
   * - D4
     - With the ramp settled, VDD stepping from 3.6 to 3.0 V in 1 us moved VSO by -49 to -57 mV, and the step back by +42 to +51 mV, at tt, slow and fast. Mid-ramp the same steps added 9 to 13 mV. The supply rejection at 100 kHz was about 25 dB against the stretch aim of 40 dB, and 12 to 14 dB at 500 kHz, the buck's switching frequency.
     - serious
     - The paths were found one by one in copies of the netlists with the AC drive on one supply pin at a time (Design failures). The buffer's input pair sits in its own well, fed from VDD through 11.8 MOhm of rhigh with a 4.9 pF MIM to VSS, with a start-up path that lifts the well while the VDD-presence hold is up. The V-to-I mirror carries copies of its diode side's device capacitance on the copy's cascode source, and a 7.8 um MIM from VDD into the Rref node, so that the copy into D loses the same current as the diode side. A 10 pF MIM at the buffer's input puts a 66 kHz pole with R1 on what M7's gate still couples from X once X sits at VDD. The charge units' gate line vbp is shielded to VDD and the PMOS feeding M8's gate bias is cascoded, so a VDD step no longer bends X mid-ramp. Every current-carrying source stays on VDD.
     - Rows psrr_stretch 48.06, 48.65 and 44.08 dB and psrr_500k (own stretch row, at least 40 dB) 51.25, 52.02 and 46.70 dB; line_step (the settled VSO's largest excursion for the steps 3.6 to 3.0 V and back in 1 us, at most 20 mV) 2.28, 1.85 and 4.63 mV; line_step_ramp_fall (the same steps mid-ramp at RANGE=0, fall below the running maximum, at most 1 mV) 0.59, 0.45 and 0.80 mV and line_step_ramp_overshoot 0.02, 0.12 and 0.001 mV; sag_level (VDD at which the settled VSO has moved 1%, at most 2.75 V) 2.553, 2.574 and 2.623 V, at tt, slow and fast, extracted view of the clean-clone ``.ci/run`` on b6386e0; the schematic view gives 50.33, 51.32 and 45.65 dB at 100 kHz and at most 4.02 mV and 0.80 mV for the steps. Noise fell to 74.5, 68.1 and 79.5 uVrms, both phase margins moved by under 0.5 degrees, and the supply current is unchanged. The rejection against frequency, before and after, and by block is in the datasheet (Noise and supply rejection). Left open as minor: at the bottom of a VDD dip to 0 V the filtered well follows VDD down through the start-up device while the first stage's nodes stay at about a PMOS threshold, a forward bias of up to 0.43 V with no supply present (Design failures).
   * - D5
     - One view of signoff/himslope.toml took 9554 s of bench CPU, 7478 s of it in 360 runs of ramp_mc_r0 and ramp_mc_r1 through the sequencer, whose smooth clock holds the step under 2.5 us. One of the 90 runs of ramp_mc_r0 at tt and -40 C stopped on a timestep error, so ramp_sigma_r0 had no figure in the extracted view.
     - serious
     - ramp_mc_r0 and ramp_mc_r1 drive EN of the analog top through 1 kOhm from a VDDL-level source, as restart does, save five vectors and take a maximum step of 10 us and 20 us. Their 10-90% times agree with the sequencer decks within 0.06% on 18 paired runs (3 samples at tt, slow and fast, both ranges). A run took 11.9, 12.7 and 12.6 s of CPU at tt, slow and fast at RANGE=0, against 25.4, 23.8 and 28.1 s through the sequencer, and 11.7, 15.1 and 12.3 s at RANGE=1, against 40.3, 47.9 and 45.3 s (user time of ``signoff sim ... --corner C --samples 3 -j 2`` over its three runs, old and new deck in turn on a shared machine), about 2.8 times less over the 360 runs of a view. The edges at EN, at the release and at the trip now take most of the timepoints. The rows ramp_mc_works_r0 and ramp_mc_works_r1 ask every run to pass the ramp's function check. The stops come from the steps into the comparator's first-stage slew, and the longer step has let the truncation error shorten them in stages (Design failures). The runs at tt and -40 and 105 C, which served only the stretch rows on the spread, moved to ``make mismatch`` outside CI (doc/mismatch.md), so each view runs 180 mismatch runs. final reads the settled state from the operating point of its transient alone, and the two views run side by side.
     - Rows ramp_mc_r0, ramp_mc_r1, ramp_sigma_r0, ramp_sigma_r1, release_step_r0, release_step_r1, release_vso_r0, release_vso_r1, ramp_mc_works_r0 and ramp_mc_works_r1, with every run at its figure in both views of the clean-clone ``.ci/run`` on cf416b5: mean -/+ 3 sigma 0.838 to 0.964 ms and 3.305 to 3.885 ms at slow and 0.733 to 0.808 ms and 2.910 to 3.239 ms at fast, extracted view; sigma/mean at tt 1.96% and 2.20%. Before the move, 574 runs of the two benches completed with no stop (Design failures). The sequencer benches keep their 2.5 us step and the stops stay open there (signoff/pending). That ``.ci/run`` took 2575 s on 8 cores, of which the two views took 2525 s and 2507 s side by side, so the 30-minute aim is missed and stands in signoff/pending as ci_time (Design failures, CI over its time aim).
   * - D6
     - The datasheet had SS_DONE low before VSO moves in a VDD dip, and VSO below 1 V of VDD, VDDL absent, lifted by gate coupling only.
     - minor
     - Corrected (datasheet, Supply supervisor; Power-up and supply dips).
     - Wording only.
   * - D, minor
     - The VDD detector in lvl drew an 8 uA crowbar. The buffer's hold pull-up (0.5/20, gate at VSS) drew about 3 uA while EN was low, and no row gave the EN-low current. M7's size comment cited M5 as 4/2 and a lead of X that the plate switch removed. The mismatch benches printed works with no row on it. The README's results table labelled every source "schematic".
     - minor
     - The detector moved into the supervisor with an inverter that sources about 1/32 of its diode current, and the hold pull-up is gated by hold, so it carries current only while it pulls up (Design failures). M7's comment is derived from the present core, and ich_spread's sweep runs to VDD - 0.25 V to show the margin at the slow handoff. Rows ramp_mc_works_r0 and ramp_mc_works_r1 hold works in every sample. The Source column names the view, or the model, RTL or flow, that made each figure.
     - Rows supply_en_high (35.58, 33.49 and 38.25 uA at tt, slow and fast) and supply_en_low (36.55, 34.48 and 39.22 uA), against 60 uA; ich_spread 0.014%, 0.009% and 0.038%; both works rows at 1 in every sample. Extracted view of the clean-clone ``.ci/run`` on cf416b5.
