maltau overload: eight maximum-weight events past the swing, then the recovery, code 4, 100 MHz
.include spice/maltau_bias.spice
.include spice/maltau_ota.spice
.include spice/maltau_bank.spice
.include spice/maltau_clkgen.spice
.include spice/maltau_gm.spice
.include spice/maltau_core.spice
.include spice/maltau.spice
.include benches/maltau_fixture.spice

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
* One 40 uA event at 0.9 us gives the reference step and tau, and its decay is down
* to about 2 mV when the overload starts at 2.6 us. The overload is eight 40 uA events
* 11 ns apart, 3.2 pC or twice the linear swing. At 11 ns each pulse keeps its own
* window in en, the sink is on for 91 % of the train, and the pulse edges slide
* across both clock phases.
vevent ievent 0 40
ven en 0 pwl(0 0  900.0n 0 900.5n 1 910.0n 1 910.5n 0
+ 2600.0n 0 2600.5n 1 2610.0n 1 2610.5n 0  2611.0n 0 2611.5n 1 2621.0n 1 2621.5n 0
+ 2622.0n 0 2622.5n 1 2632.0n 1 2632.5n 0  2633.0n 0 2633.5n 1 2643.0n 1 2643.5n 0
+ 2644.0n 0 2644.5n 1 2654.0n 1 2654.5n 0  2655.0n 0 2655.5n 1 2665.0n 1 2665.5n 0
+ 2666.0n 0 2666.5n 1 2676.0n 1 2676.5n 0  2677.0n 0 2677.5n 1 2687.0n 1 2687.5n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xh.vint) v(xh.syn) v(xh.vref) v(xh.xdut.phi1) v(en) @v.xh.xsynapse.vsink[i] v(xh.code_0) v(xh.code_1) v(xh.code_2) v(xh.code_3)
tran 1n 5.8u
rusage time
wrdata overload.txt v(xh.vint) v(xh.syn) v(xh.vref) v(xh.xdut.phi1) v(en) @v.xh.xsynapse.vsink[i] v(xh.code_0) v(xh.code_1) v(xh.code_2) v(xh.code_3)
.endc
.end
