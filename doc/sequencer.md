# Sequencer

The sequencer (rtl/ss_seq.sv, module ss_seq) sits in the VDDL domain between the logic pins and the level shifters of lvl. It releases the ramp core on EN, captures RANGE at the release, and raises SS_DONE once the comparator has settled high. It is built from the kit's sg13g2 standard cells and runs from CLK at 100 kHz. In the transistor benches it runs in d_cosim with Icarus, and the module carries a timescale of 1 ns/1 ps for that reason.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | input | CLK pin, 100 kHz |
| rst_n | input | RST_N pin, asynchronous reset, active low |
| en | input | EN pin |
| range_sel | input | RANGE pin (0 gives 1 ms, 1 gives 4 ms) |
| cmp | input | SS_DONE comparator, down-shifted, high once VSO is above its threshold |
| ready | input | core state, down-shifted, high while the ramp core is released and VDD is up |
| ramp_en | output | to the EN up-shifter of lvl |
| ramp_range | output | to the RANGE up-shifter of lvl |
| ss_done | output | SS_DONE pin |

Every input is asynchronous to CLK, except that RST_N is released away from the rising edge.

## Registers

All twelve flops are cleared at once, with no clock, while EN or RST_N is low.

| Register | Bits | Function |
|---|---|---|
| start, ramp_en | 1 + 1 | release synchroniser, ramp_en rises on the second CLK edge after EN and RST_N are high |
| cmp_sync | 2 | comparator synchroniser |
| ready_sync | 2 | core state synchroniser |
| core_up | 1 | ready has been seen high since the release |
| range_held | 1 | RANGE at the release, or at the last restart made by the core |
| armed | 1 | cmp has been seen low while the core runs |
| high_count | 2 | consecutive clocks of cmp high |
| ss_done | 1 | SS_DONE |

## Operation

EN high starts a ramp. ramp_en rises on the second CLK edge, and the core then holds itself in reset for about 13.5 us until its capacitor array is empty, so ready rises that much later. While ramp_en is low, ramp_range follows range_sel. From the release on, it holds the value taken at the release, so a change of RANGE during a ramp acts only at the next start.

SS_DONE is set once cmp, having been seen low while the core runs, is high at four consecutive CLK edges (40 us). With the two synchroniser stages, it rises 50 to 60 us after the comparator. It then stays high until EN low, RST_N low or a restart of the core.

EN low clears every flop at once, so ramp_en and SS_DONE fall with no clock, and the ramp stops even with CLK stopped. A new release needs CLK again.

A restart made by the core alone (a VDD dip with VDDL, CLK, RST_N and EN up, which drops ready through hold or IREF_OK) is seen as ready falling after it was high. It clears SS_DONE, its arming and the count, and ramp_range follows RANGE until ready rises again. The low ready of the core's own hold after a release is not taken as a restart.

RANGE enters range_held without a synchroniser. It is a strap, static around a release, and a capture that is marginal has nearly a full period of 10 us to settle.

## Verification

`make logic_test` compiles the testbench (tb/ss_seq_tb.sv) with Icarus and runs it against a behavioural core (tb/core_model.sv). The model holds ready low for 13.5 us after ramp_en or VDD returns, ramps VSO in 1 ms or 4 ms at the RANGE it sees, raises cmp at 95%, and drops ready and cmp at once on EN low or a VDD dip. Each check compares all three outputs, including x and z, and a monitor fails any unknown output after the first RST_N. The row logic_bench requires no failure.

| Case | What it covers |
|---|---|
| reset | RST_N from unknown flops, with CLK running and stopped, and after a ramp |
| fresh_start_r0, fresh_start_r1 | release on the second edge, core hold, ramp time and SS_DONE timing at both ranges |
| en_low_pulses | EN low for 50 ns, 200 ns, 3 us, 15 us and 40 us, from the settled state and mid-ramp |
| en_low_clock_stopped | EN low with CLK stopped, after the ramp and mid-ramp |
| range_mid_ramp | RANGE during EN low, during the core's hold, mid-ramp and after the ramp |
| done_filter | cmp high for three clocks, glitches of one and two clocks, four clocks, glitches during a ramp |
| done_arming | cmp high from the release, then seen low |
| core_restart | VDD dips after the ramp and mid-ramp, with RANGE taken again |

The planted fault done_after_three_clocks (signoff/faults/) sets SS_DONE after three clocks and is caught by logic_bench.

## Physical flow

`make flow` takes ss_seq through the stock OpenROAD flow of ihp-sg13g2 (scripts/flow.sh, settings in flow/) and writes under build/flow. Synthesis reads the RTL with slang. Timing runs at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate on cells and nets, and the inputs and outputs have 20% of the period as budget. The kit's KLayout deck then checks the final GDS with its main and extra rules, without the density rules, which belong to the filled die. The bench prints the sum of routing and DRC violations, the worst setup slack at the slow corner and the worst hold slack at the fast one.

| Figure | Row | Limit | Value |
|---|---|---|---|
| routing and DRC violations | flow_violations | at most 0 | 0 |
| worst setup slack, slow | flow_setup_slack | at least 0 ns | 5999.5 ns |
| worst hold slack, fast | flow_hold_slack | at least 0 ns | 0.12 ns |
| testbench failures | logic_bench | at most 0 | 0 |

These figures are from `signoff run signoff/himslope.toml --only spec,faults -j 2 --out build/seq_run`. The worst setup path runs from RANGE through the output multiplexer to ramp_range, between the two 2000 ns budgets, and the worst hold path is the second stage of the ready synchroniser. The flow with its DRC run took 73 s of that run, on one thread. The die is 97.5 um square, with 12 flops and 33 other cells after the flow's buffering, and 805 fill cells.
