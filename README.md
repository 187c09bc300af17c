# himslope

himslope is a soft-start reference for the buck controller of a sensor-node power chip in IHP SG13G2. When EN rises it ramps the reference of the error amplifier (VSO) from 0 to 1.200 V in 1 ms (RANGE=0) or 4 ms (RANGE=1), with a 10 pF on-chip capacitor and no external part, and it raises SS_DONE once VSO has passed 95% of its final value. Every analog device is sg13_hv, from 3.0 to 3.6 V and from -40 to 105 C, with no trim.

The ramp is current mode. A charge current ICH of 200 nA or 50 nA, divided from the 1 uA bench bias, charges node X of a 10 pF cap_cmim array whose bottom plate Y sits on the diode M5. The mirror M4 (ten units of M5) takes ten times the capacitor current from X, so the array acts as 11 x 10 pF. The follower M7 on X steers the 5 uA reference current IREF from the dump device M8 into R1, and once M7 carries all of it VSO_INT = IREF x R1 = VREF x R1/Rref. The settled value depends on a resistor ratio and a mirror only, and the ramp node is then out of the signal path. A unity-gain buffer drives VSO. A supervisor compares a divider of VDD with VREF and holds the ramp core in reset while VDD is under about 2.83 V, until it is back above about 2.89 V, so every brown-out that could move VSO empties the array and ends in a soft start.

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
| doc/ | design review, design failures and plots |

Devices are sized from gm/ID tables that `make gmid` builds from ngspice sweeps of sg13_hv_nmos and sg13_hv_pmos (build/gmid/). Every MOS carries its junction areas, wire loads are the kit's cparasitic, and matched devices are separate instances.

The ramp core is drawn by scripts/ramp_layout.py from the kit's PCells, with the sizes and unit counts read from circuits/ramp.spice, so its schematic carries no wire loads. signoff/ramp.toml holds the drawn core to the kit's DRC, LVS and a block bench of the core alone. In signoff/himslope.toml the ramp cell takes its layout from the [vars] entry ramp_layout, so every row runs with the extracted core and the other blocks as schematics, and `-D ramp_layout=` runs the same rows on the schematic.

## Results

Figures of the clean-clone `.ci/run` of 2026-12-23 on commit ea9b295 (signoff 1.6c, ngspice 45, IHP SG13G2 0.3.0), written by `python3 scripts/results_table.py signoff/himslope.toml extracted=build/signoff/himslope/spec/values.csv schematic=build/signoff/himslope-schematic/spec/values.csv`. The extracted view runs the drawn ramp core's extraction with the other blocks as schematics, the schematic view runs every block as schematic. tt is 3.3 V and 27 C, slow is ss with wcs passives at 3.0 V and -40 C, fast is ff with bcs passives at 3.6 V and 105 C. A row with samples holds mean -/+ 3 sigma or the statistic named in its limit over 30 fixed-seed mismatch samples. A ramp row holds the worse of the fresh start and the restart. The last column is the netlist kind that signoff reports for the row.

| Row | Limit | extracted tt | extracted slow | extracted fast | schematic tt | schematic slow | schematic fast | Source |
|---|---|---|---|---|---|---|---|---|
| ramp_time_r0 | 0.56 to 1.04 ms | 0.8293 | 0.8972 | 0.7682 | 0.8254 | 0.8934 | 0.7642 | schematic |
| ramp_time_r1 | 2.24 to 4.16 ms | 3.31 | 3.578 | 3.068 | 3.295 | 3.563 | 3.052 | schematic |
| overshoot_r0 | <= 10 mV | 0.02079 | 0.588 | 0.0009765 | 0.01534 | 0.4136 | 0.0009134 | schematic |
| overshoot_r1 | <= 10 mV | 0.00297 | 0.1134 | 0.07882 | 0.00218 | 0.0634 | 0.06897 | schematic |
| vso_final | 1.164 to 1.236 V | 1.19 to 1.209 |  |  | 1.191 to 1.208 |  |  | schematic |
| noise | <= 250 uVrms | 90.32 | 86.38 | 91.84 | 90.33 | 86.4 | 91.85 | schematic |
| noise_stretch | <= 100 uVrms (stretch) | 90.32 | 86.38 | 91.84 | 90.33 | 86.4 | 91.85 | schematic |
| psrr_stretch | >= 40 dB (stretch) | 25.23 | 24.18 | 26.09 | 25.51 | 24.48 | 26.39 | schematic |
| disable_time | <= 20 us | 0.003617 | 0.004536 | 0.003316 | 0.003613 | 0.00453 | 0.004759 | schematic |
| supply_current | <= 60 uA | 44.39 |  |  | 44.39 |  |  | schematic |
| function_typ | >= 1 | 1 |  |  | 1 |  |  | schematic |
| function | >= 1 | 1 | 1 | 1 | 1 | 1 | 1 | schematic |
| vti_phase_margin | >= 55 deg | 76.12 | 93.21 | 62.8 | 76.12 | 93.21 | 62.8 | schematic |
| buffer_phase_margin | >= 55 deg | 74.28 | 81.47 | 69.01 | 74.28 | 81.47 | 69.01 | schematic |
| model_ramp_r0 | <= 5 % | 0.08991 | 0.05714 | 0.1909 | 0.0815 | 0.05828 | 0.2021 | schematic |
| model_ramp_r1 | <= 5 % | 0.3471 | 0.2269 | 0.5503 | 0.3387 | 0.2268 | 0.5448 | schematic |
| inductor_monotonic | >= 1 | 1 | 1 | 1 | 1 | 1 | 1 | schematic |
| logic_bench | <= 0 | 0 |  |  | 0 |  |  | configured |
| flow_violations | <= 0 | 0 |  |  | 0 |  |  | configured |
| flow_setup_slack | >= 0 ns | 6000 |  |  | 6000 |  |  | configured |
| flow_hold_slack | >= 0 ns | 0.12 |  |  | 0.12 |  |  | configured |
| early_slope_r0 | <= 2 | 0.779 | 0.7951 | 0.7557 | 0.7771 | 0.7962 | 0.7566 | schematic |
| early_slope_r1 | <= 2 | 0.7776 | 0.7956 | 0.7571 | 0.7781 | 0.7955 | 0.7567 | schematic |
| disable_y | >= -300 mV | 481.9 | 579.3 | 335.5 | 483.9 | 578.8 | 335.5 | schematic |
| disable_plates | <= 10 mV | 0.6268 | 0.613 | 0.6819 | 0.6268 | 0.613 | 0.682 | schematic |
| ich_ratio | 3.96 to 4.04 | 4 | 4 | 4 | 4 | 4 | 4 | schematic |
| ich_spread | <= 1 % | 0.008063 | 0.007503 | 0.01472 | 0.008063 | 0.007503 | 0.01472 | schematic |
| cmp_hysteresis | 30 to 60 mV | 57.37 | 56.64 | 57.96 | 57.37 | 56.64 | 57.96 | schematic |
| cmp_edges | 1 to 1 | 1 | 1 | 1 | 1 | 1 | 1 | schematic |
| powerup_fast_step | <= 50 mV | 2.328 | 2.399 | 2.108 | 2.328 | 2.396 | 2.107 | schematic |
| powerup_fast_done | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | schematic |
| powerup_slow_step | <= 50 mV | 0.2936 | 0.3314 | 0.2733 | 0.2936 | 0.3314 | 0.2733 | schematic |
| powerup_slow_done | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | schematic |
| powerup_vddl_hold | <= 50 mV | 0.1659 | 0.4907 | 0.2054 | 0.1659 | 0.4548 | 0.2054 | schematic |
| powerup_vddl_ramp | >= 1 | 1 | 1 | 1 | 1 | 1 | 1 | schematic |
| ss_done_excursion | <= 50 mV | 17.62 | 20.61 | 10.93 | 17.5 | 20.61 | 10.93 | schematic |
| ramp_mc_r0 | 0.56 to 1.04 ms |  | 0.8183 to 0.9796 | 0.7237 to 0.8149 |  | 0.8305 to 0.9776 | 0.7289 to 0.8113 | schematic |
| ramp_mc_r1 | 2.24 to 4.16 ms |  | 3.214 to 3.955 | 2.872 to 3.27 |  | 3.262 to 3.956 | 2.891 to 3.259 | schematic |
| ramp_sigma_r0 | <= 0.03 (stretch) |  |  |  | 0.02743 |  |  | schematic |
| ramp_sigma_r1 | <= 0.03 (stretch) | 0.03501 |  |  | 0.03234 |  |  | schematic |
| release_step_r0 | <= 15 mV | 0.2002 | 0.2137 | 0.2132 | 0.1759 | 0.1807 | 0.1929 | schematic |
| release_step_r1 | <= 3.75 mV | 0.1599 | 0.1532 | 0.1824 | 0.1455 | 0.1357 | 0.1684 | schematic |
| restart_slope | <= 2 | 0.7787 | 0.7959 | 0.756 | 0.7784 | 0.7963 | 0.756 | schematic |
| restart_overshoot | <= 10 mV | 0.0007327 | 0.5687 | 0.3691 | 0.0008331 | 0.3978 | 0.3531 | schematic |
| restart_done | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | schematic |
| iref_restart_slope | <= 2 | 0.7787 | 0.7959 | 0.756 | 0.7784 | 0.7964 | 0.756 | schematic |
| iref_restart_overshoot | <= 10 mV | 0.0009598 | 0.5605 | 0.3136 | 0.001053 | 0.3886 | 0.2978 | schematic |
| iref_restart_done | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | schematic |
| model_ratio | 10.67 to 11.33 | 11.21 | 11.24 | 11.2 | 11.16 | 11.19 | 11.14 | schematic |
| inductor_peak | <= 1.13 A | 1.031 | 1.031 | 0.9983 | 1.031 | 1.031 | 0.9983 | schematic |
| ready_excursion | <= 50 mV | 15.78 | 19.36 | 9.765 | 15.76 | 19.36 | 9.767 | schematic |
| release_delay | 10 to 22.5 us | 15.17 to 16.31 | 15.15 to 16.97 | 15.76 to 16.04 | 15.17 to 16.03 | 15.15 to 15.77 | 15.48 to 15.76 | schematic |
| vdd_dip_step | <= 50 mV | 1.816 | 1.752 | 1.909 | 1.816 | 1.752 | 1.91 | schematic |
| vdd_dip_done_cleared | >= 1 | 1 | 1 | 1 | 1 | 1 | 1 | schematic |
| vdd_dip_early_done | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | schematic |
| vdd_dip_done_after | >= 1 | 1 | 1 | 1 | 1 | 1 | 1 | schematic |
| vdd_dip_range | 2.24 to 4.16 ms | 3.31 | 3.578 | 3.065 | 3.295 | 3.563 | 3.049 | schematic |
| range_change_fall | <= 1 mV | 0.2122 | 0.1718 | 0.2705 | 0.2118 | 0.1719 | 0.2711 | schematic |
| range_change_overshoot | <= 10 mV | 0.00296 | 0.5679 | 0.2245 | 0.002178 | 0.4009 | 0.2146 | schematic |
| range_change_held_r0 | 0.56 to 1.04 ms | 0.8293 | 0.8972 | 0.7678 | 0.8254 | 0.8934 | 0.7638 | schematic |
| range_change_held_r1 | 2.24 to 4.16 ms | 3.31 | 3.578 | 3.068 | 3.295 | 3.563 | 3.052 | schematic |

Both views end SIGNOFF PASS: all 57 rows pass in each, and the four planted faults of the configuration (reset_hold_bypassed, done_after_three_clocks, ich_unit_lost, done_kept_through_core_restart) are caught in each. signoff/ramp.toml ends SIGNOFF PASS (DRC, LVS, extraction, its three rows and the fault cap_bottom_on_x). Of the stretch rows, noise_stretch is met, psrr_stretch is missed (24.2 dB at slow), ramp_sigma_r1 is missed (3.50% extracted, 3.23% schematic), and ramp_sigma_r0 is met on the schematic (2.74%) and has no figure in the extracted view, because one of its 90 samples (tt at -40 C, sample 17) stopped on a timestep error. The extracted view took 1678 s and the schematic view 1308 s; the whole `.ci/run` took about 52 minutes on 8 cores, over the 30-minute aim, while other runs shared the machine, mostly in the mismatch benches through the sequencer in d_cosim.

## Commands

The main job runs the whole circuit's ramp at RANGE=0 and tt, prints its figures and writes doc/ramp_r0_tt.png:

    make ramp

The tests, which `.ci/run` calls, are the measurement code's pytest suite:

    make test

Both make targets build the project's Python environment under build/venv first, and `make ramp` also draws the ramp core and compiles the sequencer. `.ci/run` builds the gm/ID tables, runs the tests, draws the ramp core, compiles the sequencer and prints signoff/pending. It then runs `signoff run` whole on each configuration in signoff/, signoff/himslope.toml once with the extracted core and once with the ramp as schematic, the two side by side, with `make ramp` beside them. It prints the time of each bench and its own total. One bench at one corner runs with `make sim BENCH=final CORNER=slow`.

`make logic_test` runs the sequencer's testbench in Icarus, and `make flow` takes the sequencer through the stock OpenROAD flow of ihp-sg13g2 (both also run in CI as the command benches logic and flow). `make model` compiles the Verilog-A model with OpenVAF, `make model_plots` draws the model against the transistors and the inductor current (doc/model_ramps.png, doc/model_buck.png), and `make model_grid` runs the model over VDD 3.0, 3.3 and 3.6 V and -40, 27 and 105 C into the averaged buck and writes doc/model_grid.md, failures too. `make characterise` breaks the noise and the supply rejection down by device and block and draws doc/noise_spectrum.png and doc/loop_gain.png. `make mismatch` runs the two mismatch benches at tt and at -40 and 105 C, 30 samples each, and writes their rows to doc/mismatch.md, failures too. CI runs those benches at tt, slow and fast at their own temperatures only.

`make logic` compiles the sequencer and its one-vector wrapper (benches/ss_seq_cosim.sv) into build/logic/ss_seq_cosim.vvp, which every bench through the sequencer loads, and `make sim` and `.ci/run` call it. Outside CI, `make layout` writes build/gds/ramp.gds (and `make layout_png` the picture in doc/), `make delay` builds the delay tables of the logic gates in lvl, sup and cmp, and `make crossings` runs each block's shortest bench at the crossings of the specification's ranges (doc/crossings.md).

## Tools

The project needs ngspice 45 (with its d_cosim code model and the Icarus loader ivlng) and the IHP SG13G2 kit under $PDK_ROOT, Icarus Verilog, OpenVAF, yosys with slang, OpenROAD with the stock OpenROAD flow under $FLOW_HOME, Python 3.11 with numpy, spicelib (its RawRead reads the raw files), matplotlib, gdstk, klayout (the kit's PCells) and pytest, and `signoff`, the sign-off command of this machine. signoff judges every row of the specification at every corner. Only a run whose last line is SIGNOFF PASS is signed off. signoff/ramp.toml and signoff/himslope.toml, in both its views, end SIGNOFF PASS in the run above; signoff/pending lists the missed stretch rows and the open items.
