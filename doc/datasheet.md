# maltau datasheet

maltau is the excitatory synaptic input of an accelerated neuromorphic chip on SKY130. A synapse sinks a short current pulse from the summing node syn, and maltau turns the train of such pulses into a current isyn for the membrane that follows the equation

    isyn(t) = G_m * sum over events of (q_f / C_int) exp(-(t - t_f) / tau),    tau = C_int / (f C_s)

where q_f is the charge of event f, C_int the 3.2 pF integrating capacitor, f the clock and C_s the switched capacitor of the leak. tau runs from 0.11 us (code 15 at 100 MHz) to 12.8 us (code 1 at 12.5 MHz) of hardware time.

## How it works

- A folded-cascode OTA (maltau_ota) holds syn at vref with C_int in its feedback, so each event lifts vint by q_f/C_int whatever the charge already held.
- The leak is a stray-insensitive switched-capacitor resistor between vint and syn. In phi1 both plates of every active bank unit are reset to vref, and in phi2 the units sit between vint and syn, where they take a share C_s/(C_int + C_s) of the excursion of vint. The excursion therefore falls by the ratio C_int/(C_int + C_s) in each period, which gives tau = T/ln(1 + C_s/C_int). That is within 0.3 % of C_int/(f C_s) at code 1 and 4.6 % longer at code 15.
- C_s is code times 20 fF, from a 4-bit bank of 1, 2, 4 and 8 units. The code is latched while phi1 is asserted, so a change takes effect at a clock edge and never in the middle of a transfer.
- maltau_clkgen makes the two non-overlapping phases and their early copies from the clock. The top plate of each unit faces syn and vref, and its switches open first, on the early phases. The bottom-plate switches to vint and vref open later, when the top plate already floats, so their channel charge has no path into syn.
- maltau_gm is a source-degenerated transconductor with res_high_po. It sources isyn = G_m (vint - vref) plus a small rest current into the membrane. Its output mirror carries a standing current of 0.37 to 0.46 uA, which a matched sink takes off again at isyn, so the output stays linear and fast through its rest and sinks up to that current when vint is below vref. Over mismatch the rest current has a sigma of about 250 nA, see Offsets.
- maltau_bias is a cascode mirror of the 5 uA reference with a start-up circuit, and feeds every block.

maltau_core holds the OTA, C_int and the bank and is drawn and extracted. The bias mirror, the clock generator and the transconductor are schematics.

![maltau_core](maltau_core.png)

## Ports

| Port | Direction | Range and load |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, 0 to 85 C |
| syn | current input | summing node held at vref; the synapse sinks 0.4 to 40 uA for 10 ns on a 1 pF column line |
| vref | voltage input | 0.4 V from a 1 kOhm source, OTA input and bank reset level |
| ibias | current input | 5 uA reference sunk into the bias mirror |
| clk | input | 12.5 to 100 MHz, 45 to 55 % duty, 0.2 ns edges through 500 Ohm |
| code_0 to code_3 | static input | leak code 1 to 15 at vdd levels, latched while phi1 is asserted |
| vint | output | integrator voltage, linear from 0.4 to 0.9 V, functional to 1.0 V, 50 fF external at most |
| isyn | current output | 0 to 2 uA into the membrane at 0.3 to 1.3 V, about 4 uS; below vref it sinks up to 0.37 to 0.46 uA |

## Electrical characteristics

Minimum and maximum are taken over the three corners of the specification (tt at 1.8 V and 27 C, slow_cold at 1.62 V and 0 C, fast_hot at 1.98 V and 85 C), and where a figure was also measured at the crossings of doc/crossings.md, over those too. Typical is tt. The clock is 100 MHz unless a row says otherwise. The source column gives the run and what was simulated in it:

- CI is the last `.ci/run` in a fresh clone, with maltau_core as its Magic extraction and the other blocks as schematics (extracted core);
- model bench is the model bench of the same run, whose block runs also use the extracted core;
- blocks are the block testbenches in benches/blocks, on schematics;
- sweeps are the make targets of the Sweeps section below, run with `signoff sim` on the same netlists as CI.

| Parameter | Condition | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| tau against C_int/(f C_s) | code 1 | -0.21 | -0.21 | -0.08 | % | CI, tau, extracted core |
| | code 4 | 0.72 | 0.74 | 0.91 | % | CI, tau, extracted core |
| | code 15 | 3.91 | 4.12 | 4.53 | % | CI, tau, extracted core |
| tau at 400 mV against 40 mV | code 1 | -0.05 | -0.05 | 0.05 | % | CI, tau, extracted core |
| | code 15 | 0.35 | 1.71 | 1.71 | % | CI, tau, extracted core |
| tau, 12.5 to 100 MHz | codes 1 to 15 | -1.69 | -1.38 to 2.92 | 3.07 | % against C_int/(f C_s) | sweep-tau, model |
| Summed events against their linear sum | to 500 mV, 1.62 V, 0 C | 0.12 | 0.14 | 0.17 | % of peak | CI, sum, extracted core |
| isyn against the equation | trains at 100 MHz code 4 | 0.38 | 0.40 | 1.64 | % of peak | CI, train, extracted core |
| | the same train, events of 0.4 to 4 uA | 0.08 | 0.63 | 0.63 | % of peak | CI, train_small, extracted core |
| | trains at 12.5 MHz code 1 and 100 MHz code 15 | | 0.71 | | % of peak | CI, train_tt, extracted core |
| C_int | | 2.761 | 3.279 | 3.864 | pF | model bench, extracted core |
| C_s of bit 0, from the charge per cycle | code 1 | 17.36 | 20.64 | 24.27 | fF | model bench, extracted core |
| Integrator phase margin | full bank, transconductor load | 73.28 | 73.35 | 73.41 | deg | CI, loop, extracted core |
| OTA DC gain | vint = 0.4 V | 51.0 | 54.5 | 55.6 | dB | blocks, ota_dc, and crossings |
| Rest of vint above vref, no mismatch | period mean, mean of codes 1, 2, 4 and 8 | | 0.43 | | mV | model bench at tt, extracted core |
| Rest offset of vint, \|mean\| + 3 sigma | every code, 16 samples at tt | 9.3 | | 12.0 | mV | CI, offset, extracted core |
| G_m of maltau_gm | | 3.23 | 3.88 | 4.69 | uS | model bench and crossings, gm_dc, schematic |
| Weight of an event at isyn, G_m/C_int | three corners | 0.912 | 1.183 | 1.551 | uA per pC | model bench, extracted core and gm_dc |
| isyn at rest, no mismatch | vint = vref | -3.6 | 9.2 | 24.4 | nA | model bench, gm_dc, schematic |
| isyn at rest over mismatch | 16 samples at tt | | mean -77, sigma 249 | | nA | blocks, gm_match, schematic |
| Standing current of the output mirror | | 374 | 413 | 460 | nA | model bench, gm_dc, schematic |
| isyn settling to 1 % | 100 mV step up from rest, and from mid scale | 5.9, 5.9 | 5.9, 6.2 | 8.0, 6.9 | ns | blocks, gm_step, schematic |
| Start-up, supply ramp of 1 us to vint within 15 mV | code 15 | 0.91 | 1.02 | 1.13 | us | CI, startup, extracted core |
| | code 1 | 4.31 | 4.58 | 4.69 | us | sweep-startup, extracted core |
| Power | 1.8 V, 27 C, code 15 | | 668 | | uW | CI, power, extracted core |
| Integrated vint noise, estimate from .noise | switches held in phi2 | 213 | 224 | 257 | uV rms | CI, noise, extracted core |
| Non-overlap of the clock phases | 45 to 55 % duty | 0.29 | | 0.81 | ns | crossings, clkgen_timing, schematic |
| Model tau against the transistors | codes 1, 4 and 15 | -0.72 | -0.26 | +0.04 | % | model bench, model and extracted core |
| Rest shift from DC current into syn | code 1, 12.5 MHz, fast_hot | | 5.04 | | mV per nA | blocks, syn_leak, schematic |

The OTA's NMOS stack keeps 44 mV above saturation at tt and 31 mV at fast_hot against its budget of 50 mV (ota_dc), and its gain misses the 60 dB budget at every corner. No row of the specification is missed because of either.

## Offsets

The integrator's rest offset is untrimmed. Over 16 mismatch samples at tt (offset bench, seed fixed by signoff, extracted core) the mean of vint over a clock period settles -0.5 to +2.0 mV from vref, with a sigma of 2.9 to 3.9 mV, so |mean| + 3 sigma runs from 9.3 mV at code 4 to 12.0 mV at code 3 against the 15 mV of the specification. The level at the strobe, 1 ns before phi1 falls, sits on the clock ripple and reads 15.8 to 19.1 mV. The membrane sees the period mean.

![offset distribution](offsets.png)

The transconductor's offset is larger and is the first target of the trim. Over 16 samples at tt (gm_match) the rest current of isyn has a mean of -77 nA and a sigma of 249 nA, about 64 mV of vint at 3.9 uS and up to about 190 mV at 3 sigma. A die below zero sinks its rest current from the membrane, down to the standing current of the output mirror, and a die further below is cut off at rest (2 of the 16 samples, about 50 mV of vint short of turning on). A +2 sigma die puts about a fifth of full scale into the membrane at rest. The offset trim that removes it was simulated on a degenerated cut of maltau_gm but is not in the product yet (doc/failures.md, Degenerated transconductor with trim missed the train row).

## Start-up

The bias mirror starts from its own start-up circuit, and the OTA then holds syn at vref within a few clock periods. What remains is the power-up excursion of vint, which only the leak removes, so the start-up time scales with tau. At code 15 vint is within 15 mV of its rest 0.91 to 1.13 us after the start of a 1 us supply ramp (startup, CI). At code 1, where tau is 1.6 us, it takes 4.31 to 4.69 us (sweep-startup). The startup row of the specification, 2 us at most, is judged at code 15 only, so a chip that powers up at a low code must wait about three tau of that code before its first events count.

## Power

maltau draws 371 uA from 1.8 V at tt, 100 MHz and code 15, which is 668 uW against the 800 uW of the specification (power, CI). The power bench measures the total only.

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise figure is an estimate. The noise bench runs .noise with the switches held in phi2 at code 15 and integrates the noise at vint. It gives 224 uV rms at tt, 213 uV at slow_cold and 257 uV at fast_hot, against the stretch limit of 200 uV and a kT/C_int floor of 36 uV. Most of it is the OTA's thermal noise. The row is printed and gates nothing.

## Model

model/maltau.va is a continuous Verilog-A model of the top cell, compiled with OpenVAF by `make model` into build/model/maltau.osdi. model/maltau.spice wraps it in a subcircuit with the pins of the transistor netlist, so a bench swaps one file for the other. Its equations are

    C_int d(vint - syn)/dt = i_event - g_leak (vint - syn),    g_leak = f C_int ln(1 + C_s/C_int)
    i_ota = (g_ota / A) (vref + offset + A (vref + offset - syn) - vint)
    isyn = softplus(i_stand + i_rest + G_m (vint - vref)) - i_stand
    i(vdd) = i_supply

Here i_event is the current that the synapse sinks from syn, and i_ota is the current that the OTA drives into vint, with gain A and input transconductance g_ota. C_s is the sum of the four bits' capacitances that the code selects. The averaged conductance keeps the per-cycle law, so the model's tau is T/ln(1 + C_s/C_int) and not C_int/(f C_s). OpenVAF has no events, so the clock frequency and the code are parameters and the clk and code pins are only loads.

The model bench (`signoff sim signoff/maltau.toml model`, part of CI) takes every parameter at its corner from block runs of the same netlists that the transistor benches use:

- C_s of each bit is the charge per period of a steady current drawn from syn at codes 1, 2, 4 and 8, over the rise of vint - syn that it holds at the opening of the syn-side switch;
- C_int is the charge of one 40 uA event over the step of vint, with the strobes on each side fitted and taken at the event's charge centre;
- offset is the period mean of vint above vref at rest, from the same run;
- the OTA's gain and input transconductance come from a DC run of the OTA inside the core;
- the supply current comes from a 1 us run of the whole cell at code 15 and 100 MHz, with isyn left out;
- G_m, the rest current and the standing current i_stand of the output mirror come from a DC sweep and an operating point of maltau_gm (gm_dc).

The figures below come from the model bench of the last `.ci/run` in a fresh clone, with the extracted core.

| Corner | C_int (pF) | C_s of bits 1, 2, 4, 8 (fF) | OTA gain | OTA gm (uS) | Supply (uA) | G_m (uS) | G_m/C_int (uA per pC) |
|---|---|---|---|---|---|---|---|
| tt | 3.279 | 20.64, 41.17, 82.41, 165.86 | 532 | 617 | 361 | 3.88 | 1.183 |
| slow_cold | 3.864 | 24.27, 48.55, 97.26, 194.93 | 607 | 663 | 349 | 3.52 | 0.912 |
| fast_hot | 2.761 | 17.36, 34.57, 69.52, 140.00 | 364 | 547 | 381 | 4.28 | 1.551 |

It then runs the tau bench on the model and on the transistors and compares the fitted tau at codes 1, 4 and 15.

| Corner | Code 1 | Code 4 | Code 15 | Worst difference |
|---|---|---|---|---|
| tt | -0.14 % | +0.04 % | -0.26 % | 0.26 % |
| slow_cold | -0.03 % | -0.29 % | +0.02 % | 0.29 % |
| fast_hot | -0.11 % | -0.09 % | -0.72 % | 0.72 % |

The specification allows 5 %. What remains is mostly at code 15, where the four bits measured alone give 0.3 to 0.9 % more C_s than the code-15 decay shows. We have not isolated why; the OTA settling with all 15 units switched at once and the lower level of the charge-per-cycle run (about 95 mV against decays from 400 mV) are the likely causes. The model does not show the clock ripple, the dip of syn under an event, the transconductor's settling, noise or switch leakage, and its tau scales exactly as 1/f.

The weight of an event at the output, G_m q/C_int, follows both G_m and C_int. Over the three corners it runs from 0.912 to 1.551 uA per pC, -23 to +31 % against tt. G_m alone spreads from 3.23 to 4.69 uS over the corners and crossings (gm_dc, doc/crossings.md), so with the MIM corners the weight can spread by about -29 to +44 %. No row sees it, because the train benches fit their gain.

## Leakage into syn

The leak turns any DC current into syn into a rest shift of vint of I/(f C_s). `make leak` runs benches/blocks/syn_leak.sp at fast_hot on the schematic of the whole cell, with the synapse stand-in replaced by a column of 256 off synapse sinks (4/0.5 um each) on the 1 pF line, and steps a further DC current into the line.

| Code and clock | Shift (mV per nA) | I/(f C_s) with 20 fF units (mV per nA) | Shift from the column's own leakage (mV) |
|---|---|---|---|
| code 1, 12.5 MHz | 5.04 | 4.0 | 17.1 |
| code 1, 100 MHz | 0.608 | 0.5 | 2.20 |
| code 15, 12.5 MHz | 0.312 | 0.267 | 1.09 |
| code 15, 100 MHz | 0.0386 | 0.0333 | 0.13 |

The column leaks 3.4 to 3.6 nA at 85 C. The measured shift is 16 to 26 % above the rule with nominal units, which is the low MIM corner of fast_hot (C_s 17.4 fF a unit). A chip that runs code 1 at 12.5 MHz with long columns must budget the leakage, since a few nA already move the rest by tens of millivolts.

## Sweeps

These make targets run outside CI, and their results are recorded here, failures included.

### tau against code and clock

`make sweep-tau` runs the model at every code at 12.5, 25, 50 and 100 MHz at each corner, with its parameters from the same block runs as the model bench, and the tau bench on the transistors at 100 MHz beside it. It writes build/sweeps/tau/tau.csv and doc/tau_clock.png.

| Corner | Code 1 at 12.5 MHz (us) | Code 15 at 100 MHz (us) | tau against C_int/(f C_s), all codes and clocks |
|---|---|---|---|
| tt | 12.62 | 0.1098 | -1.38 to +2.92 % |
| slow_cold | 12.64 | 0.1099 | -1.23 to +3.07 % |
| fast_hot | 12.58 | 0.1095 | -1.69 to +2.62 % |

The spread against the nominal law comes from the per-cycle law at high codes and from the extracted ratio C_int/C_s of a unit, which is 1.6 to 2.1 % below 160. The transistor points at codes 1, 4 and 15 lie within 1.82 % of the model (fast_hot, code 15). Only 100 MHz was run on transistors here. At 12.5 MHz the one transistor figure is the code 1 train of main_typical, which fits the equation within 0.71 % of peak (CI, train_tt, extracted core).

![tau against code and clock](tau_clock.png)

### Overload

`make sweep-overload` drives eight 40 uA events of 10 ns, 11 ns apart, at code 4 and 100 MHz, about 2.9 pC or 1.8 times the charge of the 0.5 V linear swing, after one reference event that gives the gain and tau before the overload. On transistors with the extracted core:

| Figure | tt | slow_cold |
|---|---|---|
| Charge delivered by the train (pC) | 2.876 | 2.881 |
| Peak of vint above rest (mV) | 777 | 662 |
| Peak of a leaky integrator that never clips (mV) | 771 | 658 |
| Charge kept on C_int (%) | 100.2 | 100.0 |
| Deepest dip of syn below vref, train / one event (mV) | 99 / 75 | 86 / 70 |
| syn back within 5 mV of vref after the train / one event (ns) | 14.9 / 13.8 | 14.3 / 13.4 |
| vint back within 15 mV of rest (us) | 1.62 | 1.54 |
| tau after the overload against C_int/(f C_s) (%) | 0.89 | 0.82 |
| tau after against tau before (%) | 0.83 | -0.14 |
| Shift of the rest (mV) | 0.16 | 0.00 |

vint reaches 1.18 V at tt, above the 1.0 V of its functional range, and the integrator still keeps the whole charge. syn returns as fast after the train as after a single event, and the decay after the overload has the same tau within 1 %. vint returns within 15 mV in about four tau. The higher C_int of slow_cold gives the lower peak there. No longer train was run, so the charge at which the OTA's output clips is not known.

### Start-up at code 1

`make sweep-startup` repeats the startup bench at code 1 with a 12 us record, on transistors with the extracted core.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| vint within 15 mV of rest after the start of the ramp (us) | 4.58 | 4.69 | 4.31 |
| Strobed rest above vref (mV) | 6.0 | 6.0 | 7.8 |

The same bench at code 15 gives 0.91 to 1.13 us, so past the 1 us ramp the start-up is the leak of the power-up excursion at the code's tau.

## Summed events and decays

![summed events against their linear sum](sum.png)

The sum plot shows the five maximum-weight events of the sum bench at tt, 1.62 V and 0 C against shifted copies of the single event. The worst difference is 0.14 % of the peak at 493 mV.

![decays at codes 1, 4 and 15 against the equation](decays.png)

The decay plot shows the strobed vint of the tau bench at tt at codes 1, 4 and 15 against C_int/(f C_s) and against the per-cycle law. The fitted tau is 1.597, 0.403 and 0.111 us, within 0.52 % of the per-cycle law at every code.

The decay, sum and offset plots were drawn by `make plots` (python/maltau/plot.py) from the records of the same CI run, with the extracted core. The layout plot is drawn by `make layout`, and tau_clock.png by `make sweep-tau` from the model.

## Known limits

- The noise estimate misses the stretch limit of 200 uV at every corner, by 6 to 29 %.
- The transconductor's rest current has a sigma of 249 nA against the 40 nA of the design review, so at 3 sigma the membrane sees up to about 0.67 uA at rest, and 2 of 16 samples are cut off at rest. This is the first target of the trim, and a fix needs a new topology.
- G_m follows res_high_po and spreads from 3.23 to 4.69 uS over the corners and crossings, so a full-scale vint of 0.9 V gives up to 2.35 uA against the 2 uA of the port table. The equation check fits the gain, so no row sees it.
- The transconductor settles to 1 % within 5.9 to 8.0 ns of a step up from rest and 5.9 to 6.9 ns from mid scale (gm_step), so the first period after an event, which the trains blank, lies slightly below the equation. A die whose offset cuts its output off at rest still starts its events from zero current.
- syn dips 70 to 75 mV below vref under one 40 uA event and 86 to 99 mV under the overload burst, which the OTA's input pair needs to steer the current. The step of vint still holds the charge within 0.2 %.
- Start-up at code 1 takes 4.3 to 4.7 us, against 2 us for the startup row at code 15.
- tau at code 15 is 4 to 4.5 % longer than C_int/(f C_s), mostly the per-cycle law, within the 12 % of the specification.
- The rest offset and the transconductor's offset are untrimmed, and the offset trim and an inhibitory channel are later work.
- 256 off synapses on the column leak about 3.5 nA at 85 C, which moves the rest by 17 mV at code 1 and 12.5 MHz.
