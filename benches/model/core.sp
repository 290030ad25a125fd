maltau model parameters: bank charge per cycle and C_int of the core
.include benches/maltau_fixture.spice

* SUPPLY, BIAS AND REFERENCE
vsupply vdd 0 pwl(0 0 200n {vdd})
xiref vdd ibias reference_current
xref vref reference
xbias vdd 0 ibias nbias ncas pbias pcas maltau_bias

* CLOCK AND CODE
* 100 MHz through 500 Ohm; code 15 until 2.5 us, then code 1
vclock clock 0 pulse(0 {vdd} 200n 0.2n 0.2n 4.8n 10n)
rclock clock clk 500
vlow low 0 pwl(0 0 2.5u 0 2.501u 1)
bcode0 code0_ideal 0 v = v(vdd)
bcode1 code1_ideal 0 v = v(vdd) * (1 - v(low))
bcode2 code2_ideal 0 v = v(vdd) * (1 - v(low))
bcode3 code3_ideal 0 v = v(vdd) * (1 - v(low))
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
* Rest at code 15 until 1.6 us, 3 uA until 2.2 us, then nothing. At code 1 one
* 40 uA event of 10 ns at 2.7 us gives C_int from its step.
vmeter far sink 0
iinject sink 0 pwl(0 0 1.6u 0 1.601u 3u 2.2u 3u 2.201u 0 2.7u 0 2.7005u 40u 2.71u 40u 2.7105u 0)

.control
set wr_singlescale
set wr_vecnames
save v(vint) v(syn) v(vref) v(phi1) v(phi2e_3) v(phi2e_0) i(vmeter)
tran 1n 3u
wrdata core.txt v(vint) v(syn) v(vref) v(phi1) v(phi2e_3) v(phi2e_0) i(vmeter)
.endc
.end
