* vbench supplies the bench's own parts, so the ip's vdd current can be read alone
.subckt fixture vref0 vref ibias vso done ready en range vbench vss
rvref vref0 vref 5k
cvref vref vss 1p
* 1 uA that falls away as the source runs out of headroom, as a cascoded pmos source does;
* an ideal source would push its current into ibias while vbench is still at 0 in the power-up benches
biib vbench ibias i = 1u * (1 - exp(-max(v(vbench, ibias), 0) / 0.1))
rib vbench ibias 100meg
cib ibias vss 1p
cload vso vss 1p
xea vso vbench vss ea_load

* sequencer inputs and their wires
cdone done vss 20f
cready ready vss 20f

* en and range inputs of the level shifters, driven through 1 kOhm by the decks or by the sequencer
cen en vss 100f
crange range vss 100f
.ends fixture
