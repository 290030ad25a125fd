maltau train_small: the main_corners train with every weight a tenth, against the equation
.include spice/maltau_bias.spice
.include spice/maltau_ota.spice
.include spice/maltau_bank.spice
.include spice/maltau_clkgen.spice
.include spice/maltau_gm.spice
.include spice/maltau_core.spice
.include spice/maltau.spice
.include benches/maltau_fixture.spice

* The sparse solver, for speed. Its figures matched the default solver's at tt.
.options klu

.param events=1

vsupply vdd 0 pwl(0 0 200n {vdd})
xh vdd clock bit0 bit1 bit2 bit3 en ievent harness

* CLOCK AND CODE
* code 15 settles the rest quickly after power-up, then code 4 from 0.8 us
vclock clock 0 pulse(0 {vdd} 200n 0.2n 0.2n 4.8n 10n)
vbit0 bit0 0 pwl(0 1 800n 1 801n 0)
vbit1 bit1 0 pwl(0 1 800n 1 801n 0)
vbit2 bit2 0 1
vbit3 bit3 0 pwl(0 1 800n 1 801n 0)

* EVENTS
* The times of the main_corners train, weights in uA. The second run holds en low,
* and its isyn is the rest that still settles after the code change.
vpattern pattern 0 pwl(0 0  913.7n 0 914.2n 1 923.7n 1 924.2n 0  1047.9n 0 1048.4n 1 1057.9n 1 1058.4n 0
+ 1188.2n 0 1188.7n 1 1198.2n 1 1198.7n 0  1262.6n 0 1263.1n 1 1272.6n 1 1273.1n 0  1456.1n 0 1456.6n 1 1466.1n 1 1466.6n 0
+ 1703.3n 0 1703.8n 1 1713.3n 1 1713.8n 0  1791.4n 0 1791.9n 1 1801.4n 1 1801.9n 0  2034.9n 0 2035.4n 1 2044.9n 1 2045.4n 0)
ben en 0 v = {events} * v(pattern)
vevent ievent 0 pwl(0 3  1032.9n 3 1033.9n 4  1173.2n 4 1174.2n 1  1247.6n 1 1248.6n 2.5
+ 1441.1n 2.5 1442.1n 0.4  1688.3n 0.4 1689.3n 3.5  1776.4n 3.5 1777.4n 4  2019.9n 4 2020.9n 1.2)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xh.vint) v(xh.xdut.phi1) v(en) v(xh.code_0) v(xh.code_1) v(xh.code_2) v(xh.code_3) @v.xh.xsynapse.vsink[i] @v.xh.xmembrane.vmeter[i]
tran 1n 3.2u
wrdata train_small.txt v(xh.vint) v(xh.xdut.phi1) v(en) v(xh.code_0) v(xh.code_1) v(xh.code_2) v(xh.code_3) @v.xh.xsynapse.vsink[i] @v.xh.xmembrane.vmeter[i]

* reset drops the saved device currents, so they are saved again
alterparam events=0
reset
save v(xh.vint) v(xh.xdut.phi1) v(en) v(xh.code_0) v(xh.code_1) v(xh.code_2) v(xh.code_3) @v.xh.xsynapse.vsink[i] @v.xh.xmembrane.vmeter[i]
tran 1n 3.2u
wrdata train_small_rest.txt v(xh.vint) v(xh.xdut.phi1) v(en) v(xh.code_0) v(xh.code_1) v(xh.code_2) v(xh.code_3) @v.xh.xsynapse.vsink[i] @v.xh.xmembrane.vmeter[i]
.endc
.end
