# himslope

himslope is a soft-start reference for the buck controller of a sensor-node power chip in IHP SG13G2. When EN rises it ramps the reference of the error amplifier (VSO) from 0 to 1.200 V in 1 ms (RANGE=0) or 4 ms (RANGE=1), with a 10 pF on-chip capacitor and no external part, and it raises SS_DONE once VSO has passed 95% of its final value. Every analog device is sg13_hv, from 3.0 to 3.6 V and from -40 to 105 C, with no trim.

The ramp is current mode. A charge current ICH of 200 nA or 50 nA, divided from the 1 uA bench bias, charges node X of a 10 pF cap_cmim array whose bottom plate Y sits on the diode M5. The mirror M4 (ten units of M5) takes ten times the capacitor current from X, so the array acts as 11 x 10 pF. The follower M7 on X steers the 5 uA reference current IREF from the dump device M8 into R1, and once M7 carries all of it VSO_INT = IREF x R1 = VREF x R1/Rref. The settled value depends on a resistor ratio and a mirror only, and the ramp node is then out of the signal path. A unity-gain buffer drives VSO.

## Block diagram

```
              +------+  ICH, vb8   +------+  VSO_INT  +-----+
   IBIAS ---->| bias |------------>| ramp |---------->| buf |--+--> VSO
              +------+             +------+           +-----+  |
          1 uA sinks to             ^    ^               ^     |
          vti, buf, cmp        IREF |    | rst      hold |     v
              +-----+--------------+     |               |  +-----+
   VREF ----->| vti |---------- IREF copy (VTH) ------------>| cmp |
              +-----+                    |               |  +-----+
                 | rok                   |               |     | done_h
                 v                       |               |     v
              +--------------------------------------------------------------+
              | lvl: up-shifters, reset, start-up hold, done and ready       |
              | down-shifters, VSO clamp                                     |
              +--------------------------------------------------------------+
                 ^ en, range                                      | done, ready
                 |                                                v
              +--------------------------------------------------------------+
 EN, RANGE,   | ss_seq (rtl/ss_seq.sv, VDDL): release synchroniser,          |--> SS_DONE
 CLK, RST_N ->| RANGE capture, SS_DONE filter                                |
              +--------------------------------------------------------------+
                 RANGE goes from lvl to bias as a VDD-level pair (range_h, range_b)
```

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V | analog supply and ground |
| VDDL | supply | 1.08 to 1.32 V | logic supply, low side of the level shifters |
| VREF | input | 0.600 V | reference, driven through 5 kOhm with 1 pF at the pin |
| IBIAS | input | 1 uA sunk | bias, a 1 uA source with 100 MOhm to VDD and 1 pF to VSS |
| EN | input | VDDL | high starts a ramp, low resets it and pulls VSO to 0 |
| RANGE | input | VDDL | 0 gives 1 ms, 1 gives 4 ms |
| VSO | output | 0 to 1.2 V | reference for the error amplifier, 1 pF and an EA input pair as load |
| SS_DONE | output | VDDL | high once VSO has passed 95% of its final value, from the sequencer |
| CLK, RST_N | input | VDDL | sequencer clock (100 kHz) and asynchronous reset, active low |

The analog top (circuits/himslope.spice) has the pins `vref ibias en range vso done ready vddl vdd vss`, in that order. Its en and range are the sequencer's ramp_en and ramp_range, done is the comparator's down-shifted output, and ready is high while the ramp core is released and VDD is up. The sequencer releases the ramp on the second CLK edge after EN rises, clears everything at once on EN or RST_N low, holds RANGE from the release on, and raises SS_DONE once done, seen low since the release, has been high for four clocks. ready low with ramp_en high (a restart that only the analog side makes, such as a VDD dip) clears SS_DONE and captures RANGE again.

In the benches the sequencer runs in d_cosim (Icarus) from benches/sequencer.inc, which `make logic` compiles for. Bridges read the logic inputs at VDDL/2 and drive ramp_en, ramp_range and SS_DONE with a standard cell's delay and edges (0.5 ns, 0.44 and 0.33 ns) through 100 Ohm. The benches restart and iref_drop, and the block and loop benches, drive the analog top directly.

## Circuits and benches

| Path | Contents |
|---|---|
| circuits/ | one subcircuit a file: bias, vti, ramp, buf, cmp, lvl, and the analog top level himslope.spice that the benches include |
| rtl/ | the sequencer, ss_seq.sv, in SystemVerilog |
| tb/ | the sequencer's self-checking Icarus testbench and the behavioural core around it |
| flow/ | the settings and constraints of the sequencer's OpenROAD flow |
| model/ | the Verilog-A model of the ramp, himslope.va |
| benches/ | ngspice decks, one a bench, with the bench fixture (fixture.inc), the error-amplifier input pair (ea_load.inc), the sequencer in d_cosim (sequencer.inc) and the model bench's decks and averaged buck (benches/model/) |
| himslope/ | measurement code that reads the benches' raw files and prints their figures, and the model bench |
| scripts/ | gm/ID and delay tables (gmid.py, delay.py), the ramp core's layout (ramp_layout.py), the logic and flow benches, the characterisation of noise and supply rejection, the plots, the bench times, the results, crossings and model-grid tables, and the replay of a model bench's transistor start into the buck (start_replay.py) |
| signoff/ | the sign-off configurations of the whole circuit (himslope.toml) and of the drawn ramp core (ramp.toml), the locked limits they include, the planted faults and the pending list |
| doc/ | design review, design failures and plots |

Devices are sized from gm/ID tables that `make gmid` builds from ngspice sweeps of sg13_hv_nmos and sg13_hv_pmos (build/gmid/). Every MOS carries its junction areas, wire loads are the kit's cparasitic, and matched devices are separate instances.

The ramp core is drawn by scripts/ramp_layout.py from the kit's PCells, with the sizes and unit counts read from circuits/ramp.spice, so its schematic carries no wire loads. signoff/ramp.toml holds the drawn core to the kit's DRC, LVS and a block bench of the core alone. In signoff/himslope.toml the ramp cell takes its layout from the [vars] entry ramp_layout, so every row runs with the extracted core and the other blocks as schematics, and `-D ramp_layout=` runs the same rows on the schematic.

## Results

Figures of the extracted view of the clean-clone `.ci/run` of 2026-12-23 on commit c6bc58b (signoff 1.6c, ngspice 45, IHP SG13G2 0.3.0), written by `python3 scripts/results_table.py signoff/himslope.toml extracted=build/signoff/himslope/spec/values.csv`. They run the drawn ramp core's extraction with the other blocks as schematics. That run stopped after the extracted view, in its bench-time listing, which did not yet read a command bench's log (fixed since), so its schematic view was run on its own in the same clone afterwards, and signoff/ramp.toml after it. tt is 3.3 V and 27 C, slow is ss with wcs passives at 3.0 V and -40 C, fast is ff with bcs passives at 3.6 V and 105 C. A row with samples holds mean -/+ 3 sigma or the statistic named in its limit over 30 fixed-seed mismatch samples. A ramp row holds the worse of the fresh start and the restart.

| Row | Limit | extracted tt | extracted slow | extracted fast | Source |
|---|---|---|---|---|---|
| ramp_time_r0 | 0.56 to 1.04 ms | 0.8267 | 0.8949 | 0.7627 | schematic |
| ramp_time_r1 | 2.24 to 4.16 ms | 3.3 | 3.569 | 3.018 | schematic |
| overshoot_r0 | <= 10 mV | 0.02092 | 0.5873 | 0.0008131 | schematic |
| overshoot_r1 | <= 10 mV | 0.003627 | 0.1151 | 0.03881 | schematic |
| vso_final | 1.164 to 1.236 V | 1.189 to 1.211 |  |  | schematic |
| noise | <= 250 uVrms | 90.32 | 86.39 | 91.85 | schematic |
| noise_stretch | <= 100 uVrms (stretch) | 90.32 | 86.39 | 91.85 | schematic |
| psrr_stretch | >= 40 dB (stretch) | 25.22 | 24.17 | 26.08 | schematic |
| disable_time | <= 20 us | 0.6377 | 0.6931 | 0.5929 | schematic |
| supply_current | <= 60 uA | 33.81 |  |  | schematic |
| function_typ | >= 1 | 1 |  |  | schematic |
| function | >= 1 | 1 | 1 | 1 | schematic |
| vti_phase_margin | >= 55 deg | 76.12 | 93.21 | 62.8 | schematic |
| buffer_phase_margin | >= 55 deg | 68.45 | 75.12 | 64.1 | schematic |
| model_ramp_r0 | <= 5 % | 0.07891 | 0.05381 | 0.1913 | schematic |
| model_ramp_r1 | <= 5 % | 0.294 | 0.2207 | 0.4475 | schematic |
| inductor_monotonic | >= 1 | 0 | 0 | 0 | schematic |
| logic_bench | <= 0 | 0 |  |  | configured |
| flow_violations | <= 0 | 0 |  |  | configured |
| flow_setup_slack | >= 0 ns | 6000 |  |  | configured |
| flow_hold_slack | >= 0 ns | 0.12 |  |  | configured |
| early_slope_r0 | <= 2 | 0.843 | 1.431 | 0.7612 | schematic |
| early_slope_r1 | <= 2 | 0.7809 | 0.7982 | 0.761 | schematic |
| disable_y | >= -300 mV | -14.1 | -11.83 | -15.93 | schematic |
| disable_plates | <= 10 mV | 5.682 | 4.742 | 6.739 | schematic |
| ich_ratio | 3.96 to 4.04 | 4 | 4 | 4 | schematic |
| ich_spread | <= 1 % | 0.008063 | 0.007503 | 0.01472 | schematic |
| cmp_hysteresis | 30 to 60 mV | 57.37 | 56.64 | 57.99 | schematic |
| cmp_edges | 1 to 1 | 1 | 1 | 1 | schematic |
| powerup_fast_step | <= 50 mV | 9.515 | 6.925 | 12.23 | schematic |
| powerup_fast_done | <= 0 | 0 | 0 | 0 | schematic |
| powerup_slow_step | <= 50 mV | 10.86 | 9.098 | 13.68 | schematic |
| powerup_slow_done | <= 0 | 0 | 0 | 0 | schematic |
| powerup_vddl_hold | <= 50 mV | 2.967 | 2.513 | 3.701 | schematic |
| powerup_vddl_ramp | >= 1 | 1 | 1 | 1 | schematic |
| ss_done_excursion | <= 50 mV | 17.41 | 19.88 | 10.91 | schematic |
| ramp_mc_r0 | 0.56 to 1.04 ms |  | 0.8178 to 0.9688 | 0.72 to 0.804 | schematic |
| ramp_mc_r1 | 2.24 to 4.16 ms |  | 3.227 to 3.892 | 2.841 to 3.183 | schematic |
| ramp_sigma_r0 | <= 0.03 (stretch) | no figure |  |  | none |
| ramp_sigma_r1 | <= 0.03 (stretch) | 0.03137 |  |  | schematic |
| release_step_r0 | <= 15 mV | 1.458 | 0.9535 | 1.512 | schematic |
| release_step_r1 | <= 3.75 mV | 0.6048 | 0.5421 | 0.6351 | schematic |
| restart_slope | <= 2 | 0.8463 | 1.431 | 0.7598 | schematic |
| restart_overshoot | <= 10 mV | 0.01213 | 0.7614 | 1.572 | schematic |
| restart_done | <= 0 | 0 | 0 | 0 | schematic |
| iref_restart_slope | <= 2 | 0.8462 | 1.431 | 0.7597 | schematic |
| iref_restart_overshoot | <= 10 mV | 0.0005867 | 0.5669 | 0.2527 | schematic |
| iref_restart_done | <= 0 | 0 | 0 | 0 | schematic |
| model_ratio | 10.67 to 11.33 | 11.21 | 11.24 | 11.19 | schematic |
| inductor_peak | <= 1.13 A | 1.031 | 1.035 | 0.9976 | schematic |
| ready_excursion | <= 50 mV | 15.87 | 19.3 | 9.737 | schematic |
| release_delay | 10 to 22.5 us | 15.17 to 15.62 | 15.15 to 15.98 | 15.62 to 15.76 | schematic |
| vdd_dip_step | <= 50 mV | 9.312 | 6.724 | 12.14 | schematic |
| vdd_dip_done_cleared | >= 1 | 1 | 1 | 1 | schematic |
| vdd_dip_early_done | <= 0 | 0 | 0 | 0 | schematic |
| vdd_dip_done_after | >= 1 | 1 | 1 | 1 | schematic |
| vdd_dip_range | 2.24 to 4.16 ms | 3.302 | 3.571 | 3.016 | schematic |
| range_change_fall | <= 1 mV | 0.2667 | 0.2319 | 0.3154 | schematic |
| range_change_overshoot | <= 10 mV | 0.003623 | 0.5741 | 0.1869 | schematic |
| range_change_held_r0 | 0.56 to 1.04 ms | 0.8267 | 0.8949 | 0.7624 | schematic |
| range_change_held_r1 | 2.24 to 4.16 ms | 3.3 | 3.569 | 3.018 | schematic |

The extracted view ends SIGNOFF OPEN: 56 of 57 rows pass, and the one failing row, inductor_monotonic, stands in signoff/pending (the buck's inductor current dips by 1.3 to 4.7 mA after release at RANGE=1, doc/failures.md). The four planted faults of the configuration (reset_hold_bypassed, done_after_three_clocks, ich_unit_lost, done_kept_through_core_restart) are caught. The stretch row noise_stretch is met, psrr_stretch is missed, ramp_sigma_r1 is missed (3.14%), and ramp_sigma_r0 was not measured because 2 of its 90 samples stopped on a timestep error. The extracted view took 1174 s; with the schematic view the whole `.ci/run` takes about 40 minutes on 8 cores, over the 30-minute aim, mostly in the mismatch benches through the sequencer in d_cosim.

## Commands

The main job runs the whole circuit's ramp at RANGE=0 and tt, prints its figures and writes doc/ramp_r0_tt.png:

    make ramp

The tests, which `.ci/run` calls, are the measurement code's pytest suite:

    make test

Both make targets build the project's Python environment under build/venv first. `.ci/run` builds the gm/ID tables, runs the tests, draws the ramp core, prints signoff/pending, then runs `signoff run` whole on each configuration in signoff/, signoff/himslope.toml once with the extracted core and once with the ramp as schematic, and prints the time of each bench. One bench at one corner runs with `make sim BENCH=final CORNER=slow`.

`make logic_test` runs the sequencer's testbench in Icarus, and `make flow` takes the sequencer through the stock OpenROAD flow of ihp-sg13g2 (both also run in CI as the command benches logic and flow). `make model` compiles the Verilog-A model with OpenVAF, `make model_plots` draws the model against the transistors and the inductor current (doc/model_ramps.png, doc/model_buck.png), and `make model_grid` runs the model over VDD 3.0, 3.3 and 3.6 V and -40, 27 and 105 C into the averaged buck and writes doc/model_grid.md, failures too. `make characterise` breaks the noise and the supply rejection down by device and block and draws doc/noise_spectrum.png and doc/loop_gain.png.

`make logic` compiles the sequencer and its one-vector wrapper (benches/ss_seq_cosim.sv) into build/logic/ss_seq_cosim.vvp, which every bench through the sequencer loads, and `make sim` and `.ci/run` call it. Outside CI, `make layout` writes build/gds/ramp.gds (and `make layout_png` the picture in doc/), `make delay` builds the delay tables of the logic gates in lvl and cmp, and `make crossings` runs each block's shortest bench at the crossings of the specification's ranges (doc/crossings.md).

## Tools

The project needs ngspice 45 (with its d_cosim code model and the Icarus loader ivlng) and the IHP SG13G2 kit under $PDK_ROOT, Icarus Verilog, OpenVAF, yosys with slang, OpenROAD with the stock OpenROAD flow under $FLOW_HOME, Python 3.11 with numpy, spicelib (its RawRead reads the raw files), matplotlib, gdstk, klayout (the kit's PCells) and pytest, and `signoff`, the sign-off command of this machine. signoff judges every row of the specification at every corner. Only a run whose last line is SIGNOFF PASS is signed off. signoff/ramp.toml ends SIGNOFF PASS. signoff/himslope.toml ends SIGNOFF OPEN, because the binding row inductor_monotonic is missed and stands in signoff/pending.
