* maltau_ota: folded-cascode OTA of the integrator

.subckt maltau_ota vdd vss inp inn out nbias ncas pbias pcas

* TAIL
* 18 unit sources of the pbias line, 90 uA
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=216 l=2 nf=18 ad=31.32 as=34.8 pd=221.2 ps=245.8
* unit density, so pcas leaves the tail source 0.25 V
xtailc cs pcas tail vdd sky130_fd_pr__pfet_01v8 w=216 l=0.5 nf=18 ad=31.32 as=34.8 pd=221.2 ps=245.8

* INPUT PAIR
* Each half sits in its own n-well tied to cs. W x L = 240 um^2 keeps the pair at 1 mV sigma,
* and L = 1 halves its gds on the folding nodes against L = 0.5 at gm/ID near 15.
xinp fa inp cs cs sky130_fd_pr__pfet_01v8_lvt w=240 l=1 nf=12 ad=34.8 as=40.6 pd=243.5 ps=284.1
xinn fb inn cs cs sky130_fd_pr__pfet_01v8_lvt w=240 l=1 nf=12 ad=34.8 as=40.6 pd=243.5 ps=284.1

* SINKS
* 17 unit sinks of the nbias line, about 95 uA at 0.23 V drain
xsinka fa nbias vss vss sky130_fd_pr__nfet_01v8 w=68 l=2 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.7
xsinkb fb nbias vss vss sky130_fd_pr__nfet_01v8 w=68 l=2 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.7

* NMOS CASCODES
* At 0.8 uA/um, so ncas leaves the sinks about 50 mV above VDSAT at slow_cold.
* Kept small because their gate capacitance sets the folding-node pole, which cost
* 5 degrees of margin at fast_hot with 208/0.75 devices.
xcasa mg ncas fa vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=4 ad=9.28 as=11.6 pd=66.32 ps=82.9
xcasb out ncas fb vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=4 ad=9.28 as=11.6 pd=66.32 ps=82.9

* MIRROR LOAD
* short L for a mirror pole above 300 MHz, W x L = 16 um^2 for 1.7 mV input-referred
xmira ma mg vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xmirb mb mg vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* about the unit density at 50 uA, so pcas leaves the mirror 0.27 V of VSD
xmca mg pcas ma vdd sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
xmcb out pcas mb vdd sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9

* COMPENSATION
* 200 fF on the output lowers the loop crossover at fast_hot from 47 to 41 MHz, which
* raises the phase margin there from 69.5 to 72.0 degrees (loop bench, schematic core).
xcomp0 out vss sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcomp1 out vss sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcomp2 out vss sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcomp3 out vss sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcomp4 out vss sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcomp5 out vss sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcomp6 out vss sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcomp7 out vss sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcomp8 out vss sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcomp9 out vss sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01

.ends maltau_ota
