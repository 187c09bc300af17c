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

Figures of `make crossings` on the committed tree of 2026-12-23 (signoff 1.6c, ngspice 45, IHP SG13G2 0.3.0), schematic with junction areas and estimated wire loads. A ramp row holds the worse of the fresh start and the restart.

| Row | Limit | ss_cold_high | ff_hot_low | ss_hot_low | sf | fs | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|---|
| ramp_time_r0 | 0.56 to 1.04 ms | 0.8793 | 0.7261 | 0.8954 | 0.8027 | 0.7958 | 0.7331 | 0.8694 |
| overshoot_r0 | <= 10 mV | 1.101 | 8.008e-05 | 0.01246 | 0.101 | 0.09774 | 0.97 | 0.009336 |
| disable_time | <= 20 us | 0.6861 | 0.5953 | 0.7302 | 0.6398 | 0.6385 | 0.5749 | 0.7148 |
| function_typ | >= 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| function | >= 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| vti_phase_margin | >= 55 deg | 93.65 | 62.32 | 76.8 | 74.93 | 77.32 | 71.5 | 78.53 |
| buffer_phase_margin | >= 55 deg | 74.96 | 64.37 | 71.78 | 68.85 | 70.16 | 66.77 | 71.46 |
| early_slope_r0 | <= 2 | 0.8883 | 0.8251 | 0.8278 | 0.8564 | 0.8568 | 0.8829 | 0.8281 |
| disable_y | >= -300 mV | -28.88 | -31.47 | -28.94 | -29.02 | -32.02 | -30.57 | -28.04 |
| disable_plates | <= 10 mV | 4.404 | 7.415 | 8.898 | 5.845 | 5.271 | 4.641 | 6.632 |
| ich_ratio | 3.96 to 4.04 | 4 | 4 | 4 | 4 | 4 | 4 | 4 |
| ich_spread | <= 1 % | 0.004746 | 0.008521 | 0.005357 | 0.003865 | 0.00387 | 0.003832 | 0.009747 |
| cmp_hysteresis | 30 to 60 mV | 57.23 | 57.23 | 57.57 | 57.05 | 57.69 | 56.27 | 58.47 |
| cmp_edges | 1 to 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| powerup_fast_step | <= 50 mV | 0.08934 | 0.003809 | 0.01155 | 0.04419 | 0.05496 | 0.1023 | 0.004259 |
| powerup_fast_done | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| powerup_vddl_hold | <= 50 mV | 2.006 | 4.544 | 4.844 | 3.304 | 2.674 | 2.513 (run stopped) | 3.701 |
| powerup_vddl_ramp | >= 1 | 1 | 1 | 1 | 1 | 1 | 1 (run stopped) | 1 |
| ss_done_excursion | <= 50 mV | 24.13 | 9.53 | 11.3 | 18.34 | 14.27 | 16.73 | 10.22 |

Every block works at every crossing, and every row is met wherever its bench ran to the end. The figures nearest their limits are the V-to-I phase margin at ff_hot_low (62.3 deg, as at the fast corner) and the plate voltage 10 us after disable at ss_hot_low (8.9 mV against 10 mV). SS_DONE's largest excursion is 24.1 mV, at ss_cold_high.

powerup_vddl at ss_bcs stopped with 'timestep too small' at 1.92 ms, at the comparator trip, after its figures had been measured. signoff therefore gives its two rows no value at that crossing, and the case stands in signoff/pending. The same run completes with the transient option trtol=1 in place of the default of 7, so the stop is taken as ngspice's and not the circuit's (Design failures).
