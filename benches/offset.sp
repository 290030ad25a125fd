maltau offset: rest of vint at codes 15 down to 1, 100 MHz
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

vsupply vdd 0 pwl(0 0 200n {vdd})
xh vdd clock bit0 bit1 bit2 bit3 en ievent harness
vclock clock 0 pulse(0 {vdd} 200n 0.2n 0.2n 4.8n 10n)
ven en 0 0
vevent ievent 0 0

* CODE
* 15 until 0.88 us, then each code for half its tau (at least 8 cycles) down to 1
vbit0 bit0 0 pwl(0 1  880n 1 881n 0  960n 0 961n 1  1040n 1 1041n 0  1120n 0 1121n 1  1200n 1 1201n 0
+ 1280n 0 1281n 1  1370n 1 1371n 0  1470n 0 1471n 1  1590n 1 1591n 0  1730n 0 1731n 1  1890n 1 1891n 0
+ 2090n 0 2091n 1  2360n 1 2361n 0  2760n 0 2761n 1)
vbit1 bit1 0 pwl(0 1  960n 1 961n 0  1120n 0 1121n 1  1280n 1 1281n 0  1470n 0 1471n 1  1730n 1 1731n 0
+ 2090n 0 2091n 1  2760n 1 2761n 0)
vbit2 bit2 0 pwl(0 1  1120n 1 1121n 0  1470n 0 1471n 1  2090n 1 2091n 0)
vbit3 bit3 0 pwl(0 1  1470n 1 1471n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xh.vint) v(xh.xref.vref_ideal) v(xh.xdut.phi1) v(xh.code_0) v(xh.code_1) v(xh.code_2) v(xh.code_3)
tran 1n 3.56u
wrdata offset.txt v(xh.vint) v(xh.xref.vref_ideal) v(xh.xdut.phi1) v(xh.code_0) v(xh.code_1) v(xh.code_2) v(xh.code_3)
.endc
.end
