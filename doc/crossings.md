# Crossings

The sign-off corners pair slow transistors with cold, low supply and wcs passives, and fast transistors with hot, high supply and bcs passives. The specification's ranges also allow the other pairings, and each block's shortest bench is run at seven of them, outside CI. benches/crossings.toml includes the sign-off configuration and adds these corners, so every row that the chosen benches feed is judged at each of them with its own limit.

| Corner | Process | VDD | VDDL | Temperature | Passives (res, cap, hbt) |
|---|---|---|---|---|---|
| ss_cold_high | ss | 3.6 V | 1.32 V | -40 C | wcs |
| ff_hot_low | ff | 3.0 V | 1.08 V | 105 C | bcs |
| ss_hot_low | ss | 3.0 V | 1.08 V | 105 C | wcs |
| sf | sf | 3.3 V | 1.2 V | 27 C | typical |
| fs | fs | 3.3 V | 1.2 V | 27 C | typical |
| ss_bcs | ss | 3.0 V | 1.08 V | -40 C | bcs |
| ff_wcs | ff | 3.6 V | 1.32 V | 105 C | wcs |

| Block | Bench |
|---|---|
| bias | bias_dc |
| vti | vti_loop |
| buf | buf_loop |
| cmp | cmp_dc |
| ramp | ramp_r0 |
| lvl | disable, done_edges, powerup_fast, powerup_vddl |

The run is started with `make crossings`, which calls `signoff sim benches/crossings.toml BENCHES --corner CORNERS --samples 0 -j 2 -D ramp_layout= --out build/crossings` and writes the table below with `scripts/crossings_table.py` to build/crossings/table.md. The mismatch row vso_final is left out (`--samples 0`). The lvl block has four benches because its power-up, disable and SS_DONE paths are exercised by different benches, each short.

## Results

Figures of `signoff sim benches/crossings.toml bias_dc vti_loop buf_loop cmp_dc ramp_r0 disable done_edges powerup_fast powerup_vddl --corner ss_cold_high,ff_hot_low,ss_hot_low,sf,fs,ss_bcs,ff_wcs --samples 0 -j 7 -D ramp_layout= --out build/crossings` on the tree of 2026-12-23 with the sequencer, the ready down-shifter, the plate switch at the diode voltage, the wider M6 and the VDD-side VSO clamp (signoff 1.6c, ngspice 45, IHP SG13G2 0.3.0), schematic with junction areas and estimated wire loads; it is the command of `make crossings` with more runs in parallel. The table is scripts/crossings_table.py's. A ramp row holds the worse of the fresh start and the restart. The run took 2 min 12 s on 8 cores.

| Row | Limit | ss_cold_high | ff_hot_low | ss_hot_low | sf | fs | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|---|
| ramp_time_r0 | 0.56 to 1.04 ms | 0.8871 | 0.7694 | 0.9436 | 0.8304 | 0.8204 | 0.7442 | 0.9144 |
| overshoot_r0 | <= 10 mV | 0.4205 | 0.001875 | 0.000188 | 0.01507 | 0.01558 | 0.2807 | 0.03646 |
| disable_time | <= 20 us | 0.003368 | 0.004099 | 0.006025 | 0.00357 | 0.003686 | 0.004495 | 0.005634 |
| function_typ | >= 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| function | >= 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| vti_phase_margin | >= 55 deg | 93.67 | 62.37 | 76.84 | 74.97 | 77.36 | 71.55 | 78.56 |
| buffer_phase_margin | >= 55 deg | 81.59 | 69.2 | 76.56 | 74.91 | 75.6 | 74.18 | 75.68 |
| early_slope_r0 | <= 2 | 0.7957 | 0.7551 | 0.7589 | 0.7787 | 0.7788 | 0.7883 | 0.7631 |
| disable_y | >= -300 mV | 602.7 | 252.8 | 420.9 | 506.7 | 459.6 | 521 | 336.4 |
| disable_plates | <= 10 mV | 0.4921 | 0.8013 | 1.016 | 0.6651 | 0.5858 | 0.6129 | 0.682 |
| ich_ratio | 3.96 to 4.04 | 4 | 4 | 4 | 4 | 4 | 4 | 4 |
| ich_spread | <= 1 % | 0.009152 | 0.01271 | 0.009634 | 0.008059 | 0.008069 | 0.007503 | 0.01472 |
| cmp_hysteresis | 30 to 60 mV | 57.19 | 57.24 | 57.57 | 57.06 | 57.68 | 56.27 | 58.47 |
| cmp_edges | 1 to 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| powerup_fast_step | <= 50 mV | 2.121 | 2.356 | 3.77 | 3.269 | 1.7 | 2.223 | 2.3 |
| powerup_fast_done | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| powerup_vddl_hold | <= 50 mV | 3.046 | 0.2413 | 0.2878 | 0.1747 | 0.1579 | 0.1675 | 0.2079 |
| powerup_vddl_ramp | >= 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| ss_done_excursion | <= 50 mV | 24.8 | 9.887 | 14.54 | 18.94 | 15.74 | 21.84 | 10.5 |
| ready_excursion | <= 50 mV | 22.56 | 8.786 | 13.31 | 17.44 | 14.28 | 20.73 | 9.243 |
| release_delay | 10 to 22.5 us | 15.76 to 16 | 15.15 to 16.98 | 15.15 to 15.43 | 15.17 to 16.57 | 15.17 to 16.06 | 15.15 to 15.72 | 15.76 to 16.35 |

Every block works at every crossing, every run completed, and every row is met. The figures nearest their limits are the V-to-I phase margin at ff_hot_low (62.4 deg, as at the fast corner) and SS_DONE's largest excursion, 24.8 mV at ss_cold_high. disable_plates now holds the voltage across the array and X's distance from its rest level (at most 1.0 mV, at ss_hot_low), since the plates rest at the multiplier's diode voltage and not at ground.

An earlier run stopped powerup_vddl at ss_bcs with 'timestep too small' at the comparator trip, after its figures had been measured. The benches with a comparator trip or a latch flip set the transient option trtol=1 (default 7).
