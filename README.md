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

The figures below come from the CI run of commit dd7cd02 on a fresh clone (`.ci/run`, 17 min 14 s on 8 cores, about 117 CPU-minutes: signoff/core.toml 12 s, signoff/kaoina.toml 1004 s with its three circuit faults in 132 s), which ended SIGNOFF PASS on both configurations with 486 tests passed. Later commits change only documents, two plots, runs/, the wording of signoff/pending and, in a1f9421, the held bench's template filling (shared with the transfer's). A CI run on a fresh clone of a1f9421 repeated every figure below and ended SIGNOFF PASS on both configurations, in 26 min 37 s (signoff/kaoina.toml 1565 s, about 149 CPU-minutes, against 117 for dd7cd02 on the same machine; the cause of the difference was not looked into). In `signoff run signoff/kaoina.toml` the core (A1 and A2 with their choppers, the bias and the clock generator) is the drawn layout extracted with its wiring capacitance, and A3 and the network are schematic (view "extracted"). Every bench of that configuration runs with CLK at 400 kHz through 1 kOhm, and with CHOP low, the unchopped mode, unless its row says otherwise. The specification takes rows 2 to 5 on schematic transistors, so the same benches were also run on the all-schematic netlists with `signoff sim signoff/kaoina.toml BENCH --schematic` (view "schematic"), in a clone of the cells of commit 8a6696f, whose op-amps, bias and network are those of dd7cd02 and whose clock generator was changed since. Every row is the worst over the five corners of the specification, and the statistical rows take 30 fixed-seed mismatch samples at each corner.

### Unchopped mode (CHOP low)

| Row | Bench | Limit | Extracted, CI run | Schematic, `signoff sim` | Where (extracted) |
|---|---|---|---|---|---|
| function_typ, gain at 1 kHz, whole front end | tran | 39.5 to 40.5 dB | 39.982 dB | | typ |
| gain, every corner (binding row 1) | tran | 39.5 to 40.5 dB | 39.97 to 39.99 dB | | fast_hot |
| cmrr_dc, worst sample (binding row 2) | mismatch | at least 76 dB | 89.7 dB | 86.6 dB | slow_hot sample 17 |
| cmrr_20k, worst sample (binding row 3) | mismatch | at least 66 dB | 77.0 dB | 78.2 dB | slow_hot sample 9 |
| cmrr_20k_stretch | mismatch | at least 76 dB | 77.0 dB | 78.2 dB | slow_hot sample 9 |
| transfer_schematic, samples applied by device name against the kit-drawn ones | transfer | within 0.5 dB | | 3.4e-7 dB (CI) | |
| cmrr_20k_extracted, schematic samples carried to the extracted core (binding row 3) | transfer | at least 66 dB | 80.5 dB | | slow_hot sample 14 |
| offset, mean plus and minus 3 sigma (binding row 4) | mismatch | within 4.5 mV | 1.77 mV | 1.30 mV | slow_hot |
| noise at 1 kHz, input-referred (binding row 5) | noise | at most 80 nV/rtHz | 75.5 nV/rtHz | 75.6 nV/rtHz | slow_hot |
| pm_input_p, A1 at unity feedback in the circuit (binding row 6) | stability | at least 55 deg | 60.3 deg | 64.2 deg | fast_hot |
| pm_input_n, A2 at unity feedback in the circuit (binding row 6) | stability | at least 55 deg | 59.7 deg | 64.2 deg | fast_hot |
| pm_difference, A3 at unity feedback into R4 and 5 pF (binding row 6) | stability | at least 55 deg | 62.6 deg | 62.6 deg | fast_hot |
| pm_difference_in_circuit, A3's own loop inside kaoina | stability | at least 55 deg | 65.3 deg | 65.3 deg | fast_cold |
| supply, clock running (binding row 7) | supply | at most 60 uA | 49.6 uA | | typ |
| pm_core, each op-amp of the core alone (signoff/core.toml) | stability_core | at least 55 deg | 59.7 deg | | fast_hot |
| model_gain, model against transistors, 30 samples | model | within 0.3 dB | 0.021 dB (model) | | fast_hot sample 3 |
| model_gain_nominal, without mismatch | model | within 0.3 dB | 0.020 dB (model) | | fast_hot |
| model_cmrr_20k, model's 20 kHz rejection against the transistors' | model | within 1 dB | 0.215 dB (model) | | slow_hot sample 6 |

On the schematic the mismatch run found no operating point for fast_cold sample 30 (KLU), so its schematic figures are of 149 samples. The kit draws a sample's mismatch device by device in netlist order, and the extracted core's netlist changed with the shielded chopper rows and the clock generator's new devices, so its samples are other draws than in the previous CI run, which read 1.26 mV of offset and 78.4 dB at 20 kHz (sigma of the offset now 0.57 mV at slow_hot). The noise bench prints the input switches' share, 15.4 nV/rtHz at slow_hot, which is what the chopped op-amp added to binding row 5 (73.9 nV/rtHz before the choppers). Against the unchopped core, A1 and A2 lost 1.6 and 2.0 deg of margin at fast_hot and A3 none (design notes, "Unchopped rows with the choppers in place").

### Chopped mode (CHOP high)

The clock generator's rows run in CI on its schematic, with 280 fF on each phase line as drawn. CI also runs the margins with phase 2 held and the planted chopped fault. The chopped rows of the extracted core are now in signoff/kaoina.toml as well, read from two short benches that start chopping from the unchopped operating point and read DC windows of whole chop periods 40 us later: chop_gain (gain and 20 kHz rejection, one run a corner) and chop_offset (offset, drift, supply current and the 30 % duty case). The 1.25 ms chopped transient at 1 kHz runs outside CI in `make chop-tran` (design notes, "Chopped benches cut to their windows"). These benches have not yet been through a CI run. Their figures below come from `signoff sim -j 2 signoff/kaoina.toml BENCH --corner typ,slow_cold,slow_hot,fast_cold,fast_hot`, chop_offset with 4 samples a corner ("rows, 4 samples"), and the older figures from the last run of the former `make chopped` (runs/chopped.txt).

| Row or figure | Limit or aim | Figure | View, run |
|---|---|---|---|
| clock_dead_min, shorter dead time | at least 10 ns | 19.5 ns (fast_cold) | schematic, CI |
| clock_overlap, highest min(P1, P2) | at most 0.1 V | 0.16 mV | schematic, CI |
| clock_imbalance, P1 high time less P2's | within 5 ns | -0.95 ns (slow_hot) | schematic, CI |
| clock_phase1_length, clock_phase2_length, each phase's high time | 2.3 to 2.5 us | 2.454 to 2.481 us | schematic, CI |
| clock_dead_match, difference of the two dead times | within 5 ns | -1.23 ns (fast_hot) | schematic, CI |
| clock_held, phase 1 held while CHOP is low | held | held at every corner | schematic, CI |
| clock_chopping, share of phase 2 with CHOP high | 0.45 to 0.55 | 0.491 to 0.496 | schematic, CI |
| clock_supply, clock generator at 400 kHz | at most 1.5 uA | 1.47 uA (fast_hot) | schematic, CI |
| clock_edge, slowest phase edge into 280 fF | at most 5 ns | 4.1 ns (slow_hot) | schematic, CI |
| chop_offset, 3 sigma of 30 samples | within 100 uV | At typ -75.2 to +39.7 uV over 27 of 30 samples (3 stopped). Over 4 samples a corner, means of -19 to -41 uV and sigma of 19 to 33 uV, -141 to +58 uV at 3 sigma (slow_hot worst). The former deck read -91 to +50 uV over 29 or 30 samples | extracted, rows, 4 samples |
| chop_offset_duty, CLK at 30 % duty, 5 samples | within 100 uV | -75.3 to +4.2 uV at slow_hot, each sample within 0.01 uV of its 50 % run | extracted, rows, `--samples 5 --at duty=0.3` |
| chop_drift, -40 C to 125 C | at most 1 uV/C | 0.237 uV/C (slow_cold, 4 samples a corner) | extracted, rows, 4 samples |
| chop_gain, from DC windows at plus and minus full scale | 39.5 to 40.5 dB | 39.717 to 39.877 dB at typ, slow_cold and slow_hot. Not measured at fast_cold and fast_hot, whose transients stopped | extracted, rows |
| chop_cmrr_20k, the tone's rejection, the worse of the two full-scale windows | at least 66 dB | 73.8 dB (slow_hot), as chop_gain | extracted, rows |
| chop_supply, supply current at typ with the clock running | at most 60 uA | 53.7 uA (53.73 to 53.88 uA over 4 samples) | extracted, CI and rows |
| ripple at OUT, peak to peak | printed | 8 to 14 mV without mismatch, up to 111 mV over the samples | extracted, make chopped |
| noise in the band, estimate from .noise | printed | 36 to 76 nV/rtHz | estimate, first drawn core, `signoff sim noise_sweep` |
| pm_held_input_p, pm_held_input_n, phase 2 held | at least 55 deg | 59.4 deg (A1) and 58.4 deg (A2) at fast_hot | extracted, CI |

The former offset deck read the hot corners too early: its window at 125 C still held 9 to 11 uV of the power-up, and the settled hot means of the 4 samples run so far (-41 and -40 uV) put the chop_offset row at slow_hot and fast_hot past -100 uV at 3 sigma, so that row will most likely fail once its 30 samples run (design notes, "Chopped benches cut to their windows"). Six of the chopped transients run for these figures stopped with "timestep too small", each on a CLK rising edge (chop_gain at fast_cold and fast_hot, and chop_offset at typ samples 25, 27 and 30 and one run at 30 % duty at typ), so chop_gain and chop_cmrr_20k stand in signoff/pending as not measured at the fast corners, and chop_offset at typ. The noise figure is an estimate, because ngspice has no periodic noise analysis: it folds the unchopped front end's input-referred density at the odd harmonics of the chop frequency into the band.

The drawn core holds the chopped A1 and A2 with their input and mirror choppers, the bias with its mirror as a centroid, and the clock generator at the far end from the pairs (design notes, "Choppers and clock generator in the drawn core"). `signoff run signoff/core.toml` gives SIGNOFF PASS for it: DRC clean, LVS matched, 264 um by 316 um (83,572 um^2), pm_core 59.7 deg at fast_hot, and the planted layout fault (the Miller capacitors' plates swapped, tests/cases/faults/swapped_miller_plates.patch) caught by LVS. Note that signoff's table marks the rows of signoff/kaoina.toml "met on the schematic" although the core it simulates is the Magic extraction. `.ci/run` checks the header of that netlist after the run, and the item stays open in signoff/pending under a 'tool:' reason.

signoff/kaoina.toml plants three circuit faults, each a patch in tests/cases/faults/ that signoff applies to a copy. In swapped_a3_bias A3's VBP and VBC are swapped at the top level, and the supply row caught it at 76.9 uA. In ref_on_outn the network's REF pin sits on OUTN, which the model fitted from the blocks cannot see, and row model_gain_nominal caught it at 1.17 to 1.18 dB at every corner, five runs in place of the 150 samples that the model's fault reran before. In chop_gating_inverted the clock generator's phase request takes the complement of CHOP, which only the chopped state shows, and row clock_chopping caught it with a phase 2 share of 0 at every corner.

The CI run quoted above ended SIGNOFF PASS on both configurations. Since then the chopped rows have joined signoff/kaoina.toml, and signoff/pending lists what is known to fail among them or has not run: chop_gain and chop_cmrr_20k at the fast corners (stopped transients), and the chopped offset rows, run so far with 4 samples a corner. It also lists the records of `make chop-records` (the CLK sweep and the chopped crossings not run, and the recovery run with a measure that did not settle), plain_tail_turn (out of reach after three recorded attempts) and the 'tool:' item on the view label. Only SIGNOFF PASS is signed off.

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
| benches/ | ngspice decks: tran, mismatch, noise, stability (and with phase 2 held), supply, the clock generator's, the chopped gain and tone, offset, transient and mode change, the core's stability, the rejection sweeps, the sample transfer's and the model's decks, and the datasheet's load range, supply rejection, overload and noise sweep; crossings.toml for the make target that CI does not run |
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
| CLK | chop clock | 0 to VDD, 400 kHz nominal (chop frequency 200 kHz), 30 to 70 % duty; the benches drive it through 1 kOhm with 5 ns edges |
| CHOP | mode | high chops A1 and A2; low, or CLK stopped, leaves them unchopped in one phase |
