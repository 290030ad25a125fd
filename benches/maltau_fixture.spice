* Bench surroundings of maltau: synapse stand-in, membrane, drivers

* SYNAPSE STAND-IN
* An nfet_01v8 sink at the far end of the column line. Its gate is the gate of
* a diode replica fed with the event current (ievent in volts per uA), gated by
* en (0 or 1, 0.5 ns edges). The sink's charge is measured through vsink.
.subckt synapse_line syn en ievent
xreplica rep rep 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
gcopy 0 rep ievent 0 1u
bgate gate 0 v = v(rep) * v(en)
xsink far gate sink_source 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsink sink_source 0 0
rline far syn 200
cnear syn 0 0.5p
cfar far 0 0.5p
.ends synapse_line

* MEMBRANE
* 2 pF with a 4 uS leak to 0.6 V, whose source has 1 kOhm of its own
.subckt membrane isyn
vmeter isyn mem 0
cmem mem 0 2p
rleak mem rest 250k
rsource rest rest_ideal 1k
vrest rest_ideal 0 0.6
.ends membrane

* REFERENCE VOLTAGE
.subckt reference vref
vsource vref_ideal 0 0.4
rsource vref_ideal vref 1k
.ends reference

* REFERENCE CURRENT
* 5 uA from a PMOS mirror on vdd, so the pin cannot be pushed past the supply
.subckt reference_current vdd ibias
xmirror ibias gate vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdiode gate gate vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
iset gate 0 5u
.ends reference_current

* HARNESS
* maltau with its surroundings. clock is the ideal clock, driven through 500 Ohm;
* bit0 to bit3 are 0 or 1 and become code levels of vdd through 1 kOhm.
.subckt harness vdd clock bit0 bit1 bit2 bit3 en ievent
xdut vdd 0 syn vref ibias clk code_0 code_1 code_2 code_3 vint isyn maltau
xiref vdd ibias reference_current
xref vref reference
xmembrane isyn membrane
xsynapse syn en ievent synapse_line
cmonitor vint 0 50f
rclock clock clk 500
bcode0 code0_ideal 0 v = v(vdd) * v(bit0)
bcode1 code1_ideal 0 v = v(vdd) * v(bit1)
bcode2 code2_ideal 0 v = v(vdd) * v(bit2)
bcode3 code3_ideal 0 v = v(vdd) * v(bit3)
rcode0 code0_ideal code_0 1k
rcode1 code1_ideal code_1 1k
rcode2 code2_ideal code_2 1k
rcode3 code3_ideal code_3 1k
.ends harness
