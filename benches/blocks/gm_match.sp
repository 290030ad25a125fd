maltau_gm rest current and small-step response over mismatch
.include spice/maltau_bias.spice
.include spice/maltau_gm.spice

* SUPPLIES AND INPUTS
* The settled response to each step is taken from a DC sweep up from rest, because
* near cut-off the sum node takes microseconds to settle in a transient.
vdd vdd 0 {vdd}
vref_ideal vref_ideal 0 0.4
rref vref_ideal vref 1k
vint vint 0 0.4
vrest rest 0 0.6

* SAMPLES
* Every instance draws its own mismatch, so one seed gives 16 samples.
ib1 vdd ibias1 5u
xb1 vdd 0 ibias1 nbias1 ncas1 pbias1 pcas1 maltau_bias
xdut1 vdd 0 vint vref isyn1 nbias1 ncas1 pbias1 pcas1 maltau_gm
vs1 isyn1 membrane1 0
cmem1 membrane1 0 2p
rleak1 membrane1 rest 250k

ib2 vdd ibias2 5u
xb2 vdd 0 ibias2 nbias2 ncas2 pbias2 pcas2 maltau_bias
xdut2 vdd 0 vint vref isyn2 nbias2 ncas2 pbias2 pcas2 maltau_gm
vs2 isyn2 membrane2 0
cmem2 membrane2 0 2p
rleak2 membrane2 rest 250k

ib3 vdd ibias3 5u
xb3 vdd 0 ibias3 nbias3 ncas3 pbias3 pcas3 maltau_bias
xdut3 vdd 0 vint vref isyn3 nbias3 ncas3 pbias3 pcas3 maltau_gm
vs3 isyn3 membrane3 0
cmem3 membrane3 0 2p
rleak3 membrane3 rest 250k

ib4 vdd ibias4 5u
xb4 vdd 0 ibias4 nbias4 ncas4 pbias4 pcas4 maltau_bias
xdut4 vdd 0 vint vref isyn4 nbias4 ncas4 pbias4 pcas4 maltau_gm
vs4 isyn4 membrane4 0
cmem4 membrane4 0 2p
rleak4 membrane4 rest 250k

ib5 vdd ibias5 5u
xb5 vdd 0 ibias5 nbias5 ncas5 pbias5 pcas5 maltau_bias
xdut5 vdd 0 vint vref isyn5 nbias5 ncas5 pbias5 pcas5 maltau_gm
vs5 isyn5 membrane5 0
cmem5 membrane5 0 2p
rleak5 membrane5 rest 250k

ib6 vdd ibias6 5u
xb6 vdd 0 ibias6 nbias6 ncas6 pbias6 pcas6 maltau_bias
xdut6 vdd 0 vint vref isyn6 nbias6 ncas6 pbias6 pcas6 maltau_gm
vs6 isyn6 membrane6 0
cmem6 membrane6 0 2p
rleak6 membrane6 rest 250k

ib7 vdd ibias7 5u
xb7 vdd 0 ibias7 nbias7 ncas7 pbias7 pcas7 maltau_bias
xdut7 vdd 0 vint vref isyn7 nbias7 ncas7 pbias7 pcas7 maltau_gm
vs7 isyn7 membrane7 0
cmem7 membrane7 0 2p
rleak7 membrane7 rest 250k

ib8 vdd ibias8 5u
xb8 vdd 0 ibias8 nbias8 ncas8 pbias8 pcas8 maltau_bias
xdut8 vdd 0 vint vref isyn8 nbias8 ncas8 pbias8 pcas8 maltau_gm
vs8 isyn8 membrane8 0
cmem8 membrane8 0 2p
rleak8 membrane8 rest 250k

ib9 vdd ibias9 5u
xb9 vdd 0 ibias9 nbias9 ncas9 pbias9 pcas9 maltau_bias
xdut9 vdd 0 vint vref isyn9 nbias9 ncas9 pbias9 pcas9 maltau_gm
vs9 isyn9 membrane9 0
cmem9 membrane9 0 2p
rleak9 membrane9 rest 250k

ib10 vdd ibias10 5u
xb10 vdd 0 ibias10 nbias10 ncas10 pbias10 pcas10 maltau_bias
xdut10 vdd 0 vint vref isyn10 nbias10 ncas10 pbias10 pcas10 maltau_gm
vs10 isyn10 membrane10 0
cmem10 membrane10 0 2p
rleak10 membrane10 rest 250k

ib11 vdd ibias11 5u
xb11 vdd 0 ibias11 nbias11 ncas11 pbias11 pcas11 maltau_bias
xdut11 vdd 0 vint vref isyn11 nbias11 ncas11 pbias11 pcas11 maltau_gm
vs11 isyn11 membrane11 0
cmem11 membrane11 0 2p
rleak11 membrane11 rest 250k

ib12 vdd ibias12 5u
xb12 vdd 0 ibias12 nbias12 ncas12 pbias12 pcas12 maltau_bias
xdut12 vdd 0 vint vref isyn12 nbias12 ncas12 pbias12 pcas12 maltau_gm
vs12 isyn12 membrane12 0
cmem12 membrane12 0 2p
rleak12 membrane12 rest 250k

ib13 vdd ibias13 5u
xb13 vdd 0 ibias13 nbias13 ncas13 pbias13 pcas13 maltau_bias
xdut13 vdd 0 vint vref isyn13 nbias13 ncas13 pbias13 pcas13 maltau_gm
vs13 isyn13 membrane13 0
cmem13 membrane13 0 2p
rleak13 membrane13 rest 250k

ib14 vdd ibias14 5u
xb14 vdd 0 ibias14 nbias14 ncas14 pbias14 pcas14 maltau_bias
xdut14 vdd 0 vint vref isyn14 nbias14 ncas14 pbias14 pcas14 maltau_gm
vs14 isyn14 membrane14 0
cmem14 membrane14 0 2p
rleak14 membrane14 rest 250k

ib15 vdd ibias15 5u
xb15 vdd 0 ibias15 nbias15 ncas15 pbias15 pcas15 maltau_bias
xdut15 vdd 0 vint vref isyn15 nbias15 ncas15 pbias15 pcas15 maltau_gm
vs15 isyn15 membrane15 0
cmem15 membrane15 0 2p
rleak15 membrane15 rest 250k

ib16 vdd ibias16 5u
xb16 vdd 0 ibias16 nbias16 ncas16 pbias16 pcas16 maltau_bias
xdut16 vdd 0 vint vref isyn16 nbias16 ncas16 pbias16 pcas16 maltau_gm
vs16 isyn16 membrane16 0
cmem16 membrane16 0 2p
rleak16 membrane16 rest 250k

.control
set num_threads=1
save i(vs1) i(vs2) i(vs3) i(vs4) i(vs5) i(vs6) i(vs7) i(vs8) i(vs9) i(vs10) i(vs11) i(vs12) i(vs13) i(vs14) i(vs15) i(vs16)

* REST AND STEPS
* index 0 is rest, 1 a step of 1.25 mV, 10 of 12.5 mV, 40 and 80 of 50 and 100 mV
dc vint 0.4 0.5 0.00125

* EACH SAMPLE
* The signed rest extends the line through 50 and 100 mV back to vint = vref, so a
* sample whose output is cut off at rest shows how far below zero it sits.
let rest = vector(16)
let small = vector(16)
let large = vector(16)
let signed = vector(16)
let k = 0
echo "sample  isyn_rest_na  step_1p25mv_na  step_12p5mv_na  signed_rest_na"
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let rest[k] = 1e9 * i(vs$n)[0]
  let small[k] = 1e9 * (i(vs$n)[1] - i(vs$n)[0])
  let large[k] = 1e9 * (i(vs$n)[10] - i(vs$n)[0])
  let signed[k] = 1e9 * (2 * i(vs$n)[40] - i(vs$n)[80])
  let row_rest = rest[k]
  let row_small = small[k]
  let row_large = large[k]
  let row_signed = signed[k]
  echo "$n  $&row_rest  $&row_small  $&row_large  $&row_signed"
  let k = k + 1
end

* MEAN AND SIGMA
let correction = length(rest) / (length(rest) - 1)
let isyn_rest_mean_na = mean(rest)
let isyn_rest_sigma_na = sqrt(correction * mean((rest - mean(rest))^2))
let isyn_rest_min_na = vecmin(rest)
let isyn_rest_max_na = vecmax(rest)
let step_1p25mv_mean_na = mean(small)
let step_1p25mv_sigma_na = sqrt(correction * mean((small - mean(small))^2))
let step_12p5mv_mean_na = mean(large)
let step_12p5mv_sigma_na = sqrt(correction * mean((large - mean(large))^2))
let signed_rest_mean_na = mean(signed)
let signed_rest_sigma_na = sqrt(correction * mean((signed - mean(signed))^2))
echo "isyn_rest_mean_na = $&isyn_rest_mean_na"
echo "isyn_rest_sigma_na = $&isyn_rest_sigma_na"
echo "isyn_rest_min_na = $&isyn_rest_min_na"
echo "isyn_rest_max_na = $&isyn_rest_max_na"
echo "step_1p25mv_mean_na = $&step_1p25mv_mean_na"
echo "step_1p25mv_sigma_na = $&step_1p25mv_sigma_na"
echo "step_12p5mv_mean_na = $&step_12p5mv_mean_na"
echo "step_12p5mv_sigma_na = $&step_12p5mv_sigma_na"
echo "signed_rest_mean_na = $&signed_rest_mean_na"
echo "signed_rest_sigma_na = $&signed_rest_sigma_na"
.endc
.end
