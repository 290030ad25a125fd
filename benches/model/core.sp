maltau model parameters: bank charge per cycle at codes 8, 4, 2 and 1, and C_int of the core
.include benches/maltau_fixture.spice

* SUPPLY, BIAS AND REFERENCE
vsupply vdd 0 pwl(0 0 200n {vdd})
xiref vdd ibias reference_current
xref vref reference
xbias vdd 0 ibias nbias ncas pbias pcas maltau_bias

* CLOCK AND CODE
* 100 MHz through 500 Ohm, rising with the supply so that the leak works from
* the start. Code 15 until 607 ns for a quick start-up, then one bit at a
* time: 8, 4 from 1057 ns, 2 from 1507 ns and 1 from 1957 ns. Each change falls
* in phi2, while the code latches are shut.
vclock_unit clock_unit 0 pulse(0 1 0 0.2n 0.2n 4.8n 10n)
bclock clock 0 v = v(vdd) * v(clock_unit)
rclock clock clk 500
vbit0 bit0 0 pwl(0 1 607n 1 607.5n 0 1957n 0 1957.5n 1)
vbit1 bit1 0 pwl(0 1 607n 1 607.5n 0 1507n 0 1507.5n 1 1957n 1 1957.5n 0)
vbit2 bit2 0 pwl(0 1 607n 1 607.5n 0 1057n 0 1057.5n 1 1507n 1 1507.5n 0)
vbit3 bit3 0 pwl(0 1 1057n 1 1057.5n 0)
bcode0 code0_ideal 0 v = v(vdd) * v(bit0)
bcode1 code1_ideal 0 v = v(vdd) * v(bit1)
bcode2 code2_ideal 0 v = v(vdd) * v(bit2)
bcode3 code3_ideal 0 v = v(vdd) * v(bit3)
rcode0 code0_ideal code_0 1k
rcode1 code1_ideal code_1 1k
rcode2 code2_ideal code_2 1k
rcode3 code3_ideal code_3 1k

xclkgen vdd 0 clk code_0 code_1 code_2 code_3
+ phi1 phi1n phi1e phi1en phi2_0 phi2_1 phi2_2 phi2_3 phi2n_0 phi2n_1 phi2n_2 phi2n_3 phi2e_0 phi2e_1 phi2e_2 phi2e_3 phi2en_0 phi2en_1 phi2en_2 phi2en_3
+ maltau_clkgen

xcore vdd 0 vref syn vint nbias ncas pbias pcas
+ phi1 phi1n phi1e phi1en phi2_0 phi2_1 phi2_2 phi2_3 phi2n_0 phi2n_1 phi2n_2 phi2n_3 phi2e_0 phi2e_1 phi2e_2 phi2e_3 phi2en_0 phi2en_1 phi2en_2 phi2en_3
+ maltau_core

* LOADS
* column line on syn; transconductor input and monitor on vint
cnear syn 0 0.5p
rline syn far 200
cfar far 0 0.5p
cload vint 0 0.1p

* CHARGE INTO SYN
* At codes 8, 4 and 2: rest for 16 periods, then a 40 uA step of 320 fC times
* (160 + code)/160, which fills C_int and the switched units up to where 0.2 uA
* per unit of the code holds vint, then that current for 22 periods, then
* 320 fC back out. Code 1, whose tau is longest, rests for 34 periods, and its
* step is a 400 fC event with 20 quiet periods after it for C_int. Then 0.22 uA
* holds vint where the event has left it, for 24 periods.
vmeter far sink 0
iinject sink 0 pwl(0 0
+ 820n 0 820.5n 40u 828.4n 40u 828.9n 1.6u 1040n 1.6u 1040.5n -40u 1048n -40u 1048.5n 0
+ 1270n 0 1270.5n 40u 1278.2n 40u 1278.7n 0.8u 1490n 0.8u 1490.5n -40u 1498n -40u 1498.5n 0
+ 1720n 0 1720.5n 40u 1728.1n 40u 1728.6n 0.4u 1940n 0.4u 1940.5n -40u 1948n -40u 1948.5n 0
+ 2350n 0 2350.5n 40u 2360n 40u 2360.5n 0 2560n 0 2560.5n 0.22u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vint) v(syn) v(vref) v(phi1) v(phi2e_0) v(phi2e_1) v(phi2e_2) v(phi2e_3)
+ v(code_0) v(code_1) v(code_2) v(code_3) i(vmeter)
tran 1n 2.8u
wrdata core.txt v(vint) v(syn) v(vref) v(phi1) v(phi2e_0) v(phi2e_1) v(phi2e_2) v(phi2e_3)
+ v(code_0) v(code_1) v(code_2) v(code_3) i(vmeter)
.endc
.end
