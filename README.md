# himslope

himslope is a soft-start reference for the buck controller of a sensor-node power chip in IHP SG13G2. When EN rises it ramps the reference of the error amplifier (VSO) from 0 to 1.200 V in 1 ms (RANGE=0) or 4 ms (RANGE=1), with a 10 pF on-chip capacitor and no external part, and it raises SS_DONE once VSO has passed 95% of its final value. Every analog device is sg13_hv, from 3.0 to 3.6 V and from -40 to 105 C, with no trim.

The ramp is current mode. A charge current ICH of 200 nA or 50 nA, divided from the 1 uA bench bias, charges node X of a 10 pF cap_cmim array whose bottom plate Y sits on the diode M5. The mirror M4 (twenty units against M5's two) takes ten times the capacitor current from X, so the array acts as 11 x 10 pF. The follower M7 on X steers the 5 uA reference current IREF from the dump device M8 into R1, and once M7 carries all of it VSO_INT = IREF x R1 = VREF x R1/Rref. The settled value depends on a resistor ratio and a mirror only, and the ramp node is then out of the signal path. A unity-gain buffer drives VSO. A supervisor compares a divider of VDD with VREF and holds the ramp core in reset while VDD is under about 2.83 V, until it is back above about 2.89 V, so every brown-out that could move VSO empties the array and ends in a soft start.

## Block diagram

```
              +------+  ICH, vb8   +------+  VSO_INT  +-----+
   IBIAS ---->| bias |------------>| ramp |---------->| buf |--+--> VSO
              +------+             +------+           +-----+  |
          1 uA sinks to             ^    ^               ^     |
          vti, buf, cmp, sup   IREF |    | rst      hold |     v
              +-----+--------------+     |               |  +-----+
   VREF --+-->| vti |---------- IREF copy (VTH) ------------>| cmp |
          |   +-----+                    |               |  +-----+
          |      | rok                   |               |     | done_h
          |      v                       |               |     v
          |   +--------------------------------------------------------------+
          |   | lvl: up-shifters, reset request and hold, done and ready     |
          |   | down-shifters                                                |
          |   +--------------------------------------------------------------+
          |      ^ en, range          ^ vok            ^ hold         | done, ready
          |      |                    |                |              v
          |      |   +------------------------------------------+
          +--------->| sup: undervoltage comparator on VDD,      |--> VSO clamps
                 |   | VDD-presence hold                         |
                 |   +------------------------------------------+
                 |                                                    |
              +--------------------------------------------------------------+
 EN, RANGE,   | ss_seq (rtl/ss_seq.sv, VDDL): release synchroniser,          |--> SS_DONE
 CLK, RST_N ->| RANGE capture, SS_DONE filter, clock-free core clear         |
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

The analog top (circuits/himslope.spice) has the pins `vref ibias en range vso done ready vddl vdd vss`, in that order. Its en and range are the sequencer's ramp_en and ramp_range, done is the comparator's down-shifted output, and ready is high while the ramp core is released and VDD is up. The sequencer releases the ramp on the second CLK edge after EN rises, clears everything at once on EN or RST_N low, holds RANGE from the release on, and raises SS_DONE once done, seen low since the release, has been high for four clocks. A restart that only the analog side makes (a VDD dip, a drop of IREF) drives ready and done low together, which clears SS_DONE, its arming and its count within a nanosecond and with no clock, and RANGE is taken again at the new release. A glitch on one of the two lines alone clears nothing.

In the benches the sequencer runs in d_cosim (Icarus) from benches/sequencer.inc, which `make logic` compiles for. Bridges read the logic inputs at VDDL/2 and drive ramp_en, ramp_range and SS_DONE with a standard cell's delay and edges (0.5 ns, 0.44 and 0.33 ns) through 100 Ohm. The benches restart and iref_drop, and the block and loop benches, drive the analog top directly.

## Circuits and benches

| Path | Contents |
|---|---|
| circuits/ | one subcircuit a file: bias, vti, ramp, buf, cmp, lvl, sup, and the analog top level himslope.spice that the benches include, with the same circuit less sup (himslope_core) for the sag bench |
| rtl/ | the sequencer, ss_seq.sv, in SystemVerilog |
| tb/ | the sequencer's self-checking Icarus testbench and the behavioural core around it |
| flow/ | the settings and constraints of the sequencer's OpenROAD flow |
| model/ | the Verilog-A model of the ramp, himslope.va |
| benches/ | ngspice decks, one a bench, with the bench fixture (fixture.inc), the error-amplifier input pair (ea_load.inc), the sequencer in d_cosim (sequencer.inc) and the model bench's decks and averaged buck (benches/model/) |
| himslope/ | measurement code that reads the benches' raw files and prints their figures, and the model bench |
| scripts/ | gm/ID and delay tables (gmid.py, delay.py), the ramp core's layout (ramp_layout.py), the logic and flow benches, the characterisation of noise and supply rejection, the plots, the bench times, the results, crossings and model-grid tables, and the replay of a model bench's transistor start into the buck (start_replay.py) |
| signoff/ | the sign-off configurations of the whole circuit (himslope.toml) and of the drawn ramp core (ramp.toml), the locked limits they include, the planted faults and the pending list |
| doc/ | the datasheet, the sequencer's reference, design review, design failures, the records of the make targets that run outside CI (crossings, model grid, mismatch) and plots |

Devices are sized from gm/ID tables that `make gmid` builds from ngspice sweeps of sg13_hv_nmos and sg13_hv_pmos (build/gmid/). Every MOS carries its junction areas, wire loads are the kit's cparasitic, and matched devices are separate instances.

The ramp core is drawn by scripts/ramp_layout.py from the kit's PCells, with the sizes and unit counts read from circuits/ramp.spice, so its schematic carries no wire loads. signoff/ramp.toml holds the drawn core to the kit's DRC, LVS and a block bench of the core alone. In signoff/himslope.toml the ramp cell takes its layout from the [vars] entry ramp_layout, so every row runs with the extracted core and the other blocks as schematics, and `-D ramp_layout=` runs the same rows on the schematic.

## Results

Figures of the clean-clone `.ci/run` of 2026-12-24 on commit cf416b5 (signoff 1.6c, ngspice 45, IHP SG13G2 0.3.0), written by `python3 scripts/results_table.py signoff/himslope.toml extracted=build/signoff/himslope/spec/values.csv schematic=build/signoff/himslope-schematic/spec/values.csv`. The extracted view runs the drawn ramp core's extraction with the other blocks as schematics, the schematic view runs every block as schematic. tt is 3.3 V and 27 C, slow is ss with wcs passives at 3.0 V and -40 C, fast is ff with bcs passives at 3.6 V and 105 C. A row with samples holds mean -/+ 3 sigma, every sample, or the statistic named in its limit, over 30 fixed-seed mismatch samples. A ramp row holds the worse of the fresh start and the restart. The last column says what made the figure: the transistors in the view of the column, the model against them or in the averaged buck, the RTL in Icarus, or the OpenROAD flow.

| Row | Limit | extracted tt | extracted slow | extracted fast | schematic tt | schematic slow | schematic fast | Source |
|---|---|---|---|---|---|---|---|---|
| ramp_time_r0 | 0.56 to 1.04 ms | 0.8292 | 0.8972 | 0.7681 | 0.8254 | 0.8934 | 0.7641 | transistors, view of the column |
| ramp_time_r1 | 2.24 to 4.16 ms | 3.31 | 3.578 | 3.068 | 3.295 | 3.563 | 3.052 | transistors, view of the column |
| overshoot_r0 | <= 10 mV | 0.02079 | 0.5869 | 0.0009755 | 0.01534 | 0.4135 | 0.000916 | transistors, view of the column |
| overshoot_r1 | <= 10 mV | 0.002965 | 0.1137 | 0.07883 | 0.002177 | 0.06662 | 0.0692 | transistors, view of the column |
| vso_final | 1.164 to 1.236 V | 1.19 to 1.208 |  |  | 1.19 to 1.209 |  |  | transistors, view of the column |
| noise | <= 250 uVrms | 90.32 | 86.38 | 91.84 | 90.33 | 86.4 | 91.85 | transistors, view of the column |
| noise_stretch | <= 100 uVrms (stretch) | 90.32 | 86.38 | 91.84 | 90.33 | 86.4 | 91.85 | transistors, view of the column |
| psrr_stretch | >= 40 dB (stretch) | 25.2 | 24.15 | 26.06 | 25.48 | 24.45 | 26.36 | transistors, view of the column |
| disable_time | <= 20 us | 0.6097 | 0.6691 | 0.5531 | 0.6096 | 0.6675 | 0.5531 | transistors, view of the column |
| supply_current | <= 60 uA | 35.58 |  |  | 35.58 |  |  | transistors, view of the column |
| function_typ | >= 1 | 1 |  |  | 1 |  |  | transistors, view of the column |
| function | >= 1 | 1 | 1 | 1 | 1 | 1 | 1 | transistors, view of the column |
| vti_phase_margin | >= 55 deg | 76.12 | 93.21 | 62.8 | 76.12 | 93.21 | 62.8 | transistors, view of the column |
| buffer_phase_margin | >= 55 deg | 74.27 | 81.46 | 69 | 74.27 | 81.46 | 69 | transistors, view of the column |
| model_ramp_r0 | <= 5 % | 0.07994 | 0.05039 | 0.1907 | 0.07507 | 0.04868 | 0.1962 | model against transistors |
| model_ramp_r1 | <= 5 % | 0.3399 | 0.2206 | 0.5423 | 0.3316 | 0.2204 | 0.5362 | model against transistors |
| inductor_monotonic | >= 1 | 1 | 1 | 1 | 1 | 1 | 1 | model into the averaged buck |
| logic_bench | <= 0 | 0 |  |  | 0 |  |  | RTL in Icarus |
| flow_violations | <= 0 | 0 |  |  | 0 |  |  | OpenROAD flow |
| flow_setup_slack | >= 0 ns | 6000 |  |  | 6000 |  |  | OpenROAD flow |
| flow_hold_slack | >= 0 ns | 0.13 |  |  | 0.13 |  |  | OpenROAD flow |
| brownout_overshoot | <= 10 mV | 6.542 | 1.796 | 8.08 | 6.48 | 1.78 | 8.126 | transistors, view of the column |
| brownout_slope | <= 2 | 0.7787 | 0.7964 | 0.7562 | 0.7795 | 0.7967 | 0.7563 | transistors, view of the column |
| brownout_done_low | <= 2 us | 0.01 | 0.02 | 0.01 | 0.01 | 0.02 | 0.01 | transistors, view of the column |
| brownout_done | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | transistors, view of the column |
| brownout_resets | >= 5 | 6 | 6 | 6 | 6 | 6 | 6 | transistors, view of the column |
| brownout_plates | <= 10 mV | 1.64 | 1.262 | 2.114 | 2.001 | 1.561 | 2.548 | transistors, view of the column |
| restart_slope | <= 2 | 0.7781 | 0.7963 | 0.7561 | 0.778 | 0.7958 | 0.7561 | transistors, view of the column |
| restart_overshoot | <= 10 mV | 0.0007318 | 0.5715 | 0.3691 | 0.0008329 | 0.3978 | 0.3531 | transistors, view of the column |
| restart_done | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | transistors, view of the column |
| vdd_dip_step | <= 50 mV | 2.924 | 3.531 | 2.57 | 2.927 | 3.532 | 2.57 | transistors, view of the column |
| vdd_dip_done_cleared | >= 1 | 1 | 1 | 1 | 1 | 1 | 1 | transistors, view of the column |
| vdd_dip_early_done | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | transistors, view of the column |
| vdd_dip_done_after | >= 1 | 1 | 1 | 1 | 1 | 1 | 1 | transistors, view of the column |
| vdd_dip_range | 2.24 to 4.16 ms | 3.31 | 3.578 | 3.064 | 3.295 | 3.563 | 3.049 | transistors, view of the column |
| vdd_dip_done_clear | <= 2000 ns | 0.7508 | 0.7571 | 0.7455 | 0.7086 | 0.7017 | 0.677 | transistors, view of the column |
| release_delay_70k | 14.28 to 32.15 us | 29.17 | 29.15 | 29.76 | 29.17 | 29.15 | 29.76 | transistors, view of the column |
| range_change_fall | <= 1 mV | 0.2124 | 0.1719 | 0.2674 | 0.2125 | 0.172 | 0.2674 | transistors, view of the column |
| range_change_overshoot | <= 10 mV | 0.002963 | 0.5713 | 0.2245 | 0.002173 | 0.4003 | 0.2146 | transistors, view of the column |
| range_change_held_r0 | 0.56 to 1.04 ms | 0.8293 | 0.8972 | 0.7677 | 0.8254 | 0.8934 | 0.7638 | transistors, view of the column |
| range_change_held_r1 | 2.24 to 4.16 ms | 3.31 | 3.578 | 3.068 | 3.294 | 3.563 | 3.052 | transistors, view of the column |
| iref_restart_slope | <= 2 | 0.7777 | 0.7963 | 0.756 | 0.778 | 0.7958 | 0.7562 | transistors, view of the column |
| iref_restart_overshoot | <= 10 mV | 0.000955 | 0.5603 | 0.3137 | 0.001049 | 0.3914 | 0.2978 | transistors, view of the column |
| iref_restart_done | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | transistors, view of the column |
| sag_margin | >= 0 mV | 272.1 | 239.7 | 194.4 | 272 | 236.9 | 192 | transistors, view of the column |
| powerup_slow_step | <= 50 mV | 0.4586 | 0.5638 | 0.5815 | 0.4586 | 0.5638 | 0.5814 | transistors, view of the column |
| powerup_slow_done | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | transistors, view of the column |
| powerup_vddl_hold | <= 50 mV | 9.672 | 9.065 | 10.64 | 9.672 | 9.065 | 10.64 | transistors, view of the column |
| powerup_vddl_ramp | >= 1 | 1 | 1 | 1 | 1 | 1 | 1 | transistors, view of the column |
| powerup_fast_step | <= 50 mV | 4.166 | 5.877 | 2.839 | 4.169 | 5.88 | 2.839 | transistors, view of the column |
| powerup_fast_done | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | transistors, view of the column |
| early_slope_r0 | <= 2 | 0.7781 | 0.7964 | 0.7561 | 0.7795 | 0.7951 | 0.7557 | transistors, view of the column |
| early_slope_r1 | <= 2 | 0.7776 | 0.7953 | 0.7566 | 0.7782 | 0.7953 | 0.7563 | transistors, view of the column |
| disable_y | >= -300 mV | 481.6 | 579.2 | 335.5 | 483.7 | 578.7 | 335.5 | transistors, view of the column |
| disable_plates | <= 10 mV | 0.6268 | 0.613 | 0.682 | 0.6268 | 0.613 | 0.682 | transistors, view of the column |
| ich_ratio | 3.96 to 4.04 | 4 | 4 | 4 | 4 | 4 | 4 | transistors, view of the column |
| ich_spread | <= 1 % | 0.0139 | 0.008755 | 0.03812 | 0.0139 | 0.008755 | 0.03812 | transistors, view of the column |
| cmp_hysteresis | 30 to 60 mV | 57.37 | 56.64 | 57.96 | 57.37 | 56.64 | 57.96 | transistors, view of the column |
| cmp_edges | 1 to 1 | 1 | 1 | 1 | 1 | 1 | 1 | transistors, view of the column |
| ss_done_excursion | <= 50 mV | 17.2 | 19.47 | 10.9 | 17.47 | 19.62 | 10.91 | transistors, view of the column |
| model_ratio | 10.67 to 11.33 | 11.21 | 11.24 | 11.2 | 11.16 | 11.19 | 11.14 | transistors, view of the column |
| inductor_peak | <= 1.13 A | 1.031 | 1.031 | 0.9983 | 1.031 | 1.031 | 0.9983 | model into the averaged buck |
| ready_excursion | <= 50 mV | 15.82 | 19.25 | 9.738 | 15.86 | 19.24 | 9.718 | transistors, view of the column |
| release_delay | 10 to 22.5 us | 15.05 to 15.17 | 15.15 to 16.14 | 15.76 to 16.12 | 15.17 to 15.59 | 15.15 to 16.21 | 15.76 to 16.13 | transistors, view of the column |
| sup_trip | <= 1 us | 0.673 | 0.8028 | 0.5701 | 0.673 | 0.8028 | 0.5701 | transistors, view of the column |
| sup_spikes | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | transistors, view of the column |
| supply_en_high | <= 60 uA | 35.58 | 33.49 | 38.25 | 35.58 | 33.49 | 38.25 | transistors, view of the column |
| supply_en_low | <= 60 uA | 36.55 | 34.48 | 39.22 | 36.55 | 34.48 | 39.22 | transistors, view of the column |
| ramp_mc_r0 | 0.56 to 1.04 ms |  | 0.838 to 0.9636 | 0.7325 to 0.8075 |  | 0.8128 to 0.9724 | 0.7175 to 0.81 | transistors, view of the column |
| ramp_mc_r1 | 2.24 to 4.16 ms |  | 3.305 to 3.885 | 2.91 to 3.239 |  | 3.202 to 3.919 | 2.852 to 3.247 | transistors, view of the column |
| ramp_sigma_r0 | <= 0.03 (stretch) | 0.01961 |  |  | 0.02474 |  |  | transistors, view of the column |
| ramp_sigma_r1 | <= 0.03 (stretch) | 0.02204 |  |  | 0.02702 |  |  | transistors, view of the column |
| release_step_r0 | <= 15 mV | 5.032 | 5.152 | 4.56 | 5.446 | 5.652 | 4.868 | transistors, view of the column |
| release_step_r1 | <= 3.75 mV | 2.925 | 2.903 | 2.548 | 3.267 | 3.248 | 2.839 | transistors, view of the column |
| release_vso_r0 | <= 15 mV | 4.403 | 4.767 | 3.765 | 4.968 | 5.249 | 4.342 | transistors, view of the column |
| release_vso_r1 | <= 3.75 mV | 0.4835 | 0.5908 | 0.3526 | 1.152 | 1.336 | 0.8675 | transistors, view of the column |
| ramp_mc_works_r0 | >= 1 | 1 | 1 | 1 | 1 | 1 | 1 | transistors, view of the column |
| ramp_mc_works_r1 | >= 1 | 1 | 1 | 1 | 1 | 1 | 1 | transistors, view of the column |
| sup_rise | <= 2.95 V | 2.893 | 2.894 | 2.892 | 2.893 | 2.894 | 2.892 | transistors, view of the column |
| sup_rise_mc | <= 2.95 V |  | 2.922 | 2.921 |  | 2.922 | 2.921 | transistors, view of the column |
| sup_hysteresis | >= 50 mV | 63.23 | 64.82 | 61.27 | 63.23 | 64.82 | 61.27 | transistors, view of the column |
| sup_edges_up | 1 to 1 | 1 | 1 | 1 | 1 | 1 | 1 | transistors, view of the column |
| sup_edges_down | 1 to 1 | 1 | 1 | 1 | 1 | 1 | 1 | transistors, view of the column |
| sup_unbiased | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | transistors, view of the column |

Both views end SIGNOFF PASS, with all 80 items of the spec check passed in each, and the four planted faults of the configuration (reset_hold_bypassed, done_after_three_clocks, ich_unit_lost, done_kept_through_core_restart) are caught in each. signoff/ramp.toml ends SIGNOFF PASS (DRC, LVS, extraction, its three rows and the fault cap_bottom_on_x). Of the stretch rows, noise_stretch, ramp_sigma_r0 and ramp_sigma_r1 are met and psrr_stretch is missed (24.15 dB at slow, extracted). The ramp-time spread at -40 and 105 C runs outside CI, in `make mismatch` (doc/mismatch.md). The two views ran side by side and took 2525 s and 2507 s, of which 240 s were the planted faults, and the whole `.ci/run` took 2575 s on 8 cores, over the 30-minute aim (signoff/pending, ci_time).

## Commands

The main job runs the whole circuit's ramp at RANGE=0 and tt, prints its figures and writes doc/ramp_r0_tt.png:

    make ramp

The tests, which `.ci/run` calls, are the measurement code's pytest suite:

    make test

Both make targets build the project's Python environment under build/venv first, and `make ramp` also draws the ramp core and compiles the sequencer. `.ci/run` builds the gm/ID tables, runs the tests, draws the ramp core, compiles the sequencer and prints signoff/pending. It then runs `signoff run` whole on each configuration in signoff/, signoff/himslope.toml once with the extracted core and once with the ramp as schematic, the two side by side, with `make ramp` beside them. It prints the time of each bench and its own total. One bench at one corner runs with `make sim BENCH=final CORNER=slow`.

`make logic_test` runs the sequencer's testbench in Icarus, and `make flow` takes the sequencer through the stock OpenROAD flow of ihp-sg13g2 (both also run in CI as the command benches logic and flow). `make model` compiles the Verilog-A model with OpenVAF, `make model_plots` draws the model against the transistors and the inductor current (doc/model_ramps.png, doc/model_buck.png), and `make model_grid` runs the model over VDD 3.0, 3.3 and 3.6 V and -40, 27 and 105 C into the averaged buck and writes doc/model_grid.md, failures too. `make characterise` breaks the noise and the supply rejection down by device and block and draws doc/noise_spectrum.png and doc/loop_gain.png. `make mismatch` runs the two mismatch benches at tt and at -40 and 105 C, 30 samples each, with the extracted core and as schematic, and writes their rows to doc/mismatch.md, failures too. CI runs those benches at tt, slow and fast at their own temperatures only.

`make logic` compiles the sequencer and its one-vector wrapper (benches/ss_seq_cosim.sv) into build/logic/ss_seq_cosim.vvp, which every bench through the sequencer loads, and `make sim` and `.ci/run` call it. Outside CI, `make layout` writes build/gds/ramp.gds (and `make layout_png` the picture in doc/), `make delay` builds the delay tables of the logic gates in lvl, sup and cmp, and `make crossings` runs each block's shortest bench at the crossings of the specification's ranges (doc/crossings.md).

## Tools

The project needs ngspice 45 (with its d_cosim code model and the Icarus loader ivlng) and the IHP SG13G2 kit under $PDK_ROOT, Icarus Verilog, OpenVAF, yosys with slang, OpenROAD with the stock OpenROAD flow under $FLOW_HOME, Python 3.11 with numpy, spicelib (its RawRead reads the raw files), matplotlib, gdstk, klayout (the kit's PCells) and pytest, and `signoff`, the sign-off command of this machine. signoff judges every row of the specification at every corner. Only a run whose last line is SIGNOFF PASS is signed off. signoff/ramp.toml and signoff/himslope.toml, in both its views, end SIGNOFF PASS in the run above; signoff/pending lists the missed stretch rows and the open items.
