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

## Results

Figures from `signoff run signoff/maltau.toml` in CI on this commit (schematic, kind models, corners tt, slow_cold and fast_hot). No figure here comes from an extracted layout or from the model yet.

RESULTS_TABLE

The integrated noise is an estimate from `.noise` with the switches held in phi2, because ngspice has no periodic noise analysis. It is a stretch row and gates nothing.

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
