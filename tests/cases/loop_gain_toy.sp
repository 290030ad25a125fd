loop gain of a two-stage amplifier in an integrator loop, by a break at a controlled input and by Tian's method
.param brk=0 cx=0.01p
vinj inj 0 dc 0 ac 1
einn ctrl 0 vol='brk ? v(inj) : v(syn)'
vref vref 0 0
g1 0 x vref ctrl 1m
rx x 0 10k
cx x 0 {cx}
g2 0 a x 0 1m
ro a 0 100k
co a 0 2p
* the break wire and its replica change by 0.4 %/K, so away from 27 C the wire is
* not its nominal 7 Ohm; 1 A of AC through the replica reads it at the run's temperature
rwire a b 7 tc1=4m
rreplica replica 0 7 tc1=4m
ireplica 0 replica dc 0 ac 1
cint b syn 3.2p
cload b 0 0.15p
cline syn 0 1p
rdc b syn 10meg
iseries a b dc 0 ac 0
ishunt 0 b dc 0 ac 0
.control
set num_threads=1
* cases: a second pole far out and one near the crossover at 27 C, and the far one at 85 C
foreach case 1 2 3
  if $case = 1
    alterparam cx=0.01p
    set run_temp = 27
  end
  if $case = 2
    alterparam cx=0.3p
    set run_temp = 27
  end
  if $case = 3
    alterparam cx=0.01p
    set run_temp = 85
  end
  alterparam brk=1
  reset
  option temp=$run_temp
  ac dec 40 1k 10g
  let direct = -v(syn)
  let direct_db = db(direct)
  let direct_phase = cph(direct) * 180 / pi
  meas ac direct_crossover when direct_db=0 fall=1
  meas ac direct_phase_at find direct_phase at=direct_crossover
  let direct_margin = 180 + direct_phase_at
  echo "direct_margin_deg = $&direct_margin"
  alterparam brk=0
  reset
  option temp=$run_temp
  alter iseries acmag=1
  alter ishunt acmag=0
  ac dec 40 1k 10g
  set series_plot = $curplot
  alter iseries acmag=0
  alter ishunt acmag=1
  ac dec 40 1k 10g
  set load_node = b
  set driver_node = a
  set replica_node = replica
  source benches/loop_gain.ngs
  echo "tian_margin_deg = $&margin"
end
.endc
.end
