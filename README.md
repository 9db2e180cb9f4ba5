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

The figures below come from the CI run of commit e7404ec on a fresh clone (`.ci/run`). In `signoff run signoff/kaoina.toml` the core (A1, A2 and the bias) is the drawn layout extracted with its wiring capacitance, and A3 and the network are schematic (view "extracted"). Since the specification takes rows 2 to 5 on schematic transistors, the same benches were also run on the all-schematic netlists with `signoff sim signoff/kaoina.toml BENCH --schematic` (view "schematic"). Those runs were made in a clone of commit 2517392, whose cells, layout and benches are the same and whose CI run gave the same extracted figures. Every row is the worst over the five corners of the specification, and the statistical rows take 30 fixed-seed mismatch samples at each corner. Only row model_gain involves the model.

| Row | Bench | Limit | Extracted, CI run | Schematic, `signoff sim` | Where (extracted) |
|---|---|---|---|---|---|
| function_typ, gain at 1 kHz, whole front end | tran | 39.5 to 40.5 dB | 39.982 dB | 39.982 dB | typ |
| gain, the same at every corner (binding row 1) | tran | 39.5 to 40.5 dB | 39.972 dB | 39.972 dB | fast_hot |
| cmrr_dc, worst sample (binding row 2) | mismatch | at least 76 dB | 85.1 dB | 86.0 dB | slow_hot |
| cmrr_20k, worst sample (binding row 3) | mismatch | at least 66 dB | 77.7 dB | 78.1 dB | slow_hot |
| cmrr_20k_stretch | mismatch | at least 76 dB | 77.7 dB | 78.1 dB | slow_hot |
| transfer_schematic, schematic samples applied by device name against the kit-drawn ones | transfer | within 0.5 dB | | 2.7e-7 dB | |
| cmrr_20k_extracted, schematic samples carried to the extracted core (binding row 3) | transfer | at least 66 dB | 80.1 dB | | slow_hot sample 3 |
| cmrr_20k_extracted_stretch | transfer | at least 76 dB | 80.1 dB | | slow_hot sample 3 |
| offset, mean plus and minus 3 sigma (binding row 4) | mismatch | within 4.5 mV | 1.28 mV | 1.57 mV | slow_hot |
| noise at 1 kHz, input-referred (binding row 5) | noise | at most 80 nV/rtHz | 73.9 nV/rtHz | 74.0 nV/rtHz | slow_hot |
| pm_input_p, A1 at unity feedback in the circuit (binding row 6) | stability | at least 55 deg | 61.9 deg | 64.9 deg | fast_hot |
| pm_input_n, A2 at unity feedback in the circuit (binding row 6) | stability | at least 55 deg | 61.7 deg | 64.9 deg | fast_hot |
| pm_difference, A3 at unity feedback into R4 and 5 pF (binding row 6) | stability | at least 55 deg | 62.6 deg | 62.6 deg | fast_hot |
| pm_difference_in_circuit, A3's own loop inside kaoina | stability | at least 55 deg | 65.3 deg | 65.3 deg | fast_cold |
| supply (binding row 7) | supply | at most 60 uA | 49.6 uA | 49.6 uA | typ |
| pm_core, each op-amp of the core alone (signoff/core.toml) | stability_core | at least 55 deg | 61.7 deg | | fast_hot |
| model_gain, model against transistors, 30 samples (model) | model | within 0.3 dB | 0.014 dB | | fast_hot |

The model's fit has since changed (doc/model.rst), and its rows were rerun with `signoff sim -j 2 signoff/kaoina.toml model --samples 30` (model against the extracted core, not a CI run):

| Row | Limit | Model against extracted core | Where |
|---|---|---|---|
| model_gain, gain at 1 kHz, 30 samples | within 0.3 dB | 0.021 dB | fast_hot sample 17 |
| model_cmrr_20k, rejection at 20 kHz, 30 samples | within 1 dB | 0.51 dB | fast_hot sample 2 |
| model_gain_nominal, gain at 1 kHz without mismatch | within 0.3 dB | 0.020 dB | fast_hot |

A3 is schematic in both views, so its margins differ only by the extracted load on OUTP and OUTN. The transfer rows need the two views at once: the schematic row checks that the deviations read from a kit-drawn sample, applied by device name, repeat its 20 kHz rejection, and the extracted rows apply the same deviations to every extracted piece of each device. The extracted core's own kit-drawn samples (row cmrr_20k) are other draws, because the kit draws deviations per instance.

The drawn core now holds the chopped A1 and A2 with their input and mirror choppers, the bias and the clock generator (design notes, "Choppers and clock generator in the drawn core"). `signoff run signoff/core.toml` gives SIGNOFF PASS for it: DRC clean, LVS with 133 devices and 13 ports matched, 4852 fF of extracted wiring, 265 um by 302 um (80,076 um^2), pm_core 59.7 deg at fast_hot, and the planted layout fault (the Miller capacitors' plates swapped, tests/cases/faults/swapped_miller_plates.patch) caught by LVS. The unchopped core had 53 devices, 3170 fF and 247 um by 199 um. With this core extracted and CHOP low, `signoff sim -j 2 signoff/kaoina.toml stability --corner fast_hot` gives 60.3 deg for A1 and 59.7 deg for A2, and `signoff sim -j 2 signoff/kaoina.toml noise --corner slow_hot` gives 75.5 nV/rtHz at 1 kHz, of which 15.4 nV/rtHz comes from the chopper switches. With CHOP high, `signoff sim -j 2 signoff/kaoina.toml chop_tran --corner typ` on the extracted core gives 39.83 dB of gain and 88.9 dB of rejection of the 20 kHz tone, with phase 1 held for half of the window, so the drawn clock generator chops. Note that signoff's table marks the rows of signoff/kaoina.toml "met on the schematic" although the core it simulates is the Magic extraction. `.ci/run` checks the header of that netlist after the run, and the item stays open in signoff/pending under a 'tool:' reason.

`.ci/run` prints the time of each configuration. On a fresh clone on 8 cores signoff/core.toml took 10 s and signoff/kaoina.toml 1050 s (473 s for the rows and 577 s for the two circuit faults, since the model's fault then reran the model bench for all 150 samples), and the whole of `.ci/run` 18 min with about 100 CPU-minutes. Both configurations end SIGNOFF PASS. The model's fault now reruns row model_gain_nominal, five runs without mismatch, which took 34 s with `signoff sim -j 2` on a patched copy, where the 150 samples took 907 s on the same machine. A run of the model bench takes about 12 CPU-seconds, as before.

![Drawn core](doc/plots/core_layout.png)

![Rejection against frequency](doc/plots/rejection.png)

![Loop gains](doc/plots/loop_gain.png)

![Transient at typ](doc/plots/transient.png)

The loop gains and the transient come from the CI run's folders (core extracted) and `make plots` draws them after a sign-off run. The rejection plot comes from `make compare-tail`, which runs the rejection sweep at slow_hot over 30 samples on the schematic, once as it is and once on a copy patched to a plain tail. `make layout-plot` draws the core from the built GDS. `make crossings` runs the benches once at the crossings of the specification's ranges (fast and hot at 3.0 V, slow transistors with bcs passives hot and cold, fast transistors with wcs passives hot and cold) and with 3 mV of input offset at slow_cold either way and at slow_hot upward, with the core extracted. Its record is runs/crossings.txt, and every row held there, with 61.1 deg for A2 at slow_hot with bcs passives as the least margin.

The Verilog-A model (model/kaoina.va, doc/model.rst) is fitted in the model bench from block runs of the extracted core, A3 and the network, for each corner and each mismatch sample carried to the extracted core by device name, and is then compared with the transistors' whole front end in the same run, on the gain at 1 kHz and the rejection at 20 kHz. `make model-records` runs the model of each corner's worst carried sample over the records too long for CI (rejection from 1 Hz to 1 MHz, and a 100 ms transient with full-scale signal and the common-mode tone) and keeps them in runs/model_records/.

signoff/kaoina.toml plants two circuit faults, each a patch in tests/cases/faults/ that signoff applies to a copy. In swapped_a3_bias A3's VBP and VBC are swapped at the top level, and the supply row must catch it. In ref_on_outn the network's REF pin sits on OUTN, which the model fitted from the blocks cannot see, and row model_gain_nominal must catch it. In the CI run the supply row read 76.9 uA with the first, and model_gain 1.18 dB with the second, so both were caught. Aimed at model_gain_nominal, the second read 1.17 to 1.18 dB at every corner (`signoff sim` on a patched copy).

The datasheet (doc/datasheet.rst) gives these figures per corner, with the output load range, supply rejection, overload recovery and noise density from `make datasheet`, and the model's rejection and output spectrum from `make model-records model-plots`.

Both configurations now end SIGNOFF PASS, and `signoff/pending` holds two of the project's own items, which signoff does not judge. With the plain tail the op-amp's own rejection turns at 0.074 of its tail zero, which three recorded attempts did not bring within the factor of 1.5 (design notes, "Plain tail turns below its zero"). And signoff's table calls every row of signoff/kaoina.toml "met on the schematic", though the core it simulates is extracted.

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
| benches/ | ngspice decks: tran, mismatch, noise, stability (and with phase 2 held), supply, the clock generator's, the chopped transient, offset and mode change, the core's stability, the rejection sweeps, the sample transfer's and the model's decks, and the datasheet's load range, supply rejection, overload and noise sweep; crossings.toml and chopped.toml for the make targets that CI does not run |
| model/ | the Verilog-A model of the front end (kaoina.va), compiled by OpenVAF into build/model |
| kaoina/ | Python that sizes (gmid, sizing), fits the model (model) and measures (measure, post_tran, loop, tail, transfer, recovery, rules, datasheet, plots) |
| layout/ | the core's layout script (core.py), the kit's PCells it places (pcells.py) and its plot (plot.py) |
| runs/ | records of the make targets that CI does not run |
| sizing/ | the deck that sweeps the gm/ID tables |
| signoff/ | the configurations (kaoina, and core for the drawn core alone), the locked limits they include, and the pending list |
| tests/ | tests of the Python code, with their inputs in tests/cases/ |
| doc/ | datasheet, model, design review table, design notes and plots |

`make tables` sweeps both HV devices at the five corners, and `make sizing` prints the first cut that the netlists carry. `make chopped` runs the chopped rows of benches/chopped.toml on the extracted core and records them in runs/chopped.txt, and `make chop-records` records the recovery after CHOP is raised and lowered and the chopped rows for CLK from 200 kHz to 1 MHz.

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
