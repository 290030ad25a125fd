maltau power: supply power at 100 MHz and code 15 after settling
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
vbit0 bit0 0 1
vbit1 bit1 0 1
vbit2 bit2 0 1
vbit3 bit3 0 1
ven en 0 0
vevent ievent 0 0

.control
set num_threads=1
save vdd i(vsupply)
tran 1n 1u
let supply_power = -v(vdd) * i(vsupply)
meas tran average_power avg supply_power from=0.5u to=1u
let power_uw = average_power * 1e6
echo "power_uw = $&power_uw"
.endc
.end
