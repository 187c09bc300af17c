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

Figures of the `.ci/run` of 2026-12-23 on a clean clone (signoff 1.6c, ngspice 45, IHP SG13G2 0.3.0), written by `python3 scripts/results_table.py signoff/himslope.toml extracted=build/signoff/himslope/spec/values.csv schematic=build/signoff/himslope-schematic/spec/values.csv`. The extracted columns run the drawn ramp core's extraction with the other blocks as schematics, and the schematic columns run every block as schematic. The Source column names what signoff reports for the row. tt is 3.3 V and 27 C, slow is ss with wcs passives at 3.0 V and -40 C, fast is ff with bcs passives at 3.6 V and 105 C. A row with samples holds mean -/+ 3 sigma or the statistic named in its limit over 30 fixed-seed mismatch samples. A ramp row holds the worse of the fresh start and the restart.

| Row | Limit | extracted tt | extracted slow | extracted fast | schematic tt | schematic slow | schematic fast | Source |
|---|---|---|---|---|---|---|---|---|
| ramp_time_r0 | 0.56 to 1.04 ms | 0.8267 | 0.895 | 0.7627 | 0.8229 | 0.8912 | 0.7588 | schematic |
| ramp_time_r1 | 2.24 to 4.16 ms | 3.301 | 3.571 | 3.018 | 3.286 | 3.556 | 3.002 | schematic |
| overshoot_r0 | <= 10 mV | 0.02087 | 0.5808 | 0.0007482 | 0.0153 | 0.4133 | 0.0007208 | schematic |
| overshoot_r1 | <= 10 mV | 0.003667 | 0.1289 | 0.03538 | 0.002542 | 0.07104 | 0.03211 | schematic |
| vso_final | 1.164 to 1.236 V | 1.191 to 1.211 |  |  | 1.191 to 1.211 |  |  | schematic |
| noise | <= 250 uVrms | 103.7 | 100.7 | 103.6 | 103.7 | 100.7 | 103.6 | schematic |
| noise_stretch | <= 100 uVrms (stretch) | 103.7 | 100.7 | 103.6 | 103.7 | 100.7 | 103.6 | schematic |
| psrr_stretch | >= 40 dB (stretch) | 25.18 | 24.14 | 26.05 | 25.46 | 24.44 | 26.35 | schematic |
| disable_time | <= 20 us | 0.639 | 0.6924 | 0.5903 | 0.6387 | 0.6922 | 0.5902 | schematic |
| supply_current | <= 60 uA | 33.8 |  |  | 33.8 |  |  | schematic |
| function_typ | >= 1 | 1 |  |  | 1 |  |  | schematic |
| function | >= 1 | 1 | 1 | 1 | 1 | 1 | 1 | schematic |
| vti_phase_margin | >= 55 deg | 76.09 | 93.18 | 62.75 | 76.09 | 93.18 | 62.75 | schematic |
| buffer_phase_margin | >= 55 deg | 68.45 | 75.12 | 64.1 | 68.45 | 75.12 | 64.1 | schematic |
| model_ramp_r0 | <= 5 % | no figure |  |  |  |  |  | none |
| model_ramp_r1 | <= 5 % | no figure |  |  |  |  |  | none |
| inductor_monotonic | >= 1 | no figure |  |  |  |  |  | none |
| logic_bench | <= 0 | no figure |  |  |  |  |  | none |
| flow_violations | <= 0 | no figure |  |  |  |  |  | none |
| flow_setup_slack | >= 0 ns | no figure |  |  |  |  |  | none |
| flow_hold_slack | >= 0 ns | no figure |  |  |  |  |  | none |
| early_slope_r0 | <= 2 | 0.8469 | 1.431 | 0.7593 | 0.7819 | 1.086 | 0.7605 | schematic |
| early_slope_r1 | <= 2 | 0.7802 | 0.798 | 0.76 | 0.7806 | 0.7976 | 0.7613 | schematic |
| disable_y | >= -300 mV | -14.59 | -12.53 | -16.26 | -14.3 | -11.98 | -16.15 | schematic |
| disable_plates | <= 10 mV | 5.686 | 4.743 | 6.749 | 5.686 | 4.743 | 6.75 | schematic |
| ich_ratio | 3.96 to 4.04 | 4 | 4 | 4 | 4 | 4 | 4 | schematic |
| ich_spread | <= 1 % | 0.002433 | 0.002424 | 0.008561 | 0.002433 | 0.002424 | 0.008561 | schematic |
| cmp_hysteresis | 30 to 60 mV | 57.37 | 56.65 | 58.01 | 57.37 | 56.65 | 58.01 | schematic |
| cmp_edges | 1 to 1 | 1 | 1 | 1 | 1 | 1 | 1 | schematic |
| powerup_fast_step | <= 50 mV | 0.06466 | 0.1168 | 0.004445 | 0.07113 | 0.1278 | 0.004445 | schematic |
| powerup_fast_done | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | schematic |
| powerup_slow_step | <= 50 mV | 0.06154 | 0.1092 | 0.004445 | 0.0636 | 0.1122 | 0.004445 | schematic |
| powerup_slow_done | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | schematic |
| powerup_vddl_hold | <= 50 mV | 2.967 | 2.513 | 3.701 | 2.967 | 2.513 | 3.701 | schematic |
| powerup_vddl_ramp | >= 1 | 1 | 1 | 1 | 1 | 1 | 1 | schematic |
| ss_done_excursion | <= 50 mV | 17.43 | 19.77 | 10.91 | 17.4 | 19.83 | 10.91 | schematic |
| ramp_mc_r0 | 0.56 to 1.04 ms |  | 0.8191 to 0.9762 | 0.7189 to 0.8094 |  | 0.785 to 0.9986 | 0.6976 to 0.8203 | schematic |
| ramp_mc_r1 | 2.24 to 4.16 ms |  | 3.197 to 3.968 | 2.816 to 3.228 |  | 3.082 to 4.033 | 2.744 to 3.258 | schematic |
| ramp_sigma_r0 | <= 0.03 (stretch) | 0.02955 |  |  | 0.04041 |  |  | schematic |
| ramp_sigma_r1 | <= 0.03 (stretch) | 0.03629 |  |  | 0.04503 |  |  | schematic |
| release_step_r0 | <= 15 mV | 1.437 | 0.9898 | 1.482 | 1.937 | 2.284 | 1.585 | schematic |
| release_step_r1 | <= 3.75 mV | 0.6321 | 0.5655 | 0.6573 | 0.7377 | 0.666 | 0.7641 | schematic |
| restart_slope | <= 2 | 0.8471 | 1.429 | 0.7598 | 0.7803 | 1.087 | 0.7601 | schematic |
| restart_overshoot | <= 10 mV | 0.01221 | 0.7672 | 1.573 | 0.01323 | 0.7503 | 1.535 | schematic |
| restart_done | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | schematic |
| iref_restart_slope | <= 2 | 0.8471 | 1.429 | 0.7605 | 0.7805 | 1.087 | 0.76 | schematic |
| iref_restart_overshoot | <= 10 mV | 0.0005905 | 0.5675 | 0.2526 | 0.0007406 | 0.3952 | 0.2478 | schematic |
| iref_restart_done | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | schematic |

The rows from early_slope_r0 down are the project's own. early_slope is the steepest VSO slope between release and 10% over the mean 10-90% slope. The mismatch rows run the fresh-start benches ramp_mc_r0 and ramp_mc_r1, and release_step judges the rise of VSO in the first 5 us after release. The benches restart (EN low for 50 ns, 200 ns and 1 us) and iref_drop (VREF taken to 0 so that IREF_OK drops) judge every restart. The reset is held for 13.2 to 13.5 us after EN low or IREF_OK low ends, whatever its width, so every ramp starts from an empty array.

The rows marked "no figure" belong to the model, the sequencer and its flow, which are not built yet and stand in signoff/pending. The stretch rows gate nothing, and each missed one stands in signoff/pending with its best figure. noise_stretch and psrr_stretch are missed in both views. ramp_sigma_r1 is missed in both views (3.63% with the extracted core, 4.50% on the schematic), and ramp_sigma_r0 is met with the extracted core (2.95%) but missed on the schematic (4.04%): the two views draw different mismatch samples, and a 30-sample sigma is known to about 13% (doc/failures.md). Both views end SIGNOFF OPEN with only those pending rows failing, and signoff/ramp.toml ends SIGNOFF PASS (core area 54031 um2). The planted faults reset_hold_bypassed (himslope.toml) and cap_bottom_on_x (ramp.toml) are caught.

The whole `.ci/run` took about 25 minutes on 8 cores: 809 s for the extracted view, 633 s for the schematic view and 7 s for the ramp core. The longest single runs were restart (84 s) and iref_drop (41 s). `.ci/run` prints the bench times of each run.

![VSO and SS_DONE, RANGE=0, tt: a fresh start, then a restart after 20 us of EN low](doc/ramp_r0_tt.png)

## Commands

The main job runs the whole circuit's ramp at RANGE=0 and tt, prints its figures and writes doc/ramp_r0_tt.png:

    make ramp

The tests, which `.ci/run` calls, are the measurement code's pytest suite:

    make test

Both make targets build the project's Python environment under build/venv first. `.ci/run` builds the gm/ID tables, runs the tests, draws the ramp core, prints signoff/pending, then runs `signoff run` whole on each configuration in signoff/, signoff/himslope.toml once with the extracted core and once with the ramp as schematic, and prints the time of each bench. One bench at one corner runs with `make sim BENCH=final CORNER=slow`.

`make logic_test` runs the sequencer's testbench in Icarus, and `make flow` takes the sequencer through the stock OpenROAD flow of ihp-sg13g2 (both also run in CI as the command benches logic and flow). `make model` compiles the Verilog-A model with OpenVAF, `make model_plots` draws the model against the transistors and the inductor current (doc/model_ramps.png, doc/model_buck.png), and `make model_grid` runs the model over VDD 3.0, 3.3 and 3.6 V and -40, 27 and 105 C into the averaged buck and writes doc/model_grid.md, failures too. `make characterise` breaks the noise and the supply rejection down by device and block and draws doc/noise_spectrum.png and doc/loop_gain.png.

`make logic` compiles the sequencer and its one-vector wrapper (benches/ss_seq_cosim.sv) into build/logic/ss_seq_cosim.vvp, which every bench through the sequencer loads, and `make sim` and `.ci/run` call it. Outside CI, `make layout` writes build/gds/ramp.gds (and `make layout_png` the picture in doc/), `make delay` builds the delay tables of the logic gates in lvl and cmp, and `make crossings` runs each block's shortest bench at the crossings of the specification's ranges (doc/crossings.md).

## Tools

The project needs ngspice 45 (with its d_cosim code model and the Icarus loader ivlng) and the IHP SG13G2 kit under $PDK_ROOT, Icarus Verilog, OpenVAF, yosys with slang, OpenROAD with the stock OpenROAD flow under $FLOW_HOME, Python 3.11 with numpy, spicelib (its RawRead reads the raw files), matplotlib, gdstk, klayout (the kit's PCells) and pytest, and `signoff`, the sign-off command of this machine. signoff judges every row of the specification at every corner. Only a run whose last line is SIGNOFF PASS is signed off. signoff/ramp.toml ends SIGNOFF PASS. signoff/himslope.toml ends SIGNOFF OPEN in both views, because the model, the sequencer and its flow, and their two planted faults are not built yet and stand in signoff/pending.
