# himslope

himslope is the soft-start reference of a buck controller in IHP SG13G2. When EN rises it ramps the reference of the error amplifier (VSO) from 0 to 1.200 V in 1 ms (RANGE=0) or 4 ms (RANGE=1), and it raises SS_DONE once VSO has passed 95% of its final value. The capacitor is a 10 pF on-chip cap_cmim array, so the IP needs no external part. It runs from VDD = 3.0 to 3.6 V and VDDL = 1.08 to 1.32 V, from -40 to 105 C, with no trim.

The ramp is current mode. A charge current ICH of 200 nA (RANGE=0) or 50 nA (RANGE=1), divided from the 1 uA bias, charges the top plate X of the array, whose bottom plate Y sits on the diode M5 (two units). The mirror M4, twenty units, takes ten times the capacitor current from X, so the array acts as (N+1) x C = 11 x 10 pF. The follower M7 on X steers the 5 uA reference current IREF from the dump device M8 into R1, and once M7 carries all of it, VSO_INT = IREF x R1 = VREF x R1/Rref. The settled value depends on a resistor ratio and a mirror, and the ramp node is then out of the signal path. A unity-gain buffer drives VSO, and a comparator at 0.95 x IREF x R1 sets the SS_DONE flag that the sequencer filters.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V | analog supply and ground |
| VDDL | supply | 1.08 to 1.32 V | sequencer and the low side of the level shifters |
| VREF | input | 0.600 V | reference, from a 5 kOhm source with 1 pF at the pin |
| IBIAS | input | 1 uA, sunk | bias, from a source with 100 MOhm to VDD and 1 pF to VSS |
| EN | input | VDDL | high starts a ramp, low resets the ramp and pulls VSO to 0 |
| RANGE | input | VDDL | 0 gives 1 ms, 1 gives 4 ms, taken at the release |
| CLK | input | VDDL | sequencer clock, 100 kHz |
| RST_N | input | VDDL | sequencer reset, asynchronous, active low |
| VSO | output | 0 to 1.2 V | reference of the error amplifier, loaded by 1 pF and its input pair |
| SS_DONE | output | VDDL | high once VSO has passed 95% of its final value |

## Operation

### Start

With RST_N high, EN high is taken by the sequencer on the second rising edge of CLK (10 to 20 us), which releases the ramp core. The core then holds the array discharged, with its plates shorted at the multiplier's diode voltage, and VSO_INT and VSO at ground for another 13.2 to 13.5 us, so every ramp starts from an empty array. RANGE is taken at the release and held until the next one, so a change of RANGE during a ramp acts only on the next start.

In reset the charge current runs through M4 and M5 as eleven diodes, so both plates rest at the multiplier's own operating point, and after the release X leaves that level at the ramp's slope at once: the array charges as 110 pF from the first moment, with no foot. M7 starts from the fraction of a nanoamp that it carries at that voltage, so VSO_INT grows from about 0.5 mV along the follower's exponential into the ramp, with no step, and the buffer, whose first stage the reset had pulled up, joins it within about 60 us. The 10-90% time of VSO is (N+1) x C x dVX / ICH, where dVX is the swing of X that takes VSO from 10% to 90% of its final value. Near the top M7 carries all of IREF, the rest of the charge current is absorbed, and VSO settles at IREF x R1 with no overshoot beyond a fraction of a millivolt.

### SS_DONE

The comparator trips at 95% of the final value with its hysteresis below the trip. Its output is down-shifted to VDDL (done), and the sequencer sets SS_DONE once done, having been seen low since the release, has been high at four consecutive CLK edges (40 us). SS_DONE therefore rises 50 to 60 us after VSO passes the trip. A reset of the core that the sequencer did not make (a VDD dip, a drop of IREF) drives ready and done low together, and that clears SS_DONE at once, also with CLK stopped. The sequencer is described in doc/sequencer.md.

### Stop and restart

EN low clears the sequencer at once, with no clock, and resets the ramp core in lvl: the reset ties the buffer's first stage to its tail, so VSO falls below 50 mV within about 0.7 us, and the array empties through the switch between its plates, which pulls Y up and never below ground. A reset request of any width, from EN or from IREF_OK (IREF below 80% of its value), holds the core in reset until 13.2 to 13.5 us after the request ends, so a short EN pulse or a dip of VREF also restarts from an empty array.

### Power-up and supply dips

IREF_OK and a start-up hold keep the core in reset and VSO clamped to ground until VDD can bias the loops, and SS_DONE is armed only after done has been seen low. A second clamp, gated by a detector powered by VDD alone, holds VSO from about 1 V of VDD until VDD reaches 1.4 V (fast) to 2.2 V (slow). Below about 1 V of VDD neither clamp holds yet, and with VDDL absent the buffer's output sources can lift VSO: 81 mV at slow with VDD rising in 10 us (powerup_vddl in the clean-clone `.ci/run` on 4f16591), and more with a slower VDD ramp. A dip of VDD with VDDL, CLK, RST_N and EN up resets the core through the supply supervisor, and the down-shifted core state (ready), low together with done, clears SS_DONE at once and takes RANGE again at the new release.

### Supply supervisor

The supervisor compares a divider of VDD in high-value poly with VREF, the one accurate voltage on the chip, in a comparator with hysteresis that is biased from IBIAS through the bias block. Its output joins the reset request beside IREF_OK, so any dip of VDD below the falling threshold resets the core, empties the array and ends in a normal soft start after the 13 us reset hold. The core is released only once VDD is above the rising threshold. The output says undervoltage wherever the comparator cannot decide: without bias, and below 1.4 V (fast) to 2.2 V (slow) of VDD, where the detector of the second VSO clamp holds it. A filter of about 75 ns after the comparator keeps short spikes on VDD from resetting the core, and the output falls 0.57 to 0.80 us after VDD passes the falling threshold in a 5 us fall. The thresholds are set by a resistor ratio against VREF, so they move by 2 mV over the corners. The VDD-presence hold and both VSO clamps are part of the same block.

A dip that does not reach the falling threshold leaves the ramp running, and the settled VSO moves through the supply rejection only. A dip below it makes a full restart: the reset ties the buffer's first stage to its tail, so VSO falls below 50 mV within about 0.7 us. The reset drives ready and done low together, and the sequencer clears SS_DONE within a nanosecond of ready, with no clock. VSO starts to fall a few nanoseconds before SS_DONE, because the reset reaches the buffer directly while ready passes the down-shifter. The buck controller must stop switching while SS_DONE is low, because VSO is then at ground or ramping from it.

## Electrical characteristics

The figures below come from the clean-clone `.ci/run` of 2026-12-24 on commit b6386e0 (signoff 1.6c, ngspice 45, IHP SG13G2 0.3.0), unless a line names another run. tt is 3.3 V and 27 C, slow is the ss process with wcs passives at 3.0 V and -40 C, and fast is the ff process with bcs passives at 3.6 V and 105 C. Extracted figures run the drawn ramp core's extraction with the other blocks as schematics; schematic figures run every block as schematic, with junction areas and estimated wire loads. The schematic view of every row is in the results table of the README.

### Ramp

| Parameter | tt | slow | fast | Unit | Source |
|---|---|---|---|---|---|
| 10-90% time, RANGE=0 (0.56 to 1.04) | 0.8297 | 0.8971 | 0.769 | ms | extracted |
| 10-90% time, RANGE=1 (2.24 to 4.16) | 3.313 | 3.579 | 3.074 | ms | extracted |
| Overshoot, RANGE=0 (at most 10) | 0.02054 | 0.1102 | 0.001222 | mV | extracted |
| Overshoot, RANGE=1 (at most 10) | 0.002402 | 0.07042 | 0.1071 | mV | extracted |
| Steepest early slope over the mean slope, RANGE=0 (at most 2) | 0.7797 | 0.7969 | 0.7574 |  | extracted |
| EN rise to release of the core by the sequencer | 15.17 to 16.75 | 15.15 to 16.89 | 15.76 to 16.34 | us | extracted |
| Charge current ICH, RANGE=0 | 207 | 205.6 | 209 | nA | extracted, model bench |
| Charge current ICH, RANGE=1 | 51.75 | 51.41 | 52.25 | nA | extracted, model bench |
| Array capacitance C | 10.04 | 11.04 | 9.044 | pF | extracted, model bench |
| Multiplication N+1 (10.67 to 11.33) | 11.22 | 11.25 | 11.21 |  | extracted, model bench |
| 10-90% time over mismatch, RANGE=0, mean -/+ 3 sigma, 30 samples |  | 0.8257 to 0.9772 | 0.727 to 0.8159 | ms | extracted |
| 10-90% time over mismatch, RANGE=1, mean -/+ 3 sigma, 30 samples |  | 3.261 to 3.935 | 2.891 to 3.273 | ms | extracted |
| Rise of VSO_INT in the first 5 us after the reset ends, RANGE=0, largest of 30 samples (at most 15) | 1.06 | 1.024 | 1.135 | mV | extracted |
| Rise of VSO_INT in the first 5 us after the reset ends, RANGE=1, largest of 30 samples (at most 3.75) | -0.007881 | -0.08123 | 0.1076 | mV | extracted |
| Largest rise of VSO over 5 us in the first 100 us after the reset ends, RANGE=0, largest of 30 samples (at most 15) | 3.379 | 3.565 | 2.991 | mV | extracted |
| Largest rise of VSO over 5 us in the first 100 us after the reset ends, RANGE=1, largest of 30 samples (at most 3.75) | 0.4607 | 0.5212 | 0.3302 | mV | extracted |

The mismatch figures come from benches that drive the analog top directly, with EN through 1 kOhm from a VDDL-level source, since the spread of the ramp belongs to the analog core. Every one of their samples also passes the ramp's function check. Over 30 samples at tt and 27 C, sigma over mean of the 10-90% time is 2.33% at RANGE=0 and 2.56% at RANGE=1 (2.63% and 2.61% on the schematic, stretch rows of at most 3%). The same benches at tt and at -40 and 105 C run outside CI, in `make mismatch`, which writes doc/mismatch.md. At -40 C, the worse end, sigma over mean is 2.20% at RANGE=0 and 2.17% at RANGE=1 with the extracted core, and 2.32% and 2.52% on the schematic (doc/mismatch.md, commit 98fe225, whose circuits are those of this run less the supply-rejection changes of the buffer and the V-to-I converter). Every sample at both ends passes the function check. The multiplier diode M5 is two units since that record: with one unit the spread at -40 C was 3.01% and 3.38% on the schematic (doc/failures.md, Ramp-time spread at RANGE=1 and -40 C).

The two pictures below are drawn by scripts/plot_ramp.py from the ramp.raw files of ramp_r0 and ramp_r1 at tt in the same run.

![VSO and SS_DONE at RANGE=0 and tt, extracted core: a start through the sequencer, then a restart after 20 us of EN low](ramp_r0_tt.png)

![VSO and SS_DONE at RANGE=1 and tt, extracted core](ramp_r1_tt.png)

### Settled output and supply

| Parameter | Value | Unit | Source |
|---|---|---|---|
| VSO, mean - 3 sigma to mean + 3 sigma, 30 samples at tt, -40 and 105 C (1.164 to 1.236) | 1.191 to 1.209 | V | extracted |
| Output noise, 10 Hz to 100 kHz, worst corner (at most 250, stretch 100) | 79.49 (fast) | uVrms | extracted |
| Supply rejection at 100 kHz, worst corner (stretch, at least 40) | 44.08 (fast) | dB | extracted |
| Supply rejection at 500 kHz, worst corner (stretch, at least 40) | 46.70 (fast) | dB | extracted |
| Settled VSO's largest excursion for a 0.6 V VDD step in 1 us, worst corner (at most 20) | 4.627 (fast) | mV | extracted |
| VDD current with EN high, tt (at most 60) | 35.58 | uA | extracted |

### Stop, restart and start-up

| Parameter | tt | slow | fast | Unit | Source |
|---|---|---|---|---|---|
| EN low to VSO below 50 mV (at most 20) | 0.6113 | 0.6692 | 0.5543 | us | extracted |
| Lowest VY after EN low (at least -300) | 459.6 | 570.9 | 302.5 | mV | extracted |
| Overshoot after EN low pulses of 50 ns to 1 us (at most 10) | 0.0008126 | 0.08362 | 0.434 | mV | extracted |
| Overshoot after IREF_OK drops (at most 10) | 0.00141 | 0.07405 | 0.3797 | mV | extracted |
| VSO before release, VDD from 0 in 10 us (at most 50) | 3.576 | 5.332 | 3.674 | mV | extracted |
| VSO before release, VDD from 0 in 5 ms (at most 50) | 0.4622 | 0.4955 | 0.6079 | mV | extracted |
| VSO while VDDL is absent, VDD rising in 10 us, from VDD = 1 V on (at most 50) | 9.04 | 8.349 | 10.02 | mV | extracted |
| VSO before the new release after a 100 us VDD dip (at most 50) | 2.604 | 3.033 | 3.582 | mV | extracted |
| SS_DONE high after ready falls in that dip, 70 kHz clock (at most 2000) | 0.7363 | 0.731 | 0.7475 | ns | extracted |
| Fall of VSO when RANGE changes mid-ramp (at most 1) | 0.2125 | 0.172 | 0.2673 | mV | extracted |
| SS_DONE beyond VSS or VDDL at the down-shifter (at most 50) | 17.02 | 20.54 | 10.9 | mV | extracted |

### Supervisor and supply current

The figures below are from the same run, extracted view. The block bench runs the supervisor alone, so both views give its figures alike. Its falling threshold and supply current are printed by that bench and have no row.

| Parameter | tt | slow | fast | Unit | Source |
|---|---|---|---|---|---|
| Rising threshold, VDD swept at 0.2 mV/us (at most 2.95) | 2.893 | 2.894 | 2.892 | V | schematic, block bench |
| Rising threshold, mean + 3 sigma, 30 samples (at most 2.95) | | 2.922 | 2.921 | V | schematic, block bench |
| Falling threshold | 2.830 | 2.829 | 2.831 | V | schematic, block bench |
| Falling threshold, mean - 3 sigma, 30 samples | | 2.798 | 2.800 | V | schematic, block bench |
| Hysteresis (at least 50) | 63.23 | 64.82 | 61.27 | mV | schematic, block bench |
| VDD passing 2.83 V in a 5 us fall to 2.2 V, to the output (at most 1) | 0.673 | 0.8028 | 0.5701 | us | schematic, block bench |
| VDD spikes to 2.4 V of 50 and 100 ns that reach the output (at most 0) | 0 | 0 | 0 | | schematic, block bench |
| Supervisor current at the corner's VDD | 2.31 | 1.66 | 3.35 | uA | schematic, block bench |
| VDD at which the settled VSO has moved 1%, VDD falling at 1 mV/us, core without the supervisor | 2.553 | 2.574 | 2.623 | V | extracted |
| Falling trip in the same sag, less that VDD (at least 0) | 272.9 | 250 | 204.2 | mV | extracted |
| VDD current with EN high, settled ramp (at most 60) | 35.58 | 33.49 | 38.25 | uA | extracted |
| VDD current 20 to 60 us after EN falls (at most 60) | 36.55 | 34.48 | 39.22 | uA | extracted |
| Brown-outs: VSO above its settled value (at most 10) | 0.1734 | 0.147 | 0.1403 | mV | extracted |
| Brown-outs: steepest early slope after a release over the mean slope (at most 2) | 0.7803 | 0.7975 | 0.757 |  | extracted |
| Brown-outs: SS_DONE high while VSO is below 90% (at most 2) | 0.01 | 0.02 | 0.01 | us | extracted |
| Brown-outs: core restarts over the seven dips (at least 5) | 6 | 6 | 6 |  | extracted |
| Brown-outs: largest VX - VY at a release (at most 10) | 1.756 | 3.006 | 2.27 | mV | extracted |

The brown-out testbench (benches/brownout.sp) runs through the sequencer with the ramp settled before each dip: to 2.9 V for 50 us, 2.8 V for 20 us, 2.6 V for 2 us, 2.2 V for 20 us, 1.5 V for 50 us, 0 V for 10 us and 2.6 V for 10 us, each falling in 5 us and returning in 5 us, the last in 1 us. Every dip but the first resets the core. The largest excursion of VSO came at the return from the 2.9 V dip, which the ramp rides out, at every corner in the run on cf416b5; with the 10 pF at the buffer's input it is under 0.2 mV at every corner. From VDD passing the rising threshold to the release the reset holds 12.0 to 12.8 us at tt, 13.8 to 14.5 us at slow and 9.9 to 11.0 us at fast, the longest at tt and fast after the 1 us return, against 13.2 us after EN at tt, because the hold's timer is charged only to the VDD at which the supervisor lets go. After the dip to 0 V it holds 21.1, 24.2 and 16.7 us, because the VDD-presence hold acts as well. The array is still empty at every release (row brownout_plates). These holds were read from the brownout.raw files of the clean-clone run on cf416b5, extracted view; the supervisor, the level shifters and the reset hold have not changed since. The 1% levels of the sag lie 204 to 273 mV under the falling trip. Its longest run took 701 s, with both views running side by side on 8 cores (298 s in the run on cf416b5).

### Loops

| Parameter | tt | slow | fast | Unit | Source |
|---|---|---|---|---|---|
| V-to-I loop phase margin (at least 55) | 75.94 | 92.99 | 62.65 | deg | schematic |
| Buffer phase margin, worst of 0.1, 0.6 and 1.2 V (at least 55) | 74.45 | 81.89 | 68.83 | deg | schematic |

![Loop gains of the V-to-I converter and the buffer at tt](loop_gain.png)

### Sequencer

| Parameter | Value | Unit | Source |
|---|---|---|---|
| Failures of the self-checking testbench and its reset test (11 cases) | 0 | | RTL, Icarus |
| Routing and DRC violations after the OpenROAD flow | 0 | | layout of the flow |
| Worst setup slack, slow corner (1.08 V, 125 C), 5% derate | 6000 | ns | layout of the flow |
| Worst hold slack, fast corner (1.32 V, -40 C), 5% derate | 0.13 | ns | layout of the flow |

## Model

model/himslope.va is a continuous-time Verilog-A model of the IP for system simulation, compiled by OpenVAF. Its parameters come from block runs at the same corner in the model bench, which then compares the model's ramp with the transistors' and drives an averaged buck (24 V to 3.3 V, 22 uH, 22 uF, 500 kHz, 1 A load, type II compensation at 5.9 kHz) through starts and restarts. doc/model_grid.md gives its equations, parameters and the supply and temperature grid.

| Parameter | tt | slow | fast | Unit | Source |
|---|---|---|---|---|---|
| 10-90% time, model against transistors, RANGE=0 (at most 5) | 0.01945 | 0.01307 | 0.1456 | % | model, extracted |
| 10-90% time, model against transistors, RANGE=1 (at most 5) | 0.3465 | 0.2038 | 0.5441 | % | model, extracted |
| Peak inductor current over the record (at most 1.13) | 1.031 | 1.031 | 0.9982 | A | model |
| Largest inductor-current dip after release, RANGE=1 | 0 | 0 | 0 | mA | model |

![VSO of the model against the transistors at both ranges, tt](model_ramps.png)

![Inductor current of the averaged buck at a start, a restart and the first 200 us of a RANGE=1 restart, model at tt](model_buck.png)

The inductor current rises monotonically from every release to the handoff at both ranges and every corner (row inductor_monotonic). The ramp core holds its array discharged at the multiplier's diode voltage, so VSO_INT leaves the reset without a foot or a step, and the buffer, held at ground in reset, joins it over about 60 us. The model takes X's rest level, the follower's exponential start and the buffer's transfer and recovery near ground from block runs (doc/model_grid.md). Replaying the transistors' VSO into the same buck (`python3 scripts/start_replay.py`) gives no dip at tt, slow and fast either (doc/failures.md).

## Noise and supply rejection

The supply reaches the settled VSO through capacitances from nodes that follow VDD into nodes of high impedance, so each path rises by 20 dB a decade. Three of them mattered, and each has its own remedy.

- Buffer: the input pair xm1 and xm2 sits in its own well, fed from VDD through 11.8 MOhm of rhigh with a 4.9 pF MIM to VSS, a pole near 2.5 kHz at tt. The pair's gate-to-well capacitance (about 0.2 pF) couples into VSO_INT, the ramp core's R1 node at 240 kOhm, and above the pole that path is flat. The well draws only junction leakage (1.2 nA at fast, 8.5 mV of drop, doc/failures.md, Supply rejection of the buffer's input pair), so the body effect that lets the buffer follow down to 0.1 V is kept. While the VDD-presence hold is up, xwu lifts the well to VDDL less a threshold and xws takes it up with the first stage, so that at power-up in 10 us the pair's junctions see at most 0.24 V of forward bias (slow, under 1 us) where they saw 0.69 V without it (doc/failures.md).
- V-to-I converter: the nodes of the reference mirror's diode side (gp and drain) follow VDD, and their capacitance to ground adds to the diode side's current, which every copy repeats. An off NMOS of xmf's size and four rppd units like the gate string hang on sb1, the copy's cascode source, so the copy into D loses the same junction, overlap and substrate current at every corner, and a 7.8 um MIM from VDD into the Rref node takes the wire part off xmf through the loop.
- Ramp node: after the ramp X sits at the top of its range and follows VDD, and the gate capacitance of M7 couples it into D and VSO_INT. A 10 pF MIM from VSO_INT to VSS at the buffer's input puts a 66 kHz pole with R1 on every current injected there, and it also filters the mirror's noise current in R1.

During the ramp the charge units pass less current while their gate line vbp catches up with a VDD step, by the charge that vbp's capacitance to ground needs. vbp is therefore routed over a VDD shield, and the PMOS that feeds M8's gate bias is cascoded, so that its drain overlap no longer ties vbp to a fixed node.

The figures of the rows, from the clean-clone run on b6386e0 with the extracted ramp core, are:

| Parameter | tt | slow | fast | Unit |
|---|---|---|---|---|
| Supply rejection at 100 kHz (stretch, at least 40) | 48.06 | 48.65 | 44.08 | dB |
| Supply rejection at 500 kHz, the buck's switching frequency (stretch, at least 40) | 51.25 | 52.02 | 46.70 | dB |
| Largest VSO excursion, VDD from 3.6 to 3.0 V in 1 us and back (at most 20) | 2.28 | 1.85 | 4.63 | mV |
| Largest fall of VSO below its running maximum, the same steps mid-ramp at RANGE=0 (at most 1) | 0.59 | 0.45 | 0.80 | mV |
| VSO overshoot after the steps mid-ramp (at most 10) | 0.020 | 0.115 | 0.001 | mV |
| VDD at which the settled VSO has moved by 1% in a 1 mV/us sag (at most 2.75) | 2.553 | 2.574 | 2.623 | V |
| Output noise, 10 Hz to 100 kHz (at most 250, stretch 100) | 74.5 | 68.1 | 79.5 | uVrms |

The line step (benches/line_step.sp) starts from the settled operating point that benches/psrr.sp uses, with EN high and X at the top of its range, and holds 3.0 V for 100 us. The mid-ramp steps (benches/line_step_ramp.sp) drive EN on the analog top with no sequencer, and fall at about a third of the ramp and rise at about two thirds. The levels are 3.6 and 3.0 V at every corner, and ready stays high in both benches, so 3.0 V does not reach the supervisor's falling threshold. Before the changes (commit 34c03f6, `signoff sim signoff/himslope.toml BENCH --corner C` for each bench and corner, extracted core) the rejection read 25.20, 24.15 and 26.06 dB at 100 kHz and 12.98, 11.99 and 13.95 dB at 500 kHz, the settled VSO moved by -52.86 and +46.74 mV at tt, -57.78 and +51.31 mV at slow and -49.41 and +40.52 mV at fast, and the mid-ramp fall was 8.23, 8.24 and 8.37 mV at tt, slow and fast.

### Characterisation

The figures below are from `make characterise`, which runs `signoff sim benches/characterise.toml noise_contrib psrr psrr_paths vti_loop buf_loop --corner tt,slow,fast -j 2 --out build/characterise/runs -D ramp_layout=` with the schematic of the ramp core and writes build/characterise/tables.md and the plots below. The columns after are from commit 70136b0, the columns before from commit 34c03f6. The supply rejection is read from the AC sweep of benches/psrr.sp, whose printed figures at 100 and 500 kHz it must match.

Supply rejection of VSO after the ramp

| Frequency | tt before (dB) | slow before (dB) | fast before (dB) | tt after (dB) | slow after (dB) | fast after (dB) |
|---|---|---|---|---|---|---|
| 1 kHz | 65.4 | 64.4 | 56.0 | 69.7 | 69.8 | 55.9 |
| 10 kHz | 45.4 | 44.4 | 45.9 | 59.9 | 61.7 | 51.7 |
| 100 kHz | 25.5 | 24.5 | 26.4 | 50.3 | 51.3 | 45.7 |
| 500 kHz | 13.0 | 12.0 | 14.0 | 52.7 | 53.8 | 47.5 |
| 1 MHz | 9.3 | 8.6 | 10.2 | 48.6 | 50.9 | 44.4 |
| 10 MHz | 24.8 | 35.5 | 19.0 | 23.7 | 24.9 | 23.0 |

![VSO supply rejection against frequency at tt, slow and fast, after the changes (commit 70136b0)](psrr.png)

Above about 2 MHz the buffer's loop runs out of gain and the rejection falls to 23 to 25 dB at 10 MHz. At fast the rejection levels out at 56 dB below 1 kHz, and the settled VSO at 3.0 V is about 2.2 mV below that at 3.6 V.

In the path tables each block's supply pin is driven alone (build/characterise/psrr_paths.sp is generated from circuits/himslope.spice with one supply pin for each block), and the last row is their complex sum. The bias block's share is the path through X.

Supply rejection at 100 kHz by block

| Block | tt before (dB) | slow before (dB) | fast before (dB) | tt after (dB) | slow after (dB) | fast after (dB) |
|---|---|---|---|---|---|---|
| buf | 30.8 | 29.8 | 32.0 | 68.3 | 72.3 | 63.5 |
| vti | 34.5 | 33.5 | 35.7 | 79.6 | 67.6 | 63.3 |
| bias | 45.1 | 43.8 | 43.4 | 50.9 | 50.6 | 47.6 |
| sup | 74.7 | 75.5 | 74.3 | 80.0 | 82.0 | 78.4 |
| cmp | 99.1 | 105.9 | 94.3 | 95.3 | 97.6 | 92.6 |
| lvl | 122.0 | 122.0 | 121.2 | 127.6 | 128.7 | 125.6 |
| ramp | no path | no path | no path | no path | no path | no path |
| all, summed | 25.5 | 24.5 | 26.4 | 50.3 | 51.3 | 45.7 |

Supply rejection at 500 kHz by block

| Block | tt before (dB) | slow before (dB) | fast before (dB) | tt after (dB) | slow after (dB) | fast after (dB) |
|---|---|---|---|---|---|---|
| buf | 17.1 | 16.2 | 18.2 | 70.6 | 73.2 | 68.1 |
| vti | 22.6 | 21.6 | 23.7 | 59.8 | 60.3 | 54.7 |
| bias | 33.4 | 31.9 | 32.8 | 53.3 | 53.2 | 50.5 |
| sup | 66.6 | 68.7 | 64.8 | 84.3 | 87.8 | 80.7 |
| cmp | 67.1 | 69.4 | 64.4 | 66.6 | 68.9 | 64.1 |
| lvl | 99.5 | 98.6 | 99.0 | 119.1 | 119.6 | 117.1 |
| ramp | no path | no path | no path | no path | no path | no path |
| all, summed | 13.0 | 12.0 | 14.0 | 52.7 | 53.8 | 47.5 |

Before the changes the buffer's share was its input pair's gate-to-well capacitance alone: in a copy of the netlist with a 0 V source in series with the two wells, that source gave -30.8 dB at 100 kHz at both VSO_INT and VSO, while the first-stage output moved at -72 dB (tt, schematic). The V-to-I converter's was the mirror's diode-side capacitance, with the op-amp's own supply at -65 dB and the Rref node held to -60 dB. Each path's attempts are in doc/failures.md.

Output noise, 10 Hz to 100 kHz, by device at fast (total 79.6 uVrms; the device figures squared add up to 90.3 uVrms), commit 70136b0

| Device | uVrms | Share of the summed power |
|---|---|---|
| xvti.xmb1 | 48.6 | 28.9% |
| xvti.xma | 48.4 | 28.7% |
| xvti.xmi2 | 23.1 | 6.6% |
| xvti.xmi1 | 23.0 | 6.5% |
| xbuf.xm1 | 13.0 | 2.1% |
| xbuf.xm2 | 12.9 | 2.0% |
| xbuf.xm4 | 11.4 | 1.6% |
| xbuf.xm3 | 11.3 | 1.6% |
| xvti.xml2b | 10.5 | 1.4% |
| xvti.xml2a | 9.6 | 1.1% |

Output noise by block at fast

| Block | uVrms | Share of the summed power |
|---|---|---|
| vti | 83.7 | 86.0% |
| buf | 24.4 | 7.3% |
| ramp | 20.9 | 5.4% |
| fix | 7.5 | 0.7% |
| bias | 7.3 | 0.6% |
| sup | 0.0 | 0.0% |
| cmp | 0.0 | 0.0% |
| lvl | 0.0 | 0.0% |
| bench | 0.0 | 0.0% |

The output noise is set by the V-to-I converter's reference mirror (xma) and its copy into R1 (xmb1), mostly by their channel thermal noise, then flicker and induced gate noise. Both mirror devices are W/L = 48/16 at gm/ID 5.4 for that reason. The 10 pF at the buffer's input filters their noise current in R1 above 66 kHz, which took the total at fast from 91.8 to 79.6 uVrms.

![VSO noise density after the ramp with its main contributors, worst corner](noise_spectrum.png)

## Ramp core layout

![Ramp core layout: the capacitor array with its dummy ring at the top, below it the M4/M5/M7 row, the switch row and the M8 row on the left and R1 on the right, with the routing spines at the left edge](ramp_layout.png)

The ramp core is drawn by `make layout` from circuits/ramp.spice with the kit's PCells. It passes the kit's KLayout DRC deck with no error and matches its schematic in LVS. The sixteen 0.63 pF units of the array sit in a 4 x 4 block inside a ring of 20 dummy units, M4 (20 units), M5 (2 units) and M7 share one row of units in common centroid with a dummy at each end, and R1 is a row of 20 rppd units beside the transistor rows. Every row has a substrate tie strip along it (an NWell tie for M8).

| Parameter | tt | slow | fast | Unit | Source |
|---|---|---|---|---|---|
| Area | 60013 | | | um2 | layout |
| Size | 245.0 x 245.0 | | | um | layout, `make layout` |
| Capacitance on X, Y, D, VSO_INT | 194, 455, 27, 54 | | | fF | extracted, `signoff extract signoff/ramp.toml ramp` |
| 10-90% time of VSO_INT, core alone, 200 nA (0.56 to 1.04) | 0.869 | 1.006 | 0.754 | ms | extracted |
| Leakage at X, released core, no charge current | 0.93 | 41.7 | 319 | pA | extracted |
| Leakage at X over ICH at RANGE=0 and RANGE=1 | | | 0.159 and 0.637 | % | extracted |

The core alone is fed 200 nA of charge current and 5 uA of reference current by benches/ramp_core.sp through real source impedances, with VSO_INT loaded by a copy of the buffer's input transistor. Its reference current does not track R1, so the ramp time follows the resistor corner. Hot leakage at X is the largest current that the released core draws at X with no charge current while X is swept from 0.2 V to VDD - 0.55 V (benches/ramp_leak.sp, row core_leak_x at most 1% of the RANGE=1 charge current). The core-alone ramp time and the leakage are from `signoff sim signoff/ramp.toml ramp_leak ramp_core --corner tt,slow,fast --out build/leak` on the drawing with the two-unit multiplier diode (commit 34c569e), and the area from `make layout` on the same drawing. The open plate switch leaks from X into Y, which M4 multiplies by ten. The hot leakage is 319 pA against 165 pA on the drawing with one diode unit and ten mirror units, and it stays at 0.64% of the RANGE=1 charge current. Y carried 315 fF on that drawing, most of it the bottom plates' capacitance to the substrate.

The leakage at Y is not measured on its own, because Y is internal to the drawn core and a DC bench cannot hold it. Every leakage path at Y pulls it toward ground, against M5. During a ramp such a leakage is supplied by the capacitor and makes the ramp faster by N times its ratio to ICH, so its effect is inside the ramp rows at the fast corner on the extracted core.

## Open items

ngspice 45 can still stop with 'timestep too small' in the benches through the sequencer, from the way it retries a rejected step of a PSP103 device (doc/failures.md). The whole `.ci/run` took 2889 s on d47bafe, 1631 s on 4f16591 and 1270 s on 235e2a3, each on 8 cores, against its 30-minute aim; the last used 9479 s of CPU, so a run on 2 cores needs at least 79 minutes against its 100, and none has been timed. Both stand in signoff/pending with their figures. At the bottom of a VDD dip to 0 V the buffer's filtered well is pulled to 0 V while the first stage's nodes are left at about a PMOS threshold, a forward bias of up to 0.43 V with no supply present (doc/failures.md, Supply rejection of the buffer's input pair).
