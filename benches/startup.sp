maltau startup: supply ramp in 1 us with the clock running, code 15, 100 MHz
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

vsupply vdd 0 pwl(0 0 1u {vdd})
xh vdd clock bit0 bit1 bit2 bit3 en ievent harness

* CLOCK
* the driver rises with the supply
vclock_unit clock_unit 0 pulse(0 1 0 0.2n 0.2n 4.8n 10n)
bclock clock 0 v = v(vdd) * v(clock_unit)
vbit0 bit0 0 1
vbit1 bit1 0 1
vbit2 bit2 0 1
vbit3 bit3 0 1
ven en 0 0
vevent ievent 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xh.vint) v(xh.xref.vref_ideal) v(xh.xdut.phi1)
tran 1n 3u
wrdata startup.txt v(xh.vint) v(xh.xref.vref_ideal) v(xh.xdut.phi1)
.endc
.end
