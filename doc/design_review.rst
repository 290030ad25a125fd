Design review
=============

The architecture (maltau architecture) was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases through it (headroom, range, stability and start-up at the worst corner, the CPU
time of the longest run) and reported only faults they could show. The table keeps each finding
with its fix and the test or run in this repository that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Held in phi1 or phi2 the integrator has no DC path, so an operating point leaves syn
       where junction leakage balances, vint on a rail and no 0 dB crossing.
     - serious
     - The loop bench adds a bench-only 10 MOhm from vint to syn, sets the opaque code latches by
       .nodeset, and prints no figure unless vint is within 15 mV of vref and every phase within
       50 mV of a rail.
     - ``benches/loop.sp``; ``tests/test_loop_guard.py`` runs the deck with the DC path removed
       and requires that no figure is printed
   * - R2
     - S2 of standard devices has a dead zone at slow_cold (0.78 to 0.95 V), and 2 x 20 kOhm x
       20 fF is 0.8 ns, not 0.35 ns.
     - serious
     - S2 of nfet_01v8_lvt and pfet_01v8_lvt with the PMOS well on vint, sized so that
       (R_S2 + R_S4) C_unit stays under 0.35 ns at vint = 1.0 V at slow_cold.
     - ``benches/blocks/bank_headroom.sp`` at slow_cold; swing rows of the tau bench
   * - R3
     - An lvt PMOS pair in maltau_gm runs out of headroom above vint = 0.87 V at slow_cold and
       compresses isyn by up to 15 % of full scale.
     - serious
     - An nfet_03v3_nvt pair folded into PMOS sources takes vint from 0.35 to 1.0 V.
     - ``benches/blocks/gm_dc.sp`` at slow_cold; train bench at slow_cold
   * - R4
     - A pfet_01v8 input pair at vref = 0.4 V needs 1.71 V at slow_cold, so the tail is cut off
       and every row fails there.
     - fatal
     - pfet_01v8_lvt pair in its own well on the common source, W L of 240 um^2 each.
     - ``benches/blocks/ota_dc.sp`` at slow_cold; every row at slow_cold
   * - R5
     - Four maximum-weight events give 597 mV at the low MIM corner and 422 mV at the high one,
       so a fixed count either leaves the linear range or never reaches 500 mV.
     - serious
     - The sum bench measures one 40 uA event first and sets the count and amplitude so that
       the linear sum reaches 500 mV at that corner.
     - sum bench at every corner
   * - R6
     - The offset bench needs 538 cycles a sample for one tau a code, 95 CPU minutes for 20
       samples.
     - serious
     - Offset from asymptotes over half a tau a code (at least 8 cycles), 336 clock periods a sample,
       16 samples; CPU time of every bench is measured and recorded.
     - offset bench; CPU figures in the README
   * - R7
     - syn dips about 63 mV, not 30 mV, under a 40 uA pulse, and at code 15 the bank locks up to
       4.7 % of an event into the leak depending on clock phase.
     - minor
     - The sum bench runs at code 1 with events on whole clock periods; the train benches
       accept the phase scatter.
     - ``benches/blocks/ota_pulse.sp`` (74 to 89 mV on the first-cut OTA schematic, see the failure notes); sum and
       train_tt benches
   * - R8
     - A crossover at a third of the folding pole and a 12 degree mirror doublet leave 59.5
       degrees.
     - minor
     - Small NMOS cascodes (64/0.5 um) keep the folding pole high, and 200 fF on the OTA output
       lowers the crossover to 44 MHz at fast_hot. The whole-circuit loop bench gives 62.3 to
       79.1 degrees over the corners (schematic, in the signoff run that the README reports).
     - loop bench at every corner; ``benches/blocks/ota_loop.sp``

Review of the first circuit
---------------------------

The first circuit met every row at every corner on the schematic except the rest offset at codes 2
and 4. A second review read its netlists, benches and waveforms, and then the revised plan
(maltau architecture, Revision after the first circuit) against the specification and the landed
netlists.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - The offset bench read vint 1 ns before phi1 falls, on the clock ripple. With no mismatch
       at tt that reads 4.0 to 4.9 mV at codes 11 to 14 where the period mean is 1.7 to 1.9 mV,
       and maltau_gm and the membrane see the mean.
     - serious
     - The rest is the asymptote of the per-period means of vint. The strobed rest is printed
       beside it as ``offset_strobe_codeN_mv`` and gates nothing.
     - offset bench; ``tests/test_post.py`` on a record with 5 mV of ripple over a fifth of each
       period, where the mean must read 1 mV and the strobe 5 mV
   * - R10
     - vref is both the OTA input and the reset node of S1 and S3, and the phi1 edges kick it by
       18 to 26 mV through the switches and the input pair.
     - serious
     - Kept as a fallback only. With R9 every code meets its row (worst 12.5 mV at code 1 on the
       schematic, 12.0 mV at code 3 on the extracted core, 16 samples each), so the reset path was
       not changed. On the first drawn core the separate reset node was simulated and did not cure
       its offset, which came from top-plate stray (see the failure notes).
     - offset bench, 16 samples at tt
   * - R11
     - The loop bench broke the loop at a schematic resistor that C-only extraction renumbers.
     - serious
     - The break is drawn as metal 1 under the resistor marker, which extracts as
       res_generic_m1. The bench reads its resistance from a replica of the drawn width and
       length at the same corner.
     - loop bench on the extracted core at every corner (63.0 to 79.5 degrees in the last CI run)
   * - R12
     - maltau_core used subcircuits that are no longer listed cells, and LVS refuses the ideal
       wire capacitors of its files.
     - serious
     - maltau_core's schematic is the list of its three files, which lost their wire capacitors.
     - LVS of maltau_core in ``signoff/maltau_core.toml`` (318 devices, 29 ports)
   * - R13
     - Two configurations run one after the other take 30 to 35 minutes.
     - serious
     - ``make test`` runs them side by side with five and three cores, and the corner fault is
       aimed at the loop bench.
     - wall time of ``.ci/run`` in a clean clone (24 to 29 minutes on 8 cores)
   * - R14
     - The rest current of isyn spans 0.1 nA to 0.52 uA over 16 samples, so small events are
       lost in some samples and the membrane carries up to a quarter of full scale in others.
     - serious
     - The NMOS mirror and the folding cascodes of maltau_gm were resized within the block's
       settling, for a sigma of 261 nA against 327 nA. The 40 nA asked for needs a new topology,
       so the row stands open in ``signoff/pending`` and the rest current is stated as the
       transconductor's offset, the first target of the offset trim.
     - ``benches/blocks/gm_match.sp``, 16 fixed-seed samples at tt, outside CI

Review of the signed-off circuit
--------------------------------

Both configurations had signed off. The netlists, the extracted core, the records of that run and
the planted faults were read, and the noise deck was rerun with per-device totals. A reviewer with
no part in the design then read the revision of the plan (maltau architecture, Revision after the
signed-off circuit), the offset trim and the inhibitory channel, against the specification and
the measured figures. R26 belongs to the inhibitory channel, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - isyn is the difference of two folded 4 uA branches, each a 12 uA source less an 8 uA tail,
       so 1 % of current mismatch is 30 mV at the input. The rest current had a sigma of 261 nA
       (about 65 mV), which loses every event under about half the maximum weight on a -1 sigma
       die, while the README spoke of a few millivolts.
     - serious
     - Not closed yet. A cut with res_high_po in the NMOS mirror (30 kOhm) and the folding
       sources (8.3 kOhm), on local bias lines, brought the untrimmed sigma to 114 nA, and a
       six-bit trim of 25 nA steps reached 651 nA down and 929 nA up from its usual code 26. The
       same cut settled 3 to 6 ns slower and missed the train row at slow_cold (5.4 %), so it is
       not in the product, and the README and the datasheet give the untrimmed offset as measured.
     - ``benches/blocks/gm_match.sp`` for the untrimmed figure; the trim bench once it is in CI
       (``signoff/pending``, offset_trim)
   * - R16
     - bank_bit_slip was a slip of the layout script that LVS also sees, moved no figure of the
       model and reran the 400 s tau bench at three corners.
     - serious
     - bank_bit_slip is in the drawn core's configuration and is caught by LVS. The new
       circuit fault narrows the reference diode of maltau_bias, which the model's block runs
       read. It moves the model's supply current from 360 to 617 uA and its OTA gain from 532 to
       233 at tt, and is caught by the power row.
     - both faults in CI
   * - R17
     - The strobed rest sits 5.8 to 7.2 mV above the period mean at every code. It comes from the
       phi1 lines, which couple 4.36 fF to vint in the extraction.
     - minor
     - The README and the datasheet give the measured figure. phi1 is to be routed away from the
       vint trunk when the core is next drawn.
     - offset bench, ``offset_strobe_codeN_mv`` printed beside each row
   * - R18
     - The model's OTA gain, OTA gm and supply current were fixed at tt, and C_s was a code-15 run
       divided by 15. The model's tau was 1.1 to 1.8 % short at every code.
     - serious
     - The OTA gain and gm come from a DC run of the OTA in the core, the supply current
       from a 1 us run of the cell, and C_s from the charge per cycle at codes 1, 2, 4 and 8.
       The model's tau now lies within 0.03 to 0.72 % of the transistors.
     - model bench and row model_tau at every corner
   * - R19
     - G_m runs 3.27 to 4.85 uS over the crossings and C_int -16 to +18 %, so the weight of an
       event spreads by about -31 to +44 %, which no row sees because the trains fit their gain.
     - minor
     - The datasheet gives G_m and the weight per unit charge with their spread.
     - model bench at every corner and ``make crossings`` (gm_dc)
   * - R20
     - The noise estimate is 224 uV at tt, most of it from the OTA's NMOS sinks, and set by the
       200 fF on ota_out.
     - minor
     - 0.5 pF more MIM on ota_out was simulated on the extracted core: 194.5 to 225.7 uV, with the
       loop, sum and offset rows still met. It goes into the array when the core is next drawn,
       and the noise row stays missed at fast_hot.
     - noise, loop, sum and offset benches (failure notes, Integrated noise over the stretch limit)
   * - R21
     - The leak turns a DC current into syn into a rest shift of I/(f C_s), and nothing stated how
       much leakage the IP takes.
     - minor
     - The datasheet gives the shift against the current and the leakage of a column of 256 off
       synapses at fast_hot.
     - ``benches/blocks/syn_leak.sp`` (``make leak``), outside CI
   * - R22
     - A 16-sample trim bench and the dual-channel benches would take CI past 30 minutes on 8
       cores and past two hours on 2 cores.
     - serious
     - 180 CPU minutes and 30 minutes on 8 cores. bank_bit_slip is caught by LVS, the drawn
       core's configuration runs only the decays at codes 1 and 15, and every transient bench runs
       with ``.options klu``, whose figures matched the default solver at tt (and the train bench
       at fast_hot). The model's core and supply runs keep the default solver.
     - wall time and CPU of each bench in the CI run (README, Run time)
   * - R23
     - A trim chosen on operating points with the switches held misses the clocked part of the
       rest, and a step of 35 nA at the major carry of a binary DAC leaves too little of the
       window.
     - serious
     - Not closed yet. The search reads each bit's step in a transient between codes whose
       outputs are on, and the DAC keeps its usual code five codes from the major carry. The bench
       is not yet in CI.
     - trim bench, 16 samples, pending
   * - R24
     - At a rest of 10 nA the output mirror's sum node has a pole near 50 ns, so a
       minimum-weight event at code 15 reaches about 55 % of its proportion.
     - serious
     - Not closed yet. The trimmed rest is to be held at 50 to 130 nA, and the minimum-weight
       event judged through isyn against its proportion of a maximum-weight event.
     - trim bench, pending
   * - R25
     - A trim made at 27 C drifts by 25 to 75 nA at the ends of the temperature range when its
       unit comes from ibias and the error it cancels follows the mirror's gm/ID.
     - serious
     - Not closed yet. The DAC unit of the simulated cut was a copy of the folding-source
       current and moved from 24.8 to 25.2 nA between 0 and 85 C. The per-die rows wait for the
       trim bench.
     - trim bench, pending
   * - R26
     - The bench membrane follows isyn_i, so net inhibition takes it below 0.3 V, where the
       sinking output of the inhibitory channel leaves saturation.
     - serious
     - Mixed trains sized per corner so that the membrane stays within 0.3 to 1.3 V, and a block
       row for the sinking output at 0.3 V. This belongs to maltau_ei, which is not built yet.
     - stands in ``signoff/pending`` with the inhibitory channel
   * - R27
     - Trains of 0.4 to 4 uA events missed the equation by 19.5 % of peak at slow_cold, because
       maltau_gm's output mirror carried almost no current at rest.
     - serious
     - A standing current of about 0.4 uA through the output mirror, sunk again at isyn.
     - row ``main_small_events`` (``benches/train_small.sp``) at every corner
   * - R28
     - The loop bench read the break wire at 27 C: 79.5 and 63.0 degrees of phase margin at
       slow_cold and fast_hot, not 73.3 and 73.4.
     - serious
     - The script reads the replica in each AC run.
     - ``tests/test_loop_gain.py``; row ``phase_margin``
