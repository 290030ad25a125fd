* maltau as its Verilog-A model, with the pins of the transistor netlist.
* The deck sets maltau_clock, maltau_code, maltau_c_int, maltau_c_s1 to
* maltau_c_s8, maltau_gain, maltau_gm_ota, maltau_offset, maltau_g_m,
* maltau_i_rest, maltau_i_stand and maltau_i_supply with .param, and loads
* build/model/maltau.osdi before the netlist is read.
.subckt maltau vdd vss syn vref ibias clk code_0 code_1 code_2 code_3 vint isyn
nmodel vdd vss syn vref vint isyn maltau_average

* UNUSED PINS
* The clock and the code reach the model as parameters. phi1 follows clk so
* that benches can strobe the model where they strobe the transistors.
ribias ibias vss 100k
rphi1 clk phi1 1k
cphi1 phi1 vss 10f

.model maltau_average maltau_model
+ clock={maltau_clock} code={maltau_code}
+ c_int={maltau_c_int} c_s1={maltau_c_s1} c_s2={maltau_c_s2} c_s4={maltau_c_s4} c_s8={maltau_c_s8}
+ gain={maltau_gain} gm_ota={maltau_gm_ota} offset={maltau_offset}
+ g_m={maltau_g_m} i_rest={maltau_i_rest} i_stand={maltau_i_stand} i_supply={maltau_i_supply}
.ends maltau
