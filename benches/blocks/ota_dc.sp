maltau_ota output swing, headroom, DC gain and offset estimate
.include spice/maltau_bias.spice
.include spice/maltau_ota.spice

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
ib vdd ibias 5u
xb vdd 0 ibias nbias ncas pbias pcas maltau_bias

* OTA IN UNITY FEEDBACK AT DC
* The inductor closes the loop at DC only and vshift moves out above inn. The AC drive
* reaches inn through the 1 F capacitor, so v(out)/v(inn) at 1 Hz is the open-loop gain.
vref vr 0 0.4
rref vr inp 1k
xdut vdda 0 inp inn out nbias ncas pbias pcas maltau_ota
vshift out fbk 0
lfb fbk inn 1g
cac ac inn 1
vac ac 0 dc 0 ac 1

* VINT LOADS
cint out inn 3.2p
cload out 0 150f

.control
set num_threads=1
save v(out) v(inn) v(xdut.fb) v(xdut.cs) v(xdut.mg) i(vdda)
+ @m.xdut.xtail.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xtail.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xtailc.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xtailc.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xinn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xinn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xsinka.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsinka.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xsinkb.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsinkb.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcasa.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcasa.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcasb.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcasb.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xmira.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmira.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xmirb.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmirb.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xmca.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmca.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xmcb.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmcb.msky130_fd_pr__pfet_01v8[vdsat]

* HEADROOM SWEEP
* out runs from 0.35 to 1.0 V, margins are taken over 0.35 to 0.95 V
dc vshift -0.05 0.6 0.005
let shift = v(out) - v(inn)
let m_tail = abs(@m.xdut.xtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xtail.msky130_fd_pr__pfet_01v8[vdsat])
let m_tailc = abs(@m.xdut.xtailc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xtailc.msky130_fd_pr__pfet_01v8[vdsat])
let m_pair = abs(@m.xdut.xinn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xinn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_sinka = @m.xdut.xsinka.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xsinka.msky130_fd_pr__nfet_01v8[vdsat]
let m_sinkb = @m.xdut.xsinkb.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xsinkb.msky130_fd_pr__nfet_01v8[vdsat]
let m_casa = @m.xdut.xcasa.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcasa.msky130_fd_pr__nfet_01v8[vdsat]
let m_casb = @m.xdut.xcasb.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcasb.msky130_fd_pr__nfet_01v8[vdsat]
let m_mira = abs(@m.xdut.xmira.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmira.msky130_fd_pr__pfet_01v8[vdsat])
let m_mirb = abs(@m.xdut.xmirb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmirb.msky130_fd_pr__pfet_01v8[vdsat])
let m_mca = abs(@m.xdut.xmca.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmca.msky130_fd_pr__pfet_01v8[vdsat])
let m_mcb = abs(@m.xdut.xmcb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmcb.msky130_fd_pr__pfet_01v8[vdsat])
meas dc out_low find v(out) at=-0.05
meas dc out_high find v(out) at=0.6
meas dc sinka_margin min m_sinka from=-0.05 to=0.55
meas dc sinkb_margin min m_sinkb from=-0.05 to=0.55
meas dc casa_margin min m_casa from=-0.05 to=0.55
meas dc casb_margin min m_casb from=-0.05 to=0.55
meas dc mira_margin min m_mira from=-0.05 to=0.55
meas dc mirb_margin min m_mirb from=-0.05 to=0.55
meas dc mca_margin min m_mca from=-0.05 to=0.55
meas dc mcb_margin min m_mcb from=-0.05 to=0.55
meas dc tail_margin min m_tail from=-0.05 to=0.55
meas dc tailc_margin min m_tailc from=-0.05 to=0.55
meas dc pair_margin min m_pair from=-0.05 to=0.55
let nstack = min(min(sinka_margin, sinkb_margin), min(casa_margin, casb_margin))
let pstack = min(min(mira_margin, mirb_margin), min(mca_margin, mcb_margin))
let tails = min(tail_margin, tailc_margin)
echo out_range_v = $&out_low to $&out_high
echo nmos_stack_margin_v = $&nstack
echo pmos_stack_margin_v = $&pstack
echo tail_margin_v = $&tails
echo pair_margin_v = $&pair_margin

* GAIN ACROSS THE OUTPUT RANGE
set lowest = 200
foreach level 0 0.1 0.2 0.3 0.4 0.5
  alter vshift dc = $level
  ac lin 1 1 1
  let gain = db(v(out)/v(inn))
  echo gain_db at shift $level = $&gain
  if $level = 0
    set gain_04 = "$&gain"
  end
  if $level = 0.5
    set gain_09 = "$&gain"
  end
  if gain < $lowest
    set lowest = "$&gain"
  end
end
echo gain_04_db = $gain_04
echo gain_09_db = $gain_09
echo gain_min_04_09_db = $lowest

* OFFSET ESTIMATE AT REST
* Matching constants of the kit: nfet_01v8 3.36, pfet_01v8 5.86, pfet_01v8_lvt 10.9 mV um,
* sinks and mirror referred to the input through their gm over the pair's gm.
alter vshift dc = 0
op
let gm_pair = @m.xdut.xinn.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_sink = @m.xdut.xsinkb.msky130_fd_pr__nfet_01v8[gm]
let gm_mirror = @m.xdut.xmirb.msky130_fd_pr__pfet_01v8[gm]
let sigma_pair = 10.9 * sqrt(2 / (240 * 1))
let sigma_sink = 3.36 * sqrt(2 / (68 * 2)) * gm_sink / gm_pair
let sigma_mirror = 5.86 * sqrt(2 / (32 * 0.5)) * gm_mirror / gm_pair
let sigma = sqrt(sigma_pair^2 + sigma_sink^2 + sigma_mirror^2)
let gm_pair_ms = gm_pair * 1000
echo gm_pair_ms = $&gm_pair_ms
echo offset_pair_mv = $&sigma_pair
echo offset_sink_mv = $&sigma_sink
echo offset_mirror_mv = $&sigma_mirror
echo offset_sigma_mv = $&sigma
echo v_fold = $&v(xdut.fb)
echo v_cs = $&v(xdut.cs)
echo v_mirror_gate = $&v(xdut.mg)
.endc
.end
