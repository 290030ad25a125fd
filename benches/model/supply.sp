maltau model parameters: supply current at 100 MHz and code 15
.include spice/maltau.spice
.include benches/maltau_fixture.spice

* SUPPLY, BIAS AND REFERENCE
* The meter sits in the pin of maltau alone, so the harness's own reference
* current is not counted.
vsupply vdd 0 pwl(0 0 200n {vdd})
vmeter vdd vdd_dut 0
xiref vdd ibias reference_current
xref vref reference

* CLOCK AND CODE
vclock clock 0 pulse(0 {vdd} 200n 0.2n 0.2n 4.8n 10n)
rclock clock clk 500
rcode0 vdd code_0 1k
rcode1 vdd code_1 1k
rcode2 vdd code_2 1k
rcode3 vdd code_3 1k

xdut vdd_dut 0 syn vref ibias clk code_0 code_1 code_2 code_3 vint isyn maltau

* LOADS
xline syn en ievent synapse_line
ven en 0 0
vevent ievent 0 0
vsyn isyn membrane_in 0
xmembrane membrane_in membrane
cmonitor vint 0 50f

* The default solver stays: with KLU the supply ramp stops on a time step too small.
.control
set num_threads=1
save i(vmeter) i(vsyn)
tran 1n 1u
meas tran supply avg i(vmeter) from=0.5u to=1u
meas tran output avg i(vsyn) from=0.5u to=1u
let supply_ua = 1e6 * supply
let isyn_ua = 1e6 * output
echo "supply_ua = $&supply_ua"
echo "isyn_ua = $&isyn_ua"
.endc
.end
