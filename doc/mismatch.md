# Ramp time over mismatch at the temperature ends

Written by `make mismatch` (signoff sim benches/mismatch.toml ramp_mc_r0 ramp_mc_r1 --corner tt -j 2, once with the extracted ramp core and once with -D ramp_layout=) on 2026-12-24 at commit 98fe225. The rows are those of benches/mismatch.toml and the 27 C rows of the same benches, as signoff printed them.

## Extracted ramp core

- row ramp_mc_r0, met on the schematic: 0.879091 ms (at least 0.56, at most 1.04) at tt, 3sigma of 30 samples; 2 values from 0.78897 to 0.87909
- row ramp_mc_r1, met on the schematic: 3.506636 ms (at least 2.24, at most 4.16) at tt, 3sigma of 30 samples; 2 values from 3.154 to 3.5066
- row ramp_sigma_r0, met on the schematic: 0.01800961 (at most 0.03) at tt, sigma/mean of 30 samples
- row ramp_sigma_r1, met on the schematic: 0.01764934 (at most 0.03) at tt, sigma/mean of 30 samples
- row release_step_r0, met on the schematic: 3.73061 mV (at most 15) at tt sample 24; 30 values from 3.3639 to 3.7306
- row release_step_r1, met on the schematic: 2.57662 mV (at most 3.75) at tt sample 25; 30 values from 2.3582 to 2.5766
- row release_vso_r0, met on the schematic: 3.77029 mV (at most 15) at tt sample 8; 30 values from 2.4931 to 3.7703
- row release_vso_r1, met on the schematic: 1.12249 mV (at most 3.75) at tt sample 19; 30 values from 0.22638 to 1.1225
- row ramp_mc_works_r0, met on the schematic: 1 (at least 1) at tt sample 1; 30 values from 1 to 1
- row ramp_mc_works_r1, met on the schematic: 1 (at least 1) at tt sample 1; 30 values from 1 to 1
- row ramp_sigma_temp_r0, met on the schematic: 0.0220075 (at most 0.03) at tt temp=-40, sigma/mean of 30 samples; 2 values from 0.014662 to 0.022007
- row ramp_sigma_temp_r1, met on the schematic: 0.02173548 (at most 0.03) at tt temp=-40, sigma/mean of 30 samples; 2 values from 0.014241 to 0.021735
- row ramp_mc_works_temp_r0, met on the schematic: 1 (at least 1) at tt temp=-40 sample 1; 60 values from 1 to 1
- row ramp_mc_works_temp_r1, met on the schematic: 1 (at least 1) at tt temp=-40 sample 1; 60 values from 1 to 1

## Schematic

- row ramp_mc_r0, met on the schematic: 0.8780253 ms (at least 0.56, at most 1.04) at tt, 3sigma of 30 samples; 2 values from 0.78267 to 0.87803
- row ramp_mc_r1, met on the schematic: 3.519449 ms (at least 2.24, at most 4.16) at tt, 3sigma of 30 samples; 2 values from 3.1118 to 3.5194
- row ramp_sigma_r0, met on the schematic: 0.01913945 (at most 0.03) at tt, sigma/mean of 30 samples
- row ramp_sigma_r1, met on the schematic: 0.02049182 (at most 0.03) at tt, sigma/mean of 30 samples
- row release_step_r0, met on the schematic: 4.06483 mV (at most 15) at tt sample 25; 30 values from 3.6536 to 4.0648
- row release_step_r1, met on the schematic: 2.93267 mV (at most 3.75) at tt sample 25; 30 values from 2.6878 to 2.9327
- row release_vso_r0, met on the schematic: 3.58523 mV (at most 15) at tt sample 18; 30 values from 2.5451 to 3.5852
- row release_vso_r1, met on the schematic: 1.18517 mV (at most 3.75) at tt sample 24; 30 values from 0.28089 to 1.1852
- row ramp_mc_works_r0, met on the schematic: 1 (at least 1) at tt sample 1; 30 values from 1 to 1
- row ramp_mc_works_r1, met on the schematic: 1 (at least 1) at tt sample 1; 30 values from 1 to 1
- row ramp_sigma_temp_r0, met on the schematic: 0.02322963 (at most 0.03) at tt temp=-40, sigma/mean of 30 samples; 2 values from 0.015649 to 0.02323
- row ramp_sigma_temp_r1, met on the schematic: 0.02516353 (at most 0.03) at tt temp=-40, sigma/mean of 30 samples; 2 values from 0.016529 to 0.025164
- row ramp_mc_works_temp_r0, met on the schematic: 1 (at least 1) at tt temp=-40 sample 1; 60 values from 1 to 1
- row ramp_mc_works_temp_r1, met on the schematic: 1 (at least 1) at tt temp=-40 sample 1; 60 values from 1 to 1
