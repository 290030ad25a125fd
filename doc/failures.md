# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in. Figures are from schematic netlists unless a note says that they come from the extracted layout of maltau_core. Block figures come from the testbench named beside them in benches/blocks, and whole-circuit figures from the bench of signoff/maltau.toml that is named, run with `signoff sim` or `signoff run`.

## Bias mirror has a zero-current state
- Seen: in the first OTA pulse testbench the whole circuit stayed dead after the supply ramp. pbias sat at vdd, ncas at 0 V, and the ideal 5 uA source drove ibias to about 110 V.
- Cause: every branch of maltau_bias, the reference input included, runs through an NMOS cascode on ncas, and ncas is made from a PMOS on pbias. With no current anywhere, nothing starts. An operating point hid it, since it found the biased solution.
- First fix: an always-on pfet_01v8 of W/L 0.42/20 that trickled about 0.3 uA into the ncas diode. It started the mirror alone, but in the whole circuit the ncas line carries about 0.5 pF of cascode gates, and nbias still rose to 1.78 V with the OTA dead 0.8 us after the ramp.
- Fix: a start-up that senses ncas. While ncas is low a weak pull-up holds a kicker on, which pulls pbias down and so feeds the ncas diode. Once ncas is up the sense device holds the kicker off, for 0.3 uA. The whole circuit now reaches its rest within about 0.5 us of the end of a 0.2 us ramp at tt, and the startup bench gives 1.02 us from the start of a 1 us ramp. The testbench reference is a PMOS mirror on vdd, so a pin that takes no current cannot be pushed past the supply.

## OTA gain of 52.8 dB in the first cut
- Cause: the input pair at L = 0.5 um and the NMOS cascodes at L = 0.5 um and unit density left the sinks at 0.19 V of drain with gm/gds near 21, and the pair's own gds loaded the folding nodes.
- Fix: NMOS cascodes at a quarter of the unit density with L = 0.75 um, which lifts the folding nodes to 0.23 V, and the pair at L = 1 um. The gain became 59.8 dB at tt and 56.4 dB at fast_hot at vint = 0.4 V (ota_dc, schematic). The 60 dB of the gain budget (maltau architecture, Budgets) is still missed at tt and fast_hot. The later change to 64/0.5 um cascodes lowered it to 55.6 dB at slow_cold.

## 1 kOhm vref source cost 10 degrees of phase margin
- Cause: the gate capacitance of a 480 um^2 input pair couples the common source into inp, which moved 0.18 V per volt at 50 MHz through the 1 kOhm source.
- Fix: the pair was cut to 240 um^2 each (1 mV sigma, still inside the offset budget).

## Phase margin of 53 degrees with long NMOS cascodes
- Cause: L = 1 um cascodes about 200 um wide (about 1 pF of gate capacitance) put the folding-node pole near 150 MHz, against a 55 MHz crossover.
- Fix: L = 0.75 um. The OTA loop testbench (ota_loop) now gives 61 to 62 degrees over the corners and C_int from -16 % to +18 %, with the bank in phi2 and in phi1.

## Summing node dips 74 to 89 mV under a 40 uA event
- Cause: the pair's transconductance (0.58 to 0.70 mS at a 90 uA tail, gm/ID near 14) needs about 60 to 70 mV of input to steer 42 uA. The 63 mV of maltau architecture, Budgets, came from a weak-inversion estimate.
- Not fixed in this cut. syn falls to 0.31 to 0.33 V at the peak of a 40 uA pulse (ota_pulse, schematic). The vint step is still within 0.2 % of q/C_int, and the sum bench carries the consequence for linearity.

## Transconductor output device in triode
- Cause: the first local cascode bias of the output (a pfet diode of W/L 0.9/1) left the output device 0.10 V against a VDSAT of 0.116 V at tt, so isyn moved 1.7 % of full scale with the membrane.
- Fix: a denser bias diode (W/L 0.5/2), which leaves the output device 0.18 V at slow_cold with the membrane at 1.3 V. The membrane now moves isyn by 0.2 to 0.3 % of full scale (gm_dc, schematic).

## Transconductor tail sinks short of headroom
- Cause: at the density of the nbias line the sinks under their ncas cascodes kept only 21 to 43 mV above VDSAT with vint at 0.35 V.
- Fix: a local tail line at a quarter of the unit density, which leaves at least 99 mV on the sinks and 61 mV on the cascodes at slow_cold (gm_dc).

## Transconductor output rang and settled slowly
- Cause: the cascoded output diode loop rang with 25 to 44 % overshoot, and an L = 2 um NMOS mirror lagged by about 3 ns.
- Fix: 100 fF of MIM on the local cascode gate, a narrow diode cascode, L = 0.35 um diode and output devices, and an L = 0.5 um NMOS mirror. The 1 % settling of a mid-scale step went from 16.6 ns to 4.8 ns at tt (gm_step). It is still 6.5 ns at slow_cold and fast_hot against the 5 ns pole named in maltau architecture, Blocks.
- Tried and dropped: a plain output diode (1.4 to 2.4 % INL) and a feed-forward MIM unit from vint to a fold node (slower, and 47 to 72 fF on vint).

## Non-overlap gap of 0.248 ns at fast_hot
- Cause: the phase-2 set gate of maltau_clkgen saw phi1 through one inverter and phi1n directly, so the feedback path that holds phase 2 off was too short.
- Fix: two more minimum inverters on each of those inputs. The worst gap is now 0.303 ns at fast_hot (clkgen_timing, schematic), at a cost of about 0.1 ns of phi2 width at slow_cold.

## Clock generator and switches drew 95 uA
- Cause: NAND, NOR and OAI gates at two to four times minimum size, and 0.7 um PMOS in S1, S3 and S4.
- Fix: minimum-size gates and 0.42 um PMOS in those switches, for 83 uA at tt (clkgen_timing, schematic). Offset and top-plate stray stayed small. The top cell's 10 fF on each phi1 line adds about 7 uA.

## Bank testbench stalled on a small timestep
- Cause: with the 0.42 um PMOS switches, abstol of 1e-15 and chgtol of 1e-19 stopped bank_charge with "timestep too small" at tt and slow_cold, and Gear integration did the same at fast_hot.
- Fix: the deck keeps the default tolerances and sets only reltol = 1e-4. No system bench tightens abstol or chgtol.

## Loop gain formula with a sign slip
- Seen: the first loop bench gave 81 degrees of phase margin where the OTA's own testbench gave 62.
- Cause: the Thevenin voltage of the OTA side was written with the load current's sign reversed, which turned Middlebrook's combination of the two injections into a different expression.
- Fix: the computation moved to benches/loop_gain.ngs in Middlebrook's form, and tests/test_loop_gain.py checks it against a direct break of a two-stage loop at 75 and 20 degrees, where both agree to 0.01 degree. The loop bench now gives 64 degrees at tt.

## Phase margin of 54.7 degrees at fast_hot in the whole circuit
- Seen: the first whole-circuit loop bench (loop, signoff run) gave 63.9, 69.3 and 54.7 degrees at tt, slow_cold and fast_hot. The OTA testbench had shown 62 degrees at fast_hot with ideal loads.
- Cause: about 35 degrees of excess phase at the 44 MHz crossover at fast_hot. The largest share is the folding-node pole set by the gate capacitance of the 208/0.75 um NMOS cascodes. The 1 kOhm vref source costs about 4 degrees more, through the gate capacitance of the input pair (measured by dropping the source to 1 Ohm in a copy).
- Tried and dropped: 200 fF of MIM on each bias line (no change), 500 fF of MIM on vref inside the core (0.3 degrees).
- Fix: NMOS cascodes of 64/0.5 um (5 degrees, with the sinks still 51 mV above VDSAT at slow_cold in ota_dc) and 200 fF of MIM on the OTA output (2 degrees). Both measured with the loop bench at fast_hot in a copy, 62.3 degrees.

## Rest offset over 15 mV at several codes
- Seen: the first whole run gave |mean| + 3 sigma of 15.4 to 21.5 mV at codes 2 to 9, and 10.4 to 14.9 mV at the others (offset bench, 16 samples at tt, schematic). The nominal offsets are 2 to 9 mV above vref and the sample sigma is about 4 mV, against 2.2 mV estimated for the OTA alone.
- Cause, as far as found: the OTA adds only 0.2 mV at its operating point, and the bank alone with ideal sources injects about 0.3 mV. In the whole circuit vref is kicked by the phi1 edges through the 15 units' S1 and S3 and through the input pair. At tt it rises 20 mV at the start of phi1, has not fully recovered (0.5 mV) when phi1e falls, and drops 30 mV while phi1e falls, so the top plates are reset to a level that syn does not hold in phi2. With the vref source at 1 Ohm instead of 1 kOhm the nominal offsets move by about -8 mV.
- Attempt 1: 500 fF of MIM from vref to vss inside the core. The nominal offsets (offset bench at tt without mismatch, in a copy) fell by 1.6 mV, too little for its area.
- Attempt 2: S3 and S4 without their PMOS (0.5 to 1 mV worse), with 0.7 um PMOS (about 0.5 mV better), and S1, S3 and S4 all NMOS only (about 1 mV worse).
- Attempt 3: the PMOS halves of S1, S3 and S4 as wide as the NMOS (0.7 um), so that their gate overlap cancels the NMOS kick into vref. The nominal offsets fell by 0.5 to 2 mV, and the 16-sample run gave 17.7 mV at code 2, 15.1 mV at code 4 and 9.6 to 14.3 mV at the other codes. This change went in.
- Second cause: the bench judged the wrong quantity. It read vint 1 ns before phi1 falls, which sits on the clock ripple, while maltau_gm and the membrane see the mean of vint over each period. With no mismatch at tt the strobe read 4.0 to 4.9 mV above 0.4 V at codes 11 to 14 where the period mean was 1.7 to 1.9 mV.
- Fix: the offset is now the asymptote of the per-period means, with the strobed rest printed beside it. With 16 samples at tt every code meets its row, from 7.8 mV (code 11) to 12.5 mV (code 1) as |mean| + 3 sigma, with a sigma of 2.4 to 3.6 mV. The strobed figures of the same run are 3 to 5 mV higher (offset bench, `signoff sim` at tt with 16 samples, schematic without the estimated wire loads of the drawn core). The separate reset node for the bank was therefore not put into the schematic.

## Transconductor slow out of zero current
- Seen: in the 100 MHz, code 15 train of main_typical the isyn averages of the first one or two periods after an event lay below the fitted equation, and before the first event isyn sat at 0 against a fitted baseline of about 20 nA. The 30 ns blanking hid most of it, and the row was met. A train of small events then failed: the main_corners train with every weight a tenth (0.4 to 4 uA), with the isyn of the same run without events taken off, read 19.49 % of peak at slow_cold, 2.56 % at tt and 0.65 % at fast_hot against 5 % (train_small bench, `signoff sim`, extracted core). vint followed the equation in the same runs, so the error was maltau_gm's.
- Cause: at rest the output mirror of maltau_gm carried only 5 to 29 nA (gm_dc), so a small event started in the knee of the transfer, where the incremental G_m and the speed are both low. The 1 % settling of a step up from rest took 13.7 to 16.1 ns (gm_step) against about 6 ns from mid scale. The main_corners train is made of 10 to 40 uA events with one of 2 uA, and its peak comes from the large ones, so no train bench saw it.
- Fix: a standing current of 0.37 to 0.46 uA drawn from the sum node and sunk again at isyn by two matched sinks on the tail_gate line, each under an ncas cascode. With the wider diode cascode below, the 1 % settling up from rest is 5.9 to 8.0 ns (gm_step) and the small-event train reads 0.63, 0.08 and 0.47 % of peak at tt, slow_cold and fast_hot (train_small, `signoff sim`, extracted core).
- Met on the way: sinks without cascodes let the membrane move isyn by 2.8 % of full scale between 0.3 and 1.3 V (gm_dc), because the isyn sink sees the membrane on its drain. Cascodes of W=1.6 L=0.5 left 4 mV above vdsat with the membrane at 0.3 V at fast_hot, and W=0.8 L=0.5 leaves 18 mV. At crossing A (ss, 1.62 V, 0 C, resistors low) the extra current took the output diode into triode at full scale, 1.48 % INL against 0.98 % before. The diode cascode went from W=2 to W=3, which gives 0.53 % there and 0.14 to 0.17 % at the three corners, at 0.4 ns more settling from mid scale at slow_cold (6.85 ns). W=4 gave 0.23 % at A but 7.1 ns.
- The transconductor's offset is unchanged in kind. Below its rest isyn now sinks up to the standing current from the membrane, and a die whose rest current lies further below zero is still cut off at rest (2 of 16 samples, gm_match).

## Transconductor rest current over mismatch
- Seen: over 16 mismatch samples at tt (gm_match, one deck with 16 copies of maltau_gm, each with its own bias and membrane, seed 1) the rest current of isyn ran from 0.003 nA to 1.13 uA, with a mean of 175 nA and a sigma of 289 nA (327 nA from the DC line extrapolated to rest). In 6 of the 16 samples the output was cut off at rest, so a 1.25 mV step of vint gave no isyn. The design review asks for 40 nA.
- Cause: isyn is the difference of two 4 uA folded branches. The NMOS mirror (2/0.5 um) alone gives about 290 nA of sigma, the folding sources about 144 nA and the tails about 104 nA. The mirror's error current times its node time constant is roughly fixed for a given area, so lowering its gm/ID or growing its area trades settling for accuracy one for one.
- Attempt 1: longer tails (51.2/4 um and 76.8/6 um). 317 and 318 nA, with the 1 % settling of a mid-scale step at tt going from 4.8 ns to 7.2 and 9.9 ns (gm_step).
- Attempt 2: a slower, better matched mirror (4/2, 8/4, 0.5/2, 1/1, 0.6/1.2 um), alone or with longer tails and folding sources. 124 to 224 nA, at 8.1 to 29 ns of settling.
- Attempt 3: a replica of the input side biasing the folding gates, a single-ended output and half the degeneration, so that no mirror carries the signal. 20.6 nA, but 44 ns of settling at slow_cold, a start-up of about 1.5 us, and no rejection of disturbances on ncas. Not taken.
- Went in: the mirror at 1.2/0.8 um (gm/ID 12 rather than 17) and the folding cascodes at 4.8/0.5 um, which load the sum and mirror nodes less. Sigma 261 nA (209 nA of the plain rest current), mean 132 nA, 5 of 16 samples cut off, settling 6.5, 5.8 and 6.6 ns at tt, slow_cold and fast_hot against 4.8, 6.5 and 6.5 ns before, so the slowest corner is unchanged (gm_match and gm_step, schematic). gm_dc at slow_cold keeps 62 mV on the tails, 0.52 % INL and 1.76 uA at vint = 0.9 V.
- Not fixed. The 40 nA of the design review needs the reference current taken out of the signal path, a change of the block's topology. The rest current stands as the transconductor's offset in the README and in signoff/pending.
- With the standing current of the output mirror (previous entry) the same seed gives a sigma of 249 nA extrapolated from the DC line (202 nA of the plain rest current) and a mean of -77 nA, and 2 of 16 samples are cut off at rest, those more than the standing current below zero (gm_match, schematic). The added devices take draws of their own, so the samples are not those of the run before and the two sigmas are not a like-for-like comparison.

## Bank top-plate stray in the first drawn core
- Seen: the first drawn maltau_core kept the bank in the centre column of the array and routed both plates of every unit through two shielded channels to a row of switch cells below the array. Extraction gave 11.5 to 33 fF on each top plate (319 fF in all) and 17 to 46 fF on each bottom plate, against the 20 % of a unit (4 fF) that the bank's stray budget allows on a top plate. The nominal rest offset grew by about 1 mV a code, from 0.3 mV at code 1 to 17.4 mV at code 15 (offset bench at tt without mismatch, extracted core), and the 16-sample offset rows failed at codes 3 to 15 with up to 27.7 mV.
- Cause: vref is kicked by the phi1 edges, and the top plate with its stray is reset to whatever vref holds when S3 opens. The error reaches syn in proportion to C_p/C_s and to the number of active units. Removing only the top-plate stray from the extracted netlist brought code 15 back to 5.5 mV, and removing only the bottom-plate stray changed nothing.
- Attempt 1: 1 pF and 3 pF from vref to vss in the extracted netlist. Every code moved by -2.6 and -3.2 mV, and the slope stayed.
- Attempt 2: a separate reset node for S1 and S3, fed from vref through 20 kOhm with 0.5 pF and through 5 kOhm with 2 pF. Every code moved by -7 and -4 mV, and the slope stayed.
- Attempt 3, which went in: the bank became the centre row of the array, each unit directly over its own switch cell, with plate wires of about 6 um. That alone left about 2.7 fF on a top plate and still a slope of about 1.1 mV a code, which tests that removed single coupling capacitors from the netlist traced to about 0.2 fF from each top plate to the other bits' phase lines. A vdd shield under and beside every top-plate wire cut that coupling from 2.97 fF to 0.15 fF in all. Each top plate now carries 3.1 fF to other nets and each bottom plate 4.5 to 4.6 fF, and the nominal offsets are -1.0 to +2.7 mV at codes 1 to 15 (offset bench at tt without mismatch, extracted core). The swing rows read -0.05 and 1.71 % at tt (tau bench, extracted core).

## Integrated noise over the stretch limit
- Seen: the noise estimate reads 224, 213 and 257 uV at tt, slow_cold and fast_hot against the stretch limit of 200 uV (noise bench, last CI run, extracted core). 62 % of it comes from the OTA's NMOS sinks, whose gm is about twice the input pair's, and the bandwidth is set by the 200 fF of compensation on ota_out.
- Attempt 1: 0.5 pF more MIM on ota_out, as one 15.66 um square cap_mim_m3_1 added by the bench to the labelled ota_out net of the extracted core, so the rest of the drawn core was unchanged. The noise fell to 194.5, 181.0 and 225.7 uV, and the phase margin rose to 77.1, 83.4 and 66.6 degrees (noise and loop benches, `signoff sim` at every corner). The sum row read 0.12, 0.09 and 0.15 % at 1.62 V and 0 C (sum bench), and the offset rows 9.2 to 11.9 mV as |mean| + 3 sigma over 16 samples at tt (offset bench), so the loop, sum and offset rows all still hold.
- Not yet in the product. The added capacitance belongs in the drawn array (25 of its 70 dummy units), and it goes in when maltau_core is next drawn, together with moving phi1 away from the vint trunk. The noise row would still be missed at fast_hot by 13 %.

## Model tau short by 1.2 to 1.8 % at every code
- Seen: the model bench of the signed-off circuit gave the model's tau 1.18 to 1.82 % below the transistors' at codes 1, 4 and 15, the same share at every code.
- Cause: C_s came from one charge-per-cycle run at code 15 divided by 15, which read about 1 % high, and a unit at code 15 is not a unit at code 1 (20.83 against 20.61 fF at tt). The OTA gain, its gm and the supply current were fixed at tt.
- Fix: C_s of each bit from the charge per cycle at codes 1, 2, 4 and 8, the OTA's gain and gm from a DC run through the core, the supply current from a 1 us run of the cell. The model now lies within 0.26, 0.29 and 0.72 % of the transistors at tt, slow_cold and fast_hot (model bench, `signoff sim` at each corner, extracted core). What remains is at code 15, where the four bits measured alone give 0.3 to 0.9 % more C_s than the code-15 decay shows. The cause of that was not isolated.
- The sparse solver was tried on the new core run and dropped: the figures agreed, but it took 314 s against 151 s at fast_hot, and the supply run stopped on "timestep too small" at the ramp.

## Degenerated transconductor with trim missed the train row
- Seen: a cut of maltau_gm with 30 kOhm of res_high_po under the NMOS mirror, 8.3 kOhm over the folding sources, local bias lines for both and a six-bit trim DAC (25 nA steps, usual code 26) gave 5.44 % of peak in the train bench at slow_cold against the 5 % of main_corners, with the fitted tau 4.5 % long (`signoff sim`, extracted core). The block itself met its own figures: G_m 4.00 uS, INL 0.23 %, untrimmed rest-current sigma 114 nA without the DAC (gm_match, 16 samples), trim DNL 0.03 LSB.
- Cause, not yet found. The cut settles 3 to 6 ns slower from mid scale (gm_step), but the stretched tau points at a slow part of the response, most likely a local bias line that settles over hundreds of ns after power-up or after an event.
- Attempt 1: 200 fF of MIM on each of the three local lines. The train error rose to 29.9 %, which supports a slowly settling line.
- The cut is not in the product. maltau_gm stays as signed off and the trim stands in signoff/pending.
- Met on the way: narrow sinks on nbias run at another density than the W=4 unit (a W=0.8 sink carried 0.79 to 1.05 uA over the corners), so the folding line sink is W=2, L=5; 0.2 V of folding degeneration starved the local line at slow_cold; the degenerated mirror sinks went into triode on ncas and needed lvt cascodes on their own line; DAC weights drawn with nf fingers gave 0.8 LSB of DNL at slow_cold and fast_hot, because the kit scales its corner shift by a device's total width, so every unit is a separate device.

## Loop bench read the break wire at 27 C
- Seen: the loop bench took the break resistance R from the replica's instance parameter, which ngspice gives with the corner's sheet resistance but at 27 C: 0.382 Ohm at slow_cold and 0.266 Ohm at fast_hot, where the same replica carrying a current reads 0.349 and 0.316 Ohm (a one-resistor deck at each corner). Tian's voltage ratio is -1 + R/v(load), so the loop gain near the crossover followed the error, and the bench gave 73.35, 79.53 and 63.02 degrees at tt, slow_cold and fast_hot (CI run of the signed-off circuit, extracted core). The planted fault bias_narrow_pbias_diode, then the pbias diode at 8 um, failed the row only at fast_hot, through the same error.
- Cause: the loop-gain script took R as a number from its caller, and its only test ran a fixed resistor at 27 C, so no case had a wire away from its 27 C value.
- Shown first: the toy loop of tests/test_loop_gain.py at 85 C with a wire of 0.4 %/K, its R read from the instance parameter as the bench did, gave 62.7 degrees by Tian's method against 75.1 by the direct break, and the test failed.
- Fix: the script reads R in each AC run as v(replica) with 1 A of AC through the replica, so R follows the run's corner and temperature. The toy now agrees with the direct break to 0.01 degree at 27 C and at 85 C. The loop bench gives 73.35, 73.28 and 73.41 degrees at tt, slow_cold and fast_hot (phi1, the lower state; phi2 74.3 to 74.7), `signoff sim` at each corner, extracted core.
- The fault, re-aimed: with the corrected bench the 8 um diode gives 63.5 degrees at fast_hot (`signoff sim` on the patched copy), so the row no longer fails. The patch now draws the diode 6 um wide. The OTA tail then carries 168 uA instead of 90 uA, the NMOS cascodes keep 11 uA of their 95 uA sinks at tt (7 uA at fast_hot; an operating point of the OTA and maltau_bias in unity feedback, schematic), and the row reads 40.5, 42.6 and 42.6 degrees at tt, slow_cold and fast_hot (`signoff sim` on the patched copy).
- The phase margins in the earlier notes of this list (the whole-circuit margin at fast_hot and the extra MIM on ota_out) were read with R at 27 C, so their slow_cold and fast_hot figures carry the same error. With the corrected bench at fast_hot and the core from its schematic, the signed-off OTA gives 72.0 degrees, 69.5 without its 200 fF on ota_out and 66.6 with the earlier 208/0.75 um NMOS cascodes (`signoff sim --schematic` on copies), and the comments in maltau_ota give these figures.
