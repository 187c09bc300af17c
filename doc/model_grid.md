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

The charge current ICH is ich_r0 or ich_r1 as RANGE selects, plus ileak, and it collapses within headroom of VDD. It charges node X, whose charge is cfoot x VX plus (ratio x c - cfoot) times a softplus of VX - xoff of width xsoft. Below the knee only the parasitic capacitance cfoot is charged, as while Y rises to the diode voltage of M5, and above it the array acts as ratio x c. The knee xoff is set per range, since the diode voltage of M5 follows ICH/11.

VSO_INT is a piecewise-linear function of VX through sixteen points of the follower curve (fx0 to fx15, fv0 to fv15), held at vfinal, which is IREF x R1 of the settled circuit. The buffer adds one pole (tbuf), its offset (voffset), and a floor (vfloor) below which its output stage does not pull VSO. The output noise is white_noise plus flicker_noise with an exponent, from the whole circuit's .noise after the ramp.

EN low fills a reset timer, and EN high empties it at a fixed rate, so the core stays in reset for thold (13.3 us, the hold of lvl) after EN rises and X is discharged while in reset. In reset VSO_INT is 0 and VSO rests at vfloor.

## Parameters

Each parameter is printed by the model bench under the name in the last column. The typical values are from `signoff sim signoff/himslope.toml model --corner tt --out build/model_tt` with the extracted ramp core.

| Parameter | Meaning | Block run | tt | Printed as |
|---|---|---|---|---|
| ich_r0, ich_r1 | charge current at RANGE=0 and RANGE=1 | bias bank with the bench bias source, X at 1.2 V | @ICH0@ nA, @ICH1@ nA | ich_r0_na, ich_r1_na |
| headroom | VDD - VX where ICH has fallen to half | bias bank, X swept to VDD | @HEAD@ mV | headroom_v |
| c | array capacitance between X and Y | the array's cap_cmim devices from the netlist, AC at 1 kHz | @C@ pF | c_pf |
| ratio | multiplication N+1 | ramp core charged with ich_r0 and ich_r1, slope of X between 10% and 90% of VSO_INT | @RATIO@ | ratio |
| ileak | charge current that does not scale with ICH | same two runs | @LEAK@ nA | ileak_na |
| cfoot | capacitance on X before M5 conducts | ramp core, rise of X from 50 to 250 mV | @CFOOT@ pF | cfoot_pf |
| xoff_r0, xoff_r1, xsoft | knee of the charge curve and its width | ramp core, the line through the ramp and the charge at the knee | @XOFF0@ V, @XOFF1@ V, @XSOFT@ mV | xoff_r0_v, xoff_r1_v, xsoft_mv |
| fx0 to fx15, fv0 to fv15 | follower curve | ramp core with X forced, IREF scaled to the settled circuit | | model_card.sp of the run |
| vfinal | IREF x R1 | same sweep, checked against the whole circuit within 0.5% | @VFINAL@ V | vfinal_int_v |
| voffset | VSO - VSO_INT, settled | whole circuit, operating point with EN high | @VOFF@ mV | voffset_mv |
| vfloor | VSO in reset | whole circuit, 40 us with EN low | @FLOOR@ mV | vso_floor_v |
| tbuf | buffer pole, 1/(2 pi f3dB) | buffer alone at unity gain, 0.6 V, VSO load | f3dB @F3DB@ MHz | buffer_f3db_mhz |
| noise_white, noise_flicker, noise_exponent | output noise density | whole circuit, .noise after the ramp, fitted from 10 Hz to 100 kHz | @NW@ nV/sqrt(Hz), @NF@ uV, @NE@ | noise_white_nv, noise_flicker_uv, noise_exponent |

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
| Crossover, phase margin | @FC@ kHz, @PM@ deg (buck_loop, full load) |
| Output discharge | 10 Ohm while the controller is off |

The crossover is low for a 500 kHz buck on purpose. A 24 kHz loop turned the 6 mV release step of VSO into a dip of the inductor current (Design failures).

The record starts RANGE=0 from rest, stops it after settling, restarts it and stops it mid-ramp, restarts it again, then switches to RANGE=1 with EN low and starts and restarts RANGE=1. EN stays low for 500 us before each restart, and the output is then below 20 mV (the bench fails otherwise). The controller is enabled at the ramp core's release, 13.3 us after EN rises, and turned off with EN. The inductor current is judged from the release to the handoff, where VSO first passes 95% of its settled value, the rising trip of SS_DONE. A start that EN ends first is judged up to 1 us before the EN fall. A start passes when the current never falls more than 0.1 mA below its running maximum.

The peak limit of 1.13 A is the 1.0 A load plus 1.25 times the 104 mA that charges 22 uF at the steepest mean slope that ramp_time_r0 admits (0.8 x 3.3 V in 0.56 ms).

![Inductor current at a fresh start and a restart at RANGE=0, and the first 200 us of a RANGE=1 restart, tt](model_buck.png)

![VSO of the model against the transistors at RANGE=0 and RANGE=1, tt](model_ramps.png)

Both plots come from `make model_plots` (the model bench at tt with the extracted core, build/model_tt).

## Grid

`make model_grid` runs the model alone, with its block runs, at VDD 3.0, 3.3 and 3.6 V and -40, 27 and 105 C at typical process (benches/model/grid.toml), both ranges and the buck record at each point. The section below is written by that target, failed points included, and the target fails when a point fails.
