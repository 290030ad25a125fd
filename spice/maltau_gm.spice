.subckt maltau_gm vdd vss vint vref isyn nbias ncas pbias pcas

* INPUT PAIR
* Native devices keep the sources near the gates, so vint can go down to 0.35 V.
* W=40 keeps VGS near 40 mV at 8 uA at slow_cold (0.2 uA/um, gm/ID 24)
xin fold_in vint source_in vss sky130_fd_pr__nfet_03v3_nvt w=40 l=0.8 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xref fold_ref vref source_ref vss sky130_fd_pr__nfet_03v3_nvt w=40 l=0.8 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* DEGENERATION
* The sources follow the gates with a gain of about 0.85 (body effect). 412 kOhm
* then carries 2 uA/V, and the 1:1 mirror of the difference of both sides gives 4 uS.
xdeg1 source_in deg1 vss sky130_fd_pr__res_high_po w=0.35 l=103
xdeg2 deg1 deg2 vss sky130_fd_pr__res_high_po w=0.35 l=103
xdeg3 deg2 deg3 vss sky130_fd_pr__res_high_po w=0.35 l=103
xdeg4 deg3 source_ref vss sky130_fd_pr__res_high_po w=0.35 l=103

* TAIL BIAS
* Tails at the nbias density keep only 25 to 45 mV above vdsat under their
* cascodes, so a local line runs them at a quarter of that density.
* 2.5 uA from the pbias unit density
xtail_feed tail_feed pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtail_feedc tail_gate pcas tail_feed vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 0.31 uA/um
xtail_diode tail_gate tail_gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* TAILS
* 8 uA at the tail_gate density
xtail_in tail_in tail_gate vss vss sky130_fd_pr__nfet_01v8 w=25.6 l=2 nf=2 ad=3.712 as=7.424 pd=26.18 ps=52.36
xtail_ref tail_ref tail_gate vss vss sky130_fd_pr__nfet_01v8 w=25.6 l=2 nf=2 ad=3.712 as=7.424 pd=26.18 ps=52.36
* The input source swings 0.55 V, so the tails are cascoded. W=9.6 splits the
* headroom at vint = 0.35 V between sink and cascode.
xtailc_in source_in ncas tail_in vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.5 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36
xtailc_ref source_ref ncas tail_ref vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.5 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36

* FOLDING SOURCES
* 12 uA at the pbias unit density, so each folded branch carries 4 uA plus or minus the signal
xfold_in fold_in pbias vdd vdd sky130_fd_pr__pfet_01v8 w=28.8 l=2 nf=2 ad=4.176 as=8.352 pd=29.38 ps=58.76
xfold_ref fold_ref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=28.8 l=2 nf=2 ad=4.176 as=8.352 pd=29.38 ps=58.76
* 4 uA at twice the pcas unit density. Narrow cascodes load the sum and mirror
* nodes less, which pays for the slower mirror below. The folding sources keep
* about 60 mV above vdsat at slow_cold.
xfoldc_in sum pcas fold_in vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.5 ad=1.392 as=1.392 pd=10.18 ps=10.18
xfoldc_ref mirror pcas fold_ref vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.5 ad=1.392 as=1.392 pd=10.18 ps=10.18

* NMOS MIRROR
* The mirror mismatch sets most of the rest current of isyn. A larger area also
* loads the mirror node, so W/L 1.2/0.8 lowers gm/ID instead (12 rather than 17)
* and gives up some settling time for the smaller error.
xmirror_in mirror_tail_in mirror vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.8 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmirror_out mirror_tail_out mirror vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.8 ad=0.348 as=0.348 pd=2.98 ps=2.98
* 4 uA at the ncas unit density
xmirrorc_in mirror ncas mirror_tail_in vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirrorc_out sum ncas mirror_tail_out vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT MIRROR
* Short devices keep the sum node fast, vdsat 0.12 V at 2.2 uA and slow_cold
xdiode diode_drain sum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xout out_drain sum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* A diode cascode narrower than the output's keeps the sum loop damped. It leaves
* the diode 16 to 32 mV less VDS than the output device, which the measured INL
* includes. Any narrower and the diode reaches triode at full scale with the
* standing current, 1.62 V and low resistors.
xdiodec sum casc diode_drain vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* vdsat 0.09 V at 2.2 uA and slow_cold
xoutc isyn casc out_drain vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* STANDING CURRENT
* Without it the mirror carries nothing at rest, and a small event starts in its
* slow, low-gm knee. 0.37 to 0.46 uA is drawn from the sum node and sunk again
* at isyn, so isyn stays linear down to that much below its rest.
* 1.6 um at the tail_gate density, a copy on each side
xstand_sum stand_sum tail_gate vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78
xstand_out stand_out tail_gate vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78
* Cascodes hold both sinks at the same VDS whatever the membrane. Narrow ones
* leave 18 mV above vdsat with the membrane at 0.3 V and fast_hot.
xstandc_sum sum ncas stand_sum vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18
xstandc_out isyn ncas stand_out vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18

* OUTPUT CASCODE BIAS
* The pcas line would leave the output source about 0.28 V at slow_cold, too much
* for a membrane at 1.3 V, so a dense local diode (2.5 uA/um at L=2) leaves it 0.18 V.
xcasc casc casc vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 1.25 uA at the nbias unit density
xcasc_sink casc nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 100 fF holds casc against the cascode gate coupling, which rang the output
xcasc_cap casc vdd sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

.ends maltau_gm
