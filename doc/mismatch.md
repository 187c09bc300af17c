# Ramp time over mismatch at the temperature ends

Written by `make mismatch` (signoff sim benches/mismatch.toml ramp_mc_r0 ramp_mc_r1 --corner tt --out build/mismatch) on 2026-12-24 at commit a8871a4, with the extracted ramp core. The rows are those of benches/mismatch.toml and the 27 C rows of the same benches, as signoff printed them.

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
