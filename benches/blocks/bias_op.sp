maltau_bias operating point with a cascoded unit sink and source
.include spice/maltau_bias.spice
vdd vdd 0 {vdd}
ib vdd ibias 5u
xb vdd 0 ibias nbias ncas pbias pcas maltau_bias
xt1 t1 nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
xt2 t2 ncas t1 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.2 as=1.2 pd=8.6 ps=8.6
vt2 t2 0 0.4
xt3 t3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.5 as=3.5 pd=24.6 ps=24.6
xt4 t4 pcas t3 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.5 as=3.5 pd=24.6 ps=24.6
vt4 t4 0 {vdd-0.4}
.control
op
print v(ibias) v(pbias) v(pcas) v(ncas) v(t1) v(t3) i(vt2) i(vt4) i(vdd)
.endc
.end
