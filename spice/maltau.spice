.subckt maltau vdd vss syn vref ibias clk code_0 code_1 code_2 code_3 vint isyn

xbias vdd vss ibias nbias ncas pbias pcas maltau_bias

xclkgen vdd vss clk code_0 code_1 code_2 code_3
+ phi1 phi1n phi1e phi1en phi2_0 phi2_1 phi2_2 phi2_3 phi2n_0 phi2n_1 phi2n_2 phi2n_3 phi2e_0 phi2e_1 phi2e_2 phi2e_3 phi2en_0 phi2en_1 phi2en_2 phi2en_3
+ maltau_clkgen

xcore vdd vss vref syn vint nbias ncas pbias pcas
+ phi1 phi1n phi1e phi1en phi2_0 phi2_1 phi2_2 phi2_3 phi2n_0 phi2n_1 phi2n_2 phi2n_3 phi2e_0 phi2e_1 phi2e_2 phi2e_3 phi2en_0 phi2en_1 phi2en_2 phi2en_3
+ maltau_core

xgm vdd vss vint vref isyn nbias ncas pbias pcas maltau_gm

* WIRE LOADS
* phase lines run about 100 um from the generator to the bank
cw_phi1 phi1 vss 10f
cw_phi1n phi1n vss 10f
cw_phi1e phi1e vss 10f
cw_phi1en phi1en vss 10f

.ends maltau
