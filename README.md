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
 EN, RANGE -->| lvl: up-shifters, reset, start-up hold, SS_DONE down-shifter |--> SS_DONE
  (VDDL)      +--------------------------------------------------------------+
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
| SS_DONE | output | VDDL | high once VSO has passed 95% of its final value |

The sequencer (CLK, RST_N) is not built yet. Until it is, the benches drive EN and RANGE as VDDL-level signals through 1 kOhm into 100 fF of pin capacitance, and SS_DONE comes straight from the comparator through the down-shifter, held low while the ramp core is in reset.

## Circuits and benches

| Path | Contents |
|---|---|
| circuits/ | one subcircuit a file: bias, vti, ramp, buf, cmp, lvl, and the top level himslope.spice that the benches include |
| benches/ | ngspice decks, one a bench, with the bench fixture (fixture.inc) and the error-amplifier input pair (ea_load.inc) |
| himslope/ | measurement code that reads the benches' raw files and prints their figures |
| scripts/ | gm/ID tables (gmid.py), the ramp plot, the bench times and the results table |
| signoff/ | the sign-off configuration, the locked limits of the specification and the pending list |
| doc/ | design review, design failures and plots |

Devices are sized from gm/ID tables that `make gmid` builds from ngspice sweeps of sg13_hv_nmos and sg13_hv_pmos (build/gmid/). Every MOS carries its junction areas, wire loads are the kit's cparasitic, and matched devices are separate instances.

## Results

Figures of `signoff run signoff/himslope.toml` (signoff 1.6c, ngspice 45, IHP SG13G2 0.3.0) on the committed tree of 2026-12-23, written by `python3 scripts/results_table.py signoff/himslope.toml build/signoff/himslope/spec/values.csv`. Every figure comes from the schematic. tt is 3.3 V and 27 C, slow is ss with wcs passives at 3.0 V and -40 C, fast is ff with bcs passives at 3.6 V and 105 C. vso_final is the range of mean -/+ 3 sigma over 30 fixed-seed mismatch samples at tt, at -40, 27 and 105 C. A ramp row holds the worse of the fresh start and the restart.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| ramp_time_r0 | 0.56 to 1.04 ms | 0.7993 | 0.8856 | 0.72 | schematic |
| ramp_time_r1 | 2.24 to 4.16 ms | 3.197 | 3.539 | 2.854 | schematic |
| overshoot_r0 | <= 10 mV | 0.1122 | 1.036 | 0.002601 | schematic |
| overshoot_r1 | <= 10 mV | 1.14e-05 | 0.3301 | 0.01136 | schematic |
| vso_final | 1.164 to 1.236 V | 1.188 to 1.212 |  |  | schematic |
| noise | <= 250 uVrms | 103.7 | 100.7 | 105.8 | schematic |
| noise_stretch | <= 100 uVrms (stretch) | 103.7 | 100.7 | 105.8 | schematic |
| psrr_stretch | >= 40 dB (stretch) | 25.45 | 24.51 | 26.32 | schematic |
| disable_time | <= 20 us | 0.6394 | 0.6923 | 0.5905 | schematic |
| supply_current | <= 60 uA | 33.74 |  |  | schematic |
| function_typ | >= 1 | 1 |  |  | schematic |
| function | >= 1 | 1 | 1 | 1 | schematic |
| vti_phase_margin | >= 55 deg | 76.08 | 93.18 | 62.75 | schematic |
| buffer_phase_margin | >= 55 deg | 68.45 | 75.12 | 64.1 | schematic |
| model_ramp_r0 | <= 5 % | no figure |  |  | none |
| model_ramp_r1 | <= 5 % | no figure |  |  | none |
| inductor_monotonic | >= 1 | no figure |  |  | none |
| logic_bench | <= 0 | no figure |  |  | none |
| flow_violations | <= 0 | no figure |  |  | none |
| flow_setup_slack | >= 0 ns | no figure |  |  | none |
| flow_hold_slack | >= 0 ns | no figure |  |  | none |
| early_slope_r0 | <= 2 | 0.8564 | 0.8882 | 0.8235 | schematic |
| early_slope_r1 | <= 2 | 0.8561 | 0.887 | 0.823 | schematic |
| disable_y | >= -300 mV | -30.48 | -28.97 | -29.54 | schematic |
| disable_plates | <= 10 mV | 5.578 | 4.641 | 6.632 | schematic |
| ich_ratio | 3.96 to 4.04 | 4 | 4 | 4 | schematic |
| ich_spread | <= 1 % | 0.003867 | 0.003832 | 0.009747 | schematic |
| cmp_hysteresis | 30 to 60 mV | 57.35 | 56.64 | 58.01 | schematic |
| cmp_edges | 1 to 1 | 1 | 1 | 1 | schematic |
| powerup_fast_step | <= 50 mV | 0.05047 | 0.08892 | 0.004107 | schematic |
| powerup_fast_done | <= 0 | 0 | 0 | 0 | schematic |
| powerup_slow_step | <= 50 mV | 0.04674 | 0.08291 | 0.004107 | schematic |
| powerup_slow_done | <= 0 | 0 | 0 | 0 | schematic |
| powerup_vddl_hold | <= 50 mV | 2.967 | 2.513 | 3.701 | schematic |
| powerup_vddl_ramp | >= 1 | 1 | 1 | 1 | schematic |

The rows from early_slope_r0 down are the project's own. ich_ratio, ich_spread, cmp_hysteresis and cmp_edges come from the block benches bias_dc and cmp_dc, the others from the whole circuit. early_slope is the steepest VSO slope between release and 10% over the mean 10-90% slope, so a step at release shows as a figure well above 1. disable_y is the lowest bottom-plate voltage after EN falls, and disable_plates the larger of |VX| and |VY| 10 us later. The powerup rows raise VDD from 0 in 10 us or 5 ms with VDDL and EN already high and judge VSO before the ramp core is released and SS_DONE before VSO has passed 90%. The powerup_vddl rows raise VDD first and VDDL 1 ms later, with EN tied to VDDL.

The mismatch rows run the fresh-start benches ramp_mc_r0 and ramp_mc_r1, which print each figure once, over 30 fixed-seed samples. ramp_mc_r0 and ramp_mc_r1 hold mean -/+ 3 sigma of the 10-90% time to the specification's windows at slow and fast, and the stretch rows ramp_sigma_r0 and ramp_sigma_r1 hold sigma/mean to 3% at tt at -40, 27 and 105 C. release_step_r0 and release_step_r1 judge the rise of VSO in the first 5 us after the ramp core is released, at every corner and every sample. The benches restart (EN low for 50 ns, 200 ns and 1 us, mid-ramp and after settling) and iref_drop (VREF taken to 0 for about 2 us, so that IREF_OK drops) drive the top level through the fixture, and their rows judge the early slope, the overshoot and the SS_DONE edges of every restart.

The reset is held for 13.2 to 13.5 us after EN low or IREF_OK low ends, whatever its width, so every ramp starts from an empty array. A fresh start therefore begins that long after EN rises.

The rows marked "no figure" belong to parts not built yet (the model, the sequencer and its flow), whose benches do not exist. The two stretch rows are missed and gate nothing. Their contributors have not been broken down yet.

The noise figure is integrated from .noise over 10 Hz to 100 kHz at each corner. A .noise run of one rppd unit, outside CI, gave 14.11 nV/rtHz against 14.10 nV/rtHz for 4kTR at 12.0 kOhm and 27 C, so the resistors' thermal noise is in the figure. The measurements do not yet include the extracted core or the model, which are listed in signoff/pending.

In the same run the bench runs took 504 s in all, each on one thread of 8 cores, and the whole run took 67 s of wall time, well inside the 30-minute budget of CI. The longest single runs were cmp_dc (11.8 s), powerup_slow (10.9 s) and ramp_r1 (10.2 s). `.ci/run` prints this table for each run.

![VSO and SS_DONE, RANGE=0, tt: a fresh start, then a restart after 20 us of EN low](doc/ramp_r0_tt.png)

## Commands

The main job runs the whole circuit's ramp at RANGE=0 and tt, prints its figures and writes doc/ramp_r0_tt.png:

    make ramp

The tests, which `.ci/run` calls, are the measurement code's pytest suite:

    make test

`.ci/run` installs the Python packages, builds the gm/ID tables, runs the tests, then runs `signoff run` whole on each configuration in signoff/ and prints the time of each bench. One bench at one corner runs with `make sim BENCH=final CORNER=slow`.

## Tools

The project needs ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, Python 3.11 with numpy, spicelib (its RawRead reads the raw files), matplotlib and pytest, and `signoff`, the sign-off command of this machine. signoff judges every row of the specification at every corner. Only a run whose last line is SIGNOFF PASS is signed off. The run above ends SIGNOFF OPEN, because the model, the sequencer and its flow, the layout of the ramp core and the planted faults are not built yet and stand in signoff/pending.
