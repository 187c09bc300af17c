# himslope datasheet

himslope ramps the reference of a buck error amplifier from 0 to 1.200 V when EN rises, in 1 ms or 4 ms as RANGE selects, and flags SS_DONE once the reference has passed 95% of its final value. It needs a 0.600 V reference and a 1 uA bias current and has no external part. The limits that it is held to, and its figure for each at every corner, are in the results table of the README (himslope, Results).

Every figure below is from the schematic with junction areas and estimated wire loads, in `signoff run signoff/himslope.toml` (signoff 1.6c, ngspice 45, IHP SG13G2 0.3.0) on the committed tree of 2026-12-23, unless its line names another run. tt is 3.3 V and 27 C, slow is ss with wcs passives at 3.0 V and -40 C, fast is ff with bcs passives at 3.6 V and 105 C.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 3.0 | 3.3 | 3.6 | V |
| VDDL | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 105 | C |
| VREF, through 5 kOhm | | 0.600 | | V |
| IBIAS, sunk, 100 MOhm source resistance | | 1 | | uA |
| VSO load | | 1 pF and an EA input pair | | |

## Ramp

![VSO and SS_DONE at RANGE=0, tt: a fresh start, then a restart after 20 us of EN low](ramp_r0_tt.png)

| Parameter | tt | slow | fast | Unit | Bench |
|---|---|---|---|---|---|
| 10-90% time, RANGE=0 | 0.823 | 0.891 | 0.759 | ms | ramp_r0 |
| 10-90% time, RANGE=1 | 3.287 | 3.557 | 3.003 | ms | ramp_r1 |
| Overshoot, RANGE=0 | 0.02 | 0.59 | 0.001 | mV | ramp_r0 |
| Charge current ICH, RANGE=0 | 207.0 | 205.7 | 209.0 | nA | bias_dc |
| Charge current ICH, RANGE=1 | 51.75 | 51.42 | 52.25 | nA | bias_dc |
| Capacitor multiplication N+1 | 11 | 11 | 11 | | by unit count |

| 10-90% time over mismatch, RANGE=0, mean -/+ 3 sigma | | 0.817 to 0.959 | 0.717 to 0.797 | ms | ramp_mc_r0 |
| 10-90% time over mismatch, RANGE=1, mean -/+ 3 sigma | | 3.224 to 3.859 | 2.826 to 3.160 | ms | ramp_mc_r1 |
| Sigma/mean of the 10-90% time at tt, RANGE=0, at -40, 27 and 105 C | 2.69, 2.19, 1.76 | | | % | ramp_mc_r0 |
| Sigma/mean of the 10-90% time at tt, RANGE=1, at -40, 27 and 105 C | 3.01, 2.38, 1.86 | | | % | ramp_mc_r1 |
| VSO rise in the first 5 us after release, RANGE=0, largest of 30 samples | 1.68 | 1.75 | 1.45 | mV | ramp_mc_r0 |
| VSO rise in the first 5 us after release, RANGE=1, largest of 30 samples | 0.66 | 0.58 | 0.70 | mV | ramp_mc_r1 |

The ramp time is (N+1) x C x dVX / ICH, where dVX is the swing of X that takes VSO from 10% to 90%. The restart after 20 us of EN low gives the same 10-90% time as the fresh start at every corner.

## Restart

A reset request (EN low or IREF_OK low) of any width holds the ramp core in reset until 13.2 to 13.5 us after the request ends, so every ramp starts from an empty array. A fresh start also begins that long after EN rises. The figures come from the restart bench at tt, slow and fast, with EN low for 50 ns, 200 ns and 1 us, in `signoff run signoff/himslope.toml --only spec,faults -j 2 --out build/final_spec`.

## Settled output

| Parameter | Value | Unit | Bench |
|---|---|---|---|
| VSO, mean - 3 sigma to mean + 3 sigma, 30 samples at tt, -40 to 105 C | 1.188 to 1.212 | V | final |
| Noise, 10 Hz to 100 kHz, worst corner (fast) | 105.8 | uVrms | noise |
| Supply rejection at 100 kHz, worst corner (slow) | 24.5 | dB | psrr |
| VDD current with EN high, tt | 33.7 | uA | supply |

## Comparator and disable

| Parameter | tt | slow | fast | Unit | Bench |
|---|---|---|---|---|---|
| SS_DONE rising trip of VSO | 1.150 | 1.149 | 1.151 | V | cmp_dc |
| SS_DONE falling trip of VSO | 1.093 | 1.093 | 1.093 | V | cmp_dc |
| EN low to VSO below 50 mV | 0.64 | 0.69 | 0.59 | us | disable |
| Lowest VY after EN low | -14.2 | -11.9 | -16.1 | mV | disable |

## Loops

| Parameter | tt | slow | fast | Unit | Bench |
|---|---|---|---|---|---|
| V-to-I loop phase margin | 76.1 | 93.2 | 62.8 | deg | vti_loop |
| V-to-I loop unity-gain frequency | 653 | 777 | 554 | kHz | vti_loop |
| Buffer phase margin, worst of 0.1, 0.6 and 1.2 V | 68.4 | 75.1 | 64.1 | deg | buf_loop |
| Buffer unity-gain frequency at that level | 2.15 | 2.38 | 2.10 | MHz | buf_loop |
| Buffer falling slew | 1.04 | 1.04 | 1.05 | V/us | cmp_dc |

## Power-up

With VDDL and EN high, VSO stays under 0.1 mV until the ramp core is released while VDD rises from 0 in 10 us or in 5 ms, and SS_DONE stays low until VSO has passed 90%, at every corner (powerup_fast, powerup_slow). With VDD up and VDDL absent, VSO stays under 3.7 mV and the ramp starts only once VDDL arrives (powerup_vddl).

## Not yet characterised

The layout of the ramp core is not drawn, so its area, the hot leakage at the capacitor node against the charge current and every figure on the extracted core are still missing. The Verilog-A model does not exist yet.
