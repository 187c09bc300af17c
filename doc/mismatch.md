# Ramp time over mismatch at the temperature ends

Written by `make mismatch` (signoff sim benches/mismatch.toml ramp_mc_r0 ramp_mc_r1 --corner tt, once with the extracted ramp core and once with -D ramp_layout=) on 2026-12-24 at commit 85ee389. The rows are those of benches/mismatch.toml and the 27 C rows of the same benches, as signoff printed them.

## Extracted ramp core

- row ramp_mc_r0, met on the schematic: 0.8809233 ms (at least 0.56, at most 1.04) at tt, 3sigma of 30 samples; 2 values from 0.78303 to 0.88092
- row ramp_mc_r1, met on the schematic: 3.541999 ms (at least 2.24, at most 4.16) at tt, 3sigma of 30 samples; 2 values from 3.1027 to 3.542
- row ramp_sigma_r0, met on the schematic: 0.01961113 (at most 0.03) at tt, sigma/mean of 30 samples
- row ramp_sigma_r1, met on the schematic: 0.02203633 (at most 0.03) at tt, sigma/mean of 30 samples
- row release_step_r0, met on the schematic: 5.0321 mV (at most 15) at tt sample 25; 30 values from 4.3168 to 5.0321
- row release_step_r1, met on the schematic: 2.92458 mV (at most 3.75) at tt sample 25; 30 values from 2.5499 to 2.9246
- row release_vso_r0, met on the schematic: 4.40258 mV (at most 15) at tt sample 9; 30 values from 3.25 to 4.4026
- row release_vso_r1, met on the schematic: 0.483504 mV (at most 3.75) at tt sample 9; 30 values from 0.22533 to 0.4835
- row ramp_mc_works_r0, met on the schematic: 1 (at least 1) at tt sample 1; 30 values from 1 to 1
- row ramp_mc_works_r1, met on the schematic: 1 (at least 1) at tt sample 1; 30 values from 1 to 1
- row ramp_sigma_temp_r0, met on the schematic: 0.0235775 (at most 0.03) at tt temp=-40, sigma/mean of 30 samples; 2 values from 0.016083 to 0.023578
- row ramp_sigma_temp_r1, met on the schematic: 0.02719735 (at most 0.03) at tt temp=-40, sigma/mean of 30 samples; 2 values from 0.017686 to 0.027197
- row ramp_mc_works_temp_r0, met on the schematic: 1 (at least 1) at tt temp=-40 sample 1; 60 values from 1 to 1
- row ramp_mc_works_temp_r1, met on the schematic: 1 (at least 1) at tt temp=-40 sample 1; 60 values from 1 to 1

## Schematic

- row ramp_mc_r0, met on the schematic: 0.8861313 ms (at least 0.56, at most 1.04) at tt, 3sigma of 30 samples; 2 values from 0.76367 to 0.88613
- row ramp_mc_r1, met on the schematic: 3.560044 ms (at least 2.24, at most 4.16) at tt, 3sigma of 30 samples; 2 values from 3.0262 to 3.56
- row ramp_sigma_r0, met on the schematic: 0.02474198 (at most 0.03) at tt, sigma/mean of 30 samples
- row ramp_sigma_r1, met on the schematic: 0.02701738 (at most 0.03) at tt, sigma/mean of 30 samples
- row release_step_r0, met on the schematic: 5.44612 mV (at most 15) at tt sample 10; 30 values from 4.8788 to 5.4461
- row release_step_r1, met on the schematic: 3.26714 mV (at most 3.75) at tt sample 25; 30 values from 2.9784 to 3.2671
- row release_vso_r0, met on the schematic: 4.96783 mV (at most 15) at tt sample 4; 30 values from 3.37 to 4.9678
- row release_vso_r1, met on the schematic: 1.15247 mV (at most 3.75) at tt sample 4; 30 values from 0.28239 to 1.1525
- row ramp_mc_works_r0, met on the schematic: 1 (at least 1) at tt sample 1; 30 values from 1 to 1
- row ramp_mc_works_r1, met on the schematic: 1 (at least 1) at tt sample 1; 30 values from 1 to 1
- row ramp_sigma_temp_r0, missed on the schematic: 0.03014148 (at most 0.03) at tt temp=-40, sigma/mean of 30 samples; 2 values from 0.020054 to 0.030141, 1 outside
- row ramp_sigma_temp_r1, missed on the schematic: 0.03384618 (at most 0.03) at tt temp=-40, sigma/mean of 30 samples; 2 values from 0.021466 to 0.033846, 1 outside
- row ramp_mc_works_temp_r0, met on the schematic: 1 (at least 1) at tt temp=-40 sample 1; 60 values from 1 to 1
- row ramp_mc_works_temp_r1, met on the schematic: 1 (at least 1) at tt temp=-40 sample 1; 60 values from 1 to 1
