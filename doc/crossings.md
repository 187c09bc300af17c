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

The run is started with `make crossings`, which calls `signoff sim benches/crossings.toml BENCHES --corner CORNERS --samples 0 -j 2 --out build/crossings` and writes the table below with `scripts/crossings_table.py` to build/crossings/table.md. The mismatch row vso_final is left out (`--samples 0`). The lvl block has four benches because its power-up, disable and SS_DONE paths are exercised by different benches, each short.

## Results

Figures of `make crossings` on the tree of 2026-12-23 with the mismatch sizing and the reset hold (signoff 1.6c, ngspice 45, IHP SG13G2 0.3.0), schematic with junction areas and estimated wire loads. A ramp row holds the worse of the fresh start and the restart.

| Row | Limit | ss_cold_high | ff_hot_low | ss_hot_low | sf | fs | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|---|
| ramp_time_r0 | 0.56 to 1.04 ms | 0.8891 | 0.7671 | 0.9424 | 0.8314 | 0.822 | 0.7462 | 0.9119 |
| overshoot_r0 | <= 10 mV | 0.5918 | 0.001683 | 0.0001467 | 0.02065 | 0.02107 | 0.431 | 0.01958 |
| disable_time | <= 20 us | 0.6857 | 0.5939 | 0.7299 | 0.6396 | 0.6381 | 0.5752 | 0.7144 |
| function_typ | >= 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| function | >= 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| vti_phase_margin | >= 55 deg | 93.65 | 62.32 | 76.8 | 74.93 | 77.32 | 71.51 | 78.53 |
| buffer_phase_margin | >= 55 deg | 74.96 | 64.37 | 71.78 | 68.85 | 70.16 | 66.77 | 71.46 |
| early_slope_r0 | <= 2 | 1.484 | 0.7612 | 0.7654 | 0.8709 | 0.8051 | 1.616 | 0.7668 |
| disable_y | >= -300 mV | -16.57 | -13.7 | -12.75 | -14.65 | -14.56 | -12.59 | -16.36 |
| disable_plates | <= 10 mV | 4.499 | 7.555 | 9.065 | 5.958 | 5.374 | 4.743 | 6.75 |
| ich_ratio | 3.96 to 4.04 | 4 | 4 | 4 | 4 | 4 | 4 | 4 |
| ich_spread | <= 1 % | 0.002946 | 0.007663 | 0.004571 | 0.002426 | 0.002443 | 0.002424 | 0.008561 |
| cmp_hysteresis | 30 to 60 mV | 57.23 | 57.23 | 57.57 | 57.05 | 57.69 | 56.27 | 58.47 |
| cmp_edges | 1 to 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| powerup_fast_step | <= 50 mV | 0.1164 | 0.004202 | 0.01467 | 0.05666 | 0.07193 | 0.129 | 0.004585 |
| powerup_fast_done | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| powerup_vddl_hold | <= 50 mV | 2.009 | 4.544 | 4.844 | 3.304 | 2.674 | 2.514 | 3.701 |
| powerup_vddl_ramp | >= 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| ss_done_excursion | <= 50 mV | 24.21 | 9.687 | 14.45 | 19.24 | 15.52 | 21.28 | 10.5 |

Every block works at every crossing, and every row is met. The figures nearest their limits are the V-to-I phase margin at ff_hot_low (62.3 deg, as at the fast corner) and the plate voltage 10 us after disable at ss_hot_low (9.1 mV against 10 mV). SS_DONE's largest excursion is 24.2 mV, at ss_cold_high.

An earlier run stopped powerup_vddl at ss_bcs with 'timestep too small' at the comparator trip, after its figures had been measured. The benches with a comparator trip or a latch flip now set the transient option trtol=1 (default 7), and every bench completes at every crossing.
