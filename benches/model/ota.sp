maltau model parameters: DC gain and transconductance of the OTA inside the core
.include benches/maltau_fixture.spice

* SUPPLY, BIAS AND REFERENCE
vsupply vdd 0 {vdd}
xiref vdd ibias reference_current
xref vref reference
xbias vdd 0 ibias nbias ncas pbias pcas maltau_bias

* CLOCK AND CODE
* The clock is held high, so the generator rests in phi1 and every unit sits
* reset on vref, apart from syn and vint.
vclock clock 0 {vdd}
rclock clock clk 500
rcode0 vdd code_0 1k
rcode1 vdd code_1 1k
rcode2 vdd code_2 1k
rcode3 vdd code_3 1k

xclkgen vdd 0 clk code_0 code_1 code_2 code_3
+ phi1 phi1n phi1e phi1en phi2_0 phi2_1 phi2_2 phi2_3 phi2n_0 phi2n_1 phi2n_2 phi2n_3 phi2e_0 phi2e_1 phi2e_2 phi2e_3 phi2en_0 phi2en_1 phi2en_2 phi2en_3
+ maltau_clkgen

xcore vdd 0 vref syn vint nbias ncas pbias pcas
+ phi1 phi1n phi1e phi1en phi2_0 phi2_1 phi2_2 phi2_3 phi2n_0 phi2n_1 phi2n_2 phi2n_3 phi2e_0 phi2e_1 phi2e_2 phi2e_3 phi2en_0 phi2en_1 phi2en_2 phi2en_3
+ maltau_core

* LOADS
cnear syn 0 0.5p
cload vint 0 0.1p

* LOOP AT DC
* The inductor closes the OTA on itself at DC only, so vint settles at the rest
* level. At 1 Hz the drive reaches syn through 1 F, and v(vint)/v(syn) is the
* open-loop gain.
lfb vint syn 1g
cac ac syn 1
vac ac 0 dc 0 ac 1

* OUTPUT SHORT
* 1 F holds vint still at 1 Hz once it is altered from 1 aF, so the current
* through vshort over v(syn) is the transconductance.
cshort vint short 1e-18
vshort short 0 0

.control
set num_threads=1
op
let rest_mv = 1000 * (v(vint) - v(vref))
echo "ota_rest_mv = $&rest_mv"
ac lin 1 1 1
let gain = mag(v(vint) / v(syn))
echo "ota_gain = $&gain"
alter cshort = 1
ac lin 1 1 1
let gm_us = 1e6 * mag(i(vshort) / v(syn))
echo "ota_gm_us = $&gm_us"
.endc
.end
