maltau_gm transfer, linearity and membrane sensitivity
.include spice/maltau_bias.spice
.include spice/maltau_gm.spice

* SUPPLIES AND BIAS
* The reference current ramps after the supply, so these figures do not depend
* on the start-up of the bias mirror.
vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
vdd_gm vdd_gm 0 dc {vdd} pwl(0 0 100n {vdd})
ib vdd ibias dc 5u pwl(0 0 200n 0 300n 5u)
xb vdd 0 ibias nbias ncas pbias pcas maltau_bias

* INPUTS AND MEMBRANE
vref_ideal vref_ideal 0 0.4
rref vref_ideal vref 1k
vint vint 0 0.4
vmem isyn 0 0.6

xdut vdd_gm 0 vint vref isyn nbias ncas pbias pcas maltau_gm

.control
set num_threads=1
save v(vint) v(vref) i(vmem) i(vdd_gm)
+ @m.xdut.xin.msky130_fd_pr__nfet_03v3_nvt[vds] @m.xdut.xin.msky130_fd_pr__nfet_03v3_nvt[vdsat]
+ @m.xdut.xref.msky130_fd_pr__nfet_03v3_nvt[vds] @m.xdut.xref.msky130_fd_pr__nfet_03v3_nvt[vdsat]
+ @m.xdut.xtail_in.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xtail_in.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xtailc_in.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xtailc_in.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xtail_ref.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xtail_ref.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xtailc_ref.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xtailc_ref.msky130_fd_pr__nfet_01v8[vdsat]

* SWEEPS AT THREE MEMBRANE LEVELS
* 5 mV steps from 0.35 V, so index 10 is vint = 0.4 V and index 110 is 0.9 V
alter vmem dc=0.3
dc vint 0.35 1.0 0.005
alter vmem dc=0.6
dc vint 0.35 1.0 0.005
alter vmem dc=1.3
dc vint 0.35 1.0 0.005

* TRANSFER AT 0.6 V
setplot dc2
let full_scale = 2e-6
let x = v(vint)[10,110] - v(vref)[10,110]
let y = i(vmem)[10,110]
let slope = mean((x - mean(x)) * (y - mean(y))) / mean((x - mean(x)) * (x - mean(x)))
let inl_06 = 100 * vecmax(abs(y - mean(y) - slope * (x - mean(x)))) / full_scale
let gm_us = slope * 1e6
let offset_na = i(vmem)[10] * 1e9
let isyn_035_na = i(vmem)[0] * 1e9
let isyn_09_ua = i(vmem)[110] * 1e6
let isyn_10_ua = i(vmem)[130] * 1e6

* LINEARITY AT 0.3 V AND 1.3 V
* each membrane level gets its own best-fit line
let y03 = dc1.i(vmem)[10,110]
let slope03 = mean((x - mean(x)) * (y03 - mean(y03))) / mean((x - mean(x)) * (x - mean(x)))
let inl_03 = 100 * vecmax(abs(y03 - mean(y03) - slope03 * (x - mean(x)))) / full_scale
let y13 = dc3.i(vmem)[10,110]
let slope13 = mean((x - mean(x)) * (y13 - mean(y13))) / mean((x - mean(x)) * (x - mean(x)))
let inl_13 = 100 * vecmax(abs(y13 - mean(y13) - slope13 * (x - mean(x)))) / full_scale
let inl_pct = inl_06
if inl_03 > inl_pct
  let inl_pct = inl_03
end
if inl_13 > inl_pct
  let inl_pct = inl_13
end
let membrane_pct = 100 * (dc3.i(vmem)[110] - dc1.i(vmem)[110]) / full_scale

* HEADROOM OVER THE WHOLE SWEEP
let margin_pair_mv = 1000 * vecmin(@m.xdut.xin.msky130_fd_pr__nfet_03v3_nvt[vds] - @m.xdut.xin.msky130_fd_pr__nfet_03v3_nvt[vdsat])
let margin_other = 1000 * vecmin(@m.xdut.xref.msky130_fd_pr__nfet_03v3_nvt[vds] - @m.xdut.xref.msky130_fd_pr__nfet_03v3_nvt[vdsat])
if margin_other < margin_pair_mv
  let margin_pair_mv = margin_other
end
let margin_tail_mv = 1000 * vecmin(@m.xdut.xtail_in.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xtail_in.msky130_fd_pr__nfet_01v8[vdsat])
let margin_other = 1000 * vecmin(@m.xdut.xtail_ref.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xtail_ref.msky130_fd_pr__nfet_01v8[vdsat])
if margin_other < margin_tail_mv
  let margin_tail_mv = margin_other
end
let margin_cascode_mv = 1000 * vecmin(@m.xdut.xtailc_in.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xtailc_in.msky130_fd_pr__nfet_01v8[vdsat])
let margin_other = 1000 * vecmin(@m.xdut.xtailc_ref.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xtailc_ref.msky130_fd_pr__nfet_01v8[vdsat])
if margin_other < margin_cascode_mv
  let margin_cascode_mv = margin_other
end
let margin_min_mv = margin_pair_mv
if margin_tail_mv < margin_min_mv
  let margin_min_mv = margin_tail_mv
end
if margin_cascode_mv < margin_min_mv
  let margin_min_mv = margin_cascode_mv
end

echo "gm_us = $&gm_us"
echo "inl_pct = $&inl_pct"
echo "inl_membrane_03_pct = $&inl_03"
echo "inl_membrane_06_pct = $&inl_06"
echo "inl_membrane_13_pct = $&inl_13"
echo "membrane_change_pct = $&membrane_pct"
echo "offset_na = $&offset_na"
echo "isyn_vint_035_na = $&isyn_035_na"
echo "isyn_vint_09_ua = $&isyn_09_ua"
echo "isyn_vint_10_ua = $&isyn_10_ua"
echo "margin_min_mv = $&margin_min_mv"
echo "margin_pair_mv = $&margin_pair_mv"
echo "margin_tail_mv = $&margin_tail_mv"
echo "margin_tail_cascode_mv = $&margin_cascode_mv"

* STANDING CURRENT AT REST
alter vmem dc=0.6
op
let standing_na = @m.xdut.xstand_out.msky130_fd_pr__nfet_01v8[id] * 1e9
echo "standing_na = $&standing_na"

* SUPPLY CURRENT AT REST
tran 1n 3u
let supply_ua = -1e6 * i(vdd_gm)[length(i(vdd_gm)) - 1]
echo "supply_ua = $&supply_ua"
.endc
.end
