* bench sources and load around the himslope top level
* vbench supplies the bench's own parts, so the ip's vdd current can be read alone
.subckt fixture vref0 vref ibias vso vbench vss
rvref vref0 vref 5k
cvref vref vss 1p
iib vbench ibias 1u
rib vbench ibias 100meg
cib ibias vss 1p
cload vso vss 1p
xea vso vbench vss ea_load
.ends fixture
