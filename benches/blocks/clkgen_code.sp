maltau_clkgen phi2 pulses around a code change from 1 to 15, loaded by the bank
.include spice/maltau_clkgen.spice
.include spice/maltau_bank.spice

* SUPPLIES
vdd vdd 0 pwl(0 0 5n {vdd})
vref vref 0 0.4

* CLOCK
* 100 MHz at 50 % duty, 0.2 ns edges, through the 500 Ohm of the clock driver
vck ck01 0 pulse(0 1 10n 0.2n 0.2n 4.8n 10n)
bck clkin 0 v = v(vdd)*v(ck01)
rclk clkin clk 500

* CODES
* bit 0 stays set, bits 1 to 3 rise in the middle of phi2 (a) or of phi1 (b)
bcode0 code_0 0 v = v(vdd)
vstepa stepa 0 pwl(0 0 68n 0 68.2n 1)
buppera uppera 0 v = v(vdd)*v(stepa)
vstepb stepb 0 pwl(0 0 63n 0 63.2n 1)
bupperb upperb 0 v = v(vdd)*v(stepb)

* CLOCK GENERATORS AND BANKS
xduta vdd 0 clk code_0 uppera uppera uppera aphi1 aphi1n aphi1e aphi1en aphi2_0 aphi2_1 aphi2_2 aphi2_3 aphi2n_0 aphi2n_1 aphi2n_2 aphi2n_3 aphi2e_0 aphi2e_1 aphi2e_2 aphi2e_3 aphi2en_0 aphi2en_1 aphi2en_2 aphi2en_3 maltau_clkgen
xbanka vdd 0 vref vref vref aphi1 aphi1n aphi1e aphi1en aphi2_0 aphi2_1 aphi2_2 aphi2_3 aphi2n_0 aphi2n_1 aphi2n_2 aphi2n_3 aphi2e_0 aphi2e_1 aphi2e_2 aphi2e_3 aphi2en_0 aphi2en_1 aphi2en_2 aphi2en_3 maltau_bank
xdutb vdd 0 clk code_0 upperb upperb upperb bphi1 bphi1n bphi1e bphi1en bphi2_0 bphi2_1 bphi2_2 bphi2_3 bphi2n_0 bphi2n_1 bphi2n_2 bphi2n_3 bphi2e_0 bphi2e_1 bphi2e_2 bphi2e_3 bphi2en_0 bphi2en_1 bphi2en_2 bphi2en_3 maltau_clkgen
xbankb vdd 0 vref vref vref bphi1 bphi1n bphi1e bphi1en bphi2_0 bphi2_1 bphi2_2 bphi2_3 bphi2n_0 bphi2n_1 bphi2n_2 bphi2n_3 bphi2e_0 bphi2e_1 bphi2e_2 bphi2e_3 bphi2en_0 bphi2en_1 bphi2en_2 bphi2en_3 maltau_bank

.control
set num_threads=1
save v(vdd) v(aphi2_0) v(aphi2_1) v(aphi2_2) v(aphi2_3) v(bphi2_0) v(bphi2_1) v(bphi2_2) v(bphi2_3)
tran 5p 95n
meas tran vsup find v(vdd) at=40n
let vh = vsup / 2

* PULSE WIDTH ABOVE HALF SUPPLY, ONE WINDOW A CYCLE
let bad = 0
let high_a0 = v(aphi2_0) gt vh
meas tran w_a0_40 integ high_a0 from=43n to=53n
let wns = w_a0_40 * 1e9
echo "phi2_0_width_during_phi2_cycle40_ns = $&wns"
if wns lt 3.5
  let bad = bad + 1
end
meas tran w_a0_50 integ high_a0 from=53n to=63n
let wns = w_a0_50 * 1e9
echo "phi2_0_width_during_phi2_cycle50_ns = $&wns"
if wns lt 3.5
  let bad = bad + 1
end
meas tran w_a0_60 integ high_a0 from=63n to=73n
let wns = w_a0_60 * 1e9
echo "phi2_0_width_during_phi2_cycle60_ns = $&wns"
if wns lt 3.5
  let bad = bad + 1
end
meas tran w_a0_70 integ high_a0 from=73n to=83n
let wns = w_a0_70 * 1e9
echo "phi2_0_width_during_phi2_cycle70_ns = $&wns"
if wns lt 3.5
  let bad = bad + 1
end
meas tran w_a0_80 integ high_a0 from=83n to=93n
let wns = w_a0_80 * 1e9
echo "phi2_0_width_during_phi2_cycle80_ns = $&wns"
if wns lt 3.5
  let bad = bad + 1
end
let high_a1 = v(aphi2_1) gt vh
meas tran w_a1_40 integ high_a1 from=43n to=53n
let wns = w_a1_40 * 1e9
echo "phi2_1_width_during_phi2_cycle40_ns = $&wns"
if wns gt 0
  let bad = bad + 1
end
meas tran w_a1_50 integ high_a1 from=53n to=63n
let wns = w_a1_50 * 1e9
echo "phi2_1_width_during_phi2_cycle50_ns = $&wns"
if wns gt 0
  let bad = bad + 1
end
meas tran w_a1_60 integ high_a1 from=63n to=73n
let wns = w_a1_60 * 1e9
echo "phi2_1_width_during_phi2_cycle60_ns = $&wns"
if wns gt 0
  let bad = bad + 1
end
meas tran w_a1_70 integ high_a1 from=73n to=83n
let wns = w_a1_70 * 1e9
echo "phi2_1_width_during_phi2_cycle70_ns = $&wns"
if wns lt 3.5
  let bad = bad + 1
end
meas tran w_a1_80 integ high_a1 from=83n to=93n
let wns = w_a1_80 * 1e9
echo "phi2_1_width_during_phi2_cycle80_ns = $&wns"
if wns lt 3.5
  let bad = bad + 1
end
let high_a2 = v(aphi2_2) gt vh
meas tran w_a2_40 integ high_a2 from=43n to=53n
let wns = w_a2_40 * 1e9
echo "phi2_2_width_during_phi2_cycle40_ns = $&wns"
if wns gt 0
  let bad = bad + 1
end
meas tran w_a2_50 integ high_a2 from=53n to=63n
let wns = w_a2_50 * 1e9
echo "phi2_2_width_during_phi2_cycle50_ns = $&wns"
if wns gt 0
  let bad = bad + 1
end
meas tran w_a2_60 integ high_a2 from=63n to=73n
let wns = w_a2_60 * 1e9
echo "phi2_2_width_during_phi2_cycle60_ns = $&wns"
if wns gt 0
  let bad = bad + 1
end
meas tran w_a2_70 integ high_a2 from=73n to=83n
let wns = w_a2_70 * 1e9
echo "phi2_2_width_during_phi2_cycle70_ns = $&wns"
if wns lt 3.5
  let bad = bad + 1
end
meas tran w_a2_80 integ high_a2 from=83n to=93n
let wns = w_a2_80 * 1e9
echo "phi2_2_width_during_phi2_cycle80_ns = $&wns"
if wns lt 3.5
  let bad = bad + 1
end
let high_a3 = v(aphi2_3) gt vh
meas tran w_a3_40 integ high_a3 from=43n to=53n
let wns = w_a3_40 * 1e9
echo "phi2_3_width_during_phi2_cycle40_ns = $&wns"
if wns gt 0
  let bad = bad + 1
end
meas tran w_a3_50 integ high_a3 from=53n to=63n
let wns = w_a3_50 * 1e9
echo "phi2_3_width_during_phi2_cycle50_ns = $&wns"
if wns gt 0
  let bad = bad + 1
end
meas tran w_a3_60 integ high_a3 from=63n to=73n
let wns = w_a3_60 * 1e9
echo "phi2_3_width_during_phi2_cycle60_ns = $&wns"
if wns gt 0
  let bad = bad + 1
end
meas tran w_a3_70 integ high_a3 from=73n to=83n
let wns = w_a3_70 * 1e9
echo "phi2_3_width_during_phi2_cycle70_ns = $&wns"
if wns lt 3.5
  let bad = bad + 1
end
meas tran w_a3_80 integ high_a3 from=83n to=93n
let wns = w_a3_80 * 1e9
echo "phi2_3_width_during_phi2_cycle80_ns = $&wns"
if wns lt 3.5
  let bad = bad + 1
end
let high_b0 = v(bphi2_0) gt vh
meas tran w_b0_40 integ high_b0 from=43n to=53n
let wns = w_b0_40 * 1e9
echo "phi2_0_width_during_phi1_cycle40_ns = $&wns"
if wns lt 3.5
  let bad = bad + 1
end
meas tran w_b0_50 integ high_b0 from=53n to=63n
let wns = w_b0_50 * 1e9
echo "phi2_0_width_during_phi1_cycle50_ns = $&wns"
if wns lt 3.5
  let bad = bad + 1
end
meas tran w_b0_60 integ high_b0 from=63n to=73n
let wns = w_b0_60 * 1e9
echo "phi2_0_width_during_phi1_cycle60_ns = $&wns"
if wns lt 3.5
  let bad = bad + 1
end
meas tran w_b0_70 integ high_b0 from=73n to=83n
let wns = w_b0_70 * 1e9
echo "phi2_0_width_during_phi1_cycle70_ns = $&wns"
if wns lt 3.5
  let bad = bad + 1
end
meas tran w_b0_80 integ high_b0 from=83n to=93n
let wns = w_b0_80 * 1e9
echo "phi2_0_width_during_phi1_cycle80_ns = $&wns"
if wns lt 3.5
  let bad = bad + 1
end
let high_b1 = v(bphi2_1) gt vh
meas tran w_b1_40 integ high_b1 from=43n to=53n
let wns = w_b1_40 * 1e9
echo "phi2_1_width_during_phi1_cycle40_ns = $&wns"
if wns gt 0
  let bad = bad + 1
end
meas tran w_b1_50 integ high_b1 from=53n to=63n
let wns = w_b1_50 * 1e9
echo "phi2_1_width_during_phi1_cycle50_ns = $&wns"
if wns gt 0
  let bad = bad + 1
end
meas tran w_b1_60 integ high_b1 from=63n to=73n
let wns = w_b1_60 * 1e9
echo "phi2_1_width_during_phi1_cycle60_ns = $&wns"
if wns lt 3.5
  let bad = bad + 1
end
meas tran w_b1_70 integ high_b1 from=73n to=83n
let wns = w_b1_70 * 1e9
echo "phi2_1_width_during_phi1_cycle70_ns = $&wns"
if wns lt 3.5
  let bad = bad + 1
end
meas tran w_b1_80 integ high_b1 from=83n to=93n
let wns = w_b1_80 * 1e9
echo "phi2_1_width_during_phi1_cycle80_ns = $&wns"
if wns lt 3.5
  let bad = bad + 1
end
let high_b2 = v(bphi2_2) gt vh
meas tran w_b2_40 integ high_b2 from=43n to=53n
let wns = w_b2_40 * 1e9
echo "phi2_2_width_during_phi1_cycle40_ns = $&wns"
if wns gt 0
  let bad = bad + 1
end
meas tran w_b2_50 integ high_b2 from=53n to=63n
let wns = w_b2_50 * 1e9
echo "phi2_2_width_during_phi1_cycle50_ns = $&wns"
if wns gt 0
  let bad = bad + 1
end
meas tran w_b2_60 integ high_b2 from=63n to=73n
let wns = w_b2_60 * 1e9
echo "phi2_2_width_during_phi1_cycle60_ns = $&wns"
if wns lt 3.5
  let bad = bad + 1
end
meas tran w_b2_70 integ high_b2 from=73n to=83n
let wns = w_b2_70 * 1e9
echo "phi2_2_width_during_phi1_cycle70_ns = $&wns"
if wns lt 3.5
  let bad = bad + 1
end
meas tran w_b2_80 integ high_b2 from=83n to=93n
let wns = w_b2_80 * 1e9
echo "phi2_2_width_during_phi1_cycle80_ns = $&wns"
if wns lt 3.5
  let bad = bad + 1
end
let high_b3 = v(bphi2_3) gt vh
meas tran w_b3_40 integ high_b3 from=43n to=53n
let wns = w_b3_40 * 1e9
echo "phi2_3_width_during_phi1_cycle40_ns = $&wns"
if wns gt 0
  let bad = bad + 1
end
meas tran w_b3_50 integ high_b3 from=53n to=63n
let wns = w_b3_50 * 1e9
echo "phi2_3_width_during_phi1_cycle50_ns = $&wns"
if wns gt 0
  let bad = bad + 1
end
meas tran w_b3_60 integ high_b3 from=63n to=73n
let wns = w_b3_60 * 1e9
echo "phi2_3_width_during_phi1_cycle60_ns = $&wns"
if wns lt 3.5
  let bad = bad + 1
end
meas tran w_b3_70 integ high_b3 from=73n to=83n
let wns = w_b3_70 * 1e9
echo "phi2_3_width_during_phi1_cycle70_ns = $&wns"
if wns lt 3.5
  let bad = bad + 1
end
meas tran w_b3_80 integ high_b3 from=83n to=93n
let wns = w_b3_80 * 1e9
echo "phi2_3_width_during_phi1_cycle80_ns = $&wns"
if wns lt 3.5
  let bad = bad + 1
end
echo "cut_or_created_pulses = $&bad"
.endc
.end
