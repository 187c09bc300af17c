# himslope

himslope is a soft-start reference for the buck controller of a sensor-node power chip in IHP SG13G2. When EN rises it ramps the reference of the error amplifier (VSO) from 0 to 1.200 V in 1 ms (RANGE=0) or 4 ms (RANGE=1), with a 10 pF on-chip capacitor and no external part, and it raises SS_DONE once VSO has passed 95% of its final value. Every analog device is sg13_hv, from 3.0 to 3.6 V and from -40 to 105 C, with no trim.

The ramp is current mode. A charge current ICH of 200 nA or 50 nA, divided from the 1 uA bench bias, charges node X of a 10 pF cap_cmim array whose bottom plate Y sits on the diode M5. The mirror M4 (twenty units against M5's two) takes ten times the capacitor current from X, so the array acts as 11 x 10 pF. The follower M7 on X steers the 5 uA reference current IREF from the dump device M8 into R1, and once M7 carries all of it VSO_INT = IREF x R1 = VREF x R1/Rref. The settled value depends on a resistor ratio and a mirror only, and the ramp node is then out of the signal path. A unity-gain buffer drives VSO. A supervisor compares a divider of VDD with VREF and holds the ramp core in reset while VDD is under about 2.83 V, until it is back above about 2.89 V, so every brown-out that could move VSO empties the array and ends in a soft start. The buffer's input pair sits in a well fed from VDD through an RC filter, the V-to-I mirror's copy loses the same capacitive current as its diode side, and 10 pF at the buffer's input filters the ramp node, so the settled VSO rejects VDD by at least 44 dB at 100 kHz and 46 dB at 500 kHz, the buck's switching frequency (Results).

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

Figures of the clean-clone `.ci/run` of 2026-12-24 on commit b6386e0 (signoff 1.6c, ngspice 45, IHP SG13G2 0.3.0), written by `python3 scripts/results_table.py signoff/himslope.toml extracted=build/signoff/himslope/spec/values.csv schematic=build/signoff/himslope-schematic/spec/values.csv`. The extracted view runs the drawn ramp core's extraction with the other blocks as schematics, the schematic view runs every block as schematic. tt is 3.3 V and 27 C, slow is ss with wcs passives at 3.0 V and -40 C, fast is ff with bcs passives at 3.6 V and 105 C. A row with samples holds mean -/+ 3 sigma, every sample, or the statistic named in its limit, over 30 fixed-seed mismatch samples. A ramp row holds the worse of the fresh start and the restart. The last column says what made the figure: the transistors in the view of the column, the model against them or in the averaged buck, the RTL in Icarus, or the OpenROAD flow.

| Row | Limit | extracted tt | extracted slow | extracted fast | schematic tt | schematic slow | schematic fast | Source |
|---|---|---|---|---|---|---|---|---|
| ramp_time_r0 | 0.56 to 1.04 ms | 0.8297 | 0.897 to 0.8971 | 0.769 | 0.8263 | 0.8937 | 0.7656 | transistors, view of the column |
| ramp_time_r1 | 2.24 to 4.16 ms | 3.313 | 3.579 | 3.074 | 3.3 | 3.566 | 3.06 | transistors, view of the column |
| overshoot_r0 | <= 10 mV | 0.02054 | 0.1102 | 0.001222 | 0.01521 | 0.07469 | 0.001145 | transistors, view of the column |
| overshoot_r1 | <= 10 mV | 0.002402 | 0.07042 | 0.1071 | 0.001781 | 0.04308 | 0.09795 | transistors, view of the column |
| vso_final | 1.164 to 1.236 V | 1.191 to 1.209 |  |  | 1.19 to 1.21 |  |  | transistors, view of the column |
| noise | <= 250 uVrms | 74.47 | 68.07 | 79.49 | 74.59 | 68.18 | 79.6 | transistors, view of the column |
| noise_stretch | <= 100 uVrms (stretch) | 74.47 | 68.07 | 79.49 | 74.59 | 68.18 | 79.6 | transistors, view of the column |
| psrr_stretch | >= 40 dB (stretch) | 48.06 | 48.65 | 44.08 | 50.33 | 51.32 | 45.65 | transistors, view of the column |
| disable_time | <= 20 us | 0.6113 | 0.6692 | 0.5543 | 0.6113 | 0.6692 | 0.5543 | transistors, view of the column |
| supply_current | <= 60 uA | 35.58 |  |  | 35.58 |  |  | transistors, view of the column |
| function_typ | >= 1 | 1 |  |  | 1 |  |  | transistors, view of the column |
| function | >= 1 | 1 | 1 | 1 | 1 | 1 | 1 | transistors, view of the column |
| vti_phase_margin | >= 55 deg | 75.94 | 92.99 | 62.65 | 75.94 | 92.99 | 62.65 | transistors, view of the column |
| buffer_phase_margin | >= 55 deg | 74.45 | 81.89 | 68.83 | 74.45 | 81.89 | 68.83 | transistors, view of the column |
| model_ramp_r0 | <= 5 % | 0.01945 | 0.01307 | 0.1456 | 0.01235 | 0.0206 | 0.1242 | model against transistors |
| model_ramp_r1 | <= 5 % | 0.3465 | 0.2038 | 0.5441 | 0.3372 | 0.2028 | 0.5402 | model against transistors |
| inductor_monotonic | >= 1 | 1 | 1 | 1 | 1 | 1 | 1 | model into the averaged buck |
| logic_bench | <= 0 | 0 |  |  | 0 |  |  | RTL in Icarus |
| flow_violations | <= 0 | 0 |  |  | 0 |  |  | OpenROAD flow |
| flow_setup_slack | >= 0 ns | 6000 |  |  | 6000 |  |  | OpenROAD flow |
| flow_hold_slack | >= 0 ns | 0.13 |  |  | 0.13 |  |  | OpenROAD flow |
| brownout_overshoot | <= 10 mV | 0.1734 | 0.147 | 0.1403 | 0.1703 | 0.1422 | 0.1298 | transistors, view of the column |
| brownout_slope | <= 2 | 0.7803 | 0.7975 | 0.757 | 0.7802 | 0.7971 | 0.7575 | transistors, view of the column |
| brownout_done_low | <= 2 us | 0.01 | 0.02 | 0.01 | 0.01 | 0.02 | 0.01 | transistors, view of the column |
| brownout_done | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | transistors, view of the column |
| brownout_resets | >= 5 | 6 | 6 | 6 | 6 | 6 | 6 | transistors, view of the column |
| brownout_plates | <= 10 mV | 1.756 | 3.006 | 2.27 | 2.04 | 1.576 | 2.608 | transistors, view of the column |
| restart_slope | <= 2 | 0.7795 | 0.797 | 0.7573 | 0.7795 | 0.7973 | 0.7582 | transistors, view of the column |
| restart_overshoot | <= 10 mV | 0.0008126 | 0.08362 | 0.434 | 0.0009299 | 0.05201 | 0.4169 | transistors, view of the column |
| restart_done | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | transistors, view of the column |
| vdd_dip_step | <= 50 mV | 2.604 | 3.033 | 3.582 | 2.606 | 3.038 | 3.58 | transistors, view of the column |
| vdd_dip_done_cleared | >= 1 | 1 | 1 | 1 | 1 | 1 | 1 | transistors, view of the column |
| vdd_dip_early_done | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | transistors, view of the column |
| vdd_dip_done_after | >= 1 | 1 | 1 | 1 | 1 | 1 | 1 | transistors, view of the column |
| vdd_dip_range | 2.24 to 4.16 ms | 3.313 | 3.578 | 3.069 | 3.3 | 3.565 | 3.055 | transistors, view of the column |
| vdd_dip_done_clear | <= 2000 ns | 0.7363 | 0.731 | 0.7475 | 0.7345 | 0.7324 | 0.7508 | transistors, view of the column |
| release_delay_70k | 14.28 to 32.15 us | 29.17 | 29.15 | 29.76 | 29.17 | 29.15 | 29.76 | transistors, view of the column |
| range_change_fall | <= 1 mV | 0.2125 | 0.172 | 0.2673 | 0.2121 | 0.172 | 0.2674 | transistors, view of the column |
| range_change_overshoot | <= 10 mV | 0.002401 | 0.08963 | 0.2649 | 0.001786 | 0.0616 | 0.2542 | transistors, view of the column |
| range_change_held_r0 | 0.56 to 1.04 ms | 0.8297 | 0.8971 | 0.7685 | 0.8263 | 0.8938 | 0.7651 | transistors, view of the column |
| range_change_held_r1 | 2.24 to 4.16 ms | 3.313 | 3.579 | 3.074 | 3.3 | 3.566 | 3.06 | transistors, view of the column |
| iref_restart_slope | <= 2 | 0.7795 | 0.797 | 0.7573 | 0.7795 | 0.7973 | 0.7578 | transistors, view of the column |
| iref_restart_overshoot | <= 10 mV | 0.00141 | 0.07405 | 0.3797 | 0.001511 | 0.04466 | 0.3619 | transistors, view of the column |
| iref_restart_done | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | transistors, view of the column |
| sag_margin | >= 0 mV | 272.9 | 250 | 204.2 | 272.8 | 246.5 | 201.6 | transistors, view of the column |
| sag_level | <= 2.75 V | 2.553 | 2.574 | 2.623 | 2.553 | 2.578 | 2.626 | transistors, view of the column |
| powerup_slow_step | <= 50 mV | 0.4622 | 0.4955 | 0.6079 | 0.4622 | 0.4955 | 0.6079 | transistors, view of the column |
| powerup_slow_done | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | transistors, view of the column |
| powerup_vddl_hold | <= 50 mV | 9.04 | 8.349 | 10.02 | 9.032 | 8.342 | 10.01 | transistors, view of the column |
| powerup_vddl_ramp | >= 1 | 1 | 1 | 1 | 1 | 1 | 1 | transistors, view of the column |
| powerup_fast_step | <= 50 mV | 3.576 | 5.332 | 3.674 | 3.576 | 5.332 | 3.673 | transistors, view of the column |
| powerup_fast_done | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | transistors, view of the column |
| early_slope_r0 | <= 2 | 0.7797 | 0.7969 | 0.7574 | 0.7803 | 0.7971 | 0.7576 | transistors, view of the column |
| early_slope_r1 | <= 2 | 0.7782 | 0.7956 | 0.7568 | 0.7775 | 0.7957 | 0.7568 | transistors, view of the column |
| disable_y | >= -300 mV | 459.6 | 570.9 | 302.5 | 461.1 | 572.8 | 302.6 | transistors, view of the column |
| disable_plates | <= 10 mV | 0.6191 | 0.6029 | 0.6745 | 0.619 | 0.6029 | 0.6743 | transistors, view of the column |
| ich_ratio | 3.96 to 4.04 | 4 | 4 | 4 | 4 | 4 | 4 | transistors, view of the column |
| ich_spread | <= 1 % | 0.0139 | 0.008755 | 0.03812 | 0.0139 | 0.008755 | 0.03812 | transistors, view of the column |
| cmp_hysteresis | 30 to 60 mV | 57.36 | 56.64 | 58.01 | 57.36 | 56.64 | 58.01 | transistors, view of the column |
| cmp_edges | 1 to 1 | 1 | 1 | 1 | 1 | 1 | 1 | transistors, view of the column |
| ss_done_excursion | <= 50 mV | 17.02 | 20.54 | 10.9 | 17.22 | 20.53 | 10.91 | transistors, view of the column |
| model_ratio | 10.67 to 11.33 | 11.22 | 11.25 | 11.21 | 11.18 | 11.2 | 11.16 | transistors, view of the column |
| inductor_peak | <= 1.13 A | 1.031 | 1.031 | 0.9982 | 1.031 | 1.031 | 0.9982 | model into the averaged buck |
| ready_excursion | <= 50 mV | 15.44 | 19.44 | 9.736 | 15.57 | 19.45 | 9.732 | transistors, view of the column |
| release_delay | 10 to 22.5 us | 15.17 to 16.75 | 15.15 to 16.89 | 15.76 to 16.34 | 15.17 to 16.57 | 15.15 to 16.74 | 15.76 to 15.9 | transistors, view of the column |
| sup_trip | <= 1 us | 0.673 | 0.8028 | 0.5701 | 0.673 | 0.8028 | 0.5701 | transistors, view of the column |
| sup_spikes | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | transistors, view of the column |
| supply_en_high | <= 60 uA | 35.58 | 33.49 | 38.25 | 35.58 | 33.49 | 38.25 | transistors, view of the column |
| supply_en_low | <= 60 uA | 36.55 | 34.48 | 39.22 | 36.55 | 34.48 | 39.22 | transistors, view of the column |
| ramp_mc_r0 | 0.56 to 1.04 ms |  | 0.8257 to 0.9772 | 0.727 to 0.8159 |  | 0.8135 to 0.9835 | 0.7182 to 0.8181 | transistors, view of the column |
| ramp_mc_r1 | 2.24 to 4.16 ms |  | 3.261 to 3.935 | 2.891 to 3.273 |  | 3.247 to 3.926 | 2.874 to 3.264 | transistors, view of the column |
| ramp_sigma_r0 | <= 0.03 (stretch) | 0.02333 |  |  | 0.02633 |  |  | transistors, view of the column |
| ramp_sigma_r1 | <= 0.03 (stretch) | 0.02557 |  |  | 0.02605 |  |  | transistors, view of the column |
| release_step_r0 | <= 15 mV | 1.06 | 1.024 | 1.135 | 0.9306 | 0.8374 | 1.06 | transistors, view of the column |
| release_step_r1 | <= 3.75 mV | -0.007881 | -0.08123 | 0.1076 | -0.03662 | -0.1393 | 0.104 | transistors, view of the column |
| release_vso_r0 | <= 15 mV | 3.379 | 3.565 | 2.991 | 3.783 | 3.891 | 3.464 | transistors, view of the column |
| release_vso_r1 | <= 3.75 mV | 0.4607 | 0.5212 | 0.3302 | 0.7279 | 0.818 | 0.5475 | transistors, view of the column |
| ramp_mc_works_r0 | >= 1 | 1 | 1 | 1 | 1 | 1 | 1 | transistors, view of the column |
| ramp_mc_works_r1 | >= 1 | 1 | 1 | 1 | 1 | 1 | 1 | transistors, view of the column |
| sup_rise | <= 2.95 V | 2.893 | 2.894 | 2.892 | 2.893 | 2.894 | 2.892 | transistors, view of the column |
| sup_rise_mc | <= 2.95 V |  | 2.922 | 2.921 |  | 2.922 | 2.921 | transistors, view of the column |
| sup_hysteresis | >= 50 mV | 63.23 | 64.82 | 61.27 | 63.23 | 64.82 | 61.27 | transistors, view of the column |
| sup_edges_up | 1 to 1 | 1 | 1 | 1 | 1 | 1 | 1 | transistors, view of the column |
| sup_edges_down | 1 to 1 | 1 | 1 | 1 | 1 | 1 | 1 | transistors, view of the column |
| sup_unbiased | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | transistors, view of the column |
| line_step | <= 20 mV | 2.277 | 1.846 | 4.627 | 1.8 | 1.374 | 4.018 | transistors, view of the column |
| line_step_ramp_fall | <= 1 mV | 0.594 | 0.4462 | 0.803 | 0.5818 | 0.4385 | 0.7986 | transistors, view of the column |
| line_step_ramp_overshoot | <= 10 mV | 0.01985 | 0.1153 | 0.001104 | 0.01491 | 0.07866 | 0.001041 | transistors, view of the column |
| psrr_500k | >= 40 dB (stretch) | 51.25 | 52.02 | 46.7 | 52.68 | 53.79 | 47.52 | transistors, view of the column |

Both views end SIGNOFF PASS, with all 84 items of the spec check passed in each, and the four planted faults of the configuration (reset_hold_bypassed, done_after_three_clocks, ich_unit_lost, done_kept_through_core_restart) are caught in each. signoff/ramp.toml ends SIGNOFF PASS (DRC, LVS, extraction, its three rows and the fault cap_bottom_on_x). Every stretch row is met: noise_stretch, psrr_stretch (44.08 dB at fast, extracted), psrr_500k (46.70 dB at fast), ramp_sigma_r0 and ramp_sigma_r1. The ramp-time spread at -40 and 105 C runs outside CI, in `make mismatch` (doc/mismatch.md), and meets its stretch rows in both views. The two views ran side by side and took 3076 s and 3041 s, of which 340 s and 356 s were the planted faults, and the whole `.ci/run` took 3135 s on 8 cores, over the 30-minute aim (signoff/pending, ci_time). Other work of this machine (a mismatch record and the characterisation, on two cores) overlapped the first 11 minutes of that run. A second clean-clone run on d47bafe, with only documents changed and nothing else on the machine, gave byte-identical values.csv in both views, SIGNOFF PASS with 84 of 84 items and 4 of 4 faults in each, and took 2889 s (views 2842 s and 2818 s, faults 284 s and 298 s). The clean-clone run on 4f16591, with the Python packages pinned and the raw-file cases compared by number, ended the same way in 1631 s on 8 cores (views 1595 s and 1561 s side by side); no run on 2 cores has been timed.

## Commands

The main job runs the whole circuit's ramp at RANGE=0 and tt, prints its figures and writes doc/ramp_r0_tt.png:

    make ramp

The tests, which `.ci/run` calls, are the measurement code's pytest suite:

    make test

Both make targets build the project's Python environment under build/venv first, and `make ramp` also draws the ramp core and compiles the sequencer. `.ci/run` builds the gm/ID tables, runs the tests, draws the ramp core, compiles the sequencer and prints signoff/pending. It then runs `signoff run` whole on each configuration in signoff/, signoff/himslope.toml once with the extracted core and once with the ramp as schematic, the two side by side, with `make ramp` beside them. It prints the time of each bench and its own total. One bench at one corner runs with `make sim BENCH=final CORNER=slow`.

`make logic_test` runs the sequencer's testbench in Icarus, and `make flow` takes the sequencer through the stock OpenROAD flow of ihp-sg13g2 (both also run in CI as the command benches logic and flow). `make model` compiles the Verilog-A model with OpenVAF, `make model_plots` draws the model against the transistors and the inductor current (doc/model_ramps.png, doc/model_buck.png), and `make model_grid` runs the model over VDD 3.0, 3.3 and 3.6 V and -40, 27 and 105 C into the averaged buck and writes doc/model_grid.md, failures too. `make characterise` breaks the noise and the supply rejection down by device and block and draws doc/noise_spectrum.png and doc/loop_gain.png. `make mismatch` runs the two mismatch benches at tt and at -40 and 105 C, 30 samples each, with the extracted core and as schematic, and writes their rows to doc/mismatch.md, failures too. CI runs those benches at tt, slow and fast at their own temperatures only.

`make logic` compiles the sequencer and its one-vector wrapper (benches/ss_seq_cosim.sv) into build/logic/ss_seq_cosim.vvp, which every bench through the sequencer loads, and `make sim` and `.ci/run` call it. Outside CI, `make layout` writes build/gds/ramp.gds (and `make layout_png` the picture in doc/), `make delay` builds the delay tables of the logic gates in lvl, sup and cmp, and `make crossings` runs each block's shortest bench at the crossings of the specification's ranges (doc/crossings.md).

## Tools

The project needs ngspice 45 (with its d_cosim code model and the Icarus loader ivlng) and the IHP SG13G2 kit under $PDK_ROOT, Icarus Verilog, OpenVAF, yosys with slang, OpenROAD with the stock OpenROAD flow under $FLOW_HOME, Python 3.11 with numpy, spicelib (its RawRead reads the raw files), matplotlib, gdstk, klayout (the kit's PCells) and pytest, at the versions that pyproject.toml pins, with what they pull in pinned in constraints.txt, and `signoff`, the sign-off command of this machine. signoff judges every row of the specification at every corner. Only a run whose last line is SIGNOFF PASS is signed off. signoff/ramp.toml and signoff/himslope.toml, in both its views, end SIGNOFF PASS in the run above; signoff/pending lists the missed stretch rows and the open items.
