# maltau

maltau is the excitatory synaptic input of an accelerated neuromorphic chip on SKY130. It integrates 10 ns synapse current pulses on a 3.2 pF MIM capacitor and bleeds the charge away through a stray-insensitive switched-capacitor resistor, so the synaptic current decays as g(t) = sum of g_syn exp(-(t - t_f)/tau) with tau = C_int/(f C_s) across the whole swing. A 4-bit bank of 20 fF units, clocked at 12.5 to 100 MHz by a transistor-level non-overlapping clock generator, sets tau from 0.11 to 12.8 us of hardware time. A degenerated transconductor turns the integrator voltage into the current that drives the membrane.

```
                 code[3:0]      phi1, phi1e, phi2[3:0], phi2e[3:0] and complements
  clk ─────► maltau_clkgen ────────────────────────────────────┐
                                   ┌── C_int, 160 x 20 fF ──┐  │
  syn ─────────────────────────────┤(-)                     │  ▼
  (synapse sinks charge)           │   maltau_ota ─────── vint ───► maltau_gm ──► isyn ──► membrane
  vref (0.4 V) ────────────────────┤(+)                     │
                                   └── maltau_bank, 1/2/4/8 units between vint and syn
  ibias (5 uA) ──► maltau_bias ──► nbias, ncas, pbias, pcas
```

maltau_core holds the OTA, C_int and the bank, and is drawn by a gdstk script. The bias mirror, the clock generator and the transconductor stay schematics. The transconductor has an untrimmed offset, which is given below under Results. A continuous Verilog-A model of the whole cell, compiled with OpenVAF, serves chip-level simulation and the long sweeps.

The datasheet (doc/datasheet.md) gives the ports, the electrical characteristics over the corners, the model and the results of the long sweeps.

![maltau_core](doc/maltau_core.png)

## Layout

maltau_core is 161.1 um by 140.3 um. The 255 MIM units of 20 fF form one array of 15 rows by 17 columns, with a ring of dummies around it. The bank is the centre row, its bits placed 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3 from left to right, so each bit and the 160 units of C_int have their centroid at the array centre. Every bank unit sits directly over its own switch cell, and each top-plate wire has a vdd shield against the phase lines, which leaves 3.1 fF of stray on a top plate and 4.5 fF on a bottom plate in the Magic extraction. syn enters the switch row at its left end and the phase lines leave at its right end, so no syn wire crosses a phase line or a bottom-plate wire between the cells. Inside each switch cell the syn track on metal 2 does cross the two metal 1 columns of the bottom node, which couples 0.08 fF a unit to syn, within the 0.1 fF of the tau budget. The OTA sits to the left, with its input pair drawn common centroid with dummy fingers and its sinks and mirror interdigitated. The OTA output reaches the array through 2.5 um of 1 um metal 1 under the resistor marker, which extracts as res_generic_m1 and is where the loop bench breaks the loop.

layout/maltau_core.py places the cells and wires the array, layout/ota.py draws every MOS, the OTA and the bank switch cell, and layout/layers.py holds the GDS layers. `make layout` writes build/gds/maltau_core.gds and redraws doc/maltau_core.png from it (python/maltau/plot.py).

## Ports

The ports and their ranges are listed in the datasheet (doc/datasheet.md, Ports).

## Measurement

- vint is strobed once per clock period, 1 ns before phi1 falls, so the switching steps do not bias the fit. tau comes from an exponential with a free rest level fitted to a whole decay. The local tau at 400 mV and 40 mV comes from the per-cycle ratio of the strobes within 25 % of that excursion, against a rest fitted to the tail of the decay.
- The trains compare isyn, averaged over each clock period, with the equation whose gain, tau and baseline are fitted. The weight of each event is the charge that the synapse stand-in delivered. Periods within a pulse or the 30 ns after it are left out, and the error is the worst difference over the fitted peak. The train of small events reruns its deck without events and takes that run's isyn off period by period before the fit, because after the code change at 0.8 us the rest still settles by about a tenth of this train's peak.
- The sum bench records a baseline without events, one event and the train, all from the same power-up, and compares the train with shifted copies of the single event.
- The offset is the asymptote of the per-period means of vint over each code's last half tau (at least 8 periods), with the per-cycle ratio of the ideal leak, taken against the 0.4 V of the reference source. maltau_gm and the membrane see the mean, not the level at the strobe, which sits on the clock ripple and reads 5.8 to 7.2 mV higher at every code (offset bench of the signed-off circuit's CI run, 16 samples, extracted core), mostly from the phi1 lines, which couple 4.36 fF into vint in the extraction. The bench prints the strobed rest beside it, and that figure gates nothing.
- The loop gain is found by Tian's method at the wire from the OTA output to the capacitor array, with the switches held in phi2 at code 15 and in phi1, and a bench-only 10 MOhm from vint to syn for the operating point. That wire is drawn as metal 1 under the resistor marker. Extraction renumbers it, so its resistance is read from a replica of its drawn width and length that carries 1 A of AC in each AC run, which gives the resistance at the run's corner and temperature, where ngspice's instance parameter gives it at 27 C. tests/test_loop_gain.py checks the method against a direct break of a loop at 27 C and at 85 C with a wire that changes by 0.4 %/K.

## Results

The figures below come from the last `.ci/run` in a fresh clone (`make test`, so `signoff run` of both configurations side by side), on the circuits, layout and benches as they stand here. In both configurations maltau_core is simulated as its Magic extraction with capacitance only, from the layout that `make layout` draws, while maltau_bias, maltau_clkgen and maltau_gm are simulated from their netlists. signoff labels the rows of the configuration of kind models "met on the schematic" all the same, although the bench netlists there hold the extracted core. The model row compares the Verilog-A model, with its parameters from block runs of the extracted core and of maltau_gm at the same corner, against the transistor decays of the tau bench. Both configurations end in SIGNOFF PASS. The stretch noise row is printed as missed and gates nothing. It stands in signoff/pending with the transconductor's matching, which no row of the specification judges, the offset trim and the inhibitory channel.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| tau_code1, tau against C_int/(f C_s) at code 1 (%) | ±12 | -0.21 | -0.09 | -0.08 | met |
| tau_code4 (%) | ±12 | 0.74 | 0.91 | 0.72 | met |
| tau_code15 (%) | ±12 | 4.12 | 3.91 | 4.53 | met |
| swing_code1, tau at 400 mV against 40 mV (%) | ±8 | -0.05 | -0.04 | 0.05 | met |
| swing_code1_extracted, the same in the drawn core's configuration (%) | ±8 | 0.04 | -0.05 | -0.18 | met |
| swing_code15 and swing_code15_extracted (%) | ±8 | 1.71 | 1.10 | 0.35 | met |
| sum_linearity at 1.62 V and 0 C (%) | ≤ 3 | 0.14 | 0.12 | 0.17 | met |
| phase_margin (deg) | ≥ 60 | 73.35 | 73.28 | 73.41 | met |
| startup (us) | ≤ 2 | 1.02 | 1.13 | 0.91 | met |
| offset_code1 to offset_code15, \|mean\| + 3 sigma of 16 samples (mV) | ±15 | 9.3 (code 4) to 12.0 (code 3) | | | met |
| power (uW) | ≤ 800 | 668 | | | met |
| main_typical, trains at 12.5 MHz code 1 and 100 MHz code 15 (% of peak) | ≤ 5 | 0.71 | | | met |
| main_corners, train at 100 MHz code 4 (% of peak) | ≤ 5 | 0.40 | 0.38 | 1.64 | met |
| main_small_events, the same train with every weight a tenth, the project's own row (% of peak) | ≤ 5 | 0.63 | 0.08 | 0.47 | met |
| model_tau, model against transistors at codes 1, 4 and 15 (%) | ≤ 5 | 0.26 | 0.29 | 0.72 | met |
| noise, estimate from .noise (uV) | ≤ 200, stretch | 224 | 213 | 257 | missed, gates nothing |

The rest offset of the integrator has a mean of -0.5 to +2.0 mV and a sigma of 2.9 to 3.9 mV over the 16 samples. The strobed rest, which gates nothing, reads 15.8 to 19.1 mV as \|mean\| + 3 sigma. The drawn core has 1488 fF of extracted wiring and an area of 22,597 um², and it passes DRC (KLayout deck and Magic's full rules) and LVS (318 devices, 29 ports).

The transconductor has an untrimmed offset of its own. Its output mirror carries a standing current of 0.37 to 0.46 uA that is sunk again at isyn, so isyn is linear through its rest and down to that current below it. Over 16 mismatch samples at tt (benches/blocks/gm_match.sp, schematic, outside CI) the rest current of isyn has a mean of -77 nA and a sigma of 249 nA as extrapolated from its DC line, about 64 mV of input-referred offset at 3.9 uS and up to about 190 mV at 3 sigma. A die whose rest current lies below zero sinks that current from the membrane at rest, and in 2 of the 16 samples it lies more than the standing current below zero, so the output is cut off at rest until vint has risen about 50 mV. The offset trim is not in the product yet. A cut of maltau_gm with degenerated mirror and folding sources (114 nA of sigma) and a six-bit trim of 25 nA steps met its block figures but missed the train row at slow_cold, and the failure notes give the attempt.

![isyn against the equation](doc/train_tt.png)

The plot shows the two trains of the main_typical row at tt, with isyn averaged over each clock period against the fitted equation. It was drawn by `python -m maltau.plot train` (the plot step of `make`) from the train_tt records of the same `.ci/run`, with the extracted core.

The integrated noise is an estimate from `.noise` with the switches held in phi2, because ngspice has no periodic noise analysis. It is a stretch row and gates nothing.

The shortest testbench of each block also ran at five crossings of the specification's ranges (doc/crossings.md). Every block works there, and the OTA misses its gain and stack-margin budgets at fast devices and 85 C by the same amounts as at fast_hot.

## Planted faults

Each fault is a patch that `signoff run` applies to a copy of the project, and the run must fail on the row named.

| Patch | Slip | Caught by |
|---|---|---|
| bias_narrow_pbias_diode | the pbias diode of maltau_bias drawn 6 um wide instead of 12 um, so the OTA tail carries about 168 uA instead of 90 uA and its NMOS cascodes keep about 11 uA at tt | phase_margin (40.5, 42.6 and 42.6 degrees at tt, slow_cold and fast_hot, extracted core, in the last CI run's fault check) |
| bias_narrow_reference_diode | the reference diode of maltau_bias drawn 2 um wide instead of 4 um, so every mirrored current doubles; the model's block runs read maltau_bias, and its supply current moves from 360 to 617 uA at tt | power (1128 uW at tt with `signoff sim` on the patched copy) |
| bank_bit_slip | the bit table of the drawn bank gives one unit of bit 1 to bit 0, so code 1 switches two units and C_s at code 1 doubles | LVS of maltau_core |
| switch_well_floats | the well tap strap of the S2 PMOS left out of the drawn switch cell | LVS of maltau_core |

tests/faults/loop_no_dc_path.patch is applied by a Python test to a copy of the loop bench, which must then print no loop figure.

## Run time

The table gives the wall time of each one-thread ngspice run, from its deck to its log, which is close to its CPU time. Except for train_small it comes from an earlier `.ci/run` of the same benches, which took 1216 s of wall time and 122 CPU minutes (user plus sys) on 8 cores, tool installs included. The last `.ci/run`, from which the results above come, ran on a machine whose one-thread runs take about 2.4 to 3 times as long (power alone 80 s against 33 s) and took 3481 s and 389 CPU minutes (user plus sys), so on that machine CI misses its aim of 30 minutes and 180 CPU minutes. The transient decks run with `.options klu`, which matched the default solver's figures at tt.

| Bench | Configuration | Clock periods | Runs | Seconds a run |
|---|---|---|---|---|
| tau | maltau | 780 | 3 | 327 to 343 |
| tau (swing deck, codes 15 and 1) | maltau_core | 600 | 3 | 232 to 528 |
| model | maltau | core 280, supply 100, transistor decays 780, and the model | 3 | 455 to 500 (transistor decays 279 to 305) |
| sum | maltau | 356 in four transients | 3 | 158 to 161 |
| loop | maltau | AC | 3, and 3 more for the bias fault | 10 to 25 |
| offset | maltau | 336 | 16 | 134 to 155 |
| power | maltau | 80 | 1, and 1 more for the reference-diode fault | 33 |
| startup | maltau | 300 | 3 | 100 to 112 |
| train_tt | maltau | 80 + 300 at 12.5 MHz, then 280 | 1 | 389 |
| train | maltau | 300 | 3 | 118 to 128 |
| train_small | maltau | 300, twice | 3 | 651 to 769, in the last run on the slower machine |
| noise | maltau | AC | 3 | 5 to 8 |

The spec check of signoff/maltau.toml took 1136 s on seven cores and its two circuit faults 34 s more. That of signoff/maltau_core.toml took 774 s on one core, with DRC, LVS and extraction of the core in about 35 s and its two layout faults in 5 s.

## Use

| Command | What it does |
|---|---|
| `make` | draws the core, runs the typical spike trains through the whole circuit (`signoff sim`, bench train_tt at tt), prints the fitted tau and the equation error, and writes doc/train_tt.png (isyn against the equation) |
| `make test` | what CI runs: the device tables, the layout, the model, the Python tests, then `signoff run` of signoff/maltau.toml and signoff/maltau_core.toml side by side, the first on every core but one and the second on one, then the pending list |
| `make model` | compiles model/maltau.va with OpenVAF into build/model/maltau.osdi |
| `make layout` | build/gds/maltau_core.gds and doc/maltau_core.png |
| `make tables` | gm/ID, switch and delay tables of the kit's unit devices at every corner, into build/tables |
| `make blocks` | every block testbench in benches/blocks at every corner |
| `make crossings` | the shortest testbench of each block at the crossings of the ranges (doc/crossings.md), outside CI |
| `make leak` | the rest shift of vint against DC current into syn, with a column of 256 off synapses at fast_hot (benches/blocks/syn_leak.sp), outside CI |
| `make plots RUN=FOLDER` | the decay, sum and offset plots of the datasheet from the records of a `signoff run` (default build/signoff/maltau/spec) |
| `make sweep-tau` | tau at every code at 12.5, 25, 50 and 100 MHz on the model at each corner, with the tau bench's transistor points, into build/sweeps/tau and doc/tau_clock.png, outside CI |
| `make sweep-overload` | eight maximum-weight events and the recovery on transistors at tt and slow_cold, outside CI |
| `make sweep-startup` | start-up at code 1 on transistors at each corner, outside CI |

To run one bench at one corner while designing, run `make layout` once (it also sets up build/venv, which the benches' post-processing runs in), then for example `signoff sim signoff/maltau.toml tau --corner tt`. Add `--schematic` to simulate maltau_core from its netlists rather than its layout, and `--out FOLDER` to run two benches at once.

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice, OpenVAF, Magic, Netgen, KLayout and the SKY130 kit under `$PDK_ROOT`. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason. The Python parts need numpy, matplotlib, pytest and gdstk, which `make` installs into build/venv from requirements.txt.

## Files

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block: maltau_bias, maltau_ota, maltau_bank, maltau_clkgen, maltau_gm, maltau_core and the top cell maltau; the three files of maltau_core carry no wire loads, because extraction supplies them |
| layout/ | the gdstk script of maltau_core, with its device and cell code and its layer table |
| model/ | the Verilog-A model (maltau.va) and the subcircuit that puts it on the top cell's pins (maltau.spice) |
| benches/ | one ngspice deck a bench of the specification, the bench surroundings (maltau_fixture.spice) and the loop-gain script; benches/blocks holds the block testbenches, benches/model the core run for the model's parameters, and benches/sweeps the decks and configuration of the long sweeps |
| python/maltau/ | device tables, the waveform reader, the tau fitter, the equation check, the worst-case picks, the bench post-processing, the model bench and its parameter extraction, the overload figures, the crossings and the plots |
| signoff/ | the two configurations, the specification's limits for each and the pending list |
| tests/ | pytest suites, with their inputs in tests/cases and planted bugs in tests/faults |
| doc/ | the datasheet, the design review table, the notes on design failures, the crossings and the pictures |
