.subckt maltau_bank_unit vdd vss vref syn vint phi1 phi1n phi1e phi1en phi2 phi2n phi2e phi2en

* CAPACITOR
* bottom plate on the vint side, so the top plate with its smaller stray sees syn
xc top bottom sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01

* The PMOS halves of S1, S3 and S4 are as wide as the NMOS, so their gate overlap
* cancels the NMOS kick into vref and syn at each edge. At 0.4 V they barely conduct.

* S1 BOTTOM TO VREF
xs1n bottom phi1 vref vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as S3
xs1p bottom phi1n vref vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

* S2 BOTTOM TO VINT
* The PMOS well follows vint, so the PMOS has no body effect and the gate leaves
* no dead zone up to vint = 1.0 V at slow_cold.
xs2n bottom phi2 vint vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 10.4 kOhm at 1.0 V, slow_cold (switch.csv, 12.5 kOhm um)
xs2p bottom phi2n vint vint sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98

* S3 TOP TO VREF
* S3 must stay the same size as S4, so their channel charges cancel on syn.
xs3n top phi1e vref vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xs3p top phi1en vref vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

* S4 TOP TO SYN
* L = 0.15 gives a third of the channel charge of an lvt switch of equal resistance.
xs4n top phi2e syn vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 2.8 kOhm at 0.4 V, slow_cold, tau 0.30 ns with S2
xs4p top phi2en syn vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

.ends maltau_bank_unit

.subckt maltau_bank vdd vss vref syn vint phi1 phi1n phi1e phi1en phi2_0 phi2_1 phi2_2 phi2_3 phi2n_0 phi2n_1 phi2n_2 phi2n_3 phi2e_0 phi2e_1 phi2e_2 phi2e_3 phi2en_0 phi2en_1 phi2en_2 phi2en_3

* BIT 0
xu0 vdd vss vref syn vint phi1 phi1n phi1e phi1en phi2_0 phi2n_0 phi2e_0 phi2en_0 maltau_bank_unit

* BIT 1
xu1a vdd vss vref syn vint phi1 phi1n phi1e phi1en phi2_1 phi2n_1 phi2e_1 phi2en_1 maltau_bank_unit
xu1b vdd vss vref syn vint phi1 phi1n phi1e phi1en phi2_1 phi2n_1 phi2e_1 phi2en_1 maltau_bank_unit

* BIT 2
xu2a vdd vss vref syn vint phi1 phi1n phi1e phi1en phi2_2 phi2n_2 phi2e_2 phi2en_2 maltau_bank_unit
xu2b vdd vss vref syn vint phi1 phi1n phi1e phi1en phi2_2 phi2n_2 phi2e_2 phi2en_2 maltau_bank_unit
xu2c vdd vss vref syn vint phi1 phi1n phi1e phi1en phi2_2 phi2n_2 phi2e_2 phi2en_2 maltau_bank_unit
xu2d vdd vss vref syn vint phi1 phi1n phi1e phi1en phi2_2 phi2n_2 phi2e_2 phi2en_2 maltau_bank_unit

* BIT 3
xu3a vdd vss vref syn vint phi1 phi1n phi1e phi1en phi2_3 phi2n_3 phi2e_3 phi2en_3 maltau_bank_unit
xu3b vdd vss vref syn vint phi1 phi1n phi1e phi1en phi2_3 phi2n_3 phi2e_3 phi2en_3 maltau_bank_unit
xu3c vdd vss vref syn vint phi1 phi1n phi1e phi1en phi2_3 phi2n_3 phi2e_3 phi2en_3 maltau_bank_unit
xu3d vdd vss vref syn vint phi1 phi1n phi1e phi1en phi2_3 phi2n_3 phi2e_3 phi2en_3 maltau_bank_unit
xu3e vdd vss vref syn vint phi1 phi1n phi1e phi1en phi2_3 phi2n_3 phi2e_3 phi2en_3 maltau_bank_unit
xu3f vdd vss vref syn vint phi1 phi1n phi1e phi1en phi2_3 phi2n_3 phi2e_3 phi2en_3 maltau_bank_unit
xu3g vdd vss vref syn vint phi1 phi1n phi1e phi1en phi2_3 phi2n_3 phi2e_3 phi2en_3 maltau_bank_unit
xu3h vdd vss vref syn vint phi1 phi1n phi1e phi1en phi2_3 phi2n_3 phi2e_3 phi2en_3 maltau_bank_unit

.ends maltau_bank
