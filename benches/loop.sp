maltau loop: integrator loop gain by Tian's method, switches held in phi2 (code 15) and in phi1
.include spice/maltau_bias.spice
.include spice/maltau_ota.spice
.include spice/maltau_bank.spice
.include spice/maltau_clkgen.spice
.include spice/maltau_gm.spice
.include spice/maltau_core.spice
.include spice/maltau.spice
.include benches/maltau_fixture.spice

.param clock_level=0

vsupply vdd 0 {vdd}
xh vdd clock bit0 bit1 bit2 bit3 en ievent harness
vbit0 bit0 0 1
vbit1 bit1 0 1
vbit2 bit2 0 1
vbit3 bit3 0 1
ven en 0 0
vevent ievent 0 0

* CLOCK
* held low the generator rests in phi2, held high in phi1
vclock clock 0 {clock_level * vdd}

* DC PATH
* Bench only. Without the clock the integrator has no DC path, so 10 MOhm from vint
* to syn sets the operating point. It is 20 times the code-1 leak.
rdc xh.vint xh.syn 10meg

* LOOP PROBE
* The loop is broken at the OTA output wire (rwire_out in maltau_core). A current
* i through that wire's resistance R, pushed from the OTA side into vint, is the
* series voltage R * i of Tian's voltage injection; the second source injects
* Tian's current into vint.
* Extraction renumbers the drawn wire, so R is read from a replica of its drawn
* width and length: 1 A of AC through it gives R at the run's corner and temperature
* in every AC run (the instance parameter would give R at 27 C).
.param break_width=1 break_length=2.5
rbreak_replica replica 0 sky130_fd_pr__res_generic_m1 w={break_width} l={break_length}
ireplica 0 replica dc 0 ac 1
iseries xh.xdut.xcore.ota_out xh.vint dc 0 ac 0
ishunt 0 xh.vint dc 0 ac 0

* the latches are opaque in phi2, so their code is set here
.nodeset v(xh.xdut.xclkgen.q0)={vdd} v(xh.xdut.xclkgen.q1)={vdd} v(xh.xdut.xclkgen.q2)={vdd} v(xh.xdut.xclkgen.q3)={vdd}

.control
set num_threads=1
let worst_margin = 1000
let held = 0
while held < 2
  if held = 1
    alterparam clock_level=1
    reset
  end
  op
  let supply = v(vdd)
  let offset = abs(v(xh.vint) - v(xh.vref))
  if offset > 0.015
    echo "error: vint is $&offset V from vref at the operating point; no loop figure"
    quit 1
  end
  foreach line phi1 phi1n phi1e phi1en phi2_0 phi2_1 phi2_2 phi2_3 phi2n_0 phi2n_1 phi2n_2 phi2n_3 phi2e_0 phi2e_1 phi2e_2 phi2e_3 phi2en_0 phi2en_1 phi2en_2 phi2en_3
    let level = v(xh.xdut.$line)
    if level > 0.05 & level < supply - 0.05
      echo "error: phase $line sits at $&level V at the operating point; no loop figure"
      quit 1
    end
  end

  alter iseries acmag=1
  alter ishunt acmag=0
  ac dec 40 1k 10g
  set series_plot = $curplot
  alter iseries acmag=0
  alter ishunt acmag=1
  ac dec 40 1k 10g
  set load_node = xh.vint
  set driver_node = xh.xdut.xcore.ota_out
  set replica_node = replica
  source benches/loop_gain.ngs
  if held = 0
    echo "pm_phi2_deg = $&margin"
    let crossover_mhz = crossover / 1e6
    echo "crossover_phi2_mhz = $&crossover_mhz"
  else
    echo "pm_phi1_deg = $&margin"
  end
  if margin < worst_margin
    let worst_margin = margin
  end
  let held = held + 1
end
echo "pm_deg = $&worst_margin"
.endc
.end
