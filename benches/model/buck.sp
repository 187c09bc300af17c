himslope model bench: the verilog-a model as the reference of an averaged buck, with restarts
.include @HEADER@
.include @ROOT@/benches/model/buck.inc

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* starts and restarts, each after 500 us of en low so the output is empty:
* range 0 from rest, after settling and mid-ramp, then range 1 from rest and after settling
ven en0 0 pwl(0 0 20u 0 20.01u {vddl}
+ 1.6m {vddl} 1.60001m 0 2.1m 0 2.10001m {vddl}
+ 2.6m {vddl} 2.60001m 0 3.1m 0 3.10001m {vddl}
+ 4.6m {vddl} 4.60001m 0 5.1m 0 5.10001m {vddl}
+ 10.3m {vddl} 10.30001m 0 10.8m 0 10.80001m {vddl})
ren en0 en 1k
cen en 0 100f
vrange range0 0 pwl(0 0 4.8m 0 4.80001m {vddl})
rrange range0 range 1k
crange range 0 100f

nmodel en range vso vddl vdd 0 hsmodel
@MODEL@
cvso vso 0 1p

* the controller is enabled at the ramp core's release, the reset hold after each en rise, so its
* amplifier never regulates the 3 mV floor of vso before the ramp starts; it is off from each en fall
.param hold=@HOLD@
venb enb 0 pwl(0 0 {20u + hold} 0 {20.01u + hold} 1
+ 1.6m 1 1.60001m 0 {2.1m + hold} 0 {2.10001m + hold} 1
+ 2.6m 1 2.60001m 0 {3.1m + hold} 0 {3.10001m + hold} 1
+ 4.6m 1 4.60001m 0 {5.1m + hold} 0 {5.10001m + hold} 1
+ 10.3m 1 10.30001m 0 {10.8m + hold} 0 {10.80001m + hold} 1)
xbuck vso enb out out il buck

.control
pre_osdi @OSDI@
set num_threads=1
save v(vso) v(en) v(range) v(out) v(il)
tran 1u 17m 0 1u
write buck.raw v(vso) v(en) v(range) v(out) v(il)
.endc
.end
