himslope model bench: settled state and output noise of the whole circuit
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/ea_load.inc
.include @ROOT@/benches/fixture.inc

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vddl vddl 0 {vddl}
vref0 vref0 0 dc 0.6 ac 1
ven en0 0 {vddl}
ren en0 en 1k
vrange range0 0 0
rrange range0 range 1k

xfix vref0 vref ibias vso ss_done ready en range vbench 0 fixture
@TOP@

.control
set num_threads=1
* the default solver, since klu breaks .noise
op
if v(xdut.x) < 1.8
  echo "noise: x is not at the top of its range, so this is no settled state"
  quit 1
end
let value = v(vso)
echo "vso_v = $&value"
let value = v(xdut.vso_int)
echo "vso_int_v = $&value"
noise v(vso) vref0 dec 20 5 200k
setplot noise1
write noise.raw onoise_spectrum

* the floor of vso while the core is held in reset, from a transient, since latches need not settle in op
alter ven dc = 0
tran 0.5u 40u
let floor = -1
meas tran floor avg v(vso) from=30u to=40u
if floor < 0
  echo "noise: no vso floor with en low"
  quit 1
end
echo "vso_floor_v = $&floor"
.endc
.end
