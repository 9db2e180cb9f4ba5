# kaoina

kaoina is the front end of a resistive-bridge pressure and strain sensor chip on IHP SG13G2. It amplifies the bridge's differential output by 100 (40 dB) and holds its common-mode rejection out to 20 kHz, where alternator ripple and ignition noise arrive on long harness wires. It is built from 3.3 V sg13_hv devices only and draws about 50 uA.

It is the classic three-op-amp instrumentation amplifier. A1 and A2 give a differential gain of 25 and pass the common mode at unity, and the difference stage A3 with four matched resistors gives another 4 around the reference pin REF. What sets it apart is the tail of each input pair: a small PMOS cascode sits between the five-unit tail source and the pair's common source, so that the tail resistance R_SS grows by the cascode's intrinsic gain. In `make opamp-cmrr` (runs/opamp_cmrr.txt, schematic, typ) it raises R_SS from 55 MOhm to 9.2 GOhm, and each op-amp's own rejection at 10 Hz from 135 dB to 168 dB, and that rejection turns at 125 Hz against a tail zero of 128 Hz. The tail node's capacitance hardly moves (133 fF against 135 fF, mostly the pair's own source junctions), so at 20 kHz both tails give the op-amp 99.5 dB within 0.2 dB, and the front end's rejection there is set by how well the open-loop gains of A1 and A2 match. The op-amp's own figures hold only while both halves of the pair see the same drain voltage, and three mismatch samples brought its rejection at 10 Hz down to 95 to 123 dB (doc/design_notes.rst, sections on the op-amp rejection).

Its chopped mode (CHOP high) moves the offset and flicker noise of A1 and A2 up to the chop frequency, half the CLK frequency. Each of A1 and A2 has an input chopper between its inputs and its pair's gates and a mirror chopper that swaps the roles of its two mirror devices, so the signal passes both choppers and the pair's and mirror's offsets only one. A clock generator in the core divides CLK by two and makes two non-overlapping phases, held in phase 1 while CHOP is low, which is the unchopped mode. A3 is never chopped.

```
          +------------------------- core -------------------------+
 INP ---->| chopper -> A1 pair -> mirror chopper -> A1 2nd stage OUTP |--> R2 || Cf --> FBP --> A1 -
 INN ---->| chopper -> A2 pair -> mirror chopper -> A2 2nd stage OUTN |--> R2 || Cf --> FBN --> A2 -
 CLK ---->| clock generator: CLK / 2, dead time --> P1, P1B, P2, P2B  |      Rg from FBP to FBN
 CHOP --->|   (phase 1 held while CHOP is low)   to all four choppers |
 IBIAS -->| bias --> VBP, VBC (also to A3)                            |
          +----------------------------------------------------------+
 OUTP --> R3 --> DIFP --> A3 +    R4 from DIFP to REF
 OUTN --> R3 --> DIFN --> A3 -    R4 from DIFN to OUT        OUT = REF + 100 (INP - INN)
```

## Results

The unchopped figures below come from the CI check of commit 90786f6 on a fresh clone (`.ci/run` with an empty HOME on this 8-core machine), read from its run folders. Its 498 tests passed and signoff/core.toml ended SIGNOFF PASS. In `signoff run signoff/kaoina.toml` the core (A1 and A2 with their choppers, the bias and the clock generator) is the drawn layout extracted with its wiring capacitance, and A3 and the network are schematic (view "extracted"). Every bench of that configuration runs with CLK at 400 kHz through 1 kOhm, and with CHOP low, the unchopped mode, unless its row says otherwise. The specification takes rows 2 to 5 on schematic transistors, so the same benches were also run on the all-schematic netlists with `signoff sim signoff/kaoina.toml BENCH --schematic` (view "schematic"), in a clone of the cells of commit 8a6696f, whose op-amps, bias and network are those of this run. Its clock generator has changed since, and holds phase 1 with CHOP low in both. Every row is the worst over the five corners of the specification, and the statistical rows take 30 fixed-seed mismatch samples at each corner, the chopped offset rows 10.

That check was stopped after 45 minutes, once its unchopped benches, the model bench and the sample transfer had finished, because at that pace the chopped offset rows at 30 samples a corner would have taken it close to CI's 120-minute limit. They now take 10 samples a corner, and the chopped figures below come from `signoff sim` runs of the same decks, each named in the table. No CI run of the final commit had finished when these lines were written, so the verdict of `signoff run signoff/kaoina.toml` on it is the landing CI's.

### Unchopped mode (CHOP low)

| Row | Bench | Limit | Extracted, CI check | Schematic, `signoff sim` | Where (extracted) |
|---|---|---|---|---|---|
| function_typ, gain at 1 kHz, whole front end | tran | 39.5 to 40.5 dB | 39.982 dB | | typ |
| gain, every corner (binding row 1) | tran | 39.5 to 40.5 dB | 39.972 to 39.986 dB | | fast_hot |
| cmrr_dc, worst sample (binding row 2) | mismatch | at least 76 dB | 87.2 dB | 86.6 dB | slow_hot |
| cmrr_20k, worst sample (binding row 3) | mismatch | at least 66 dB | 78.2 dB | 78.2 dB | slow_hot |
| cmrr_20k_stretch | mismatch | at least 76 dB | 78.2 dB | 78.2 dB | slow_hot |
| transfer_schematic, samples applied by device name against the kit-drawn ones | transfer | within 0.5 dB | | 6.8e-7 dB (CI check) | |
| cmrr_20k_extracted, schematic samples carried to the extracted core (binding row 3) | transfer | at least 66 dB | 78.5 dB | | slow_hot sample 14 |
| offset, mean plus and minus 3 sigma (binding row 4) | mismatch | within 4.5 mV | 1.37 mV | 1.30 mV | slow_hot |
| noise at 1 kHz, input-referred (binding row 5) | noise | at most 80 nV/rtHz | 75.5 nV/rtHz | 75.6 nV/rtHz | slow_hot |
| pm_input_p, A1 at unity feedback in the circuit (binding row 6) | stability | at least 55 deg | 60.3 deg | 64.2 deg | fast_hot |
| pm_input_n, A2 at unity feedback in the circuit (binding row 6) | stability | at least 55 deg | 59.7 deg | 64.2 deg | fast_hot |
| pm_difference, A3 at unity feedback into R4 and 5 pF (binding row 6) | stability | at least 55 deg | 62.6 deg | 62.6 deg | fast_hot |
| pm_difference_in_circuit, A3's own loop inside kaoina | stability | at least 55 deg | 65.3 deg | 65.3 deg | fast_cold |
| supply, clock running (binding row 7) | supply | at most 60 uA | 49.6 uA | | typ |
| pm_core, each op-amp of the core alone (signoff/core.toml) | stability_core | at least 55 deg | 59.7 deg | | fast_hot |
| model_gain, model against transistors, 30 samples | model | within 0.3 dB | 0.021 dB (model) | | fast_hot sample 3 |
| model_gain_nominal, without mismatch | model | within 0.3 dB | 0.020 dB (model) | | fast_hot |
| model_cmrr_20k, model's 20 kHz rejection against the transistors' | model | within 1 dB | 0.252 dB (model) | | slow_hot sample 23 |

On the schematic the mismatch run found no operating point for fast_cold sample 30 (KLU), so its schematic figures are of 149 samples. The kit draws a sample's mismatch device by device in netlist order, and the extracted core's netlist changed with the redrawn clock generator and the shields between the phase tracks, so its samples are other draws than in the previous CI run, which read 89.7 dB at DC, 77.0 dB at 20 kHz and 1.77 mV of offset. The noise bench prints the input switches' share, 15.4 nV/rtHz at slow_hot, which is what the chopped op-amp added to binding row 5 (73.9 nV/rtHz before the choppers).

### Chopped mode (CHOP high)

Every chopped row now runs in signoff/kaoina.toml on the extracted core at every corner. benches/chop_gain.sp starts chopping from the unchopped operating point with +10 mV at the input and the 100 mV, 20 kHz tone on the common mode, steps to -10 mV at 100 us, and reads one tone period (ten chop periods) 40 us after each step: the gain from the two means, the rejection from the 20 kHz term. benches/chop_offset.sp starts chopping from the unchopped operating point and reads one chop period 40 us later. The cold corners rerun each sample at 125 C, which gives the drift and the offsets at the process, supply and temperature of slow_hot and fast_hot (row chop_offset_hot), since the rerun repeats those corners' runs of the same sample. benches/chop_clock.sp runs the whole front end to take the clock rows from the extracted core, and lowers and raises CHOP in the middle of each phase. The clock generator's own bench keeps the held phase, its current, the edge and the chopping share, on its schematic with each phase line loaded by its extracted wiring and 33 fF of switch gates. The 1.25 ms chopped run at 1 kHz with its distortion and spectrum is `make chop-tran`, outside CI. The design notes give each cut with the figures it moved ("Chopped benches cut to their windows", "Stops in the chopped transients").

| Row or figure | Limit or aim | Figure | View, run | Where |
|---|---|---|---|---|
| clock_dead_min, shorter dead time | at least 10 ns | 20.7 ns | extracted, chop_clock | fast_cold |
| clock_dead_match, difference of the two dead times | within 5 ns | 1.27 ns | extracted, chop_clock | slow_hot |
| clock_imbalance, P1 high time less P2's | within 5 ns | 2.16 ns | extracted, chop_clock | slow_hot |
| clock_phase1_length, clock_phase2_length | 2.3 to 2.5 us | 2.449 to 2.479 us | extracted, chop_clock | |
| clock_overlap, highest min(P1, P2) while chopping | at most 0.1 V | 49 mV | extracted, chop_clock | fast_hot |
| clock_mode_overlap, the same while CHOP is lowered and raised in each phase | at most 0.1 V | 49 mV | extracted, chop_clock | fast_hot |
| clock_held, phase 1 held while CHOP is low | held | held at every corner | schematic, clockgen | |
| clock_chopping, share of phase 2 with CHOP high | 0.45 to 0.55 | 0.493 to 0.497 | schematic, clockgen | |
| clock_supply, clock generator at 400 kHz | at most 1.5 uA | 1.29 uA | schematic, clockgen | fast_hot |
| clock_edge, slowest phase edge | at most 5 ns | 3.91 ns | schematic, clockgen | slow_hot |
| chop_gain, DC windows at plus and minus full scale | 39.5 to 40.5 dB | 39.727 to 39.884 dB | extracted, chop_gain | fast_hot |
| chop_cmrr_20k, the tone's rejection, worse of the two windows | at least 66 dB | 75.9 dB | extracted, chop_gain | fast_hot |
| chop_offset, 3 sigma of 10 samples (typ, slow_cold, fast_cold) | within 100 uV | -89.0 to +82.6 uV | extracted, chop_offset | typ |
| chop_offset_hot, 3 sigma of 10 samples at 125 C (slow_hot, fast_hot conditions) | within 100 uV | -116.5 to +88.6 uV, missed (signoff/pending) | extracted, chop_offset | slow_cold rerun at 125 C |
| chop_drift, -40 C to 125 C | at most 1 uV/C | 0.169 uV/C | extracted, chop_offset | slow_cold sample 9 |
| chop_offset_duty, CLK at 30 % duty, 5 samples | within 100 uV | -27.4 to +44.3 uV, every sample | extracted, chop_offset | slow_hot |
| chop_supply, typ, clock running | at most 60 uA | 51.7 uA | extracted, chop_offset | typ |
| pm_held_input_p, pm_held_input_n, phase 2 held | at least 55 deg | 59.4 deg (A1) and 58.4 deg (A2) | extracted, `signoff sim signoff/kaoina.toml stability_held` | fast_hot |
| ripple at OUT, peak to peak | printed | at zero input, 0.7 to 1.0 mV without mismatch at typ and slow_cold, up to 68.9 mV over the samples | extracted, chop_offset | fast_cold |
| noise in the band, estimate from .noise | printed | 36 to 76 nV/rtHz | estimate, first drawn core, `signoff sim noise_sweep` | |

The clock rows, chop_gain, chop_cmrr_20k and chop_supply come from `signoff sim -j 3 signoff/kaoina.toml chop_clock` and `signoff sim -j 5 signoff/kaoina.toml chop_gain` at every corner and `signoff sim signoff/kaoina.toml chop_offset --corner typ,slow_cold --samples 0`, on the cells and decks of the CI check, which runs the same decks. The chopped offset rows come from `signoff sim -j 5 signoff/kaoina.toml chop_offset`, which runs them as CI does, 10 samples a corner. The noise figure is an estimate, because ngspice has no periodic noise analysis: it folds the unchopped front end's input-referred density at the odd harmonics of the chop frequency into the band.

The chopped gain stays 0.1 to 0.25 dB under the unchopped gain at the same corner, because the mirror chopper still swaps the drains of the mirror devices, which are high-impedance nodes. The second chopped cut moves the choppers to quiet nodes, and it is not built yet (signoff/pending, chop_quiet_nodes).

The whole sign-off now costs far more than the 200 CPU-minutes that would let CI finish on a 2-core machine within its 120 minutes. Read from the run folders of the CI check, the mismatch bench took 29 CPU-minutes, tran 32, noise, stability and supply 6, and the model bench 237, about 90 CPU-seconds a carried sample, and one chopped offset transient takes 90 to 130 CPU-seconds. With the chopped rows as they now stand the run comes to some 500 CPU-minutes, about 80 minutes on this 8-core machine. `.ci/run` prints the CPU time of the whole run and each configuration's wall time, and signoff/pending keeps the budget open (ci_cpu_budget, chop_offset_samples).

The drawn core holds the chopped A1 and A2 with their input and mirror choppers, the bias with its mirror as a centroid, and the clock generator at the far end from the pairs, with its two delay nodes in two short rows of their own (design notes, "Choppers and clock generator in the drawn core" and "Clock generator"). `signoff run signoff/core.toml` gives SIGNOFF PASS for it: DRC clean, LVS matched, 264 um by 336 um (88,976 um^2), pm_core 59.7 deg at fast_hot, and the planted layout fault (the Miller capacitors' plates swapped, tests/cases/faults/swapped_miller_plates.patch) caught by LVS. Note that signoff's table marks the rows of signoff/kaoina.toml "met on the schematic" although the core it simulates is the Magic extraction. `.ci/run` checks the header of that netlist after the run, and the item stays open in signoff/pending under a 'tool:' reason.

signoff/kaoina.toml plants three circuit faults, each a patch in tests/cases/faults/ that signoff applies to a copy. In swapped_a3_bias A3's VBP and VBC are swapped at the top level, which the supply row catches. In ref_on_outn the network's REF pin sits on OUTN, which the model fitted from the blocks cannot see, and row model_gain_nominal catches it. In chop_gating_inverted the clock generator's phase request takes the complement of CHOP, which only the chopped state shows, and row clock_chopping catches it with a phase 2 share of 0 at every corner (`signoff sim` on a patched copy, schematic).

signoff/pending lists what is not met or not built: the second chopped cut (chop_quiet_nodes), the records of `make chop-records` (the chopped gain at fast_hot failing binding row 1 with CLK at 800 kHz and at 1 MHz, the rest of the CLK sweep and the chopped crossings not run on the present cells, and the recovery run with a measure that did not settle), the chopped offset at 125 C, which misses its 100 uV (kaoina:spec:chop_offset_hot), the chopped offset rows at 10 samples a corner instead of 30 (chop_offset_samples), the CPU budget of the whole run (ci_cpu_budget), plain_tail_turn (out of reach after three recorded attempts) and the 'tool:' item on the view label. Only SIGNOFF PASS is signed off.

![Drawn core](doc/plots/core_layout.png)

![Rejection against frequency](doc/plots/rejection.png)

![Loop gains](doc/plots/loop_gain.png)

![Transient at typ](doc/plots/transient.png)

The loop gains and the transient come from a CI run's folders (core extracted, CHOP low) and `make plots` draws them after a sign-off run. Those here were drawn from the CI run of dd7cd02. The rejection plot was made before the choppers joined A1 and A2 and has not been remade. The rejection plot comes from `make compare-tail`, which runs the rejection sweep at slow_hot over 30 samples on the schematic, once as it is and once on a copy patched to a plain tail. `make layout-plot` draws the core from the built GDS. `make crossings` runs the benches once at the crossings of the specification's ranges (fast and hot at 3.0 V, slow transistors with bcs passives hot and cold, fast transistors with wcs passives hot and cold) and with 3 mV of input offset at slow_cold either way and at slow_hot upward, with the core extracted. Its record is runs/crossings.txt, made on the unchopped core, where every row held, with 61.1 deg for A2 at slow_hot with bcs passives as the least margin. It now also runs the chopped gain and offset benches, and it has not been rerun on the chopped core.

The Verilog-A model (model/kaoina.va, doc/model.rst) is fitted in the model bench from block runs of the extracted core, A3 and the network, for each corner and each mismatch sample carried to the extracted core by device name, and is then compared with the transistors' whole front end in the same run, on the gain at 1 kHz and the rejection at 20 kHz. `make model-records` runs the model of each corner's worst carried sample over the records too long for CI (rejection from 1 Hz to 1 MHz, and a 100 ms transient with full-scale signal and the common-mode tone) and keeps them in runs/model_records/.

The datasheet (doc/datasheet.rst) gives these figures per corner, with the output load range, supply rejection, overload recovery and noise density from `make datasheet`, and the model's rejection and output spectrum from `make model-records model-plots`.

## Running it

The whole front end at the typical corner, on a fresh machine:

```
make setup typ
```

The tests:

```
make test
```

`.ci/run` installs what it needs, builds everything with make (the gm/ID tables, the sizing and the drawn core), runs the tests and the rule script on the built GDS, then runs `signoff run` whole on each configuration in `signoff/` and prints the open items.

The drawn core and its plot:

```
make layout layout-plot
```

`make layout` places the kit's PCells, made one at a time in KLayout, with layout/core.py (gdstk) into build/gds/core.gds, which is never committed. `make rules` measures two of the kit's rules on it (LU.b tie reach and the space beside wide metal). `make opamp-cmrr` records each op-amp's own rejection against its tail zero in runs/opamp_cmrr.txt, and `make crossings` records the benches at the crossings of the specification's ranges in runs/crossings.txt. `make datasheet` and `make model-records model-plots` make the datasheet's records in runs/ and its plots in doc/plots.

## Tools

The project needs ngspice (45), the IHP SG13G2 kit under `$PDK_ROOT`, KLayout (for the kit's PCells), Magic and Netgen (for the sign-off's extraction and LVS), OpenVAF (for the model), Python 3 with numpy, pytest, matplotlib and gdstk, patch, and `signoff`, the project's sign-off command (`signoff help`). The last line of `signoff run` gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Where things are

| Folder | Contents |
|---|---|
| cells/ | hand-written SPICE: opamp (A3), chopamp (A1 and A2, opamp's devices with the choppers), chopper, clockgen, bias, core (A1, A2, the bias and the clock generator), network (typed out by network.py), kaoina (top level) |
| benches/ | ngspice decks: tran, mismatch, noise, stability (and with phase 2 held), supply, the clock generator's, the chopped clock phases, gain and tone, offset, transient, step case and mode change, the core's stability, the rejection sweeps, the sample transfer's and the model's decks, and the datasheet's load range, supply rejection, overload and noise sweep; crossings.toml for the make target that CI does not run |
| model/ | the Verilog-A model of the front end (kaoina.va), compiled by OpenVAF into build/model |
| kaoina/ | Python that sizes (gmid, sizing), fits the model (model) and measures (measure, post_tran, chop_tran, loop, held, tail, transfer, recovery, rules, datasheet, plots) |
| layout/ | the core's layout script (core.py), the kit's PCells it places (pcells.py) and its plot (plot.py) |
| runs/ | records of the make targets that CI does not run |
| sizing/ | the deck that sweeps the gm/ID tables |
| signoff/ | the configurations (kaoina, and core for the drawn core alone), the locked limits they include, and the pending list |
| tests/ | tests of the Python code, with their inputs in tests/cases/ |
| doc/ | datasheet, model, design review table, design notes and plots |

`make tables` sweeps both HV devices at the five corners, and `make sizing` prints the first cut that the netlists carry. `make chop-tran` runs the 1.25 ms chopped transient at 1 kHz at every corner and records its distortion, ripple and output spectrum in runs/chop_tran.txt, and `make chop-records` records the recovery after CHOP is raised and lowered and the chopped rows for CLK from 200 kHz to 1 MHz.

## Ports

| Pin | Use | Level |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| INP, INN | bridge outputs | common mode VDD/2 with a 100 mV tone, differential +-10 mV full scale |
| REF | output reference | VDD/2 from a buffered source |
| IBIAS | bias current | 2 uA sunk off chip, counted in the supply current |
| OUT | output | REF +- 1 V into 5 pF |
| CLK | chop clock | 0 to VDD, 400 kHz (chop frequency 200 kHz), the frequency at which the chopped rows hold (all but the offset at 125 C, signoff/pending), 30 to 70 % duty; the benches drive it through 1 kOhm with 5 ns edges |
| CHOP | mode | high chops A1 and A2; low, or CLK stopped, leaves them unchopped in one phase |
