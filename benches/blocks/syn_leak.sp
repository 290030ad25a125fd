maltau rest shift against DC current into syn, with a column of off synapses
.include spice/maltau_bias.spice
.include spice/maltau_ota.spice
.include spice/maltau_bank.spice
.include spice/maltau_clkgen.spice
.include spice/maltau_gm.spice
.include spice/maltau_core.spice
.include spice/maltau.spice
.include benches/maltau_fixture.spice

.param clock=100e6 code=1 step=10n
.param periods=100
.param change={1.5u + periods / clock}

* SUPPLY, REFERENCES, CLOCK
vsupply vdd 0 pwl(0 0 200n {vdd})
xiref vdd ibias reference_current
xref vref reference
vclock clock 0 pulse(0 {vdd} 200n 0.2n 0.2n {0.5 / clock - 0.2n} {1 / clock})
rclock clock clk 500

* CODE
.param code_bit0={floor(code/1) - 2*floor(code/2)} code_bit1={floor(code/2) - 2*floor(code/4)}
.param code_bit2={floor(code/4) - 2*floor(code/8)} code_bit3={floor(code/8) - 2*floor(code/16)}
bcode0 code0_ideal 0 v = v(vdd) * {code_bit0}
bcode1 code1_ideal 0 v = v(vdd) * {code_bit1}
bcode2 code2_ideal 0 v = v(vdd) * {code_bit2}
bcode3 code3_ideal 0 v = v(vdd) * {code_bit3}
rcode0 code0_ideal code_0 1k
rcode1 code1_ideal code_1 1k
rcode2 code2_ideal code_2 1k
rcode3 code3_ideal code_3 1k

xdut vdd 0 syn vref ibias clk code_0 code_1 code_2 code_3 vint isyn maltau
xmembrane isyn membrane
cmonitor vint 0 50f

* COLUMN
* 256 off synapse sinks of the stand-in's size (4/0.5 um), drawn as one device of
* their whole width and drain junction, so the column leaks as a real one at 85 C
rline syn far 200
cnear syn 0 0.5p
cfar far 0 0.5p
vcolumn far column 0
xcolumn column 0 0 0 sky130_fd_pr__nfet_01v8 w=1024 l=0.5 nf=256 ad=297 as=297 pd=2196 ps=2196

* DC STEP
* Bench only. step (into the column line) from change on
vstep far step 0
ileak step 0 pwl(0 0 {change} 0 {change + 1n} {step})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vint) v(xref.vref_ideal) v(xdut.phi1) i(vcolumn) i(vstep)

* codes 1 and 15 at 100 and 12.5 MHz, 100 periods before the step and 100 after;
* each step moves the rest by 13 to 20 mV
alterparam clock=100e6
alterparam code=1
alterparam step=40n
reset
tran 1n 3.5u
wrdata leak_code1_100mhz.txt v(vint) v(xref.vref_ideal) v(xdut.phi1) i(vcolumn) i(vstep)

alterparam code=15
alterparam step=400n
reset
tran 1n 3.5u
wrdata leak_code15_100mhz.txt v(vint) v(xref.vref_ideal) v(xdut.phi1) i(vcolumn) i(vstep)

alterparam clock=12.5e6
alterparam code=1
alterparam step=5n
reset
tran 1n 17.5u
wrdata leak_code1_12p5mhz.txt v(vint) v(xref.vref_ideal) v(xdut.phi1) i(vcolumn) i(vstep)

alterparam code=15
alterparam step=50n
reset
tran 1n 17.5u
wrdata leak_code15_12p5mhz.txt v(vint) v(xref.vref_ideal) v(xdut.phi1) i(vcolumn) i(vstep)
.endc
.end
