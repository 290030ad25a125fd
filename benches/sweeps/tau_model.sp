maltau model: one decay at one code and clock
.include benches/maltau_fixture.spice

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
xref vref reference
xiref vdd ibias reference_current

* CLOCK
* The model takes its clock from maltau_clock; the pin only marks the strobes.
vclock clock 0 pulse(0 {vdd} 0 0.2n 0.2n {0.5 / maltau_clock - 0.2n} {1 / maltau_clock})
rclock clock clk 500

* EVENT
* 40 uA for 10 ns after five clock periods, into the column line
xdut vdd 0 syn vref ibias clk vdd vdd vdd vdd vint isyn maltau
cnear syn 0 0.5p
rline syn far 200
cfar far 0 0.5p
iinject far 0 pwl(0 0 {5 / maltau_clock} 0 {5 / maltau_clock + 0.5n} 40u {5 / maltau_clock + 10n} 40u {5 / maltau_clock + 10.5n} 0)
xmembrane isyn membrane
cmonitor vint 0 50f

.tran {0.1 / maltau_clock} {maltau_stop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vint) v(xdut.phi1)
run
wrdata decay.txt v(vint) v(xdut.phi1)
.endc
.end
