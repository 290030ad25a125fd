maltau tau: decays at codes 15, 4 and 1 at 100 MHz
.include spice/maltau_core.spice
.include spice/maltau.spice
.include benches/maltau_fixture.spice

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
* five of 32 uA at code 15, two of 38 uA at code 4, five of 32 uA at code 1
vevent ievent 0 pwl(0 32 1.55u 32 1.56u 38 3.35u 38 3.36u 32)
ven en 0 pwl(0 0
+ 800.0n 0 800.5n 1 810.0n 1 810.5n 0  820.0n 0 820.5n 1 830.0n 1 830.5n 0
+ 840.0n 0 840.5n 1 850.0n 1 850.5n 0  860.0n 0 860.5n 1 870.0n 1 870.5n 0
+ 880.0n 0 880.5n 1 890.0n 1 890.5n 0
+ 1600.0n 0 1600.5n 1 1610.0n 1 1610.5n 0  1620.0n 0 1620.5n 1 1630.0n 1 1630.5n 0
+ 3400.0n 0 3400.5n 1 3410.0n 1 3410.5n 0  3420.0n 0 3420.5n 1 3430.0n 1 3430.5n 0
+ 3440.0n 0 3440.5n 1 3450.0n 1 3450.5n 0  3460.0n 0 3460.5n 1 3470.0n 1 3470.5n 0
+ 3480.0n 0 3480.5n 1 3490.0n 1 3490.5n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xh.vint) v(xh.vref) v(xh.xdut.phi1) v(en) v(xh.code_0) v(xh.code_1) v(xh.code_2) v(xh.code_3)
tran 1n 7.3u
wrdata tau.txt v(xh.vint) v(xh.vref) v(xh.xdut.phi1) v(en) v(xh.code_0) v(xh.code_1) v(xh.code_2) v(xh.code_3)
.endc
.end
