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

maltau_core holds the OTA, C_int and the bank, and is the part that will be drawn.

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
| isyn | current output | 0 to 2 uA into the membrane at 0.3 to 1.3 V, about 4 uS |

## Measurement

- vint is strobed once per clock period, 1 ns before phi1 falls, so the switching steps do not bias the fit. tau comes from an exponential with a free rest level fitted to a whole decay. The local tau at 400 mV and 40 mV comes from the per-cycle ratio of the strobes within 25 % of that excursion, against a rest fitted to the tail of the decay.
- The trains compare isyn, averaged over each clock period, with the equation whose gain, tau and baseline are fitted. The weight of each event is the charge that the synapse stand-in delivered. Periods within a pulse or the 30 ns after it are left out, and the error is the worst difference over the fitted peak.
- The sum bench records a baseline without events, one event and the train, all from the same power-up, and compares the train with shifted copies of the single event.
- The offset is the asymptote of the per-period means of vint over each code's last half tau (at least 8 periods), with the per-cycle ratio of the ideal leak, taken against the 0.4 V of the reference source. maltau_gm and the membrane see the mean, not the level at the strobe, which sits on the clock ripple and reads 3 to 5 mV higher. The bench prints the strobed rest beside it, and that figure gates nothing.
- The loop gain is found by Tian's method at the wire from the OTA output to the capacitor array, with the switches held in phi2 at code 15 and in phi1, and a bench-only 10 MOhm from vint to syn for the operating point. That wire is drawn as metal 1 under the resistor marker, and its resistance comes from a replica of its drawn width and length, because extraction renumbers it.

## Results

Every figure below comes from the schematic netlists, in the run of `signoff run signoff/maltau.toml` (`make test`) on the circuits of this commit. None comes from an extracted layout or from the model yet. The run ends in SIGNOFF OPEN, because the unmet rows stand in signoff/pending.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| tau_code1, tau against C_int/(f C_s) at code 1 (%) | ±12 | 0.21 | 0.63 | 0.21 | met |
| tau_code4 (%) | ±12 | 1.08 | 0.86 | 1.41 | met |
| tau_code15 (%) | ±12 | 5.06 | 4.67 | 5.21 | met |
| swing_code1, tau at 400 mV against 40 mV (%) | ±8 | -0.87 | -0.01 | 1.33 | met |
| swing_code15 (%) | ±8 | -0.59 | -0.39 | -1.11 | met |
| sum_linearity at 1.62 V and 0 C (%) | ≤ 3 | 0.19 | 0.16 | 0.10 | met |
| phase_margin (deg) | ≥ 60 | 72.8 | 79.1 | 62.3 | met |
| startup (us) | ≤ 2 | 1.02 | 1.13 | 0.90 | met |
| offset_code1 to offset_code15, \|mean\| + 3 sigma of 16 samples (mV) | ±15 | 9.6 to 17.7 | | | codes 2 and 4 missed (17.7 and 15.1), the rest met |
| power (uW) | ≤ 800 | 605 | | | met |
| main_typical, trains at 12.5 MHz code 1 and 100 MHz code 15 (% of peak) | ≤ 5 | 2.84 | | | met |
| main_corners, train at 100 MHz code 4 (% of peak) | ≤ 5 | 1.12 | 1.65 | 0.25 | met |
| model_tau (%) | ≤ 5 | | | | not built, pending |
| noise, estimate from .noise (uV) | ≤ 200, stretch | 244 | 230 | 281 | missed, gates nothing |

![isyn against the equation](doc/train_tt.png)

The plot shows the two trains of the main_typical row at tt, with isyn averaged over each clock period against the fitted equation. It was made by the plot step of `make` from the train_tt run of the same `signoff run`.

The integrated noise is an estimate from `.noise` with the switches held in phi2, because ngspice has no periodic noise analysis. It is a stretch row and gates nothing.

## Run time

CPU seconds of one run of each bench at tt, measured around `signoff sim` on an 8-core machine before the last change to the bank switches (the sum bench runs at 1.62 V and 0 C, the offset bench without mismatch):

| Bench | Clock periods | CPU (s) |
|---|---|---|
| tau | 780 | 324 |
| sum | 356 in four transients | 162 |
| loop | AC | 23 |
| offset | 336 | 157 |
| power | 80 | 42 |
| startup | 300 | 123 |
| train_tt | 80 + 300 at 12.5 MHz, then 280 | 401 |
| train | 300 | 140 |
| noise | AC | 12 |

The whole `signoff run`, with three corners and 16 offset samples, is about 88 CPU minutes. `.ci/run` took 817 s of wall time on 8 cores in a fresh clone, tool installs included.

## Use

| Command | What it does |
|---|---|
| `make` | runs the typical spike trains through the whole circuit (`signoff sim`, bench train_tt at tt), prints the fitted tau and the equation error, and writes doc/train_tt.png (isyn against the equation) |
| `make test` | what CI runs: the Python tests, then `signoff run signoff/maltau.toml`, then the pending list |
| `make tables` | gm/ID, switch and delay tables of the kit's unit devices at every corner, into build/tables |
| `make blocks` | every block testbench in benches/blocks at every corner |

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice and the SKY130 kit under `$PDK_ROOT`. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason. The Python parts need numpy, matplotlib and pytest, which `make` installs into build/venv from requirements.txt.

## Files

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block: maltau_bias, maltau_ota, maltau_bank, maltau_clkgen, maltau_gm, maltau_core and the top cell maltau |
| benches/ | one ngspice deck a bench of the specification, the bench surroundings (maltau_fixture.spice) and the loop-gain script; benches/blocks holds the block testbenches |
| python/maltau/ | device tables, the waveform reader, the tau fitter, the equation check, the worst-case picks and the bench post-processing |
| signoff/ | the configuration, the specification's limits and the pending list |
| tests/ | pytest suites, with their inputs in tests/cases and planted bugs in tests/faults |
| doc/ | the design review table and the notes on design failures |
