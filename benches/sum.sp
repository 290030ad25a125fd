maltau sum: events on whole clock periods against the linear sum of one, code 1, 100 MHz
.include spice/maltau_bias.spice
.include spice/maltau_ota.spice
.include spice/maltau_bank.spice
.include spice/maltau_clkgen.spice
.include spice/maltau_gm.spice
.include spice/maltau_core.spice
.include spice/maltau.spice
.include benches/maltau_fixture.spice

* The sparse solver, for speed. Its figures matched the default solver's at tt.
.options klu

.param events=1 amplitude=40

vsupply vdd 0 pwl(0 0 200n {vdd})
xh vdd clock bit0 bit1 bit2 bit3 en ievent harness

* CLOCK AND CODE
* code 15 settles the rest after power-up, code 1 from 0.6 us
vclock clock 0 pulse(0 {vdd} 200n 0.2n 0.2n 4.8n 10n)
vbit0 bit0 0 1
vbit1 bit1 0 pwl(0 1 600n 1 601n 0)
vbit2 bit2 0 pwl(0 1 600n 1 601n 0)
vbit3 bit3 0 pwl(0 1 600n 1 601n 0)

* EVENTS
* 10 ns pulses every 50 ns (five clock periods) from 701 ns. The count and the
* amplitude are set below from a first event, aiming 5 % over 500 mV so that the
* leak between events still leaves the linear sum at 500 mV.
vpulses pulses 0 pulse(0 1 701n 0.5n 0.5n 9.5n 50n)
ben en 0 v = v(pulses) * u(({701n + events * 50n - 25n}) - time)
vevent ievent 0 {amplitude}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xh.vint) v(xh.xdut.phi1) v(en)

* single event at 40 uA, to size the train
tran 1n 760n
meas tran before find v(xh.vint) at=699n
meas tran after find v(xh.vint) at=730n
let step = after - before
if step < 0.02
  echo "error: one 40 uA event moved vint by only $&step V"
  quit 1
end
let count = ceil(0.525 / step)
let scaled = 40 * 0.525 / (count * step)
set count_value = "$&count"
set amplitude_value = "$&scaled"

* baseline without events
alterparam events=0
reset
tran 1n 1.2u
wrdata sum_base.txt v(xh.vint) v(xh.xdut.phi1) v(en)

* single event at the scaled amplitude
alterparam events=1
alterparam amplitude=$amplitude_value
reset
tran 1n 1.2u
wrdata sum_single.txt v(xh.vint) v(xh.xdut.phi1) v(en)

* the train
alterparam events=$count_value
reset
tran 1n 1.2u
wrdata sum_train.txt v(xh.vint) v(xh.xdut.phi1) v(en)
.endc
.end
