himslope model bench: fresh start of the verilog-a model
.include @HEADER@
.include @ROOT@/benches/ea_load.inc
.include @ROOT@/benches/fixture.inc

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vddl vddl 0 {vddl}
vref0 vref0 0 0.6
ven en0 0 pwl(0 0 20u 0 20.01u {vddl})
ren en0 en 1k
vrange range0 0 @RANGE@
rrange range0 range 1k

xfix vref0 vref ibias vso ss_done 0 en range vbench 0 fixture
rbias ibias 0 1meg
nmodel en range vso vddl vdd 0 hsmodel
@MODEL@

.control
pre_osdi @OSDI@
set num_threads=1
save v(vso) v(en)
tran 1u @TSTOP@ 0 @TMAX@
write @RAW@ v(vso) v(en)
.endc
.end
