maltau_clkgen phase timing and supply current at code 15, loaded by the bank
.include spice/maltau_clkgen.spice
.include spice/maltau_bank.spice

* SUPPLIES
vdd vdd 0 pwl(0 0 5n {vdd})
vref vref 0 0.4

* CLOCK
* 100 MHz at 50 % duty, 0.2 ns edges, through the 500 Ohm of the clock driver
vck ck01 0 pulse(0 1 10n 0.2n 0.2n 4.8n 10n)
* scaled with the supply, so the clock ramps up with it
bck clkin 0 v = v(vdd)*v(ck01)
rclk clkin clk 500

* CLOCK GENERATOR AND BANK
xdut vdd 0 clk vdd vdd vdd vdd phi1 phi1n phi1e phi1en phi2_0 phi2_1 phi2_2 phi2_3 phi2n_0 phi2n_1 phi2n_2 phi2n_3 phi2e_0 phi2e_1 phi2e_2 phi2e_3 phi2en_0 phi2en_1 phi2en_2 phi2en_3 maltau_clkgen
xbank vdd 0 vref vref vref phi1 phi1n phi1e phi1en phi2_0 phi2_1 phi2_2 phi2_3 phi2n_0 phi2n_1 phi2n_2 phi2n_3 phi2e_0 phi2e_1 phi2e_2 phi2e_3 phi2en_0 phi2en_1 phi2en_2 phi2en_3 maltau_bank

.control
set num_threads=1
save i(vdd) v(vdd) v(clk) v(phi1) v(phi1n) v(phi1e) v(phi1en) v(phi2_0) v(phi2n_0) v(phi2_1) v(phi2n_1) v(phi2_2) v(phi2n_2) v(phi2_3) v(phi2n_3) v(phi2e_0) v(phi2en_0) v(phi2e_1) v(phi2en_1) v(phi2e_2) v(phi2en_2) v(phi2e_3) v(phi2en_3)

* 100 MHZ AT 50 % DUTY
tran 5p 90n
meas tran vsup find v(vdd) at=70n
let vh = vsup / 2

* PHI2 WIDTH
meas tran r2_0 when v(phi2_0)=$&vh rise=1 td=73n
meas tran f2_0 when v(phi2_0)=$&vh fall=1 td=73n
let width_0 = (f2_0 - r2_0) * 1e9
meas tran r2_1 when v(phi2_1)=$&vh rise=1 td=73n
meas tran f2_1 when v(phi2_1)=$&vh fall=1 td=73n
let width_1 = (f2_1 - r2_1) * 1e9
meas tran r2_2 when v(phi2_2)=$&vh rise=1 td=73n
meas tran f2_2 when v(phi2_2)=$&vh fall=1 td=73n
let width_2 = (f2_2 - r2_2) * 1e9
meas tran r2_3 when v(phi2_3)=$&vh rise=1 td=73n
meas tran f2_3 when v(phi2_3)=$&vh fall=1 td=73n
let width_3 = (f2_3 - r2_3) * 1e9
let width = vector(4)
let width[0] = width_0
let width[1] = width_1
let width[2] = width_2
let width[3] = width_3
let width_min = vecmin(width)
echo "phi2_width_min_100mhz_ns = $&width_min"

* GAP FROM PHASE 1 TO PHASE 2
meas tran a_phi1 when v(phi1)=$&vh fall=1 td=73n
meas tran a_phi1n when v(phi1n)=$&vh rise=1 td=73n
meas tran a_phi1e when v(phi1e)=$&vh fall=1 td=73n
meas tran a_phi1en when v(phi1en)=$&vh rise=1 td=73n
meas tran b_phi2_0 when v(phi2_0)=$&vh rise=1 td=73n
meas tran b_phi2n_0 when v(phi2n_0)=$&vh fall=1 td=73n
meas tran b_phi2_1 when v(phi2_1)=$&vh rise=1 td=73n
meas tran b_phi2n_1 when v(phi2n_1)=$&vh fall=1 td=73n
meas tran b_phi2_2 when v(phi2_2)=$&vh rise=1 td=73n
meas tran b_phi2n_2 when v(phi2n_2)=$&vh fall=1 td=73n
meas tran b_phi2_3 when v(phi2_3)=$&vh rise=1 td=73n
meas tran b_phi2n_3 when v(phi2n_3)=$&vh fall=1 td=73n
meas tran b_phi2e_0 when v(phi2e_0)=$&vh rise=1 td=73n
meas tran b_phi2en_0 when v(phi2en_0)=$&vh fall=1 td=73n
meas tran b_phi2e_1 when v(phi2e_1)=$&vh rise=1 td=73n
meas tran b_phi2en_1 when v(phi2en_1)=$&vh fall=1 td=73n
meas tran b_phi2e_2 when v(phi2e_2)=$&vh rise=1 td=73n
meas tran b_phi2en_2 when v(phi2en_2)=$&vh fall=1 td=73n
meas tran b_phi2e_3 when v(phi2e_3)=$&vh rise=1 td=73n
meas tran b_phi2en_3 when v(phi2en_3)=$&vh fall=1 td=73n
let off1 = vector(4)
let off1[0] = a_phi1
let off1[1] = a_phi1n
let off1[2] = a_phi1e
let off1[3] = a_phi1en
let on2 = vector(16)
let on2[0] = b_phi2_0
let on2[1] = b_phi2n_0
let on2[2] = b_phi2_1
let on2[3] = b_phi2n_1
let on2[4] = b_phi2_2
let on2[5] = b_phi2n_2
let on2[6] = b_phi2_3
let on2[7] = b_phi2n_3
let on2[8] = b_phi2e_0
let on2[9] = b_phi2en_0
let on2[10] = b_phi2e_1
let on2[11] = b_phi2en_1
let on2[12] = b_phi2e_2
let on2[13] = b_phi2en_2
let on2[14] = b_phi2e_3
let on2[15] = b_phi2en_3
let gap12 = (vecmin(on2) - vecmax(off1)) * 1e9
echo "gap_phi1_to_phi2_100mhz_ns = $&gap12"

* GAP FROM PHASE 2 TO PHASE 1
meas tran c_phi2_0 when v(phi2_0)=$&vh fall=1 td=77.5n
meas tran c_phi2n_0 when v(phi2n_0)=$&vh rise=1 td=77.5n
meas tran c_phi2_1 when v(phi2_1)=$&vh fall=1 td=77.5n
meas tran c_phi2n_1 when v(phi2n_1)=$&vh rise=1 td=77.5n
meas tran c_phi2_2 when v(phi2_2)=$&vh fall=1 td=77.5n
meas tran c_phi2n_2 when v(phi2n_2)=$&vh rise=1 td=77.5n
meas tran c_phi2_3 when v(phi2_3)=$&vh fall=1 td=77.5n
meas tran c_phi2n_3 when v(phi2n_3)=$&vh rise=1 td=77.5n
meas tran c_phi2e_0 when v(phi2e_0)=$&vh fall=1 td=77.5n
meas tran c_phi2en_0 when v(phi2en_0)=$&vh rise=1 td=77.5n
meas tran c_phi2e_1 when v(phi2e_1)=$&vh fall=1 td=77.5n
meas tran c_phi2en_1 when v(phi2en_1)=$&vh rise=1 td=77.5n
meas tran c_phi2e_2 when v(phi2e_2)=$&vh fall=1 td=77.5n
meas tran c_phi2en_2 when v(phi2en_2)=$&vh rise=1 td=77.5n
meas tran c_phi2e_3 when v(phi2e_3)=$&vh fall=1 td=77.5n
meas tran c_phi2en_3 when v(phi2en_3)=$&vh rise=1 td=77.5n
meas tran d_phi1 when v(phi1)=$&vh rise=1 td=77.5n
meas tran d_phi1n when v(phi1n)=$&vh fall=1 td=77.5n
meas tran d_phi1e when v(phi1e)=$&vh rise=1 td=77.5n
meas tran d_phi1en when v(phi1en)=$&vh fall=1 td=77.5n
let off2 = vector(16)
let off2[0] = c_phi2_0
let off2[1] = c_phi2n_0
let off2[2] = c_phi2_1
let off2[3] = c_phi2n_1
let off2[4] = c_phi2_2
let off2[5] = c_phi2n_2
let off2[6] = c_phi2_3
let off2[7] = c_phi2n_3
let off2[8] = c_phi2e_0
let off2[9] = c_phi2en_0
let off2[10] = c_phi2e_1
let off2[11] = c_phi2en_1
let off2[12] = c_phi2e_2
let off2[13] = c_phi2en_2
let off2[14] = c_phi2e_3
let off2[15] = c_phi2en_3
let on1 = vector(4)
let on1[0] = d_phi1
let on1[1] = d_phi1n
let on1[2] = d_phi1e
let on1[3] = d_phi1en
let gap21 = (vecmin(on1) - vecmax(off2)) * 1e9
echo "gap_phi2_to_phi1_100mhz_ns = $&gap21"

* EARLY LEAD
let lead1 = vector(2)
let lead1[0] = (a_phi1 - a_phi1e) * 1e9
let lead1[1] = (a_phi1n - a_phi1en) * 1e9
let lead1_min = vecmin(lead1)
echo "phi1e_lead_100mhz_ns = $&lead1_min"
let lead2 = vector(8)
let lead2[0] = (c_phi2_0 - c_phi2e_0) * 1e9
let lead2[1] = (c_phi2n_0 - c_phi2en_0) * 1e9
let lead2[2] = (c_phi2_1 - c_phi2e_1) * 1e9
let lead2[3] = (c_phi2n_1 - c_phi2en_1) * 1e9
let lead2[4] = (c_phi2_2 - c_phi2e_2) * 1e9
let lead2[5] = (c_phi2n_2 - c_phi2en_2) * 1e9
let lead2[6] = (c_phi2_3 - c_phi2e_3) * 1e9
let lead2[7] = (c_phi2n_3 - c_phi2en_3) * 1e9
let lead2_min = vecmin(lead2)
echo "phi2e_lead_100mhz_ns = $&lead2_min"

* COMPLEMENT SKEW
let skew = vector(20)
let skew[0] = abs(a_phi1 - a_phi1n) * 1e9
let skew[1] = abs(d_phi1 - d_phi1n) * 1e9
let skew[2] = abs(a_phi1e - a_phi1en) * 1e9
let skew[3] = abs(d_phi1e - d_phi1en) * 1e9
let skew[4] = abs(b_phi2_0 - b_phi2n_0) * 1e9
let skew[5] = abs(c_phi2_0 - c_phi2n_0) * 1e9
let skew[6] = abs(b_phi2_1 - b_phi2n_1) * 1e9
let skew[7] = abs(c_phi2_1 - c_phi2n_1) * 1e9
let skew[8] = abs(b_phi2_2 - b_phi2n_2) * 1e9
let skew[9] = abs(c_phi2_2 - c_phi2n_2) * 1e9
let skew[10] = abs(b_phi2_3 - b_phi2n_3) * 1e9
let skew[11] = abs(c_phi2_3 - c_phi2n_3) * 1e9
let skew[12] = abs(b_phi2e_0 - b_phi2en_0) * 1e9
let skew[13] = abs(c_phi2e_0 - c_phi2en_0) * 1e9
let skew[14] = abs(b_phi2e_1 - b_phi2en_1) * 1e9
let skew[15] = abs(c_phi2e_1 - c_phi2en_1) * 1e9
let skew[16] = abs(b_phi2e_2 - b_phi2en_2) * 1e9
let skew[17] = abs(c_phi2e_2 - c_phi2en_2) * 1e9
let skew[18] = abs(b_phi2e_3 - b_phi2en_3) * 1e9
let skew[19] = abs(c_phi2e_3 - c_phi2en_3) * 1e9
let skew_max = vecmax(skew)
echo "complement_skew_max_100mhz_ns = $&skew_max"

* SUPPLY CURRENT
meas tran isup avg i(vdd) from=40n to=90n
let isup_ua = -isup * 1e6
echo "supply_current_100mhz_code15_ua = $&isup_ua"

* 12.5 MHZ
alter @vck[pulse] = [ 0 1 20n 0.2n 0.2n 39.8n 80n ]
tran 10p 190n
meas tran vsup find v(vdd) at=100n
let vh = vsup / 2

* PHI2 WIDTH
meas tran r2_0 when v(phi2_0)=$&vh rise=1 td=124n
meas tran f2_0 when v(phi2_0)=$&vh fall=1 td=124n
let width_0 = (f2_0 - r2_0) * 1e9
meas tran r2_1 when v(phi2_1)=$&vh rise=1 td=124n
meas tran f2_1 when v(phi2_1)=$&vh fall=1 td=124n
let width_1 = (f2_1 - r2_1) * 1e9
meas tran r2_2 when v(phi2_2)=$&vh rise=1 td=124n
meas tran f2_2 when v(phi2_2)=$&vh fall=1 td=124n
let width_2 = (f2_2 - r2_2) * 1e9
meas tran r2_3 when v(phi2_3)=$&vh rise=1 td=124n
meas tran f2_3 when v(phi2_3)=$&vh fall=1 td=124n
let width_3 = (f2_3 - r2_3) * 1e9
let width = vector(4)
let width[0] = width_0
let width[1] = width_1
let width[2] = width_2
let width[3] = width_3
let width_min = vecmin(width)
echo "phi2_width_min_12mhz5_ns = $&width_min"

* GAP FROM PHASE 1 TO PHASE 2
meas tran a_phi1 when v(phi1)=$&vh fall=1 td=124n
meas tran a_phi1n when v(phi1n)=$&vh rise=1 td=124n
meas tran a_phi1e when v(phi1e)=$&vh fall=1 td=124n
meas tran a_phi1en when v(phi1en)=$&vh rise=1 td=124n
meas tran b_phi2_0 when v(phi2_0)=$&vh rise=1 td=124n
meas tran b_phi2n_0 when v(phi2n_0)=$&vh fall=1 td=124n
meas tran b_phi2_1 when v(phi2_1)=$&vh rise=1 td=124n
meas tran b_phi2n_1 when v(phi2n_1)=$&vh fall=1 td=124n
meas tran b_phi2_2 when v(phi2_2)=$&vh rise=1 td=124n
meas tran b_phi2n_2 when v(phi2n_2)=$&vh fall=1 td=124n
meas tran b_phi2_3 when v(phi2_3)=$&vh rise=1 td=124n
meas tran b_phi2n_3 when v(phi2n_3)=$&vh fall=1 td=124n
meas tran b_phi2e_0 when v(phi2e_0)=$&vh rise=1 td=124n
meas tran b_phi2en_0 when v(phi2en_0)=$&vh fall=1 td=124n
meas tran b_phi2e_1 when v(phi2e_1)=$&vh rise=1 td=124n
meas tran b_phi2en_1 when v(phi2en_1)=$&vh fall=1 td=124n
meas tran b_phi2e_2 when v(phi2e_2)=$&vh rise=1 td=124n
meas tran b_phi2en_2 when v(phi2en_2)=$&vh fall=1 td=124n
meas tran b_phi2e_3 when v(phi2e_3)=$&vh rise=1 td=124n
meas tran b_phi2en_3 when v(phi2en_3)=$&vh fall=1 td=124n
let off1 = vector(4)
let off1[0] = a_phi1
let off1[1] = a_phi1n
let off1[2] = a_phi1e
let off1[3] = a_phi1en
let on2 = vector(16)
let on2[0] = b_phi2_0
let on2[1] = b_phi2n_0
let on2[2] = b_phi2_1
let on2[3] = b_phi2n_1
let on2[4] = b_phi2_2
let on2[5] = b_phi2n_2
let on2[6] = b_phi2_3
let on2[7] = b_phi2n_3
let on2[8] = b_phi2e_0
let on2[9] = b_phi2en_0
let on2[10] = b_phi2e_1
let on2[11] = b_phi2en_1
let on2[12] = b_phi2e_2
let on2[13] = b_phi2en_2
let on2[14] = b_phi2e_3
let on2[15] = b_phi2en_3
let gap12 = (vecmin(on2) - vecmax(off1)) * 1e9
echo "gap_phi1_to_phi2_12mhz5_ns = $&gap12"

* GAP FROM PHASE 2 TO PHASE 1
meas tran c_phi2_0 when v(phi2_0)=$&vh fall=1 td=160n
meas tran c_phi2n_0 when v(phi2n_0)=$&vh rise=1 td=160n
meas tran c_phi2_1 when v(phi2_1)=$&vh fall=1 td=160n
meas tran c_phi2n_1 when v(phi2n_1)=$&vh rise=1 td=160n
meas tran c_phi2_2 when v(phi2_2)=$&vh fall=1 td=160n
meas tran c_phi2n_2 when v(phi2n_2)=$&vh rise=1 td=160n
meas tran c_phi2_3 when v(phi2_3)=$&vh fall=1 td=160n
meas tran c_phi2n_3 when v(phi2n_3)=$&vh rise=1 td=160n
meas tran c_phi2e_0 when v(phi2e_0)=$&vh fall=1 td=160n
meas tran c_phi2en_0 when v(phi2en_0)=$&vh rise=1 td=160n
meas tran c_phi2e_1 when v(phi2e_1)=$&vh fall=1 td=160n
meas tran c_phi2en_1 when v(phi2en_1)=$&vh rise=1 td=160n
meas tran c_phi2e_2 when v(phi2e_2)=$&vh fall=1 td=160n
meas tran c_phi2en_2 when v(phi2en_2)=$&vh rise=1 td=160n
meas tran c_phi2e_3 when v(phi2e_3)=$&vh fall=1 td=160n
meas tran c_phi2en_3 when v(phi2en_3)=$&vh rise=1 td=160n
meas tran d_phi1 when v(phi1)=$&vh rise=1 td=160n
meas tran d_phi1n when v(phi1n)=$&vh fall=1 td=160n
meas tran d_phi1e when v(phi1e)=$&vh rise=1 td=160n
meas tran d_phi1en when v(phi1en)=$&vh fall=1 td=160n
let off2 = vector(16)
let off2[0] = c_phi2_0
let off2[1] = c_phi2n_0
let off2[2] = c_phi2_1
let off2[3] = c_phi2n_1
let off2[4] = c_phi2_2
let off2[5] = c_phi2n_2
let off2[6] = c_phi2_3
let off2[7] = c_phi2n_3
let off2[8] = c_phi2e_0
let off2[9] = c_phi2en_0
let off2[10] = c_phi2e_1
let off2[11] = c_phi2en_1
let off2[12] = c_phi2e_2
let off2[13] = c_phi2en_2
let off2[14] = c_phi2e_3
let off2[15] = c_phi2en_3
let on1 = vector(4)
let on1[0] = d_phi1
let on1[1] = d_phi1n
let on1[2] = d_phi1e
let on1[3] = d_phi1en
let gap21 = (vecmin(on1) - vecmax(off2)) * 1e9
echo "gap_phi2_to_phi1_12mhz5_ns = $&gap21"

* EARLY LEAD
let lead1 = vector(2)
let lead1[0] = (a_phi1 - a_phi1e) * 1e9
let lead1[1] = (a_phi1n - a_phi1en) * 1e9
let lead1_min = vecmin(lead1)
echo "phi1e_lead_12mhz5_ns = $&lead1_min"
let lead2 = vector(8)
let lead2[0] = (c_phi2_0 - c_phi2e_0) * 1e9
let lead2[1] = (c_phi2n_0 - c_phi2en_0) * 1e9
let lead2[2] = (c_phi2_1 - c_phi2e_1) * 1e9
let lead2[3] = (c_phi2n_1 - c_phi2en_1) * 1e9
let lead2[4] = (c_phi2_2 - c_phi2e_2) * 1e9
let lead2[5] = (c_phi2n_2 - c_phi2en_2) * 1e9
let lead2[6] = (c_phi2_3 - c_phi2e_3) * 1e9
let lead2[7] = (c_phi2n_3 - c_phi2en_3) * 1e9
let lead2_min = vecmin(lead2)
echo "phi2e_lead_12mhz5_ns = $&lead2_min"

* COMPLEMENT SKEW
let skew = vector(20)
let skew[0] = abs(a_phi1 - a_phi1n) * 1e9
let skew[1] = abs(d_phi1 - d_phi1n) * 1e9
let skew[2] = abs(a_phi1e - a_phi1en) * 1e9
let skew[3] = abs(d_phi1e - d_phi1en) * 1e9
let skew[4] = abs(b_phi2_0 - b_phi2n_0) * 1e9
let skew[5] = abs(c_phi2_0 - c_phi2n_0) * 1e9
let skew[6] = abs(b_phi2_1 - b_phi2n_1) * 1e9
let skew[7] = abs(c_phi2_1 - c_phi2n_1) * 1e9
let skew[8] = abs(b_phi2_2 - b_phi2n_2) * 1e9
let skew[9] = abs(c_phi2_2 - c_phi2n_2) * 1e9
let skew[10] = abs(b_phi2_3 - b_phi2n_3) * 1e9
let skew[11] = abs(c_phi2_3 - c_phi2n_3) * 1e9
let skew[12] = abs(b_phi2e_0 - b_phi2en_0) * 1e9
let skew[13] = abs(c_phi2e_0 - c_phi2en_0) * 1e9
let skew[14] = abs(b_phi2e_1 - b_phi2en_1) * 1e9
let skew[15] = abs(c_phi2e_1 - c_phi2en_1) * 1e9
let skew[16] = abs(b_phi2e_2 - b_phi2en_2) * 1e9
let skew[17] = abs(c_phi2e_2 - c_phi2en_2) * 1e9
let skew[18] = abs(b_phi2e_3 - b_phi2en_3) * 1e9
let skew[19] = abs(c_phi2e_3 - c_phi2en_3) * 1e9
let skew_max = vecmax(skew)
echo "complement_skew_max_12mhz5_ns = $&skew_max"

* 100 MHZ AT 55 % DUTY
* the shortest clock low time, so the narrowest phi2
alter @vck[pulse] = [ 0 1 10n 0.2n 0.2n 5.3n 10n ]
tran 5p 90n
meas tran vsup find v(vdd) at=70n
let vh = vsup / 2

* PHI2 WIDTH
meas tran r2_0 when v(phi2_0)=$&vh rise=1 td=73n
meas tran f2_0 when v(phi2_0)=$&vh fall=1 td=73n
let width_0 = (f2_0 - r2_0) * 1e9
meas tran r2_1 when v(phi2_1)=$&vh rise=1 td=73n
meas tran f2_1 when v(phi2_1)=$&vh fall=1 td=73n
let width_1 = (f2_1 - r2_1) * 1e9
meas tran r2_2 when v(phi2_2)=$&vh rise=1 td=73n
meas tran f2_2 when v(phi2_2)=$&vh fall=1 td=73n
let width_2 = (f2_2 - r2_2) * 1e9
meas tran r2_3 when v(phi2_3)=$&vh rise=1 td=73n
meas tran f2_3 when v(phi2_3)=$&vh fall=1 td=73n
let width_3 = (f2_3 - r2_3) * 1e9
let width = vector(4)
let width[0] = width_0
let width[1] = width_1
let width[2] = width_2
let width[3] = width_3
let width_min = vecmin(width)
echo "phi2_width_min_100mhz_duty55_ns = $&width_min"

* GAP FROM PHASE 1 TO PHASE 2
meas tran a_phi1 when v(phi1)=$&vh fall=1 td=73n
meas tran a_phi1n when v(phi1n)=$&vh rise=1 td=73n
meas tran a_phi1e when v(phi1e)=$&vh fall=1 td=73n
meas tran a_phi1en when v(phi1en)=$&vh rise=1 td=73n
meas tran b_phi2_0 when v(phi2_0)=$&vh rise=1 td=73n
meas tran b_phi2n_0 when v(phi2n_0)=$&vh fall=1 td=73n
meas tran b_phi2_1 when v(phi2_1)=$&vh rise=1 td=73n
meas tran b_phi2n_1 when v(phi2n_1)=$&vh fall=1 td=73n
meas tran b_phi2_2 when v(phi2_2)=$&vh rise=1 td=73n
meas tran b_phi2n_2 when v(phi2n_2)=$&vh fall=1 td=73n
meas tran b_phi2_3 when v(phi2_3)=$&vh rise=1 td=73n
meas tran b_phi2n_3 when v(phi2n_3)=$&vh fall=1 td=73n
meas tran b_phi2e_0 when v(phi2e_0)=$&vh rise=1 td=73n
meas tran b_phi2en_0 when v(phi2en_0)=$&vh fall=1 td=73n
meas tran b_phi2e_1 when v(phi2e_1)=$&vh rise=1 td=73n
meas tran b_phi2en_1 when v(phi2en_1)=$&vh fall=1 td=73n
meas tran b_phi2e_2 when v(phi2e_2)=$&vh rise=1 td=73n
meas tran b_phi2en_2 when v(phi2en_2)=$&vh fall=1 td=73n
meas tran b_phi2e_3 when v(phi2e_3)=$&vh rise=1 td=73n
meas tran b_phi2en_3 when v(phi2en_3)=$&vh fall=1 td=73n
let off1 = vector(4)
let off1[0] = a_phi1
let off1[1] = a_phi1n
let off1[2] = a_phi1e
let off1[3] = a_phi1en
let on2 = vector(16)
let on2[0] = b_phi2_0
let on2[1] = b_phi2n_0
let on2[2] = b_phi2_1
let on2[3] = b_phi2n_1
let on2[4] = b_phi2_2
let on2[5] = b_phi2n_2
let on2[6] = b_phi2_3
let on2[7] = b_phi2n_3
let on2[8] = b_phi2e_0
let on2[9] = b_phi2en_0
let on2[10] = b_phi2e_1
let on2[11] = b_phi2en_1
let on2[12] = b_phi2e_2
let on2[13] = b_phi2en_2
let on2[14] = b_phi2e_3
let on2[15] = b_phi2en_3
let gap12 = (vecmin(on2) - vecmax(off1)) * 1e9
echo "gap_phi1_to_phi2_100mhz_duty55_ns = $&gap12"

* GAP FROM PHASE 2 TO PHASE 1
meas tran c_phi2_0 when v(phi2_0)=$&vh fall=1 td=77.5n
meas tran c_phi2n_0 when v(phi2n_0)=$&vh rise=1 td=77.5n
meas tran c_phi2_1 when v(phi2_1)=$&vh fall=1 td=77.5n
meas tran c_phi2n_1 when v(phi2n_1)=$&vh rise=1 td=77.5n
meas tran c_phi2_2 when v(phi2_2)=$&vh fall=1 td=77.5n
meas tran c_phi2n_2 when v(phi2n_2)=$&vh rise=1 td=77.5n
meas tran c_phi2_3 when v(phi2_3)=$&vh fall=1 td=77.5n
meas tran c_phi2n_3 when v(phi2n_3)=$&vh rise=1 td=77.5n
meas tran c_phi2e_0 when v(phi2e_0)=$&vh fall=1 td=77.5n
meas tran c_phi2en_0 when v(phi2en_0)=$&vh rise=1 td=77.5n
meas tran c_phi2e_1 when v(phi2e_1)=$&vh fall=1 td=77.5n
meas tran c_phi2en_1 when v(phi2en_1)=$&vh rise=1 td=77.5n
meas tran c_phi2e_2 when v(phi2e_2)=$&vh fall=1 td=77.5n
meas tran c_phi2en_2 when v(phi2en_2)=$&vh rise=1 td=77.5n
meas tran c_phi2e_3 when v(phi2e_3)=$&vh fall=1 td=77.5n
meas tran c_phi2en_3 when v(phi2en_3)=$&vh rise=1 td=77.5n
meas tran d_phi1 when v(phi1)=$&vh rise=1 td=77.5n
meas tran d_phi1n when v(phi1n)=$&vh fall=1 td=77.5n
meas tran d_phi1e when v(phi1e)=$&vh rise=1 td=77.5n
meas tran d_phi1en when v(phi1en)=$&vh fall=1 td=77.5n
let off2 = vector(16)
let off2[0] = c_phi2_0
let off2[1] = c_phi2n_0
let off2[2] = c_phi2_1
let off2[3] = c_phi2n_1
let off2[4] = c_phi2_2
let off2[5] = c_phi2n_2
let off2[6] = c_phi2_3
let off2[7] = c_phi2n_3
let off2[8] = c_phi2e_0
let off2[9] = c_phi2en_0
let off2[10] = c_phi2e_1
let off2[11] = c_phi2en_1
let off2[12] = c_phi2e_2
let off2[13] = c_phi2en_2
let off2[14] = c_phi2e_3
let off2[15] = c_phi2en_3
let on1 = vector(4)
let on1[0] = d_phi1
let on1[1] = d_phi1n
let on1[2] = d_phi1e
let on1[3] = d_phi1en
let gap21 = (vecmin(on1) - vecmax(off2)) * 1e9
echo "gap_phi2_to_phi1_100mhz_duty55_ns = $&gap21"

* EARLY LEAD
let lead1 = vector(2)
let lead1[0] = (a_phi1 - a_phi1e) * 1e9
let lead1[1] = (a_phi1n - a_phi1en) * 1e9
let lead1_min = vecmin(lead1)
echo "phi1e_lead_100mhz_duty55_ns = $&lead1_min"
let lead2 = vector(8)
let lead2[0] = (c_phi2_0 - c_phi2e_0) * 1e9
let lead2[1] = (c_phi2n_0 - c_phi2en_0) * 1e9
let lead2[2] = (c_phi2_1 - c_phi2e_1) * 1e9
let lead2[3] = (c_phi2n_1 - c_phi2en_1) * 1e9
let lead2[4] = (c_phi2_2 - c_phi2e_2) * 1e9
let lead2[5] = (c_phi2n_2 - c_phi2en_2) * 1e9
let lead2[6] = (c_phi2_3 - c_phi2e_3) * 1e9
let lead2[7] = (c_phi2n_3 - c_phi2en_3) * 1e9
let lead2_min = vecmin(lead2)
echo "phi2e_lead_100mhz_duty55_ns = $&lead2_min"

* COMPLEMENT SKEW
let skew = vector(20)
let skew[0] = abs(a_phi1 - a_phi1n) * 1e9
let skew[1] = abs(d_phi1 - d_phi1n) * 1e9
let skew[2] = abs(a_phi1e - a_phi1en) * 1e9
let skew[3] = abs(d_phi1e - d_phi1en) * 1e9
let skew[4] = abs(b_phi2_0 - b_phi2n_0) * 1e9
let skew[5] = abs(c_phi2_0 - c_phi2n_0) * 1e9
let skew[6] = abs(b_phi2_1 - b_phi2n_1) * 1e9
let skew[7] = abs(c_phi2_1 - c_phi2n_1) * 1e9
let skew[8] = abs(b_phi2_2 - b_phi2n_2) * 1e9
let skew[9] = abs(c_phi2_2 - c_phi2n_2) * 1e9
let skew[10] = abs(b_phi2_3 - b_phi2n_3) * 1e9
let skew[11] = abs(c_phi2_3 - c_phi2n_3) * 1e9
let skew[12] = abs(b_phi2e_0 - b_phi2en_0) * 1e9
let skew[13] = abs(c_phi2e_0 - c_phi2en_0) * 1e9
let skew[14] = abs(b_phi2e_1 - b_phi2en_1) * 1e9
let skew[15] = abs(c_phi2e_1 - c_phi2en_1) * 1e9
let skew[16] = abs(b_phi2e_2 - b_phi2en_2) * 1e9
let skew[17] = abs(c_phi2e_2 - c_phi2en_2) * 1e9
let skew[18] = abs(b_phi2e_3 - b_phi2en_3) * 1e9
let skew[19] = abs(c_phi2e_3 - c_phi2en_3) * 1e9
let skew_max = vecmax(skew)
echo "complement_skew_max_100mhz_duty55_ns = $&skew_max"
.endc
.end
