himslope model bench: output noise of the verilog-a model after the ramp
.include @HEADER@
.include @ROOT@/benches/ea_load.inc

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
ven en 0 dc {vddl} ac 0
vrange range 0 0
cload vso 0 1p
xea vso vdd 0 ea_load
nmodel en range vso vddl vdd 0 hsmodel
@MODEL@

.control
pre_osdi @OSDI@
set num_threads=1
op
let value = v(vso)
echo "model_vso_v = $&value"
noise v(vso) ven dec 20 5 200k
setplot noise1
write model_noise.raw onoise_spectrum
.endc
.end
