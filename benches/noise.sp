maltau noise: integrated vint noise from .noise with the switches held in phi2, an estimate
.include spice/maltau_bias.spice
.include spice/maltau_ota.spice
.include spice/maltau_bank.spice
.include spice/maltau_clkgen.spice
.include spice/maltau_gm.spice
.include spice/maltau_core.spice
.include spice/maltau.spice
.include benches/maltau_fixture.spice

vsupply vdd 0 {vdd}
xh vdd clock bit0 bit1 bit2 bit3 en ievent harness
vbit0 bit0 0 1
vbit1 bit1 0 1
vbit2 bit2 0 1
vbit3 bit3 0 1
ven en 0 0
vevent ievent 0 0
vclock clock 0 0

* DC PATH
* bench only, as in the loop bench; its own kT/C share is part of the estimate
rdc xh.vint xh.syn 10meg

vinput input 0 dc 0 ac 1
rinput input 0 1k

.nodeset v(xh.xdut.xclkgen.q0)={vdd} v(xh.xdut.xclkgen.q1)={vdd} v(xh.xdut.xclkgen.q2)={vdd} v(xh.xdut.xclkgen.q3)={vdd}

.control
set num_threads=1
op
let offset = abs(v(xh.vint) - v(xh.vref))
if offset > 0.015
  echo "error: vint is $&offset V from vref at the operating point; no noise figure"
  quit 1
end
noise v(xh.vint) vinput dec 20 1k 10g
setplot noise2
let vint_noise_uv = onoise_total * 1e6
echo "vint_noise_uv = $&vint_noise_uv"
.endc
.end
