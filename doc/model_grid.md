# Verilog-A model and averaged buck

model/himslope.va is a continuous-time model of himslope for system simulation. It is written as the ramp's own equations, and every parameter comes from block runs at the corner being simulated, so the model carries no figure of its own. It compiles with OpenVAF and uses no event, timer or delay function. The model bench (bench model in signoff/himslope.toml, `python3 -m himslope.model_bench`) makes those block runs, runs the whole circuit's ramp on transistors and then the model's at both ranges, and drives an averaged buck with the model's VSO through a record of starts and restarts.

## Ports

| Pin | Direction | Function |
|---|---|---|
| EN, RANGE | input | logic levels, tripped at half of VDDL |
| VSO | output | the reference, behind the buffer's output resistance of 100 Ohm |
| VDDL | supply | sets the logic threshold |
| VDD, VSS | supply | VDD sets the headroom of the charge current |

## Equations

The charge current ICH is ich_r0 or ich_r1 as RANGE selects, plus ileak, and it collapses within headroom of VDD. It charges node X through the array times its multiplier, ratio x c. In reset the ramp core shorts the array's plates and runs ICH through M4 and M5 as diodes, so X rests at the diode voltage of the range (xrest_r0, xrest_r1) and leaves it at the ramp's slope when the reset ends; there is no foot.

VSO_INT is a piecewise-linear function of VX through sixteen points of the follower curve (fx0 to fx15, fv0 to fv15), held at vfinal, which is IREF x R1 of the settled circuit. The first six points lie below 2% of the top, where the follower is exponential and where X rests at the release. The buffer adds one pole (tbuf), then its DC transfer: eight points from 0 to 32 mV of input (bx0 to bx7, bv0 to bv7), whose first is the floor of its output stage, joined at vfinal to the settled offset voffset. In reset the buffer's first stage is pulled up and VSO is at ground. After the release it reaches its transfer through a hold that decays with time constant trel at the output level vrel and faster as the output rises, as the first stage walks down while M6 is in triode. The output noise is white_noise plus flicker_noise with an exponent, from the whole circuit's .noise after the ramp.

EN low fills a reset timer, and EN high empties it at a fixed rate, so the core stays in reset for thold (13.3 us, the hold of lvl) after EN rises. In reset VSO_INT is 0, X is pulled to its rest level and VSO to ground.

## Parameters

Each parameter is printed by the model bench under the name in the last column. The typical values are from `signoff sim signoff/himslope.toml powerup_vddl restart model --corner tt,slow,fast -D ramp_layout= --out build/chk` at tt (schematic ramp core, the tree of the plate switch).

| Parameter | Meaning | Block run | tt | Printed as |
|---|---|---|---|---|
| ich_r0, ich_r1 | charge current at RANGE=0 and RANGE=1 | bias bank with the bench bias source, X at 1.2 V | 207.0 nA, 51.75 nA | ich_r0_na, ich_r1_na |
| headroom | VDD - VX where ICH has fallen to half | bias bank, X swept to VDD | 27.9 mV | headroom_v |
| c | array capacitance between X and Y | the array's cap_cmim devices from the netlist, AC at 1 kHz | 10.04 pF | c_pf |
| ratio | multiplication N+1 | ramp core charged with ich_r0 and ich_r1, slope of X between 10% and 90% of VSO_INT | 11.16 | ratio |
| ileak | charge current that does not scale with ICH | same two runs | 0.30 nA | ileak_na |
| xrest_r0, xrest_r1 | X's level at the release | same two runs, the line through the ramp taken back to the release; X's mean in reset before it is printed as xrest_*_v, about 9 mV lower | 0.497 V, 0.446 V | xline_r0_v, xline_r1_v |
| fx0 to fx15, fv0 to fv15 | follower curve | ramp core with X forced, IREF scaled to the settled circuit | | model_card.sp of the run |
| vfinal | IREF x R1 | same sweep, checked against the whole circuit within 0.5% | 1.200 V | vfinal_int_v |
| voffset | VSO - VSO_INT, settled | whole circuit, operating point with EN high | -0.36 mV | voffset_mv |
| bx0 to bx7, bv0 to bv7 | buffer transfer near ground | buffer alone, DC sweep of its input from 0 to 40 mV | floor bv0 0.25 mV | buffer_floor_mv, model_card.sp |
| trel, vrel | buffer's recovery from the reset | a second buffer alone, released from rst with 0.5 mV at its input: time to 63% of its settled output, and that output | 52 us, 0.53 mV | buffer_trel_us, buffer_vrel_mv |
| tbuf | buffer pole, 1/(2 pi f3dB) | buffer alone at unity gain, 0.6 V, VSO load | f3dB 2.94 MHz | buffer_f3db_mhz |
| noise_white, noise_flicker, noise_exponent | output noise density | whole circuit, .noise after the ramp, fitted from 10 Hz to 100 kHz | 273 nV/sqrt(Hz), 13.3 uV, 1.13 | noise_white_nv, noise_flicker_uv, noise_exponent |

The whole circuit's VSO in reset is printed as vso_floor_v (0.05 mV at tt, with rst holding the buffer); the model takes its floor from the buffer alone.

The bench derives ratio and ileak together from the two ranges' slopes of X, since a current that does not scale with ICH weighs four times as much at RANGE=1. At 105 C it is about 0.9 nA, most of it leakage that the multiplier passes on to X.

## Model bench

The bench runs in $SIGNOFF_DIR of each corner, with the kit models of that corner and the netlists of $SIGNOFF_NETLIST, so the extracted ramp core is used when the drawn core exists. It compiles the model into the run folder, makes the block runs above, and then runs the whole circuit from EN rising at 20 us with RANGE at 0 (1.6 ms) and at VDDL (5.8 ms), clock-free, with EN and RANGE driven from VDDL-level sources through 1 kOhm into the fixture's 100 fF. The model runs the same decks with the same fixture. The 10-90% time is taken as in the ramp rows, from VSO at the EN rise to its mean over the last 5% of the record. Every deck and log stays in the run folder, and the bench exits non-zero when a simulation or a measure fails.

| Figure | Meaning | Row |
|---|---|---|
| err_r0_pct, err_r1_pct | model 10-90% time against the transistors | model_ramp_r0, model_ramp_r1 (at most 5%) |
| ratio | N+1 | model_ratio (10.67 to 11.33, 11 within 3%) |
| il_monotonic | 1 when every start and restart of the buck record passes | inductor_monotonic (at least 1) |
| il_peak_a | peak inductor current over the whole record | inductor_peak (at most 1.13 A) |
| il_dip_r0_ma, il_dip_r1_ma | largest fall of the inductor current below its running maximum, per range | |
| vn_uvrms, vn_model_uvrms | VSO noise from 10 Hz to 100 kHz, transistors and model | |
| buck_fc_khz, buck_pm_deg | crossover and phase margin of the buck's loop | |

## Results of the model bench

| Figure | tt | slow | fast | Unit |
|---|---|---|---|---|
| 10-90% time, RANGE=0, transistors | 0.8254 (0.8293) | 0.8934 (0.8972) | 0.7641 (0.7681) | ms |
| 10-90% time, RANGE=0, model | 0.8248 (0.8286) | 0.8929 (0.8967) | 0.7626 (0.7666) | ms |
| 10-90% time, RANGE=1, transistors | 3.2947 (3.3102) | 3.5629 (3.5781) | 3.0504 (3.0661) | ms |
| 10-90% time, RANGE=1, model | 3.2835 (3.2987) | 3.5548 (3.5700) | 3.0337 (3.0492) | ms |
| err_r0_pct | 0.08 (0.09) | 0.06 (0.06) | 0.20 (0.19) | % |
| err_r1_pct | 0.34 (0.35) | 0.23 (0.23) | 0.54 (0.55) | % |
| N+1 (ratio) | 11.16 (11.21) | 11.19 (11.24) | 11.14 (11.20) |  |
| Noise 10 Hz to 100 kHz, transistors and model | 90.3 and 90.4 | 86.4 and 86.5 | 91.8 and 91.8 | uVrms |
| Peak inductor current | 1.031 (1.031) | 1.031 (1.031) | 0.998 (0.998) | A |
| Largest dip after release, RANGE=0 | 0.00 (0.00) | 0.00 (0.00) | 0.00 (0.00) | mA |
| Largest dip after release, RANGE=1 | 0.00 (0.00) | 0.00 (0.00) | 0.00 (0.00) | mA |
| Buffer's recovery from the reset, trel | 52.2 (52.2) | 48.7 (48.7) | 50.5 (50.5) | us |

The first figure of each cell is the schematic view and the one in parentheses the extracted ramp core, from the model bench of the clean-clone `.ci/run` of 2026-12-23 on commit ea9b295 (signoff/himslope.toml in both views). Every start and restart of the buck record rises monotonically at both ranges and every corner; the dips print as 0.00 mA.

## Averaged buck

benches/model/buck.inc is an averaged current-mode buck with no switching. The duty cycle is VOUT/VIN plus a correction that closes an inner current loop with a time constant of 1.6 us, and the inductor current never goes negative (diode emulation).

| Item | Value |
|---|---|
| Input, output | 24 V, 3.3 V |
| Inductor | 22 uH, 30 mOhm |
| Output capacitor | 22 uF, 5 mOhm |
| Switching frequency | 500 kHz (averaged) |
| Load | 3.3 Ohm, 1.0 A at 3.3 V |
| Divider | 21 kOhm over 12 kOhm, 3.3 V to 1.2 V |
| Error amplifier | 0.5 mA/V, limited to 50 uA, reference VSO |
| Current sense | 4 A/V above 0.5 V of the compensation node |
| Type II network | 1.2 kOhm and 82 nF, 2.2 nF |
| Crossover, phase margin | 5.9 kHz, 86 deg (buck_loop, full load) |
| Output discharge | 10 Ohm while the controller is off |

The crossover is low for a 500 kHz buck on purpose. A 24 kHz loop turned the 6 mV release step of VSO into a dip of the inductor current (Design failures).

The record starts RANGE=0 from rest, stops it after settling, restarts it and stops it mid-ramp, restarts it again, then switches to RANGE=1 with EN low and starts and restarts RANGE=1. EN stays low for 500 us before each restart, and the output is then below 20 mV (the bench fails otherwise). The controller is enabled at the ramp core's release, 13.3 us after EN rises, and turned off with EN. The inductor current is judged from the release to the handoff, where VSO first passes 95% of its settled value, the rising trip of SS_DONE. A start that EN ends first is judged up to 1 us before the EN fall. A start passes when the current never falls more than 0.1 mA below its running maximum.

The peak limit of 1.13 A is the 1.0 A load plus 1.25 times the 104 mA that charges 22 uF at the steepest mean slope that ramp_time_r0 admits (0.8 x 3.3 V in 0.56 ms).

![Inductor current at a fresh start and a restart at RANGE=0, and the first 200 us of a RANGE=1 restart, tt](model_buck.png)

![VSO of the model against the transistors at RANGE=0 and RANGE=1, tt](model_ramps.png)

Both plots come from `make model_plots` (the model bench at tt with the extracted core, build/model_tt).

## Grid

`make model_grid` runs the model alone, with its block runs, at VDD 3.0, 3.3 and 3.6 V and -40, 27 and 105 C at typical process (benches/model/grid.toml), both ranges and the buck record at each point, with the extracted ramp core when build/gds/ramp.gds exists. The section below is written by that target, failed points included, and the target fails when a point fails.

## Results

Written by `make model_grid (signoff sim benches/model/grid.toml model_grid --corner tt --at vdd=3.0,3.3,3.6 --at temp=-40,27,105 -j 2 --out build/model_grid)`, process tt, VDDL 1.2 V. Every point passed.

| VDD (V) | T (C) | ICH r0 (nA) | N+1 | C (pF) | leak (nA) | VSO_INT final (V) | 10-90% r0 (ms) | 10-90% r1 (ms) | noise (uVrms) | starts | il monotonic | dip r0 (mA) | dip r1 (mA) | peak il (A) | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 3.0 | -40 | 205.9 | 11.251 | 10.038 | 0.34 | 1.2000 | 0.8131 | 3.2366 | 82.1 | 5 | 1 | 0.00 | 0.00 | 1.034 | passed |
| 3.0 | 27 | 206.3 | 11.209 | 10.040 | 0.27 | 1.2000 | 0.8316 | 3.3134 | 90.4 | 5 | 1 | 0.00 | 0.00 | 1.031 | passed |
| 3.0 | 105 | 206.9 | 11.184 | 10.043 | 0.22 | 1.1972 | 0.8588 | 3.4246 | 98.7 | 5 | 1 | 0.00 | 0.00 | 1.010 | passed |
| 3.3 | -40 | 206.6 | 11.250 | 10.038 | 0.37 | 1.2000 | 0.8103 | 3.2236 | 82.1 | 5 | 1 | 0.00 | 0.00 | 1.034 | passed |
| 3.3 | 27 | 207.0 | 11.209 | 10.040 | 0.30 | 1.2000 | 0.8286 | 3.2987 | 90.4 | 5 | 1 | 0.00 | 0.00 | 1.031 | passed |
| 3.3 | 105 | 207.7 | 11.184 | 10.043 | 0.25 | 1.1985 | 0.8564 | 3.4083 | 99.4 | 5 | 1 | 0.00 | 0.00 | 1.010 | passed |
| 3.6 | -40 | 207.5 | 11.250 | 10.038 | 0.40 | 1.2000 | 0.8067 | 3.2042 | 82.1 | 5 | 1 | 0.00 | 0.00 | 1.034 | passed |
| 3.6 | 27 | 207.9 | 11.209 | 10.040 | 0.33 | 1.2000 | 0.8246 | 3.2784 | 90.4 | 5 | 1 | 0.00 | 0.00 | 1.031 | passed |
| 3.6 | 105 | 208.6 | 11.184 | 10.043 | 0.28 | 1.1987 | 0.8518 | 3.3883 | 99.6 | 5 | 1 | 0.00 | 0.00 | 1.010 | passed |
