* averaged buck, 24 V to 3.3 V, 22 uH, 22 uF, 500 kHz, current mode with type II compensation
* ref is the error amplifier's reference, enb the controller's enable (0 to 1 V), sense the divider's
* top (the output, or the far side of an injection source), il the inductor current in A as a voltage
.subckt buck ref enb out sense il
.param vin=24 lval=22u dcr=30m cval=22u esr=5m rload=3.3

* divider, 3.3 V to 1.2 V
rtop sense fb 21k
rbot fb 0 12k

* transconductance amplifier, 0.5 mA/V limited to 50 uA, with 94 dB of dc gain
bea 0 comp i = 50e-6 * tanh(0.5e-3 * (v(ref) - v(fb)) / 50e-6)
rea comp 0 100meg

* type II network: crossover near 6 kHz, zero at 1.6 kHz, high-frequency pole at 60 kHz
* a 24 kHz crossover turned the 6 mV step of vso at release into a dip of the inductor current
rc comp cz 1.2k
cc cz 0 82n
chf comp 0 2.2n
* comp and the zero capacitor are held at the zero-current level while the controller is off,
* so a start has no dead zone to wind up through; comp stays within 0 to 2.5 V
bcr comp 0 i = (1 - v(enb)) * (v(comp) - 0.5) / 100
bcz cz 0 i = (1 - v(enb)) * (v(cz) - 0.5) / 100
bcl comp 0 i = (v(comp) > 2.5 ? (v(comp) - 2.5) / 10 : 0) + (v(comp) < 0 ? v(comp) / 10 : 0)

* current command, 4 A/V above 0.5 V of comp
bic ic 0 v = 4 * max(v(comp) - 0.5, 0)

* duty cycle: output over input, plus an inner current loop of about 100 kHz
* (0.58 /A with 22 uH and 24 V gives a time constant of 1.6 us)
bsw sw 0 v = v(enb) * min(max(v(out) / {vin} + 0.58 * (v(ic) - v(il)), 0), 0.9) * {vin}

* inductor as an integrator node, 1 V per A, with diode emulation: the current never goes negative
cil il 0 {lval}
bil 0 il i = (v(sw) - v(out) - {dcr} * v(il)) >= 0 ? (v(sw) - v(out) - {dcr} * v(il))
+ : (v(sw) - v(out) - {dcr} * v(il)) * max(min(v(il) / 1e-3, 1), 0)

* output capacitor, load, and the discharge switch that empties the output while the controller is off
bout 0 out i = v(il)
cout out esr {cval}
resr esr 0 {esr}
rload out 0 {rload}
bdis out 0 i = (1 - v(enb)) * v(out) / 10
.ends buck
