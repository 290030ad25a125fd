maltau_bank headroom of the bottom-plate switch and the transfer time constant, one unit
.include spice/maltau_bank.spice

* SUPPLIES
vdd vdd 0 pwl(0 0 2n {vdd})
vdds vdds 0 {vdd}
vref vref 0 0.4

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

* SWITCHED UNITS
* one unit for each vint level, syn held at vref through its own 0 V source
vint035 vint035 0 0.35
vsyn035 syn035 vref 0
xh035 vdd 0 vref syn035 vint035 phi1 phi1n phi1e phi1en phi2 phi2n phi2e phi2en maltau_bank_unit
vint040 vint040 0 0.40
vsyn040 syn040 vref 0
xh040 vdd 0 vref syn040 vint040 phi1 phi1n phi1e phi1en phi2 phi2n phi2e phi2en maltau_bank_unit
vint045 vint045 0 0.45
vsyn045 syn045 vref 0
xh045 vdd 0 vref syn045 vint045 phi1 phi1n phi1e phi1en phi2 phi2n phi2e phi2en maltau_bank_unit
vint050 vint050 0 0.50
vsyn050 syn050 vref 0
xh050 vdd 0 vref syn050 vint050 phi1 phi1n phi1e phi1en phi2 phi2n phi2e phi2en maltau_bank_unit
vint055 vint055 0 0.55
vsyn055 syn055 vref 0
xh055 vdd 0 vref syn055 vint055 phi1 phi1n phi1e phi1en phi2 phi2n phi2e phi2en maltau_bank_unit
vint060 vint060 0 0.60
vsyn060 syn060 vref 0
xh060 vdd 0 vref syn060 vint060 phi1 phi1n phi1e phi1en phi2 phi2n phi2e phi2en maltau_bank_unit
vint065 vint065 0 0.65
vsyn065 syn065 vref 0
xh065 vdd 0 vref syn065 vint065 phi1 phi1n phi1e phi1en phi2 phi2n phi2e phi2en maltau_bank_unit
vint070 vint070 0 0.70
vsyn070 syn070 vref 0
xh070 vdd 0 vref syn070 vint070 phi1 phi1n phi1e phi1en phi2 phi2n phi2e phi2en maltau_bank_unit
vint075 vint075 0 0.75
vsyn075 syn075 vref 0
xh075 vdd 0 vref syn075 vint075 phi1 phi1n phi1e phi1en phi2 phi2n phi2e phi2en maltau_bank_unit
vint080 vint080 0 0.80
vsyn080 syn080 vref 0
xh080 vdd 0 vref syn080 vint080 phi1 phi1n phi1e phi1en phi2 phi2n phi2e phi2en maltau_bank_unit
vint085 vint085 0 0.85
vsyn085 syn085 vref 0
xh085 vdd 0 vref syn085 vint085 phi1 phi1n phi1e phi1en phi2 phi2n phi2e phi2en maltau_bank_unit
vint090 vint090 0 0.90
vsyn090 syn090 vref 0
xh090 vdd 0 vref syn090 vint090 phi1 phi1n phi1e phi1en phi2 phi2n phi2e phi2en maltau_bank_unit
vint095 vint095 0 0.95
vsyn095 syn095 vref 0
xh095 vdd 0 vref syn095 vint095 phi1 phi1n phi1e phi1en phi2 phi2n phi2e phi2en maltau_bank_unit
vint100 vint100 0 1.00
vsyn100 syn100 vref 0
xh100 vdd 0 vref syn100 vint100 phi1 phi1n phi1e phi1en phi2 phi2n phi2e phi2en maltau_bank_unit

* STATIC UNITS
* xon holds S2 and S4 closed for the switch conductances and thresholds against vint
* xreset holds S3 closed so S4 is seen open with its drain at vref
vints vints 0 1.0
xon vdds 0 vref vref vints 0 vdds 0 vdds vdds 0 vdds 0 maltau_bank_unit
xreset vdds 0 vref vref vref 0 vdds vdds 0 0 vdds 0 vdds maltau_bank_unit

.control
set num_threads=1

* SWITCHES AND STRAY AGAINST VINT
save v(vdds) @m.xon.xs2n.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xon.xs2p.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xon.xs2n.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xon.xs2p.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xon.xs4n.msky130_fd_pr__nfet_01v8[gds] @m.xon.xs4p.msky130_fd_pr__pfet_01v8[gds] @c.xon.xc.c1[capacitance]
save @m.xon.xs3n.msky130_fd_pr__nfet_01v8[capbd] @m.xon.xs3n.msky130_fd_pr__nfet_01v8[cgd] @m.xon.xs3p.msky130_fd_pr__pfet_01v8[capbd] @m.xon.xs3p.msky130_fd_pr__pfet_01v8[cgd] @m.xreset.xs4n.msky130_fd_pr__nfet_01v8[capbd] @m.xreset.xs4n.msky130_fd_pr__nfet_01v8[cgd] @m.xreset.xs4p.msky130_fd_pr__pfet_01v8[capbd] @m.xreset.xs4p.msky130_fd_pr__pfet_01v8[cgd]
dc vints 0.35 1.0 0.01
let top = length(v(vdds)) - 1
let vtsum = abs(@m.xon.xs2n.msky130_fd_pr__nfet_01v8_lvt[vth]) + abs(@m.xon.xs2p.msky130_fd_pr__pfet_01v8_lvt[vth])
let vt_sum_max = vecmax(vtsum)
let dead_margin = (v(vdds)[0] - 0.15 - vt_sum_max) * 1000
let rs2 = 1 / (@m.xon.xs2n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xon.xs2p.msky130_fd_pr__pfet_01v8_lvt[gds])
let rs4 = 1 / (@m.xon.xs4n.msky130_fd_pr__nfet_01v8[gds] + @m.xon.xs4p.msky130_fd_pr__pfet_01v8[gds])
let rs2_kohm = rs2[top] / 1000
let rs2_worst_kohm = vecmax(rs2) / 1000
let rs4_kohm = rs4[top] / 1000
let cunit = @c.xon.xc.c1[capacitance][top]
let tau_ns = (rs2[top] + rs4[top]) * cunit * 1e9
* S3 and S4 open, junction and gate-drain capacitance at the top plate, plus its 0.4 fF strap
let stray = @m.xon.xs3n.msky130_fd_pr__nfet_01v8[capbd] + abs(@m.xon.xs3n.msky130_fd_pr__nfet_01v8[cgd]) + @m.xon.xs3p.msky130_fd_pr__pfet_01v8[capbd] + abs(@m.xon.xs3p.msky130_fd_pr__pfet_01v8[cgd]) + @m.xreset.xs4n.msky130_fd_pr__nfet_01v8[capbd] + abs(@m.xreset.xs4n.msky130_fd_pr__nfet_01v8[cgd]) + @m.xreset.xs4p.msky130_fd_pr__pfet_01v8[capbd] + abs(@m.xreset.xs4p.msky130_fd_pr__pfet_01v8[cgd]) + 0.4e-15
let stray_ff = stray[top] * 1e15
let stray_pct = stray[top] / cunit * 100
let cunit_ff = cunit * 1e15
echo "vt_sum_max_v = $&vt_sum_max"
echo "dead_zone_margin_mv = $&dead_margin"
echo "r_s2_kohm = $&rs2_kohm"
echo "r_s2_worst_kohm = $&rs2_worst_kohm"
echo "r_s4_kohm = $&rs4_kohm"
echo "c_unit_ff = $&cunit_ff"
echo "transfer_tau_ns = $&tau_ns"
echo "top_stray_ff = $&stray_ff"
echo "top_stray_pct = $&stray_pct"

* SETTLING IN PHI2
* Sampled as phi2e and phi2 start to fall. The later sample also carries the S4
* turn-off kick through the unit, which no longer reaches syn.
save v(xh035.bottom) v(xh040.bottom) v(xh045.bottom) v(xh050.bottom) v(xh055.bottom) v(xh060.bottom) v(xh065.bottom) v(xh070.bottom) v(xh075.bottom) v(xh080.bottom) v(xh085.bottom) v(xh090.bottom) v(xh095.bottom) v(xh100.bottom)
tran 5p 35n
meas tran b035 find v(xh035.bottom) at=34n
meas tran b040 find v(xh040.bottom) at=34n
meas tran b045 find v(xh045.bottom) at=34n
meas tran b050 find v(xh050.bottom) at=34n
meas tran b055 find v(xh055.bottom) at=34n
meas tran b060 find v(xh060.bottom) at=34n
meas tran b065 find v(xh065.bottom) at=34n
meas tran b070 find v(xh070.bottom) at=34n
meas tran b075 find v(xh075.bottom) at=34n
meas tran b080 find v(xh080.bottom) at=34n
meas tran b085 find v(xh085.bottom) at=34n
meas tran b090 find v(xh090.bottom) at=34n
meas tran b095 find v(xh095.bottom) at=34n
meas tran b100 find v(xh100.bottom) at=34n
meas tran e035 find v(xh035.bottom) at=33.7n
meas tran e040 find v(xh040.bottom) at=33.7n
meas tran e045 find v(xh045.bottom) at=33.7n
meas tran e050 find v(xh050.bottom) at=33.7n
meas tran e055 find v(xh055.bottom) at=33.7n
meas tran e060 find v(xh060.bottom) at=33.7n
meas tran e065 find v(xh065.bottom) at=33.7n
meas tran e070 find v(xh070.bottom) at=33.7n
meas tran e075 find v(xh075.bottom) at=33.7n
meas tran e080 find v(xh080.bottom) at=33.7n
meas tran e085 find v(xh085.bottom) at=33.7n
meas tran e090 find v(xh090.bottom) at=33.7n
meas tran e095 find v(xh095.bottom) at=33.7n
meas tran e100 find v(xh100.bottom) at=33.7n
let settled = vector(14)
let settled[0] = e035 - 0.35
let settled[1] = e040 - 0.40
let settled[2] = e045 - 0.45
let settled[3] = e050 - 0.50
let settled[4] = e055 - 0.55
let settled[5] = e060 - 0.60
let settled[6] = e065 - 0.65
let settled[7] = e070 - 0.70
let settled[8] = e075 - 0.75
let settled[9] = e080 - 0.80
let settled[10] = e085 - 0.85
let settled[11] = e090 - 0.90
let settled[12] = e095 - 0.95
let settled[13] = e100 - 1.00
let worst_settled = vecmin(settled) * 1000
let shortfall = vector(14)
let shortfall[0] = b035 - 0.35
let shortfall[1] = b040 - 0.40
let shortfall[2] = b045 - 0.45
let shortfall[3] = b050 - 0.50
let shortfall[4] = b055 - 0.55
let shortfall[5] = b060 - 0.60
let shortfall[6] = b065 - 0.65
let shortfall[7] = b070 - 0.70
let shortfall[8] = b075 - 0.75
let shortfall[9] = b080 - 0.80
let shortfall[10] = b085 - 0.85
let shortfall[11] = b090 - 0.90
let shortfall[12] = b095 - 0.95
let shortfall[13] = b100 - 1.00
let worst = vecmin(shortfall) * 1000
echo "headroom_shortfall_mv = $&worst"
echo "shortfall_at_phi2e_fall_mv = $&worst_settled"
.endc
.end
