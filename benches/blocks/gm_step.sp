maltau_gm step response into the membrane and input capacitance
.include spice/maltau_bias.spice
.include spice/maltau_gm.spice

* SUPPLIES AND BIAS
* The reference current ramps after the supply, so these figures do not depend
* on the start-up of the bias mirror.
vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
vdd_gm vdd_gm 0 dc {vdd} pwl(0 0 100n {vdd})
ib vdd ibias dc 5u pwl(0 0 200n 0 300n 5u)
xb vdd 0 ibias nbias ncas pbias pcas maltau_bias

* INPUTS
* 0.1 V steps with 1 ns edges, up and down at mid scale and up from rest
vref_ideal vref_ideal 0 0.4
rref vref_ideal vref 1k
vint vint 0 dc 0.6 ac 1 pwl(0 0.6 1u 0.6 1.001u 0.7 1.3u 0.7 1.301u 0.6 1.6u 0.6 1.601u 0.4 1.9u 0.4 1.901u 0.5)

* MEMBRANE
vsense isyn membrane 0
cmem membrane 0 2p
rleak membrane rest 250k
vrest rest 0 0.6

xdut vdd_gm 0 vint vref isyn nbias ncas pbias pcas maltau_gm

.control
set num_threads=1
save i(vsense) v(membrane) i(vdd_gm) i(vint)
tran 20p 2.2u 0 50p

* SETTLING TO 1 % OF EACH STEP
* timed from the start of each edge, against the current 250 ns later
meas tran before find i(vsense) at=1u
meas tran after find i(vsense) at=1.25u
let band = 0.01 * abs(after - before)
let excess = abs(i(vsense) - after) - band
meas tran last when excess=0 cross=LAST from=1u to=1.25u
let settle_up_mid_ns = (last - 1u) * 1e9
echo "settle_up_mid_ns = $&settle_up_mid_ns"

meas tran before find i(vsense) at=1.3u
meas tran after find i(vsense) at=1.55u
let band = 0.01 * abs(after - before)
let excess = abs(i(vsense) - after) - band
meas tran last when excess=0 cross=LAST from=1.3u to=1.55u
let settle_down_mid_ns = (last - 1.3u) * 1e9
echo "settle_down_mid_ns = $&settle_down_mid_ns"

meas tran before find i(vsense) at=1.9u
meas tran after find i(vsense) at=2.15u
let band = 0.01 * abs(after - before)
let excess = abs(i(vsense) - after) - band
meas tran last when excess=0 cross=LAST from=1.9u to=2.15u
let settle_up_rest_ns = (last - 1.9u) * 1e9
echo "settle_up_rest_ns = $&settle_up_rest_ns"

let settle_worst_ns = settle_up_mid_ns
if settle_down_mid_ns > settle_worst_ns
  let settle_worst_ns = settle_down_mid_ns
end
echo "settle_mid_worst_ns = $&settle_worst_ns"

* INPUT CAPACITANCE AT VINT = 0.6 V
op
ac lin 1 1meg 1meg
let cin_ff = abs(imag(i(vint))) / (2 * pi * 1e6) * 1e15
echo "cin_ff = $&cin_ff"
.endc
.end
