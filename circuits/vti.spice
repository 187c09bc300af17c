.subckt vti vref ib iref1 iref2 iok rok fb fbg vdd vss

* bias reference, 1 uA from the bias block
xmb ib ib vdd vdd sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* op-amp input stage
* tail 2 uA; pair w=40u l=4u at gm/id 16 (gm/id table, l=4u, tt), large for offset and flicker
* loads are two long devices in series, so they add little offset
xmt tail ib vdd vdd sg13_hv_pmos w=8u l=4u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xmi1 mir fbg tail tail sg13_hv_pmos w=40u l=4u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
xmi2 out1 vref tail tail sg13_hv_pmos w=40u l=4u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
xml1a mir mir mid1 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xml1b mid1 mir vss vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xml2a out1 mir mid2 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xml2b mid2 mir vss vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* op-amp output stage, 2 uA
* rz of 10 units (120 kOhm) and 3 pF of cc put the zero past the unity-gain frequency
xm6a gate out1 mid6 vss sg13_hv_nmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm6b mid6 out1 vss vss sg13_hv_nmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm7 gate ib vdd vdd sg13_hv_pmos w=8u l=4u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xrz1 out1 rz1 vss rppd w=1u l=46.45u
xrz2 rz1 rz2 vss rppd w=1u l=46.45u
xrz3 rz2 rz3 vss rppd w=1u l=46.45u
xrz4 rz3 rz4 vss rppd w=1u l=46.45u
xrz5 rz4 rz5 vss rppd w=1u l=46.45u
xrz6 rz5 rz6 vss rppd w=1u l=46.45u
xrz7 rz6 rz7 vss rppd w=1u l=46.45u
xrz8 rz7 rz8 vss rppd w=1u l=46.45u
xrz9 rz8 rz9 vss rppd w=1u l=46.45u
xrz10 rz9 cz vss rppd w=1u l=46.45u
xcc cz gate cap_cmim w=44.7u l=44.7u

* follower and rref
* 5 uA at gm/id 18 (gm/id table, l=1u, tt) keeps the follower source near vref
* rref is 10 units of 12 kOhm
xmf drain gate fb vss sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u
xr1 fb ref1 vss rppd w=1u l=46.45u
xr2 ref1 ref2 vss rppd w=1u l=46.45u
xr3 ref2 ref3 vss rppd w=1u l=46.45u
xr4 ref3 ref4 vss rppd w=1u l=46.45u
xr5 ref4 ref5 vss rppd w=1u l=46.45u
xr6 ref5 ref6 vss rppd w=1u l=46.45u
xr7 ref6 ref7 vss rppd w=1u l=46.45u
xr8 ref7 ref8 vss rppd w=1u l=46.45u
xr9 ref8 ref9 vss rppd w=1u l=46.45u
xr10 ref9 vss vss rppd w=1u l=46.45u

* reference mirror, wide-swing cascode
* mirror devices w=48u l=16u at gm/id 5.4 (gm/id table, l=16u, tt): xma and xmb1 set most of the output
* noise, and the lower gm and larger area cut it by 13% against l=8u; 4 units (48 kOhm) between the
* gates bias the cascodes, leaving 0.54 V across each mirror device at tt
xma sa gp vdd vdd sg13_hv_pmos w=48u l=16u ng=6 as=10.88p ad=8.16p ps=66.72u pd=50.04u
xmac gp drain sa sa sg13_hv_pmos w=32u l=1u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u
xrs1 gp rs1 vss rppd w=1u l=46.45u
xrs2 rs1 rs2 vss rppd w=1u l=46.45u
xrs3 rs2 rs3 vss rppd w=1u l=46.45u
xrs4 rs3 drain vss rppd w=1u l=46.45u
xmb1 sb1 gp vdd vdd sg13_hv_pmos w=48u l=16u ng=6 as=10.88p ad=8.16p ps=66.72u pd=50.04u
xmbc1 iref1 drain sb1 sb1 sg13_hv_pmos w=32u l=1u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u
xmb2 sb2 gp vdd vdd sg13_hv_pmos w=48u l=16u ng=6 as=10.88p ad=8.16p ps=66.72u pd=50.04u
xmbc2 iref2 drain sb2 sb2 sg13_hv_pmos w=32u l=1u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u
xmk iok gp vdd vdd sg13_hv_pmos w=4.8u l=16u as=1.632p ad=1.632p ps=10.28u pd=10.28u

* supply rejection of the mirror
* gp and drain follow vdd, so their capacitance to ground adds to the diode side's current and every
* copy repeats it. xdf (as xmf) and xds1 to xds4 (as the rs string) repeat the device part of that
* capacitance on sb1, so the copy into d loses the same current at every corner. xcf offsets the wire
* and cascode part from vdd into fb, ahead of the mirror's pole like the loss itself. 7.8 um nulls
* the path at tt
xdf sb1 vss vss vss sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u
xds1 sb1 ds1 vss rppd w=1u l=46.45u
xds2 ds1 ds2 vss rppd w=1u l=46.45u
xds3 ds2 ds3 vss rppd w=1u l=46.45u
xds4 ds3 sb1 vss rppd w=1u l=46.45u
xcf fb vdd cap_cmim w=7.8u l=7.8u

* reference ok flag
* xmk is a tenth of a mirror device (0.5 uA) against the 0.4 uA sink, so iok rises only once
* iref is above 80% of its value
* inverters at minimum size: they only drive the reset gate in lvl
xmn1 okb iok vss vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp1 okb iok vdd vdd sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn2 rok okb vss vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp2 rok okb vdd vdd sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u


* wire loads
xwtail tail vss cparasitic c=10f
xwout1 out1 vss cparasitic c=5f
xwgate gate vss cparasitic c=10f
xwfb fb vss cparasitic c=10f
xwgp gp vss cparasitic c=30f
xwdrain drain vss cparasitic c=30f
.ends vti
