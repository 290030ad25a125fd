* maltau_bias: wide-swing cascode bias from a 5 uA reference
*
* Unit devices for every block that takes these lines
*   nbias/ncas: nfet_01v8 W=4 L=2 sink under an nfet_01v8 W=4 L=0.5 cascode, 5 uA
*   pbias/pcas: pfet_01v8 W=12 L=2 source under a pfet_01v8 W=12 L=0.5 cascode, 5 uA
* Scale current by width at the same L. Sink drains sit near 0.17 V, source drains
* near vdd - 0.25 V.

.subckt maltau_bias vdd vss ibias nbias ncas pbias pcas

* REFERENCE INPUT
* gate taken above the cascode, so the diode sees the same VDS as every mirrored sink
xm1 ibias ncas n1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 n1 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
rshort ibias nbias sky130_fd_pr__res_generic_m1 w=0.5 l=0.5

* PMOS LINE
xm3 n3 ncas n2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 n2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5 n3 pcas p1 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm6 p1 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
rshortp n3 pbias sky130_fd_pr__res_generic_m1 w=0.5 l=0.5

* PMOS CASCODE LINE
* W/L a quarter of the unit, so pcas sits one overdrive below the unit's gate
xm7 pcas nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm8 pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* NMOS CASCODE LINE
xm9 ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm10 ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* START-UP
* Every branch above hangs on ncas, so the mirror has a stable state with no current.
* While ncas is low, sense stays high and the kicker pulls pbias down, which feeds the
* ncas diode. Once ncas is up the sense device holds the kicker off, for 0.3 uA.
xm11 sense vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm12 sense ncas vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm13 n3 sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
* lines run about 150 um to the OTA and the transconductor
cw1 nbias vss 15f
cw2 ncas vss 15f
cw3 pbias vss 15f
cw4 pcas vss 15f

.ends maltau_bias
