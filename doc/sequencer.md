# Sequencer

The sequencer (rtl/ss_seq.sv, module ss_seq) sits in the VDDL domain between the logic pins and the level shifters of lvl. It releases the ramp core on EN, captures RANGE at the release, and raises SS_DONE once the comparator has settled high. It is built from the kit's sg13g2 standard cells and runs from CLK at 100 kHz. In the transistor benches it runs in d_cosim with Icarus, and the module carries a timescale of 1 ns/1 ps for that reason.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | input | CLK pin, 100 kHz |
| rst_n | input | RST_N pin, asynchronous reset, active low |
| en | input | EN pin |
| range_sel | input | RANGE pin (0 gives 1 ms, 1 gives 4 ms) |
| cmp | input | SS_DONE comparator, down-shifted (done), high once VSO is above its threshold, held low while the core is in reset |
| ready | input | core state, down-shifted, high while the ramp core is released and VDD is up |
| ramp_en | output | to the EN up-shifter of lvl |
| ramp_range | output | to the RANGE up-shifter of lvl |
| ss_done | output | SS_DONE pin |

Every input is asynchronous to CLK, except that RST_N is released away from the rising edge.

## Registers

Every flop has an asynchronous clear and no set. There are three clears. The pin clear is active while EN or RST_N is low. The core clear is active while the pin clear is, or while ready and cmp are both low. The range clear is active while the pin clear is, or while ready and cmp are both low after core_up is set.

| Register | Bits | Clear | Function |
|---|---|---|---|
| start, ramp_en | 1 + 1 | pin | release synchroniser, ramp_en rises on the second CLK edge after EN and RST_N are high |
| cmp_sync | 2 | core | comparator synchroniser |
| ready_sync | 2 | core | core state synchroniser |
| core_up | 1 | pin | ready has been seen high since the release |
| range_locked | 1 | range | ramp_range is taken from range_held |
| range_held | 1 | pin | RANGE at the release, or at the release after the last restart made by the core |
| armed | 1 | core | cmp has been seen low while the core runs |
| high_count | 2 | core | consecutive clocks of cmp high |
| ss_done | 1 | core | SS_DONE |

## Operation

EN high starts a ramp. ramp_en and range_locked rise on the second CLK edge, and the core then holds itself in reset for about 13.5 us until its capacitor array is empty, so ready rises that much later. While range_locked is low, ramp_range follows range_sel. From the release on, it holds the value taken at the release, so a change of RANGE during a ramp acts only at the next start.

SS_DONE is set once cmp, having been seen low while the core runs, is high at four consecutive CLK edges (40 us). With the two synchroniser stages, it rises 50 to 60 us after the comparator. It then stays high until EN low, RST_N low or a reset of the core.

EN low clears every flop at once, so ramp_en and SS_DONE fall with no clock, and the ramp stops even with CLK stopped. A new release needs CLK again.

### Restart made by the core

The core resets itself with VDDL, CLK, RST_N and EN up when VDD dips or IREF_OK drops. It then holds ready low for 13.2 to 13.5 us after the request ends, and it holds done low for the same time through the gate that joins the comparator to the reset. The core clear acts on both lines low together. It clears SS_DONE, its arming, the count and both synchronisers at once, with no CLK edge, and SS_DONE falls within about 1 ns of ready.

Once core_up is set, the same condition also clears range_locked, which records the restart without a clock. ramp_range then follows RANGE, and the third CLK edge after ready rises (the second after ready is seen high) takes RANGE into range_held and locks it again. With CLK stopped, ramp_range follows RANGE until the clock returns, so a RANGE that is static around the release gives the new ramp the new value. core_up tells this reset from the core's own hold after a release, in which ready and cmp are low as well but RANGE must stay as taken.

The clear uses no delay and no clock, so it cannot filter by width. It is qualified by a second line instead. ready and done come from separate gates and drivers in lvl, and only the core's reset drives both low at once. A glitch on one line alone therefore never clears a finished ramp, whatever its width. Synchronised, ready seen low with cmp seen high is taken as a glitch on ready, and the count goes on. A pulse on both lines at once is a reset of the core by definition. During a ramp, while cmp is low, a glitch on ready alone is taken as a restart. It clears the arming, which the low cmp sets again at the next edges, and unlocks RANGE until the third edge after the glitch, so a RANGE changed during that ramp would act from there.

The clears end when ready rises, at any point of the CLK period. At that moment every flop they hold already has its reset value at D, because ready is not yet seen, so a recovery miss cannot change state. The exception is ready_sync[0], whose purpose is to resolve that input.

RANGE enters range_held without a synchroniser. It is a strap, static around a release, and a capture that is marginal has nearly a full period of 10 us to settle.

SS_DONE needs CLK during the ramp, because the arming is clocked. If CLK is stopped for the whole time that cmp is low, SS_DONE stays low until EN low, RST_N low or a reset of the core, which is the safe side for a buck that hands over on SS_DONE.

## Verification

`make logic_test` compiles the testbench (tb/ss_seq_tb.sv) with Icarus and runs it against a behavioural core (tb/core_model.sv). The model holds ready low for 13.5 us after ramp_en or VDD returns, ramps VSO in 1 ms or 4 ms at the RANGE it sees, raises cmp at 95%, and drops ready and cmp at once on EN low or a VDD dip. It can force either line alone, which stands for a glitch on that line's driver while the core runs on. Each check compares all three outputs, including x and z, and a monitor fails any unknown output after the first RST_N. The row logic_bench requires no failure.

| Case | What it covers |
|---|---|
| reset | RST_N from unknown flops, with CLK running and stopped, and after a ramp |
| fresh_start_r0, fresh_start_r1 | release on the second edge, core hold, ramp time and SS_DONE timing at both ranges |
| en_low_pulses | EN low for 50 ns, 200 ns, 3 us, 15 us and 40 us, from the settled state and mid-ramp |
| en_low_clock_stopped | EN low with CLK stopped, after the ramp and mid-ramp |
| range_mid_ramp | RANGE during EN low, during the core's hold, mid-ramp and after the ramp |
| done_filter | cmp high for three clocks, glitches of one and two clocks, four clocks, glitches during a ramp |
| done_arming | cmp high from the release, then seen low |
| core_restart | VDD dips after the ramp and mid-ramp with CLK running, with RANGE taken again |
| restart_clock_stopped | CLK stopped across a 1 us VDD dip after the ramp: SS_DONE low 1 ns after ready falls, RANGE taken at once and held once CLK returns 40 us into the new ramp, which runs at the new RANGE; then CLK stopped through a 30 us dip and back during the core's hold |
| done_glitches | after the ramp, with RANGE changed: ready alone low for 1 ns, 100 ns and 2 us between edges, 1 us across a rising edge and 25 us across two; cmp alone low for 1 ns, 2 us, 1 us across an edge and 25 us across two; ready for 2 us and 25 us and cmp for 25 us with CLK stopped; ready, cmp and ready low for 2 us each in turn, 1 ns apart. SS_DONE and ramp_range must hold. Then ready alone low for 12 us while cmp is counted, with SS_DONE at its usual time |

Run against the sequencer before the core clear, the two last cases give 38 failures.

The planted fault done_after_three_clocks (signoff/faults/) sets SS_DONE after three clocks and is caught by logic_bench (26 failures on a patched copy, `scripts/logic_bench.sh`). The fault done_kept_through_core_restart removes the core term from the core clear, so that only EN and RST_N clear the filter. It is caught by vdd_dip_done_cleared, which reads 0 at tt on a patched copy (`signoff sim signoff/himslope.toml vdd_dip --corner tt`), and vdd_dip_done_clear then has no figure.

## Whole-circuit run with a slow clock

benches/sequencer.inc takes the clock frequency as its parameter fclk (100 kHz by default). The clock source is smooth and sets no breakpoints, so the bridge sees each edge up to one timestep late, and each deck keeps its maximum step at or under half a clock phase (2.5 us at 100 kHz, 3.57 us at 70 kHz). The VDD-dip bench (benches/vdd_dip.sp) runs the sequencer at 70 kHz, under the 75 kHz at which a clock edge can miss the core's shortest reset. VDD falls to 0 for 100 us after a finished ramp at RANGE=0, with RANGE raised to 1 before the dip, and the second ramp must run at RANGE=1.

| Figure | Row | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| SS_DONE high after ready falls (ns) | vdd_dip_done_clear | at most 2000 | 0.74 | 0.91 | 0.68 |
| EN rise to ramp_en rise (us) | release_delay_70k | 14.28 to 32.15 | 29.17 | 29.15 | 29.76 |
| 10-90% time of the ramp after the dip (ms) | vdd_dip_range | 2.24 to 4.16 | 3.310 | 3.578 | 3.065 |
| VSO before the release after the dip (mV) | vdd_dip_step | at most 50 | 1.82 | 1.75 | 1.91 |

SS_DONE falls during the dip, is not high again before VSO passes 90% and is high at the end at every corner (rows vdd_dip_done_cleared, vdd_dip_early_done and vdd_dip_done_after). The release delay spans two clock periods of 14.29 us, plus one late edge of up to 3.57 us. Figures are from `signoff sim signoff/himslope.toml vdd_dip --corner slow` and `signoff sim signoff/himslope.toml vdd_dip --corner tt,fast -j 2`, with the extracted ramp core and the other blocks as schematics. At tt the bench took 69.9 s of CPU at 70 kHz and 76.4 s at 100 kHz, each measured with `/usr/bin/time` around `signoff sim` while the other ran beside it, and 7007 against 7003 timepoints, since the clock adds none of its own. The sequencer before the core clear, in the same bench at tt, left SS_DONE high for 44.2 us after ready fell, and misses vdd_dip_done_clear.

## Physical flow

`make flow` takes ss_seq through the stock OpenROAD flow of ihp-sg13g2 (scripts/flow.sh, settings in flow/) and writes under build/flow. Synthesis reads the RTL with slang. Timing runs at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate on cells and nets, and the inputs and outputs have 20% of the period as budget. The kit's KLayout deck then checks the final GDS with its main and extra rules, without the density rules, which belong to the filled die. The bench prints the sum of routing and DRC violations, the worst setup slack at the slow corner and the worst hold slack at the fast one, over all path groups.

Every flop maps onto sg13g2_dfrbpq_1, whose RESET_B is the only asynchronous pin, and each clear is a gate or two of the pins and core_up (a NOR for the core clear, an A21OI for the range clear). The library's only flop with an asynchronous set is a scan cell (sg13g2_sdfbbp_1), and the design needs no set. OpenSTA times the clears as recovery and removal checks in the path group asynchronous. No timing exception is set: the 20% budget bounds ready and cmp there as it does at the data inputs, and the only clear that starts at a flop is the range clear's removal check from core_up.

| Figure | Row | Limit | Value |
|---|---|---|---|
| routing and DRC violations | flow_violations | at most 0 | 0 |
| worst setup slack, slow | flow_setup_slack | at least 0 ns | 5999.51 ns |
| worst hold slack, fast | flow_hold_slack | at least 0 ns | 0.13 ns |
| recovery slack, slow | none | | 7999.06 ns |
| removal slack, fast | none | | 0.24 ns |
| testbench failures | logic_bench | at most 0 | 0 |

These figures are from `signoff sim signoff/himslope.toml logic flow`, in which the flow with its DRC run took 125 s on one thread. The worst recovery path runs from EN to the clear of armed. The worst setup path runs from RANGE through the output multiplexer to ramp_range, between the two 2000 ns budgets, and the worst hold path is the second stage of the comparator synchroniser. The die is 100.8 um square, with 13 flops and 34 other cells after the flow's buffering, and 903 fill cells.
