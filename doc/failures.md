# Design failures

Each entry is a failure met while the design was built, with its cause and the fix that went in.

## Capacitor bottom plate driven to -0.83 V at disable

The first ramp core shorted the array's plates with a 4 um switch and discharged X through a second switch to VSS. In the ramp core's development run at tt (ideal 200 nA and 5 uA stand-ins), Y fell to -0.83 V when EN went low after a ramp. Shorting the plates lifts Y, which turns on the 11 mirror units of M4; they pull X down within about 10 ns, far faster than the shorting switch can empty the array, so the array's 2.3 V drags Y below ground. The fix grounds Y through a strong switch and empties X through a long-gate switch (W/L = 1/8), so the array discharges through Y's switch with Y held near ground. The same run then gave a lowest Y of -28 mV and X below 10 mV 2 us after EN fell.

## SS_DONE high while VDD is absent

In the first run of powerup_fast at tt, SS_DONE sat at VDDL for the first 2.3 us while VDD rose through 0.75 V, and the bench flagged SS_DONE before the ramp. The down-shifter was a single VDDL inverter driven from the VDD domain, so with VDD near 0 its input was low and its output high. The fix makes the down-shifter a VDDL NOR of the VDD-side signal and hold, a VDDL-side flag that stays high until VDD is above about 1.1 V.

## VSO lifted by the buffer before VDD can bias it

The same run showed VSO at 0.55 V with VDD at 0.9 V, before the ramp core was released. The bias sinks are alive as soon as IBIAS is, so they pull the buffer's PMOS gates to ground while its input pair cannot yet work, and the Miller capacitor couples the jump of the first-stage output onto VSO. Three clamps were tried in turn. A switch on VSO gated by rst left the first-stage output low in reset, so VSO stepped up by 0.3 V when it opened at release (slow corner). Pulling the first-stage output up from rst made M6 hold VSO, but the slew of that node back through the Miller capacitor dipped VSO by 5 to 7 mV at every release, which the ramp's monotonic check rejects. Pulling it up to VDDL coupled 0.25 V onto VSO while VDDL itself rose. The fix pulls the first-stage output to VDD through a PMOS whose gate is driven low by hold, so M6 holds VSO at ground while VDD is low and nothing in the buffer switches at release. powerup_fast and powerup_slow then gave under 0.1 mV of VSO before release at every corner.

## Hold detector wired backwards, then pumped by its own leak

The first VDD-presence detector had its source-follower diodes drawn with source and drain swapped, so hold fell at 0.5 V of VDD and came back at 4 us. Once the diodes were turned round, the leak from the sense node to ground (W/L = 0.3/150, gate on VDDL) drew the charge for its channel from the sense node as VDDL rose, and lifted that node to 2.5 V with VDD at 0, which cleared hold and let SS_DONE rise. The leak is now W/L = 0.3/10, with a gate area 15 times smaller.

## Timestep too small at the comparator trip

ramp_r0 at the fast corner stopped with 'timestep too small' at 2.95 ms, as VSO crossed VTH in the restart, and ngspice named node en. Estimated wire loads on done_h (10 fF) and hold (15 fF) in the top level let that run complete, but powerup_vddl at the slow corner later stopped the same way at its comparator trip. The cause was in the benches: EN was driven through 1 kOhm into nothing but gate capacitance, a node with a time constant of picoseconds that the comparator's regenerative edge disturbs. The fixture now puts the pins' 100 fF on EN and RANGE. powerup_vddl then still stopped at the arrival of VDDL, at the slow and fast corners, because it began from uic with every node at 0 V rather than from a solved state. It now starts from its operating point with both supplies at 0, and every bench completes at every corner.

## SS_DONE spikes beyond its rails

The first plot of ramp_r0 at tt showed SS_DONE spiking to 1.4 V when EN fell and to -0.15 V at its rising edge, with no load on the pin. The down-shifter's gates swing the full VDD, and their gate-drain capacitance couples that swing onto the 1.2 V output. The benches now load SS_DONE with 20 fF for the sequencer input and its wire, which brings the spikes to 1.28 V and -0.08 V.

The bench done_edges (EN low from the settled state, then a RANGE=0 ramp) measured them at 88, 79 and 108 mV beyond a rail at tt, slow and fast. The down-shifter's NOR now drives an inner node, and two VDDL inverters drive the pin. With a short first inverter the pin still rose 47 to 72 mV above VDDL, because the output stage's own gate-drain capacitance passed on the 0.3 ns edge of its input before the stage could answer it. The first inverter is now long (L = 4 um), so its edge is slower than the output stage's. done_edges then gives 16.2, 17.0 and 10.4 mV at tt, slow and fast, and the row ss_done_excursion holds SS_DONE within 50 mV of its rails.

## NWell tie of the M8 row too near the well edge

The first DRC run of the drawn ramp core reported NW.e1 at the M8 row. The row's NWell ended 0.4 um below the NWell tie strip, and the deck asks for 0.62 um inside ThickGateOx. The NWell and ThickGateOx of the row now reach 0.8 um beyond the strip, and DRC is clean.

## R1 chain split between two channels

The first drawing of R1 put each unit's first net at the top unless that net was already at the top, so the second unit put r1n1 at its top while the first had it at its bottom. The layout script's own check stopped with every internal node of R1 in two channels. Each unit now puts its shared end on the side where the net already is, and LVS matches.

## Timestep errors after the SS_DONE and skew-capacitor repairs

Each change to lvl and cmp in the repairs of SS_DONE and of the EN latch's skew moved ngspice's 'timestep too small' from one run to another. Every stop came at a regenerative edge, either the comparator trip or the EN latch's flip as VDDL arrives, and named node en or vref, which the benches drive through 1 kOhm and 5 kOhm and which do not switch.

| lvl and cmp | Runs that stopped |
|---|---|
| SS_DONE driver with a 0.5/4 and 2/4 um first inverter, MIM skew | powerup_fast at ss_bcs (comparator trip, 0.93 ms) |
| 1/4 and 4/4 um first inverter, MIM skew | powerup_vddl at tt (latch flip, 1.006 ms) |
| 1/4 and 4/4 um, MOS skew | powerup_slow at slow (trip, 3.94 ms), ramp_r0 at ss_bcs and powerup_fast at fs (trips) |
| 1/4 and 4/4 um, MOS skew, comparator output inverter at L = 2 um | powerup_vddl at ss_bcs (trip, 1.92 ms) |

The lvl and cmp of the sign-off run before the repairs completed both of these runs that were tried with them (powerup_fast and powerup_vddl at ss_bcs), but they do not meet the repairs' row and rule. With the last set every bench completes at tt, slow and fast and at six of the seven crossings, and the circuit is committed so. The stopped run completes with the transient option trtol=1 (default 7), which cost 23% more time on ramp_r0 at tt (10.4 s against 8.4 s), so the stops are taken as ngspice's. The option is global to the sign-off configuration and is not set yet.

## Ramp time spread over mismatch

A fixed-seed mismatch run of the ramp at tt (30 samples, fresh start) gave a 10-90% time sigma of 7.5% at 27 C, 9.5% at -40 C and 5.9% at 105 C at RANGE=0, and 9.7% at -40 C at RANGE=1, so mean +3 sigma at -40 C reached 1.05 ms against 1.04 ms. The multiplier diode M5 (W/L = 4/2) and the mirror units of M4 ran at gm/ID 28 with 2.5 mV of VT sigma each, which alone puts about 6% on the ratio N+1, and the 200 nA copy xmn5 (2/8) in the bias bank added about 2%. M5 and every M4 unit are now W/L = 8/10, ten times the area at the same inversion level, and xmn5 is five copies of the pin diode xmn0 in series, which keeps its current density and has 25 times its old area. A first run of ramp_mc_r0 at tt and -40 C with these sizes gave 3.05% (29 samples).

The remaining contributors were then found by runs with mismatch on one group of devices only (mm_ok=0 on all the others), 12 fixed-seed samples each of ramp_mc_r1 at tt and -40 C. The ramp core's M4 and M5 gave 1.82%, the bias bank's PMOS reference and charge units 1.85%, its NMOS pin diode and xmn5 stack 1.14%, and everything else 0.28%. The PMOS reference, charge units, timer unit and xmp8 are now W/L = 8/16, which leaves the nominal ramp unchanged (0.891 ms and 3.557 ms at slow) and the charge current flat to 0.0024% with X up to VDD - 0.40 V at slow (bias_dc). Longer M4 and M5 units at the same area (4/20 and 3/30) would lower gm/ID as well, but they raised the early slope at slow and RANGE=0 to 2.8 and 4.6, so 8/10 was kept. In `signoff run signoff/himslope.toml --only spec,faults -j 2 --out build/final_spec`, sigma/mean at tt and -40 C is 2.69% at RANGE=0 and 3.01% at RANGE=1, and mean +3 sigma at the slow corner is 0.959 ms and 3.859 ms.

## Release step with the larger mirror

With M4 and M5 at 8/10 and the follower M7 still at 4/2, ramp_mc_r0 at the slow corner gave an early slope of 2.49 against 2. At release the array couples X up with Y until Y reaches VGS5, so X leads Y by VGS5 x C_Y / C, and the larger gate area on Y raised C_Y, while M7 now had 2.5 times the W/L of M5. M7 is now W/L = 2/4, which gave an early slope of 1.14 and a VSO rise of 0.93 mV in the first 5 us at slow, RANGE=0. X then reaches 2.60 V (VDD - 0.40 V) at the slow corner's handoff, so bias_dc now sweeps X up to VDD - 0.40 V for ich_spread. A weaker M7 would push X past the charge source's headroom, because it must still carry all of IREF at the handoff. The ramp time at tt moved to 0.823 ms with N = 10, which is the nearest whole number of units to 0.80 ms.

## Restart from a partly emptied array

With EN low for 200 ns, mid-ramp or after settling, VSO fell to near 0 or to 0.63 V and then stepped back up by 170 to 570 mV within about 1 us, and SS_DONE rose three times in one record. The reset lasted only as long as EN was low, while the array needs about 2 us to empty through the X switch, so the ramp restarted from wherever X had been left. The reset path in lvl now holds rst high until 13.2 to 13.5 us after the request (EN low or IREF_OK low) ends, whatever its width. The request precharges a 0.36 pF timer capacitor to VDD at once, and a 50 nA sink, mirrored from a unit of the bias bank, then discharges it to the threshold of a long inverter. A fresh start now begins that long after EN rises. The planted fault reset_hold_bypassed, which wires the reset gate around the timer, brings the old behaviour back and is caught by the restart rows.

## Reset latch set by the comparator edge

The first reset hold was a set-reset latch cleared by the request and set once the timer had expired. In ramp_r0 at tt, rst rose at 3.073 ms with no request, as VSO crossed the SS_DONE threshold, and the ramp restarted from 0. The same deck with a different output step did not show it, so the solver is thought to have landed in the latch's other state at a 2 us time step, which was not proven. The hold was redrawn without a bistable element, so rst is the NAND of the inverted request and the timer's threshold inverter.

## Timestep too small at the SS_DONE trip over mismatch

About one mismatch sample in 30 of ramp_mc_r0 and ramp_mc_r1 stopped with 'timestep too small' (tt at -40 C sample 6, fast sample 18, slow sample 26 of RANGE=1), each as the comparator's gain stage began to switch, with ngspice naming ibias, vref or en. No cause was found. The same decks completed with trtol=1, with rshunt=1e12, with another maximum step or with the trapezoidal method, and gave the same ramp time within 0.1%. The new benches set trtol=1. The older benches can meet the same stop once they run over mismatch. trtol=1 does not remove it: `signoff sim signoff/himslope.toml ramp_mc_r0 --corner fast --samples 30 -j 2 --out build/chk_r0_fast`, which also ran the fast corner at -40 C, stopped the same way in sample 1 there (ngspice named vref), a combination that no row runs. A first full run after the bias PMOS were lengthened also stopped ramp_r0 at the slow corner at 30.4 us, while the reset timer crossed its threshold, with ngspice naming vso. That deck completed with trtol=1, and also with 5 fF wire loads on the timer's two inverter outputs, which the layout will have anyway, so those loads are now in lvl.

## VSO rises while VREF collapses

In iref_drop with VREF stepped from 0.6 V to 0 in 10 ns from the settled state, VSO first rose 62 mV above its settled value at tt before the reset pulled it down. With 1 us edges the rise is 8.3 mV at tt and 11.6 mV at fast. A trace of the settled-state drop at tt (the deck of `signoff sim signoff/himslope.toml iref_drop --corner tt -D ramp_layout=`, rerun with VSO_INT, D, the IREF copy and rst saved) shows the cause. As VREF starts to fall, VSO_INT rises from 1.2000 V to 1.2075 V and the comparator's IREF copy by the same 0.6%, within about 0.1 us, then both fall with VREF, and rst rises 1.2 us after the edge began. The V-to-I loop cannot follow an edge of 0.6 V/us, so the fall of VREF couples through the op-amp's input pair onto its output before the loop answers, and IREF briefly rises. It is the response to a collapsing reference, not to an operating condition, and the pulse is about 0.3 us wide, far shorter than anything a buck loop with a crossover of tens of kHz follows, so no change was made (design review, V1). The bench keeps 1 us edges, and its overshoot row judges each ramp up to 20 us before the next drop.

## Operating point lost with EN high

With that first latch-free hold, whose timer was emptied by the request and charged by 50 nA, the operating point with EN high failed at tt in disable and in 6 of 90 samples of final, after gmin and source stepping. disable then started from X at 3 mV and stopped on its settled-state check. While the ramp runs, that timer rested at VDD, fed only by the current source, and gmin stepping pulls such a node toward ground, so rst flipped during the stepping and X jumped with it. The timer is now precharged to VDD by the request and discharged by a 50 nA sink, so it rests at ground while the ramp runs, where gmin stepping also pulls it. disable at tt and 12 samples of final at tt at each of -40, 27 and 105 C then found their operating points.

## Ramp-time spread at RANGE=1 and -40 C

The stretch row ramp_sigma_r1 (sigma over mean at tt and -40 C, at most 3%) read 3.01% in a run of the whole configuration. One attempt doubled the width of the bias bank's PMOS reference, charge and timer units (W/L = 16/16, xmp8 in proportion). `signoff sim signoff/himslope.toml ramp_mc_r1 --corner tt --at temp=-40 --samples 30 -D ramp_layout=` gave 4.42% with the wider units and 4.50% with the committed ones, so that group is not what sets the spread with this draw, and the change was not kept. The two draws of the same 30-sample row differ by half, so a 30-sample sigma is only known to about 15%, and the row stays a stretch aim. The clean-clone `.ci/run` of 2026-12-23 read 3.63% with the extracted core. More area on M4 and M5 would lower the spread, but the release step grows with the capacitance on Y (design review, A5).

Attempt 2 gave the multiplier diode twice the area: M5 is two units of W/L = 8/10 and M4 twenty, which keeps N+1 = 11. At RANGE=1 and -40 C each diode unit runs near 2 nA, deep in weak inversion, where the ratio's spread is that of the diode's VT times a gm/ID near its limit. Over 100 fixed-seed samples at tt and -40 C (`signoff sim signoff/himslope.toml ramp_mc_r1 --corner tt --at temp=-40 --samples 100 -D ramp_layout=`), sigma over mean fell from 3.52% with one diode unit to 2.61%, and the VSO rise in the first 5 us after release stayed at 0.69 mV at most. The drawn core grew from 54031 to 60013 um2 and still passes DRC, LVS and core_ramp_time in `signoff run signoff/ramp.toml`. It was not kept. The larger gate area on Y lets X lead Y further at the knee, where the follower already conducts, and early_slope_r0 at the slow corner rose from 1.08 to 1.98 against its limit of 2 (`signoff sim signoff/himslope.toml ramp_r0 --corner slow -D ramp_layout=`, both trees side by side). The same lead sets the follower's start that the averaged buck turns into an inductor-current dip (Inductor current dips after release at RANGE=1). M5 is one unit again, and the row stays a missed stretch aim with two attempts recorded.

Attempt 3 took attempt 2's multiplier again (M5 two units of W/L = 8/10, M4 twenty) on the core with the plate switch, where X and Y rest at the multiplier's operating point in reset and there is no foot for X to lead Y through. At tt and -40 C over the 30 samples of the rows, sigma over mean read 2.28% at RANGE=0 and 2.47% at RANGE=1 on the schematic, against 3.01% and 3.38% with one diode unit, and 2.08% and 2.26% with the extracted core, against 2.36% and 2.72% (`signoff sim signoff/himslope.toml ramp_mc_r0 ramp_mc_r1 --corner tt --at temp=-40 --samples 30 -j 2`, with and without `-D ramp_layout=`). The rise of VSO_INT in the first 5 us after release read at most 4.22 and 2.89 mV on the schematic and 3.76 and 2.48 mV extracted, against 15 and 3.75 mV. early_slope_r0 at slow read 0.795 in both views (`signoff sim signoff/himslope.toml ramp_r0 ramp_r1 --corner slow`), where the old foot had taken it to 1.98. The drawn core is 245 x 245 um (60013 um2, from 54031) and `signoff run signoff/ramp.toml` ends SIGNOFF PASS. The change is kept, and the row is met.

## Output noise over the stretch aim

The stretch row noise_stretch (at most 100 uVrms from 10 Hz to 100 kHz) read 103.7 uVrms at tt and fast in the clean-clone `.ci/run` of 2026-12-23. A device breakdown of the same noise (`make characterise`, benches/noise_contrib.sp) put 74% of the summed power in the V-to-I converter's reference mirror xma and its copy into R1, xmb1 (W/L = 48/8 at gm/ID 7), mostly channel thermal noise and then flicker and induced gate noise. The mirror devices (xma, xmb1, xmb2, and xmk in proportion) are now L = 16 um at the same width, gm/ID 5.4, which lowers their gm and doubles their area. `signoff sim signoff/himslope.toml noise vti_loop final --corner C -D ramp_layout=` then read 90.3, 86.4 and 91.9 uVrms at tt, slow and fast, with the V-to-I phase margin unchanged (76.1, 93.2, 62.8 degrees). The mirror's source-drain voltage rose with its VGS (0.54 V at tt), so its headroom is unchanged, and ramp_r0 and powerup_slow at slow and iref_drop at fast still meet their rows.

## Supply rejection under the stretch aim

The stretch row psrr_stretch (at least 40 dB at 100 kHz) read 24.1 to 26.4 dB over the corners in both views of the clean-clone `.ci/run` of 2026-12-23. `make characterise` drives each block's supply alone (benches/psrr_paths.sp is generated from circuits/himslope.spice with one supply pin for each block). At tt the buffer's supply reaches VSO at -30.8 dB, the V-to-I converter's at -34.5 dB and the bias bank's at -45.1 dB, and they add to -25.5 dB. Inside the buffer, its bias and output current sources cancel, and all that is left comes through the input pair, whose wells sit on VDD: the drain junction of xm1 couples the ripple into the high-impedance first-stage output. Inside the V-to-I converter, the ripple that the reference mirror's diode side and its copy into R1 each pass on (about 6 V/V each at 100 kHz) cancels to within 0.3%, and the rest sets its -34.5 dB.

Attempt 1 tied the buffer's input pair wells to the tail, as in the V-to-I op-amp. The buffer's path fell to -83 dB and the sum rose to about 32 dB at tt, short of 40 dB because of the V-to-I path. Without the body effect, though, the pair's source falls to 0.84 V with 0.1 V at the input, so xm1 leaves saturation and the buffer holds VSO at 15 mV (buf_loop stops at its 100 mV operating point). The change was not kept. A well held at a filtered copy of VDD would keep the body effect, and the V-to-I path needs a reference that does not follow VDD. Both are changes of the architecture that this stretch row alone does not justify, so the row stays missed.

The reading of the buffer's path above was wrong. A 0 V source in series with the pair's wells alone moved VSO_INT and VSO at -30.8 dB and the first-stage output at -72 dB, so the path is the pair's gate-to-well capacitance into VSO_INT, the 240 kOhm node of R1. The attempts that followed, and met the row, are in the sections V-to-I mirror's supply path, Supply rejection of the buffer's input pair, and Supply rejection of the ramp node.

## Unknown-output monitor firing on known outputs

The first run of the sequencer's testbench (tb/ss_seq_tb.sv) reported an unknown output at every edge of ramp_en, ramp_range and ss_done from the second case on, while the printed values were all 0 or 1. Icarus 13 returns 1 from $isunknown for a concatenation even when every bit is known, and 0 for the same signals one at a time. The monitor now tests the reduction XOR of the three outputs against x, which is x exactly when a bit is x or z, and every case passes.

## Density markers on the sequencer block

The first flow run of ss_seq (scripts/flow.sh with the flow's own `make drc`) gave 15 DRC violations and no routing violation. Every marker was a global density rule (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2), because a block of 45 cells in a 97.5 um square with its supply ring cannot reach the densities that the rules set for a filled die. The bench now runs the kit's own deck with its main and extra rules and without the density rules, which are met on the assembled die after fill. That deck finds no marker, and the density rules stay with the chip's assembly.

The same run stopped in the final report, because this OpenSTA has scenes in place of corners and report_worst_slack takes no -corner option. flow/slack.tcl now reports the worst slack of each path group with report_checks -scenes slow (setup) and -scenes fast (hold).


## Buck controller wound up through its dead zone at start

The first record of the averaged buck held the compensation node at 0 V while EN was low, and the current command starts only above 0.5 V. At each start the amplifier integrated through that dead zone while VSO rose, and the inductor current then jumped to 186 mA within a few microseconds and fell back. The compensation node and the zero capacitor are now held at the zero-current level (0.5 V) while the controller is off, so the first error after a start asks for current at once.

## Release step turned into an inductor-current dip by a fast buck loop

With a 24 kHz crossover (phase margin 66 deg) the buck followed VSO closely enough that the release step of the ramp (VSO rises about 6 mV in 5 us at tt, then continues at 0.45 V/ms) came through as a current pulse of the output capacitor. Replaying the transistors' VSO of the model bench at tt into the buck gave a dip of 5.8 mA after release at RANGE=0, and 23.7 mA once the controller was enabled at the release. The compensation now crosses over at 5.9 kHz with 86 deg of phase margin (zero at 1.6 kHz, pole at 60 kHz), which averages the step over the loop's time constant. The same replay then gave no dip at RANGE=0, and the model's record gives none at RANGE=0 at any corner.

## Inductor current dips after release at RANGE=1

The model bench at tt, slow and fast gives il_monotonic = 0, with every RANGE=1 start dipping after release, by 1.6 to 2.7 mA at tt, 0.3 to 0.45 mA at slow and 4.6 mA at fast (schematic and extracted core). VSO rests at 2.5 mV (slow) to 3.7 mV (fast) while the core is in reset. With VSO_INT at ground, the buffer's first-stage output n1 can rise no higher than the input pair's tail, 1.30 V at tt (a transient with EN low, outside CI), so M6 carries the 6 uA of the output sources with 3 mV across it. The enabled buck therefore sees a reference step of that size at release, and its output capacitor takes a pulse of a few mA. At RANGE=1 the ramp's own charging current grows only to a few mA in the first 100 us, so the pulse decays faster than the ramp current rises. At the fast corner the follower also starts at about 2 mV of VSO_INT within 8 us of release and then creeps for about 80 us. With the floor set to 0 in the model card and nothing else changed, the dip is gone at tt and slow and falls to 1.8 mA at fast. The fix needs VSO at ground in reset (the buffer's output sources off, or a pull-down on VSO, while rst is high) and a follower start without the early step at 105 C, both in circuits/ (buf and ramp), which are outside the model work. The row inductor_monotonic stands in signoff/pending until then.

On the current tree, with two diode units in the core, the schematic figures are 1.27, 2.33 and 4.65 mA at tt, slow and fast (`signoff sim signoff/himslope.toml model --corner tt -D ramp_layout= --out build/base_tt`, then slow and fast). With the extracted core (`make layout`, then `signoff sim signoff/himslope.toml model --corner tt,slow -j 2 --out build/ext_base`, and fast) they are 1.39, 1.59 and 4.59 mA. `python3 scripts/start_replay.py build/base_tt/spec/model/tt` reruns the whole circuit's RANGE=1 deck of that run and drives the buck with its VSO, the controller enabled at the fall of rst. It gives 1.58, 1.39 and 4.54 mA, so the model and the transistors agree on the dip at tt and fast.

Gating the buffer's output sources with rst was worked by hand and not simulated. It holds VSO at ground in reset, but VSO_INT stays below 1 mV for 5 to 20 us after the release (the foot of X), so the buffer returns to its floor and the step only comes later.

Attempt 1 widened M6 from W/L = 20/1 to 200/0.45. The floor fell to 0.25, 0.22 and 0.29 mV, buffer_phase_margin rose to 74.3, 81.5 and 69.0 deg, and the settled offset moved from -0.20 to -0.37 mV at tt and -0.65 mV at fast (`signoff sim signoff/himslope.toml model buf_loop --corner C -D ramp_layout= --out build/a1_C`). At fast, noise (91.8 uVrms), psrr (26.3 dB), disable (0.62 us), ramp_r0 and ramp_r1 were unchanged (`signoff sim signoff/himslope.toml noise psrr disable ramp_r0 ramp_r1 --corner fast -D ramp_layout= --out build/a1_reg_fast`). il_dip_r1_ma read 0, 3.18 and 1.26 mA, and start_replay.py on the same runs 0.56, 3.01 and 0.03 mA. At slow, early_slope_r0 rose from 1.98 to 2.24 against its limit of 2 (`signoff sim signoff/himslope.toml ramp_r0 ramp_r1 --corner slow -D ramp_layout= --out build/a1_reg_slow`). M6 at 60/0.45 (floor 0.44 mV at slow) gave an early slope of 2.22 and a dip of 3.15 mA at slow. Neither size was kept.

The floor had hidden the follower's own start. After the release X runs up the foot at ICH over about 1.9 pF (26 mV/us at RANGE=1, about 100 mV/us at RANGE=0) and passes the knee, where the diode M5 takes over, roughly 70 mV above Y (from the currents of M5 and M7 there), and M7 already conducts at that point. The run deck of `signoff sim signoff/himslope.toml ramp_r0 --corner slow -D ramp_layout=`, rerun to 80 us with VSO_INT and X saved, shows VSO_INT rising from 0.03 to 19 mV between 5 and 10 us after the release while X stops at 0.71 V, and 0.48 mV/us after that. At RANGE=1 the jump is about 3 mV at tt and 7 mV at slow. Without the floor the buffer passes the jump on, which steepens the early slope and hands the buck a larger step than the floor did. Driving the buck with VSO_INT plus the settled offset (start_replay.py --floorless) gives 2.86 mA at slow on the committed tree. early_slope_r0 at slow read 1.09 in the clean-clone run before M4 and M5 were doubled and reads 1.98 now, which fits a lead of X over Y that grew with the gate area on Y.

Attempt 2 added a weaker follower to attempt 1 (M7 W/L = 1/4 from 2/4), so that M7 starts later against the knee. il_dip_r1_ma read 1.50 mA at tt and 0 at slow, the replay at slow 1.09 mA, and the 10-90% time at slow rose from 0.891 to 0.951 ms. At fast the model bench stopped, because the follower settled at 1.1838 V against the whole circuit's 1.1925 V, so M7 no longer carried all of IREF near the top of X. Attempt 3 took M7 W/L = 1.5/4 and gave 1.45 mA at slow and 1.20 mA at fast, with VSO_INT settling at 1.1969 V at fast. Neither was kept, and each was run on a copy of the tree (`signoff sim signoff/himslope.toml model --corner C -D ramp_layout=`).

The model's follower curve is a straight line from X = 0 to its first point at 0.2% of the top, so the model spreads the follower's start over the whole foot. With that first level at 0.05% or 0.01%, set in the model card of attempt 1 and the buck rerun, il_dip_r1_ma at tt rises from 0 to 2.8 and 5.6 mA. The model's figure for this row therefore depends on that level as much as on the circuit, and the replay of the transistors is the better judge of a change at the start. The model's floor also has a 1 mV soft corner, so floors below about 1 mV look alike in it.

The row stays open. It needs a follower that leaves the foot without a jump, which is a matter of the ramp core (the lead of X over Y at the knee), and then a buffer that leaves its floor without a step. M7 alone cannot give it, because each halving of its W/L gains only about 20 mV at the knee and costs the handoff near the top of X.

Attempt 5 changed the ramp core and was kept. The grounded array was the cause of both steps: X and Y ran up the foot together and X led Y at the knee, where M7 already conducted. The plate switches are now one switch from X to Y (W/L = 1/8): in reset the array is held discharged with its plates shorted, the charge current runs through M4 and M5 as eleven diodes, and X and Y rest at the multiplier's own operating point (0.44, 0.57 and 0.27 V at RANGE=1 at tt, slow and fast). At the release X leaves at the ramp's slope at once, there is no foot and no lead, and M7 starts from the fraction of a nanoamp that it carries at that voltage, so VSO_INT rises from about 0.5 mV along M7's exponential into the ramp. With it M6 is 200/0.45 (attempt 1's size, whose early slope came from the jump that is now gone), and rst also pulls the buffer's first stage up, so VSO is at ground in reset and leaves it slowly after the release. `signoff sim signoff/himslope.toml model --corner C -D ramp_layout=` at tt, slow and fast then gave il_monotonic = 1 with dips of 0, 0 and 0 mA at RANGE=1, model_ramp_r0 within 0.17% and model_ramp_r1 within 0.53%, and `python3 scripts/start_replay.py` on the same runs drove the buck with the transistors' VSO with no dip at any of the three corners. The model needed two changes for it (Model of the buffer's start).

## Model of the buffer's start

With the new core and buffer, the first model bench at fast still gave a dip of 0.13 mA, and the transistors' replay 0.014 mA. The model took the buffer as its settled offset (-0.64 mV at fast) under a floor, while a DC sweep of the buffer alone shows an offset of -0.1 mV at 1 mV that grows to -0.6 mV by 50 mV, as M6 leaves triode. The model now takes the buffer's transfer near ground at eight input levels from 0 to 32 mV, from that sweep, and moves to the settled offset at the final value. Its dip at fast became 0.148 mA. The transistors' VSO after the release stays near 0.15 mV for about 20 us and joins VSO_INT only after 60 to 80 us: the reset has pulled the first stage up, and with M6 in triode the loop has little gain near ground, so the first stage walks down slowly. The model's VSO jumped to its transfer at once. The buffer bench now also releases a second buffer from rst with its input at 0.5 mV and reads trel, the time to 63% of its settled output, and the model lets go of its reset hold with that time constant, faster as the output rises, since the loop gain there grows as the square of the output. A first form that scaled the whole transfer with the hold delayed the ramp and raised model_ramp_r0 to 2.6%; the form kept gives 0.04 to 0.17%. Those runs had the second buffer on the first one's bias sink, so each took half its bias and trel read 95 to 113 us; with its own sink (`signoff sim signoff/himslope.toml powerup_vddl restart model --corner tt,slow,fast -D ramp_layout= --out build/chk`) trel is 49 to 52 us, il_monotonic stays 1 with no dip at tt, slow and fast, and model_ramp_r0 and model_ramp_r1 are within 0.21% and 0.55%. The model's VSO now runs 0.1 to 0.4 mV above the transistors' for the first 200 us at RANGE=1 (tt and fast), so it is the more pessimistic of the two at the start.

## Follower curve of the model scaled before the handoff

In the first run at the slow corner the model's VSO rose to 1.242 V and then fell back to 1.200 V. The bench had read R1 as VSO_INT/IREF with X at VDD - 0.3 V and 5 uA, where M7 at -40 C had not yet taken all of IREF, so R1 was read 3.5% low and the scaled IREF was too large. The model also held 15 follower points against its 16 parameters, so its last segment ran to a default value. R1 is now read with 1 uA, the bench checks that the curve's top matches the whole circuit's settled VSO_INT within 0.5%, and it refuses a curve that does not have exactly 16 points.

## Power-up release found at the start of the VDD ramp

powerup_fast and powerup_slow judged VSO before the ramp core's release, which the measurement took as the first rise of run (VDD less rst) through half of VDD. With VDD at 0, rst sits a fraction of a millivolt above it, so run less VDD/2 crossed 0 from below as soon as VDD began to rise, about 20 us before the real release, and the window held only the first microsecond. The rows read 0.07 mV at tt while VSO reached 0.34 V at 7.1 us, with VDD at 0.72 V, in the tree before the sequencer as well as with it (`signoff sim signoff/himslope.toml powerup_fast --corner tt -D ramp_layout=` on both trees). The release is now the last rise of run through half of VDD before VSO passes 90% of its final value, so run following a VDD too low to drive the reset is not taken for one, and the VDD-dip bench finds its release the same way. With that rule powerup_fast read 342 mV and powerup_slow 212 mV at tt, against 50 mV. The figures under 0.1 mV in the entry on the buffer hold above came from the empty window.

## VSO lifted while VDD passes 0.7 V

VSO rose with VDD during a power-up with EN high, to 0.34 V at VDD = 0.72 V (tt), and fell to 1 mV by 0.8 V. A VDD return after a 100 us dip with VDDL up did the same, 169 mV at tt (vdd_dip). Below about 0.8 V the buffer's six output sources, whose gate line the bias sinks pull low, outrun M6, whose gate the start-up hold pulls only to VDD. An NMOS clamp of W/L = 2/0.45 um from VSO to ground in lvl, gated by hold, now holds VSO while VDD is below about 1.1 V. It opens together with the buffer's own hold, when M6 already holds VSO at ground, so it leaves no step. The clamp tried earlier stepped VSO up on opening because it left the first-stage output low, which the hold now pulls to VDD. `signoff sim signoff/himslope.toml powerup_fast vdd_dip --corner tt,slow,fast -D ramp_layout= -j 2` then gave 9.2, 6.6 and 12.0 mV before release on powerup_fast and 9.1, 6.6 and 12.0 mV on vdd_dip at tt, slow and fast. With VDDL absent hold is low and the clamp is open, so a VDD ramp ahead of VDDL is not held by it, and powerup_vddl judges VSO only from 20 us on. Its deck at tt (`signoff sim signoff/himslope.toml powerup_vddl --corner tt -D ramp_layout=`), rerun in ngspice with the VSO window opened from 0, gave 0.57 V at 3.6 us, during the 10 us VDD ramp. That case is open.

The buffer's first stage is now also pulled up by rst, which lvl drives from VDD and holds high while VDDL is absent. That alone moved the peak to 0.32 V at tt and 0.40 V at slow, at VDD = 0.76 V: the reset latch flips there, the pull-up lifts the first stage at once and its Miller capacitor couples the edge into VSO, which M6, with its gate still low, cannot hold. A clamp from VSO to ground in lvl, gated by a detector powered by VDD alone, now holds VSO from about 1 V of VDD until VDD is near 2 V. Its first detector had a long NMOS sink under a PMOS diode, and at low VDD the sink was as weak as the diode and lost to it, so the clamp never closed; a resistor in place of the sink holds the sense node at ground there. The inverter after it was then skewed low and gave only 0.13 V of gate drive at VDD = 0.66 V; skewed high, its output follows VDD. `signoff sim signoff/himslope.toml powerup_vddl restart --corner tt,slow,fast -D ramp_layout= --out build/chk2` gives 0.17, 0.45 and 0.21 mV at tt, slow and fast from VDD = 1 V on, and 146, 186 and 93 mV below it, the peak at about 0.7 V of VDD, where neither clamp holds yet (datasheet, Power-up and supply dips). The row powerup_vddl_hold now judges VSO from VDD = 1 V on (it looked from 20 us on before), and the bench prints the part below 1 V as vso_below_mv.

## Clock edges set the run time

The first benches through the sequencer fed CLK from a pulse source with 1 ns edges through 1 kOhm into 100 fF. ngspice stops at every corner of a pulse and restarts with a tenth of the edge as its step, so each clock period cost about 45 timepoints more than the ramp needs. ramp_r0 at tt took 40145 timepoints and 102 s, against 4054 and 15 s with EN driving the top directly, on a loaded machine. A smooth source, VDDL/2 x (1 + tanh(1000 sin(2 pi 100 kHz t))), has 3 ns edges and sets no breakpoints, but with the pin capacitor it took 58903 timepoints, because the truncation error of that capacitor follows the edges. With no capacitance on CLK the run took 4439 timepoints and 22 s. The bridge then reads CLK at the ramp's own timepoints, so each edge reaches the logic up to one timestep late, and every deck through the sequencer keeps its maximum step at 2.5 us or less, half a clock phase, so no phase is missed. ramp_r1's maximum step went from 5 us to 2.5 us for that.

## Release dip read as a fall of VSO

The first range_change run read a fall of 1.75 mV at tt against the 1 mV row. It was not the RANGE change: at every release VSO steps from the buffer's 3 mV in reset to 1.2 mV before the ramp starts, a dip that the ramp's own function check allows up to 2 mV. The fall is now taken from the ramp's 10% crossing, and range_change then read 0.25 and 0.27 mV, both at the comparator's trip near 1.15 V.

## Timestep too small at node ready over mismatch

The first clean-clone `.ci/run` with the sequencer in the benches stopped ramp_mc_r0 at the slow corner, sample 10, with the extracted core, at 1.13 ms, as the comparator tripped, with ngspice naming the new node ready. It is the stop of the entry "Timestep too small at the SS_DONE trip over mismatch" at a new node. The same deck completed with rshunt=1e12, with 5 fF in place of 3 fF on the two inner nodes of the ready driver, and with the trapezoidal method. Since the stop has now named five different nodes, the configuration's [spice] options carry rshunt=1e12 for every bench, which loads each node with 1 pA a volt. The next clean-clone run still stopped powerup_vddl at the slow corner at 1.004 ms, as VDDL passed 0.43 V on its way up, again naming ready. That deck completed with 5 fF on the two inner nodes of the ready driver, with 20 fF on ready and with the trapezoidal method. The inner nodes now carry 5 fF of wire load, as the reset timer's inverters do, and powerup_vddl, done_edges and 12 samples of ramp_mc_r0 at slow completed with it (`signoff sim signoff/himslope.toml powerup_vddl done_edges --corner tt,slow,fast --out build/chk_pv`, `signoff sim signoff/himslope.toml ramp_mc_r0 --corner slow --samples 12 --out build/chk_mc2`).

After the ramp core's plate switch and the buffer's reset pull-up, the same stop came back at powerup_vddl, slow, at 1.004 ms as VDDL arrived, naming vref, after a change of two device sizes in lvl that does not act at that time. The deck completed with the trapezoidal method, with reltol=1e-3 and with a maximum step of 1 us. Every deck of these entries that was rerun with the trapezoidal method had completed with it, so it was tried for the whole configuration.

With the trapezoidal method the whole configuration on the schematic (`signoff run signoff/himslope.toml -D ramp_layout= --out build/full_sch`) stopped far more often: 20 of the 360 mismatch runs of ramp_mc_r0 and ramp_mc_r1, and restart at slow, most of them at the comparator trip and some at the release. The configurations keep gear. Under gear, 30 samples each of ramp_mc_r0 and ramp_mc_r1 at tt and -40 C completed with no stop (`signoff sim signoff/himslope.toml ramp_mc_r1 --corner tt --at temp=-40 --samples 30 -j 4 -D ramp_layout= --out build/mc1`, and ramp_mc_r0), while powerup_vddl at slow stopped again at 1.004 ms; it completes with a maximum step of 1 us, which its deck now sets (run of the next entry). The stops remain open in signoff/pending.

## Restart record cut before its last ramp had settled

In the first run of restart at slow with the plates held at the diode voltage, restart_overshoot read 8.25 mV. The last ramp, released at 5.11 ms, ended at 6.32 ms, and the final value, taken from the last 2% of the 6.4 ms record, caught the end of the ramp and read 1.1919 V; the peak of that ramp was 0.38 mV above its settled value. Without the foot, X starts about 100 mV below the old knee, and the ramp ends about 60 us later than before. The record now runs to 6.6 ms, and the row reads 0.40 mV at slow (same run as above).

## Planted reset-hold fault no longer caught by the early slope

The clean-clone `.ci/run` on 535cebe, the first with the plates held at the diode voltage, met all 57 rows of the extracted view and failed its faults check: with reset_hold_bypassed planted, restart_slope read 1.77, 1.89 and 1.67 at tt, slow and fast, under its limit of 2. The plate switch empties the array within about 1 us, and a 50 ns reset now leaves a smaller charge behind than the grounded plates did, so the restart's early slope rises less. The same run shows the fault through restart_overshoot (16.9, 11.1 and 38.5 mV against 10) and restart_done (one wrong SS_DONE edge at each corner, against none without it), so the fault entry now names restart_done.

## Supply current of the VDD-side detector

The clean-clone `.ci/run` on ea9b295 read supply_current 44.39 uA at tt, against 33.81 uA before the VDD-side VSO clamp, within its limit of 60 uA. An operating point of the detector alone at 3.3 V and tt gives 10.6 uA: 2.5 uA through the PMOS diode and its resistor, as intended, and 8.1 uA through the inverter, whose 2/0.45 PMOS sees the diode's 0.9 V as gate drive while its 0.5/2 NMOS holds the output at 0.15 V. The inverter was skewed high so that its output follows VDD at 0.7 V of VDD, but with the resistor the sense node is at ground there, so a weak PMOS would do. The detector now sits in the supervisor, on two PMOS diodes, and its inverter's PMOS (0.5/8) is a copy of the upper diode that sources a few tens of nA, so it draws no crowbar current once vdd_ok is up. The VDD current with EN high fell to 35.6 uA at tt on the schematic (`signoff sim signoff/himslope.toml supply --corner tt -D ramp_layout=`).

## SS_DONE kept through a restart of the core with a slow clock

The sequencer cleared SS_DONE only when a CLK edge saw ready low through its two-flop synchroniser. ready stays low for 13.2 to 13.5 us plus the reset request, so a clock under about 75 kHz, or a stopped one, could step over it, and SS_DONE then stayed high while VSO ramped from 0 at the old RANGE. Where an edge did land, the clear still waited for the synchroniser: in the review of the landed IP, a 1 us drop of VREF after the ramp (tt, extracted core) left SS_DONE high for 24.6 us at 100 kHz, 33 us at 70 kHz and 45 us at 50 kHz with VSO already at ground. The filter and its synchronisers are now cleared asynchronously while ready and done are both low, which only the core's reset does, and the same condition unlocks RANGE once the core has been seen running. In vdd_dip, now at 70 kHz, SS_DONE falls 0.74, 0.91 and 0.68 ns after ready at tt, slow and fast (`signoff sim signoff/himslope.toml vdd_dip --corner tt,fast -j 2`, and `--corner slow`), where the clocked clear left it high for 44.2 us at tt.

## Glitch on ready clearing a finished ramp

The testbench cases restart_clock_stopped and done_glitches, run against the sequencer with the clocked clear (`iverilog` of the previous rtl/ss_seq.sv with tb/core_model.sv and tb/ss_seq_tb.sv), gave 38 failures. ready alone low for 1 us across a rising CLK edge cleared SS_DONE and took RANGE again, because the synchroniser saw one low sample and the clear trusted it. ready alone low while cmp was being counted cleared the arming, and as cmp stayed high it was never seen low again, so that ramp never raised SS_DONE. No clear acts on ready alone now. Seen low with cmp seen high, ready leaves the filter alone, so the count goes on, and the asynchronous clear needs both lines. The case done_glitches covers both shapes.

## Release-step rows blind to VSO_INT

release_step_r0 and release_step_r1 read the rise of VSO in the first 5 us after the release, and read 0.14 to 0.21 mV at every corner and sample of the clean-clone `.ci/run` on ea9b295. Since the reset pulls the buffer's first stage up, VSO stays on its floor for about 20 us after the release whatever VSO_INT does, so the rows could not fail. They now read VSO_INT, a port of the ramp core that the extracted view keeps: its highest value in the first 5 us after rst falls through half its swing, over its level where rst begins to fall. That level is taken before the reset switches open, because their charge kicks VSO_INT down by about 0.5 V for under 1 us at every release. A copy of the tree with 62.5 nA injected into VSO_INT from the release on, a 15 mV step across R1, fails both rows in every sample (design review, D3).

A second figure was tried, VSO's largest excursion above the straight line through its 10% and 90% points in the first 100 us after the release. On healthy ramps it reads 93 to 141 mV at RANGE=0 and 120 to 181 mV at RANGE=1 over the corners and samples, because the ramp's first part lies well above the line, which meets zero 80 to 120 us (RANGE=0) and 0.4 to 0.6 ms (RANGE=1) after the release. A step that the ramp carries to its 90% point lifts the line with it, so the 15 mV copy read the same as a healthy one. It is not printed. The rows release_vso_r0 and release_vso_r1 hold VSO's largest rise over any 5 us in the first 100 us after the release instead, which a step of VSO_INT reaches once the buffer's loop has caught up: healthy ramps read at most 6.2 mV (RANGE=0) and 2.4 mV (RANGE=1), and the 15 mV copy 14.0 to 19.8 mV and 12.6 to 18.3 mV.

## Timestep stops at the comparator's first stage

The stops of the entries above came back in the mismatch benches through the sequencer: `signoff sim signoff/himslope.toml ramp_mc_r0 --corner tt --at temp=-40 --samples 30 -j 2` stopped sample 17 at 1.10501 ms, as in the clean-clone run, and the deck before this change with `--seed 7` stopped sample 70006 at tt and -40 C (1.08755 ms) and sample 70015 at slow (1.19413 ms, the stop of the other draw named in signoff/pending). Each stop came as VSO passed 1.146 to 1.156 V, just past the rising trip, and the two runs traced with every node saved (samples 17 and 70027) stopped in the same state: VSO 9 to 10 mV above VTH, the comparator's first-stage output n1 slewed down to 0.98 V, and the gain-stage output n2 at 19 mV and beginning to rise. The solver had been taking steps of 0.5 to 1 us, the truncation error then called for a step about 250 times shorter, and Newton failed at every step from there down to 1e-17 s, naming en or no node at all.

The sequencer is not needed for it. With EN on the analog top and no XSPICE part at all (benches/ramp_mc_r0.sp with a 1 us maximum step), 30 samples at tt and -40 C and 30 at slow, both with `--seed 7`, stopped once each (samples 70027 and 70001, at 1.0817 and 1.1706 ms), in the same state. A run with the sequencer stopped just before the failing step and resumed with CLK shorted went on, and so did each of four capacitor changes at that point in the deck without the sequencer, so the stop depends on the exact steps into the first stage's slew, not on one element. More Newton iterations (itl4=100) did not help.

The 1 us maximum step is what holds the solver at a long step until the first stage speeds up. With 10 us (RANGE=0) or 20 us (RANGE=1) the truncation error governs the step from about 20 us before the trip and shortens it in stages, from 4 us down to nanoseconds. The mismatch benches now run so, and 574 runs of them completed with no stop: 322 mismatch runs at both ranges (the default draw at tt and -40 C, where sample 17 now completes, at slow and at fast, and the seed-7 draws at tt and -40 C and at slow), 12 nominal runs in both views and 240 runs of the patched copy of the entry above. The same deck with a 1 us step stopped 2 of 90. The figures do not move (bench comments). The benches through the sequencer must keep their step under 2.5 us for its clock, so they keep the hazard, and the stops stay open in signoff/pending.

## Timestep stops traced to the restart of a rejected step

The stops of the previous entry are made by the way ngspice 45 retries a timestep with OSDI devices, and the comparator trip only sets them off. ngspice evaluates an OSDI device at the last Newton iterate in every iteration, also in the first iteration of a step that follows a rejected one, where its built-in devices start from their own state at the last accepted point. Every MOS (PSP103) and every rppd (r3_cmc) of the design is an OSDI device, and neither model limits its iterates. A retry after a step rejected by the truncation error therefore starts from the rejected solution, and a retry after a Newton failure starts from the failed iterate.

In sample 70027 at tt and -40 C, with the 1 us maximum step, the point at 1.081727 ms was accepted with n1 at 0.977 V and n2 at 19 mV. The next step of 785 ns converged with the gain stage half way through its edge (n1 at 0.748 V, n2 at 0.46 V) and was rejected. The 82 ns retry started there, where M6 carries its 1 uA at 0.75 V of gate drive, so the first Newton step carried M6's current linearly over the 0.2 V rise of n1 and put n2 at -7.1 V. The iterates then swung through the first stage (d2 at 24.8 V, tail at 23.9 V), the inverters, the hysteresis switch and the down-shifter in lvl for 100 iterations, which ngspice 45 uses at least whatever itl4 says. The 10 ns retry started from the last of them and reached 2e7 V, the 1.3 ns retry reached 3e9 V, where PSP103 returns NaN, and every shorter retry then started from NaN. The node that ngspice names is the first one that no source holds, because the whole solution is NaN (`set ngdebug` reports en as NaN). Sample 70001 at slow stopped by the same sequence, with one more rejected step before the retry that failed.

The iterations were traced with a library preloaded into ngspice that wraps the evaluation function of every OSDI model and logs its node voltages and residuals. Four other causes were ruled out by the same runs.

| Suspected cause | Finding |
|---|---|
| NaN, infinity or a discontinuity at the last accepted point | every device returned finite values there and until the iterates passed 1e9 V, and `show all` at the accepted point shows none |
| a node held only by rshunt or gmin | r3_cmc loads its thermal node dt with 1 MS to ground while self-heating is off (sw_et=0), every dt stays at 0 V in the run, and every node of the threshold chain and hs has a resistive path |
| limiting or bypass in the models | no model of the kit uses $limit, no evaluation reported limiting, and the OSDI load of ngspice has no bypass |
| the comparator's own feedback and small wire loads | the divergence starts at n2, but only from the rejected solution, and from the accepted point the same 82 ns step converges (below) |

Set to copy the last accepted solution back before every retried step, as the built-in devices do for themselves, the same library let both failing runs complete, the 82 ns retry of sample 70027 converging in 8 iterations. With it, 90 runs of benches/ramp_mc_r0.sp with the 1 us maximum step (`signoff sim signoff/himslope.toml ramp_mc_r0 --samples 30 --seed 7 -j 2` at tt and -40 C, slow and fast) completed with no stop, each with 325 to 380 restored retries. Without it the same draws stopped samples 70027 and 70001 and completed the 30 runs at fast.

The comparator is not at fault. A node of high gain that a rejected step leaves half way through an edge gives a start that Newton cannot come back from without limiting, and the restart turns one failure into a stop. The mend belongs to ngspice, whose OSDI devices should start a retried step from the last accepted point, or to the models, with junction and gate voltage limiting, and neither is part of this IP. The mismatch decks keep their 10 us and 20 us maximum steps, so that the truncation error has shortened the step before the trip, and the decks through the sequencer, whose clock needs the 2.5 us step, stay exposed. The library is a diagnostic only, and no figure is taken from its runs.

## Supervisor output high at 0.5 V of VDD

The first sweep of the supervisor alone (benches/sup_dc.sp, VDD from 0 at 5 mV/us, tt) raised its output above half of VDD between 0.49 and 0.57 V of VDD. The VDD-only detector's inverter had just been given a weak PMOS, a 1/32 copy of its diode, which at that VDD carries a few tens of picoamps and could not lift vdd_low with the ramp (0.095 V at VDD = 0.5 V), so nothing held the output gates at undervoltage. A 54 fF MIM from VDD to vdd_low now lifts it with a fast ramp while the detector's diode is off, and vdd_low also gates the output stage itself, so the output follows vdd_low below about 0.6 V of VDD. The sweep then gave one edge each way at tt, slow and fast.

## Operating point lost with the supervisor in the top

With the supervisor joined to the reset request, the operating point of supply with EN high failed at tt: gmin and source stepping failed, and the transient operating point left X at 0.5 V, in the reset state. Runs with a behavioural output in place of the supervisor's showed the cause. Gmin stepping loads every node, and the divider, with a node between each of its 33 segments, held the tap below VREF until gmin was under about 1e-9 S, so the reset let go of X only at the end of the stepping, where X climbs to VDD. Each side of the divider is now one folded resistor, and supply at tt converged. At the slow corner it still failed, because VDD = 3.0 V is only 3.8% above the rising trip: with gmin at 1e-7 S the tap sagged to 0.32 V while VREF stayed at 0.6 V, and a 0.2 uA tail left n1 at ground. VREF now reaches the comparator through twice the divider's output resistance, which carries no current, so both inputs sag together, and the tail carries 0.6 uA; supply and done_edges at slow then converged. A stage-2 source of 0.3 uA in place of 0.1 uA, tried for speed, brought the failure at slow back, and was not kept.

The mismatch run of final at tt (30 samples at each of -40, 27 and 105 C) then lost the operating point in 2, and after a first change 3, of the 30 samples at -40 C. Those samples converged with the buffer of the landed tree and failed with the buffer's limited reset pull-up (next entry), which left the first-stage output with no defined level in reset. With the reset tying that node to the tail, all 90 samples converge and vso_final reads 1.1904 to 1.2088 V (`signoff sim signoff/himslope.toml final --corner tt -j 2 -D ramp_layout=`).

## VDD current with EN low

A new phase of benches/supply.sp reads the VDD current 20 to 60 us after EN falls from the settled state. On the landed tree it read 201 uA at tt, against the specification's 60 uA, of which 153 uA ran through the buffer's reset pull-up xsh (operating point with EN low, tt). The pull-up lifts the first-stage output n1 above the tail, so the input pair conducts backwards from n1 into the tail and on through the other half of the pair into the load mirror, whose copy sinks from n1 as well. A PMOS copy of the buffer's bias in series with the pull-up limited it, but a copy of 2 uA, equal to the tail current, leaves n1 with no defined level, and the operating point failed in mismatch samples of final (previous entry); a 1 uA copy still failed 3 of 30 samples at -40 C, and a 200 kOhm resistor in its place drew 13 uA at fast. The reset now ties n1 to the tail through a minimum-size NMOS, so n1 sits one VGS of the pair above ground with M6 on and no current beyond the tail's own, and the pull-up to VDD acts on hold alone, at low VDD. The EN-low current is 36.6, 34.5 and 39.2 uA at tt, slow and fast, VSO stays at 0.1 mV in reset, and EN low takes VSO below 50 mV in 0.55 to 0.67 us instead of a few nanoseconds (`signoff sim signoff/himslope.toml supply disable --corner tt,slow,fast --samples 0 -j 2 -D ramp_layout=`).

## VSO lifted with VDD ahead of VDDL at fast

With the crowbar-free inverter and the limited reset pull-up, powerup_vddl at fast read 168 mV from VDD = 1 V on, against 50 mV (`signoff sim signoff/himslope.toml powerup_vddl --corner fast -D ramp_layout=`). The weak inverter of the VDD-only detector released the VSO clamp at 0.87 V of VDD at fast, and at 0.9 V the buffer's bias line still followed VDD, so the pull-up's bias copy was off and n1 stayed at ground while the output sources came up (VSO 0.17 V at 3.0 us, VDD 1.08 V). The detector now sits two PMOS diodes below VDD, so the clamp holds until 1.38 V of VDD at fast, 1.83 V at tt and 2.20 V at slow (the block bench's sweep with vdd_low saved), by which time the bias is up. With the buffer's reset as it now stands (next entries), powerup_vddl reads 9.67, 9.06 and 10.64 mV at tt, slow and fast, against 0.17 to 0.49 mV before the supervisor (`signoff sim signoff/himslope.toml powerup_fast powerup_slow powerup_vddl vdd_dip restart iref_drop disable done_edges final supply sag brownout sup_dc ramp_r0 noise psrr vti_loop buf_loop --corner tt,slow,fast --samples 0 -j 2 -D ramp_layout=`).

## VDD-side detector and buffer hold at rest

The fix named in the entry on the supply current of the VDD-side detector is now in the supervisor. The inverter's PMOS is a 0.5/8 copy of the detector's upper diode, so it sources about 1/32 of the diode current instead of 8 uA, and the detector's resistor is 4.4 MOhm instead of 0.9 MOhm. The buffer's hold gate had a 0.5/20 PMOS to VDD with its gate at VSS, which drew about 3 uA whenever EN was low. The hold gate now serves hold alone, and its pull-up is a PMOS gated by hold, so it carries current only while it pulls up. With the supervisor in, the VDD current with EN high is 35.58 uA at tt against 44.39 uA before (supply, schematic), and the supervisor itself draws 2.31 uA at 3.3 V (sup_dc).

## Supervisor trip late in a fast dip

With a 40/4 input pair and a 4/20 load, the supervisor tripped 1.9 us (tt) and 1.4 us (fast) after VDD passed 2.83 V in a 5 us fall from 3.3 V to 2.2 V, of which 1.4 us was the tap lagging VDD: the divider's 1.2 MOhm output resistance drives the pair's gate. In the same dip the settled VSO of the core without the supervisor leaves 1% 0.29 us (tt) and 0.26 us (fast) after VDD starts to fall, through the supply rejection, before VDD reaches any trip. The pair is now 20/2 with a 2/10 load, whose offset stays under the divider's own mismatch, and a 75 fF MIM from VDD to the tap carries fast edges to it. The trip now comes 0.67, 0.80 and 0.57 us after VDD passes 2.83 V at tt, slow and fast, and VDD spikes to 2.4 V of 50 and 100 ns still leave the output high (`signoff sim signoff/himslope.toml sup_dip --corner tt,slow,fast -j 2 -D ramp_layout=`). The figures before the change, and a 200 ns spike that reset the core at slow after it, come from an earlier form of that testbench.

## Timestep too small in the sag

sag at the slow corner with the extracted core stopped with 'timestep too small' at 1.475 ms, as the supervisor tripped, with ngspice naming node en, at a maximum step of 1 us (`signoff sim signoff/himslope.toml sag brownout supply sup_dc --corner tt,slow,fast --samples 0 -j 2`). The deck completed with 0.5 us and with 2 us, and now sets 2 us, as the benches through the sequencer do; both views then completed at tt, slow and fast.

## CI over its time aim

The whole `.ci/run` aims at 30 minutes on 8 cores. The clean-clone run before the mismatch benches left the sequencer took about 45 minutes with the two views one after the other. Three attempts followed, each measured on a clean clone.

1. The mismatch benches drive the analog top directly and save five vectors, 2.8 times less CPU a run (design review, D5). With the supervisor's benches added (brownout, sag, sup_dc with 60 mismatch samples, sup_dip and the EN-low phase of supply), the run took 3316 s with the views side by side, and it failed, because the flow bench of both views wrote to one folder. The flow now works in its own run folder.
2. The views run side by side. That keeps 16 runs going on 8 cores, so each run takes about twice as long and the total still follows the sum of the work. It only fills the idle tail of each view.
3. final takes the settled state from its transient's operating point alone (7.1 s a run at tt in place of 11.2 s), the runs of the mismatch benches at tt and at -40 and 105 C, which served stretch rows only, moved to `make mismatch`, and `make ramp` runs beside the sign-off. The clean-clone run on cf416b5 took 2575 s: about 50 s of build and tests, 2283 s of benches in both views side by side, and 240 s of planted faults.

In that run the 8 cores were busy for 2100 of the 2283 s, and the bench runs of one view add up to 17212 s of run time shared with the other view. The mismatch benches take 38% of it, the other benches of the whole top over milliseconds (ramp_r0, ramp_r1, restart, iref_drop, brownout, vdd_dip, range_change, the power-up benches, done_edges, disable and sag) 39%, final 8% and sup_dc 5%. A run of the whole top evaluates 222 PSP devices in about 2 ms per Newton iteration, and the edges at EN, at the release and at the comparator's trip take 170 to 310 timepoints each, at steps under a nanosecond. A looser truncation or tolerance changes that little and moves figures: on one mismatch run at slow, trtol=7 saved 27% of the time and reltol=1e-3 10% of the iterations. The benches through the sequencer hold their step at 2 to 2.5 us for the smooth clock. With every row in both views at three corners, 30 minutes needs about a third less work. The choices left change what CI covers (fewer mismatch samples, the mismatch rows in one view only, or the blocks without the ramp core in one view only), so none is taken here, and the aim stays open in signoff/pending.

The quiet supply added the benches line_step and line_step_ramp (64 s and 88 s of run time over the three corners in the extracted view) and about 8% to a run of the whole top: ramp_r0 and brownout at tt took 309 s of CPU against 287 s on the tree before (`signoff sim signoff/himslope.toml ramp_r0 brownout --corner tt -j 2`, each tree alone on an otherwise idle machine). The clean-clone run on b6386e0 took 3135 s, with 21702 s of bench run time in the extracted view, and a mismatch record and the characterisation ran on two more cores in its first 11 minutes. A second clean-clone run on d47bafe, alone on the machine, took 2889 s with 20305 s of bench run time in the extracted view. The clean-clone run on 4f16591, with the same circuits and benches on 8 cores, took 1631 s with 11224 s of bench run time in the extracted view; whether the two runs had the same machine is not recorded. The clean-clone run on 235e2a3 took 1270 s and 9479 s of CPU, user and system time of the whole `.ci/run` under `/usr/bin/time`, so a run on 2 cores needs at least 79 minutes. No run on 2 cores has been timed, and no cut of coverage was made, so the row stays open.

## V-to-I mirror's supply path

The settled VSO followed VDD at -34.6, -33.5 and -35.7 dB at 100 kHz and -22.7, -21.7 and -23.8 dB at 500 kHz through the V-to-I converter alone (tt, slow and fast, extracted core, in a copy of the netlists with a 0 V source carrying the ac drive to the block's supply pin alone). The mirror's diode-side nodes gp and drain follow VDD, and their capacitance to ground (two 30 fF wire loads, the drain junction and overlap of xmf, the substrate of the rs string) adds about 78 nA a volt to the diode side's current at 100 kHz, which every copy repeats into D and R1. The op-amp's own supply (xmb, xmt, xm7) reached VSO at -65 dB. The attempts below were measured in that copy at 100 kHz and 500 kHz.

1. A capacitor from sb1 to VSS, so that the copy into D loses the same current. At tt, 120 fF gave -50.9 dB at 100 kHz, but -25.7 dB at 500 kHz. The diode side's extra current reaches the copies through the mirror's own pole (its transconductance against the gate capacitance of four 48/16 devices, near 500 kHz), while the loss at sb1 acts at once, so the two no longer cancel above about 200 kHz. Not kept.
2. A MIM from VDD into the Rref node fb. The loop holds fb, so the capacitor's current is taken off xmf, ahead of the mirror like the loss it offsets. With a 9.2 um square the path read -61.1, -54.8 and -56.7 dB at 100 kHz at tt, slow and fast. The null lay at 8.9 um at slow and 9.5 um at fast, because about half of the loss is junction, overlap and substrate capacitance, which does not follow the MIM's corner. Not kept alone.
3. With attempt 2, a cascode (8/1, gate on drain) under the op-amp's second-stage load xm7. The path read -61.9, -55.3 and -56.6 dB, no better, and the op-amp's own path stayed at -60 to -64 dB at 100 kHz and -39 to -43 dB at 500 kHz. Not kept.
4. Kept: copies of xmf's drain (an off 20/1 NMOS) and of the rs string (four rppd units with both ends on sb1) on sb1 take the device part of the loss off the copy into D over process and temperature, and a 7.8 um MIM from VDD into fb carries the wire and copy-cascode parts. The path now reads -74.3, -61.1 and -59.3 dB at 100 kHz and -42.3, -41.3 and -38.9 dB at 500 kHz at tt, slow and fast. The copy of xmf leaks 0.1 nA at fast. The supply rejection of the whole IP rose from 25.2, 24.2 and 26.1 dB to 28.8, 27.9 and 29.2 dB at tt, slow and fast (`signoff sim signoff/himslope.toml psrr --corner tt,slow,fast -j 2`), and to 29.2, 28.4 and 29.7 dB on the schematic (the same with `-D ramp_layout=`). The buffer's path now dominates. The loop's phase margin moved by under 0.2 degrees (vti_loop, same corners).
5. With attempt 4, cascodes (8/1, gate on drain) under the tail source xmt, under xm7, or under both. At 500 kHz the path read -41.4, -41.7 and -40.9 dB at tt, and at 100 kHz it lost 1.6 to 6 dB at tt and fast. Not kept.
6. With attempt 4, up to 30 fF from VDD into ib, against the capacitance of the op-amp's bias node. The path moved by under 0.2 dB. Not kept.
7. With attempt 4, up to 30 fF more from sb1 to VSS with a MIM of 7.2 to 7.8 um. Every pair read worse than attempt 4 at both frequencies at tt. Not kept.

The 500 kHz aim of -50 dB is not met. At 500 kHz the loop's gain is near 1 (its unity-gain frequency is 0.55 to 0.78 MHz), and the two parts left, the op-amp's own path (-41 dB at tt, -39 dB at fast) and the cancellation's phase error beyond the mirror's pole (-44 dB at tt), are set by that bandwidth and that pole rather than by one device. Meeting it needs a loop that supplies the mirror's gate and diode-node currents itself, with the op-amp driving the mirror gates.

## Supply rejection of the buffer's input pair

With the input pair's well on VDD, the pair's gate-to-well capacitance (about 0.2 pF) coupled VDD into the ramp node R1 (240 kOhm) that drives the buffer's input. An experiment copy of the netlists fed the well through a 0 V source carrying the AC drive (`signoff sim build/exp/exp.toml pw --corner tt,slow,fast`, schematic core). That path alone read -30.8, -29.8 and -32.0 dB at 100 kHz (tt, slow, fast) and -17.1, -16.2 and -18.2 dB at 500 kHz, rising 20 dB a decade. The whole IP read 25.5, 24.5 and 26.4 dB.

Four attempts followed, one after the other.

1. The well on an RC-filtered copy of VDD inside the buffer: 11.8 MOhm of rhigh (w = 0.5 um, 60 legs of 60 um) and a 4.9 pF MIM to VSS, a pole at 2.5 kHz at tt. The resistor is poly over field oxide, so there is no junction between VDD and the well whichever of the two leads. The pole was set from the worst corner. Above the pole the path is flat at its 100 kHz value less 20 log(100 kHz / pole), and at fast the resistor is 37% low (bcs and 105 C), so a pole under about 3.5 kHz at tt keeps fast below -57 dB. A MOS gate capacitor was tried first for its density, but the kit's sg13_hv_nmos showed 5.3 fF for a 10 x 10 um gate at 3 V in AC and in a transient ramp (the operating point reports 129 fF, and the oxide gives 465 fF), so the MIM was used. Not kept alone: in powerup_fast at tt the hold pulls the first-stage output n1 to VDD while the well is still near ground, and n1, the tail and the mirror node forward-biased the pair's junctions into the well by up to 0.69 V as VDD passed 0.7 to 1 V.
2. A PMOS (xws) from n1 to the well, on while hold is up, with its gate driven from an inverter on the well so that it stays off when the well is above a falling VDD. The peak forward bias fell only to 0.42 V at tt, because xws conducts once n1 is a threshold above ground, later than the hold's own pull-up on n1. A wider xws (20 um) and hold pull-up (8 um) gave 0.38 V. Not kept.
3. In addition an NMOS (xwu) from VDD to the well, gated by hold, which lifts the well to VDDL less a threshold before n1 rises. The hold pull-up went back to 2 um. Kept.
4. xws widened to 80 um, to pull the well down with n1 faster in a VDD dip to 0 V. It moved the peak forward bias in brownout at slow from 0.43 to 0.42 V, because the cause lies elsewhere (below). Not kept.

With the third version, the experiment gave the buffer's path alone at -63.0, -66.1 and -59.4 dB at 100 kHz and -63.3, -66.4 and -59.5 dB at 500 kHz, and the whole IP at 32.2, 31.1 and 32.6 dB (100 kHz) and 20.5, 19.4 and 21.1 dB (500 kHz). The rest is the V-to-I converter's and the ramp node's paths. The well's leakage at fast is 1.2 nA, which holds it 8.5 mV below VDD, so the pair's body effect and input range are unchanged. The peak forward bias of any junction in the well over the first 60 us of powerup_fast was 0.044, 0.24 and 0.003 V at tt, slow and fast (the slow figure at -40 C and under 1 us long). In a deck with the ramp settled and VDD stepped from 3.6 to 3.0 V in 1 us and back, the well lagged by up to 0.59 V either way and every junction in it stayed reverse-biased by at least 0.73 V, and the settled VSO moved by -23.3 and +19.6 mV at tt, -25.8 and +21.9 mV at slow, and -23.7 and +17.4 mV at fast, against -49 to -57 and +42 to +51 mV before. The same step deck with the previous buffer gave -51.1 and +46.5 mV at tt. The psrr bench with the extracted core read 31.6, 30.5 and 31.9 dB (`signoff sim signoff/himslope.toml psrr --corner tt,slow,fast`).

One forward bias is left, at the bottom of a VDD dip to 0 V. There xwu, gated by hold, pulls the well down with VDD to 0 V, while n1, the tail and the mirror node are left at about a PMOS threshold, because the hold pull-up and xws are PMOS devices that stop conducting there. Copies of brownout and vdd_dip with the well's nodes saved gave a peak of 0.33 and 0.31 V at tt, 0.43 and 0.42 V at slow and 0.21 and 0.19 V at fast, with VDD at 0 V, so the junctions carry picoamperes and no parasitic path can latch. In a slow sag the well leads VDD by 65 mV at most and every junction stays reverse-biased (tt and fast; the copy at slow stopped with 'timestep too small' at the supervisor's trip, which the sag bench itself passed). A fix would keep xwu from conducting towards a falling VDD, and is open.

## Supply rejection of the ramp node

With the buffer's well filtered and the V-to-I mirror's path cancelled, the whole IP read 42.6, 42.1 and 39.9 dB at 100 kHz and 32.4, 32.2 and 29.9 dB at 500 kHz at tt, slow and fast (`signoff sim signoff/himslope.toml psrr --corner tt,slow,fast`, extracted core), so the specification's stretch row missed at fast and the 500 kHz row missed everywhere. The rest came through node X: once the ramp has settled, the charge units sit in triode and X follows VDD, and the gate capacitance of M7 (W/L = 2/4, in triode) couples it into D and VSO_INT, the 240 kOhm node of R1. In a copy of the netlists with the bias block's supply driven alone, this path read -45.1 dB at 100 kHz and -33.5 dB at 500 kHz at tt (schematic), rising 20 dB a decade. M7 is in the drawn core and sized for the start of the ramp, and X must reach VDD - 0.37 V at slow, so neither the device nor X's top could move.

Attempt 1, kept: a 10 pF MIM from VSO_INT to VSS at the buffer's input puts a 66 kHz pole with R1 on every current injected into that node. On the tree before the other changes, 5, 10 and 20 pF raised the rejection at tt from 25.5 dB to 27.7, 30.8 and 35.7 dB at 100 kHz and from 13.0 dB to 25.4, 31.2 and 37.5 dB at 500 kHz. With the other changes and 10 pF, psrr read 48.1, 48.7 and 44.1 dB at 100 kHz and 51.2, 52.0 and 46.7 dB at 500 kHz, and line_step 2.3, 1.8 and 4.6 mV, at tt, slow and fast (`signoff sim signoff/himslope.toml psrr line_step --corner tt,slow,fast -j 3`). M7 follows X into the capacitor during the ramp with about 15 nA more at RANGE=0, and the pole also filters the V-to-I mirror's noise current in R1, so noise fell from 90.3, 86.4 and 91.8 uVrms to 74.5, 68.1 and 79.5 uVrms. ramp_r0, ramp_r1, restart, iref_drop, disable, powerup_fast and both loop benches met their rows at the three corners in the same set of runs (`signoff sim signoff/himslope.toml ramp_r0 ramp_r1 disable restart noise buf_loop vti_loop powerup_fast line_step_ramp iref_drop --corner tt,slow,fast -j 3`).

## VSO bent by a VDD step mid-ramp

line_step_ramp read a fall of 8.23, 8.24 and 8.37 mV below VSO's running maximum at tt, slow and fast when VDD stepped from 3.6 to 3.0 V in 1 us in the middle of a RANGE=0 ramp, against 1 mV. About 6 mV of it was the buffer's well (Supply rejection of the buffer's input pair). The rest was X, which fell 5.0 mV below its trend at the end of the step and came back over some 10 us as the multiplier took the charge back (tt, schematic, a copy of the netlists of the tree before the multiplier's second diode unit, with VSO_INT, X and D saved, as are the attempts below). With the bias block's supply held at 3.6 V through the step the dip of X was 1.7 mV, so most of it came from the charge units. Their gate line vbp follows VDD through the gate capacitance of its devices, but every femtofarad from vbp to ground holds it back, and the units then pass less current until the reference diode has recharged it, a charge of about that capacitance times the step whatever the diode's speed. Two parts of it were found: the 40 fF wire load of vbp, and the drain overlap of xmp8 (W = 96 um), whose drain vb8 sits at a fixed 1.0 V.

1. vbp's wire load to VDD (a route over a VDD shield): X's dip fell to 3.5 mV. Kept.
2. xmp8 cascoded like the charge units (W/L = 24/1 on vcp), so its drain follows VDD: X's dip fell to 3.0 mV. Kept.
3. The cascodes of the charge units with their wells on VDD instead of their sources: X's dip grew to 4.6 mV, because the cascode's own well had been feeding X as its source fell. Not kept.
4. vcp's wire load to VDD as well: no change (2.9 mV). Not kept.

With the buffer's filtered well and the 10 pF at its input, line_step_ramp read a fall of 0.59, 0.45 and 0.80 mV and an overshoot of 0.02, 0.12 and 0.001 mV at tt, slow and fast (`signoff sim signoff/himslope.toml line_step_ramp --corner tt,slow,fast`, extracted core).

## Test cases compared byte for byte

The clean-clone `.ci/run` on 3beae03 stopped in `make test`: test_committed_cases_match_the_generator found good/noise.raw five bytes off the generator's output. The test compared the committed raw files with the generator's bytes, and the generator's floats come from numpy, which pip took at its newest version because pyproject.toml gave only lower bounds; three values of the noise case's frequency grid, and the two noise values at one of them, differed in their last bit. The test now compares the text of each case exactly and its numbers to a relative 1e-12, the transient case is read against the generator's arrays to the same error, and the Python packages are pinned in pyproject.toml and constraints.txt, the build backend setuptools with them.
