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

## Ramp core layout

![Ramp core layout: the capacitor array with its dummy ring at the top, below it the M4/M5/M7 array, the switch row and the M8 row on the left and R1 on the right, with the routing spines at the left edge](ramp_layout.png)

The ramp core is drawn by `make layout` from circuits/ramp.spice with the kit's PCells. It passes the kit's KLayout DRC deck with no error and matches its schematic in LVS. The sixteen 0.63 pF units of the array sit in a 4 x 4 block inside a ring of 20 dummy units, M4, M5 and M7 share one row of units in common centroid with a dummy at each end, and R1 is a row of 20 rppd units beside the transistor rows. Every row has a substrate tie strip along it (an NWell tie for M8).

| Parameter | Value | Unit | Run |
|---|---|---|---|
| Area (ramp.area_um2) | 54031 | um2 | `.ci/run`, `signoff run signoff/ramp.toml` |
| Size | 239.0 x 226.1 | um | `make layout` |
| Capacitance on X, Y, D, VSO_INT in the extraction | 164, 314, 27, 54 | fF | `signoff extract signoff/ramp.toml`, sum of the Cw elements of each net |

Most of the 314 fF on Y is the bottom plates' capacitance to the substrate.

The core alone is fed 200 nA of charge current and 5 uA of reference current by benches/ramp_core.sp, with VSO_INT loaded by a copy of the buffer's input transistor. Its reference current does not track R1, so VSO_INT settles at 1.205, 1.312 and 1.103 V at tt, slow and fast, and the ramp time follows the same spread.

| Parameter | tt | slow | fast | Unit | Run |
|---|---|---|---|---|---|
| 10-90% time of VSO_INT, core alone, 200 nA (core_ramp_time) | 0.868 | 1.006 | 0.750 | ms | clean-clone `.ci/run` of 2026-12-23 on commit 8a7baed, `signoff run signoff/ramp.toml` |

Hot leakage at X is the largest current that the released core draws at X with no charge current while X is swept from 0.2 V to VDD - 0.55 V (benches/ramp_leak.sp). It includes the off-current of the X switch, the junctions on X and M4 at the rest voltage of Y. At tt and slow it is 0.56 pA and 0.33 pA (`signoff sim signoff/ramp.toml ramp_leak --corner tt`, and `--corner slow`, on the extracted core of 2026-12-23).

| Parameter | fast (105 C) | Unit | Run |
|---|---|---|---|
| Leakage at X | 155 | pA | clean-clone `.ci/run` of 2026-12-23 on commit 8a7baed, `signoff run signoff/ramp.toml`, ramp_leak at fast |
| Leakage at X over ICH, RANGE=0 (200 nA) | 0.078 | % | same run |
| Leakage at X over ICH, RANGE=1 (50 nA, row core_leak_x, at most 1%) | 0.311 | % | same run |

The whole circuit's figures, on the schematic and with the extracted core, are in the two columns of the README's results table, from the clean-clone `.ci/run` of 2026-12-23 on commit 8a7baed.

## Not yet characterised

The Verilog-A model does not exist yet. The leakage at Y is not measured on its own, because Y is internal to the drawn core and a DC bench cannot hold it. Every leakage path at Y pulls it toward ground, where M5 is off. During a ramp such a leakage is supplied by the capacitor and makes the ramp faster by N times its ratio to ICH, so its effect is inside the ramp rows at the fast corner on the extracted core.
