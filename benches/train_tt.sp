maltau train_tt: spike trains at 12.5 MHz code 1 and 100 MHz code 15 against the equation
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

.param slow=1

vsupply vdd 0 pwl(0 0 200n {vdd})
xh vdd clock bit0 bit1 bit2 bit3 en ievent harness

* CLOCK
* 100 MHz from the end of the ramp. In the slow run the clock and the code move
* to 12.5 MHz and code 1 at 1 us, after the rest has settled at code 15.
vfast fast 0 pulse(0 1 200n 0.2n 0.2n 4.8n 10n)
vslow slow_clock 0 pulse(0 1 1000n 0.2n 0.2n 39.8n 80n)
bclock clock 0 v = {vdd} * (v(fast) * u(({1e-6 + (1 - slow)}) - time) + v(slow_clock) * u(time - ({1e-6 + (1 - slow)})))
vbit0 bit0 0 1
bbit bit1 0 v = u(({1e-6 + (1 - slow)}) - time)
bbit2 bit2 0 v = v(bit1)
bbit3 bit3 0 v = v(bit1)

* SLOW TRAIN
* 12.5 MHz, code 1: weights in uA
ven_slow en_slow 0 pwl(0 0  1513.3n 0 1513.8n 1 1523.3n 1 1523.8n 0  2297.1n 0 2297.6n 1 2307.1n 1 2307.6n 0
+ 3689.4n 0 3689.9n 1 3699.4n 1 3699.9n 0  4122.8n 0 4123.3n 1 4132.8n 1 4133.3n 0  5931.6n 0 5932.1n 1 5941.6n 1 5942.1n 0
+ 7218.9n 0 7219.4n 1 7228.9n 1 7229.4n 0  9047.2n 0 9047.7n 1 9057.2n 1 9057.7n 0)
vevent_slow ievent_slow 0 pwl(0 40  2282.1n 40 2283.1n 12  3674.4n 12 3675.4n 25  4107.8n 25 4108.8n 4
+ 5916.6n 4 5917.6n 30  7203.9n 30 7204.9n 18  9032.2n 18 9033.2n 1)

* FAST TRAIN
* 100 MHz, code 15
ven_fast en_fast 0 pwl(0 0  903.7n 0 904.2n 1 913.7n 1 914.2n 0  987.1n 0 987.6n 1 997.1n 1 997.6n 0
+ 1101.2n 0 1101.7n 1 1111.2n 1 1111.7n 0  1155.6n 0 1156.1n 1 1165.6n 1 1166.1n 0  1314.3n 0 1314.8n 1 1324.3n 1 1324.8n 0
+ 1532.9n 0 1533.4n 1 1542.9n 1 1543.4n 0  1581.1n 0 1581.6n 1 1591.1n 1 1591.6n 0  1740.7n 0 1741.2n 1 1750.7n 1 1751.2n 0
+ 1821.9n 0 1822.4n 1 1831.9n 1 1832.4n 0)
vevent_fast ievent_fast 0 pwl(0 40  972.1n 40 973.1n 20  1086.2n 20 1087.2n 35  1140.6n 35 1141.6n 8
+ 1299.3n 8 1300.3n 25  1517.9n 25 1518.9n 40  1566.1n 40 1567.1n 40  1725.7n 40 1726.7n 3
+ 1806.9n 3 1807.9n 15)

ben en 0 v = ({slow}) * v(en_slow) + ({1 - slow}) * v(en_fast)
bevent ievent 0 v = ({slow}) * v(ievent_slow) + ({1 - slow}) * v(ievent_fast)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xh.vint) v(xh.xdut.phi1) v(en) v(xh.code_0) v(xh.code_1) v(xh.code_2) v(xh.code_3) @v.xh.xsynapse.vsink[i] @v.xh.xmembrane.vmeter[i]
tran 1n 25u
wrdata train_slow.txt v(xh.vint) v(xh.xdut.phi1) v(en) v(xh.code_0) v(xh.code_1) v(xh.code_2) v(xh.code_3) @v.xh.xsynapse.vsink[i] @v.xh.xmembrane.vmeter[i]
alterparam slow=0
reset
save v(xh.vint) v(xh.xdut.phi1) v(en) v(xh.code_0) v(xh.code_1) v(xh.code_2) v(xh.code_3) @v.xh.xsynapse.vsink[i] @v.xh.xmembrane.vmeter[i]
tran 1n 3u
wrdata train_fast.txt v(xh.vint) v(xh.xdut.phi1) v(en) v(xh.code_0) v(xh.code_1) v(xh.code_2) v(xh.code_3) @v.xh.xsynapse.vsink[i] @v.xh.xmembrane.vmeter[i]
.endc
.end
