maltau_bank charge into syn per cycle against C_s (vint - vref)
.include spice/maltau_bank.spice
* Tighter abstol and chgtol stall the run on the phi2en edge, so only reltol is raised.
.option reltol=1e-4

* SUPPLIES
vdd vdd 0 pwl(0 0 2n {vdd})
vref vref 0 0.4
voff off 0 0

* BENCH PHASES
* 100 MHz, phi2 4 ns wide at 50 %, early phases lead by 0.3 ns, gaps 0.3 and 0.8 ns
vp1 p1 0 pulse(0 1 5n 0.2n 0.2n 4.3n 10n)
vp1e p1e 0 pulse(0 1 5n 0.2n 0.2n 4.0n 10n)
vp2 p2 0 pulse(0 1 10n 0.2n 0.2n 3.8n 10n)
vp2e p2e 0 pulse(0 1 10n 0.2n 0.2n 3.5n 10n)
bphi1 phi1 0 v = v(vdd)*v(p1)
bphi1n phi1n 0 v = v(vdd)*(1-v(p1))
bphi1e phi1e 0 v = v(vdd)*v(p1e)
bphi1en phi1en 0 v = v(vdd)*(1-v(p1e))
bphi2 phi2 0 v = v(vdd)*v(p2)
bphi2n phi2n 0 v = v(vdd)*(1-v(p2))
bphi2e phi2e 0 v = v(vdd)*v(p2e)
bphi2en phi2en 0 v = v(vdd)*(1-v(p2e))

* BANKS
* one bank for each code and vint level, bits at 0 held open
vint_c1v800 vint_c1v800 0 0.8
vsyn_c1v800 syn_c1v800 vref 0
xc1v800 vdd 0 vref syn_c1v800 vint_c1v800 phi1 phi1n phi1e phi1en phi2 off off off phi2n vdd vdd vdd phi2e off off off phi2en vdd vdd vdd maltau_bank
vint_c1v440 vint_c1v440 0 0.44
vsyn_c1v440 syn_c1v440 vref 0
xc1v440 vdd 0 vref syn_c1v440 vint_c1v440 phi1 phi1n phi1e phi1en phi2 off off off phi2n vdd vdd vdd phi2e off off off phi2en vdd vdd vdd maltau_bank
vint_c1v400 vint_c1v400 0 0.4
vsyn_c1v400 syn_c1v400 vref 0
xc1v400 vdd 0 vref syn_c1v400 vint_c1v400 phi1 phi1n phi1e phi1en phi2 off off off phi2n vdd vdd vdd phi2e off off off phi2en vdd vdd vdd maltau_bank
vint_c4v800 vint_c4v800 0 0.8
vsyn_c4v800 syn_c4v800 vref 0
xc4v800 vdd 0 vref syn_c4v800 vint_c4v800 phi1 phi1n phi1e phi1en off off phi2 off vdd vdd phi2n vdd off off phi2e off vdd vdd phi2en vdd maltau_bank
vint_c4v440 vint_c4v440 0 0.44
vsyn_c4v440 syn_c4v440 vref 0
xc4v440 vdd 0 vref syn_c4v440 vint_c4v440 phi1 phi1n phi1e phi1en off off phi2 off vdd vdd phi2n vdd off off phi2e off vdd vdd phi2en vdd maltau_bank
vint_c4v400 vint_c4v400 0 0.4
vsyn_c4v400 syn_c4v400 vref 0
xc4v400 vdd 0 vref syn_c4v400 vint_c4v400 phi1 phi1n phi1e phi1en off off phi2 off vdd vdd phi2n vdd off off phi2e off vdd vdd phi2en vdd maltau_bank
vint_c15v800 vint_c15v800 0 0.8
vsyn_c15v800 syn_c15v800 vref 0
xc15v800 vdd 0 vref syn_c15v800 vint_c15v800 phi1 phi1n phi1e phi1en phi2 phi2 phi2 phi2 phi2n phi2n phi2n phi2n phi2e phi2e phi2e phi2e phi2en phi2en phi2en phi2en maltau_bank
vint_c15v440 vint_c15v440 0 0.44
vsyn_c15v440 syn_c15v440 vref 0
xc15v440 vdd 0 vref syn_c15v440 vint_c15v440 phi1 phi1n phi1e phi1en phi2 phi2 phi2 phi2 phi2n phi2n phi2n phi2n phi2e phi2e phi2e phi2e phi2en phi2en phi2en phi2en maltau_bank
vint_c15v400 vint_c15v400 0 0.4
vsyn_c15v400 syn_c15v400 vref 0
xc15v400 vdd 0 vref syn_c15v400 vint_c15v400 phi1 phi1n phi1e phi1en phi2 phi2 phi2 phi2 phi2n phi2n phi2n phi2n phi2e phi2e phi2e phi2e phi2en phi2en phi2en phi2en maltau_bank

.control
set num_threads=1
save i(vsyn_c1v800) i(vsyn_c1v440) i(vsyn_c1v400) i(vsyn_c4v800) i(vsyn_c4v440) i(vsyn_c4v400) i(vsyn_c15v800) i(vsyn_c15v440) i(vsyn_c15v400)
tran 5p 35n

* CHARGE IN THE THIRD CYCLE
meas tran q_c1v800 integ i(vsyn_c1v800) from=24.8n to=34.8n
meas tran q_c1v440 integ i(vsyn_c1v440) from=24.8n to=34.8n
meas tran q_c1v400 integ i(vsyn_c1v400) from=24.8n to=34.8n
meas tran q_c4v800 integ i(vsyn_c4v800) from=24.8n to=34.8n
meas tran q_c4v440 integ i(vsyn_c4v440) from=24.8n to=34.8n
meas tran q_c4v400 integ i(vsyn_c4v400) from=24.8n to=34.8n
meas tran q_c15v800 integ i(vsyn_c15v800) from=24.8n to=34.8n
meas tran q_c15v440 integ i(vsyn_c15v440) from=24.8n to=34.8n
meas tran q_c15v400 integ i(vsyn_c15v400) from=24.8n to=34.8n

* FIGURES
let cunit_1 = (q_c1v800 - q_c1v400) / (0.4 * 1) * 1e15
let swing_1 = ((q_c1v800 - q_c1v400) / 0.4) / ((q_c1v440 - q_c1v400) / 0.04) * 100 - 100
let offset_1 = q_c1v400 * 1e15
let offset_unit_1 = offset_1 / 1
echo "c_unit_eff_code1_ff = $&cunit_1"
echo "swing_error_code1_pct = $&swing_1"
echo "offset_code1_fc = $&offset_1"
echo "offset_per_unit_code1_fc = $&offset_unit_1"
let cunit_4 = (q_c4v800 - q_c4v400) / (0.4 * 4) * 1e15
let swing_4 = ((q_c4v800 - q_c4v400) / 0.4) / ((q_c4v440 - q_c4v400) / 0.04) * 100 - 100
let offset_4 = q_c4v400 * 1e15
let offset_unit_4 = offset_4 / 4
echo "c_unit_eff_code4_ff = $&cunit_4"
echo "swing_error_code4_pct = $&swing_4"
echo "offset_code4_fc = $&offset_4"
echo "offset_per_unit_code4_fc = $&offset_unit_4"
let cunit_15 = (q_c15v800 - q_c15v400) / (0.4 * 15) * 1e15
let swing_15 = ((q_c15v800 - q_c15v400) / 0.4) / ((q_c15v440 - q_c15v400) / 0.04) * 100 - 100
let offset_15 = q_c15v400 * 1e15
let offset_unit_15 = offset_15 / 15
echo "c_unit_eff_code15_ff = $&cunit_15"
echo "swing_error_code15_pct = $&swing_15"
echo "offset_code15_fc = $&offset_15"
echo "offset_per_unit_code15_fc = $&offset_unit_15"
.endc
.end
