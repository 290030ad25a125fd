.subckt maltau_core vdd vss vref syn vint nbias ncas pbias pcas
+ phi1 phi1n phi1e phi1en phi2_0 phi2_1 phi2_2 phi2_3 phi2n_0 phi2n_1 phi2n_2 phi2n_3 phi2e_0 phi2e_1 phi2e_2 phi2e_3 phi2en_0 phi2en_1 phi2en_2 phi2en_3

* INTEGRATOR
xota vdd vss vref syn ota_out nbias ncas pbias pcas maltau_ota

* loop break, drawn as 2.5 um of 1 um metal 1 under the resistor marker
rwire_out ota_out vint sky130_fd_pr__res_generic_m1 w=1 l=2.5

* LEAK
xbank vdd vss vref syn vint
+ phi1 phi1n phi1e phi1en phi2_0 phi2_1 phi2_2 phi2_3 phi2n_0 phi2n_1 phi2n_2 phi2n_3 phi2e_0 phi2e_1 phi2e_2 phi2e_3 phi2en_0 phi2en_1 phi2en_2 phi2en_3
+ maltau_bank

* C_INT
* 160 units of 20 fF, top plates on syn
xcint0 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint1 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint2 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint3 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint4 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint5 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint6 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint7 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint8 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint9 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint10 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint11 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint12 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint13 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint14 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint15 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint16 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint17 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint18 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint19 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint20 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint21 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint22 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint23 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint24 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint25 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint26 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint27 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint28 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint29 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint30 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint31 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint32 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint33 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint34 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint35 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint36 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint37 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint38 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint39 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint40 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint41 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint42 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint43 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint44 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint45 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint46 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint47 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint48 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint49 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint50 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint51 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint52 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint53 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint54 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint55 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint56 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint57 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint58 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint59 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint60 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint61 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint62 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint63 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint64 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint65 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint66 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint67 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint68 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint69 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint70 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint71 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint72 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint73 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint74 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint75 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint76 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint77 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint78 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint79 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint80 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint81 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint82 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint83 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint84 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint85 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint86 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint87 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint88 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint89 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint90 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint91 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint92 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint93 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint94 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint95 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint96 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint97 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint98 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint99 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint100 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint101 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint102 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint103 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint104 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint105 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint106 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint107 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint108 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint109 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint110 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint111 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint112 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint113 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint114 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint115 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint116 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint117 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint118 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint119 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint120 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint121 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint122 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint123 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint124 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint125 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint126 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint127 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint128 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint129 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint130 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint131 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint132 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint133 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint134 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint135 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint136 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint137 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint138 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint139 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint140 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint141 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint142 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint143 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint144 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint145 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint146 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint147 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint148 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint149 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint150 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint151 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint152 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint153 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint154 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint155 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint156 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint157 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint158 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcint159 syn vint sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01

.ends maltau_core
