maltau tau: decays at codes 15, 4 and 1 at 100 MHz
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

* CLOCK
* 100 MHz with 0.2 ns edges from the end of the ramp
vclock clock 0 pulse(0 {vdd} 200n 0.2n 0.2n 4.8n 10n)

* CODE
* 15 until 1.5 us, 4 until 3.3 us, then 1
vbit0 bit0 0 pwl(0 1 1.5u 1 1.501u 0 3.3u 0 3.301u 1)
vbit1 bit1 0 pwl(0 1 1.5u 1 1.501u 0)
vbit2 bit2 0 pwl(0 1 3.3u 1 3.301u 0)
vbit3 bit3 0 pwl(0 1 1.5u 1 1.501u 0)

* EVENTS
* Six of 38 uA 11 ns apart at code 15, two of 40 uA at code 4 and five of 38 uA at
* code 1. Code 15 and code 1 start near 400 mV at the high MIM corner and stay
* under 600 mV at the low one.
vevent ievent 0 pwl(0 38 1.55u 38 1.56u 40 3.35u 40 3.36u 38)
ven en 0 pwl(
+ 0 0  800.0n 0 800.5n 1 810.0n 1 810.5n 0  811.0n 0 811.5n 1 821.0n 1 821.5n 0
+ 822.0n 0 822.5n 1 832.0n 1 832.5n 0  833.0n 0 833.5n 1 843.0n 1 843.5n 0  844.0n 0 844.5n 1 854.0n 1 854.5n 0
+ 855.0n 0 855.5n 1 865.0n 1 865.5n 0  1600.0n 0 1600.5n 1 1610.0n 1 1610.5n 0  1611.0n 0 1611.5n 1 1621.0n 1 1621.5n 0
+ 3400.0n 0 3400.5n 1 3410.0n 1 3410.5n 0  3411.0n 0 3411.5n 1 3421.0n 1 3421.5n 0  3422.0n 0 3422.5n 1 3432.0n 1 3432.5n 0
+ 3433.0n 0 3433.5n 1 3443.0n 1 3443.5n 0  3444.0n 0 3444.5n 1 3454.0n 1 3454.5n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xh.vint) v(xh.xref.vref_ideal) v(xh.xdut.phi1) v(en) v(xh.code_0) v(xh.code_1) v(xh.code_2) v(xh.code_3)
tran 1n 8u
wrdata tau.txt v(xh.vint) v(xh.xref.vref_ideal) v(xh.xdut.phi1) v(en) v(xh.code_0) v(xh.code_1) v(xh.code_2) v(xh.code_3)
.endc
.end
