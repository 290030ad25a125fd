maltau_ota integrator response to a 40 uA, 10 ns synapse pulse
.include spice/maltau_bias.spice
.include spice/maltau_ota.spice

* SUPPLIES AND BIAS
vdd vdd 0 pwl(0 0 200n {vdd})
vdda vdda 0 pwl(0 0 200n {vdd})
ib vdd ibias pwl(0 0 200n 5u)
xb vdd 0 ibias nbias ncas pbias pcas maltau_bias

* BIAS START-UP
* maltau_bias has a second, dead state with pbias at vdd and ncas at 0 V after a supply
* ramp, so the bench pulls 20 uA from pbias for 200 ns to leave it.
istart pbias 0 pwl(0 0 250n 0 260n 20u 450n 20u 460n 0)

* INTEGRATOR
* The bank is in phi1, so only its bottom plates load vint (inside cload).
vref vr 0 0.4
rref vr inp 1k
xdut vdda 0 inp syn vint nbias ncas pbias pcas maltau_ota
cint vint syn 3.2p
cline syn 0 1p
cload vint 0 150f

* RESET
* shorts vint to syn until 1.5 us, so the integrator starts from rest
sreset vint syn reset 0 resetswitch
vreset reset 0 pwl(0 1 1.5u 1 1.51u 0)
.model resetswitch sw vt=0.5 vh=0.1 ron=1k roff=1e15

* SYNAPSE PULSE
* 40 uA for 9.5 ns plus two 0.5 ns edges, 400 fC
isyn syn 0 dc 0 pulse(0 40u 1.6u 0.5n 0.5n 9.5n 1)

.control
set num_threads=1
save v(syn) v(vint) i(vdda) v(pbias) v(ncas)
tran 0.05n 1.66u 1.3u 0.05n
meas tran idle_current avg i(vdda) from=1.3u to=1.5u
meas tran syn_rest find v(syn) at=1.599u
meas tran syn_min min v(syn) from=1.6u to=1.66u
meas tran vint_rest find v(vint) at=1.599u
meas tran vint_end find v(vint) at=1.65u
let current_ua = -idle_current * 1e6
let dip_mv = (syn_rest - syn_min) * 1000
let step_mv = (vint_end - vint_rest) * 1000
let step_error_pct = (step_mv / 125 - 1) * 100
meas tran pbias_rest find v(pbias) at=1.5u
meas tran ncas_rest find v(ncas) at=1.5u
echo ota_current_ua = $&current_ua
echo syn_rest_v = $&syn_rest
echo syn_min_v = $&syn_min
echo dip_mv = $&dip_mv
echo vint_step_mv = $&step_mv
echo step_error_pct = $&step_error_pct
.endc
.end
