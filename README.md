# kaoina

kaoina is the front end of a resistive-bridge pressure and strain sensor chip on IHP SG13G2. It amplifies the bridge's differential output by 100 (40 dB) and holds its common-mode rejection out to 20 kHz, where alternator ripple and ignition noise arrive on long harness wires. It is built from 3.3 V sg13_hv devices only and draws about 50 uA.

It is the classic three-op-amp instrumentation amplifier. A1 and A2 give a differential gain of 25 and pass the common mode at unity, and the difference stage A3 with four matched resistors gives another 4 around the reference pin REF. What sets it apart is the tail of each input pair: a small PMOS cascode sits between the five-unit tail source and the pair's common source, so that the tail resistance R_SS grows by the cascode's intrinsic gain. In `make opamp-cmrr` (runs/opamp_cmrr.txt, schematic, typ) it raises R_SS from 55 MOhm to 9.2 GOhm, and each op-amp's own rejection at 10 Hz from 135 dB to 168 dB, and that rejection turns at 125 Hz against a tail zero of 128 Hz. The tail node's capacitance hardly moves (133 fF against 135 fF, mostly the pair's own source junctions), so at 20 kHz both tails give the op-amp 99.5 dB within 0.2 dB, and the front end's rejection there is set by how well the open-loop gains of A1 and A2 match. The op-amp's own figures hold only while both halves of the pair see the same drain voltage, and three mismatch samples brought its rejection at 10 Hz down to 95 to 123 dB (doc/design_notes.rst, sections on the op-amp rejection).

```
          +---------------- core ------------------+
 INP ---->| A1 +                              OUTP |--> R2 || Cf --> FBP --> A1 -
 INN ---->| A2 +                              OUTN |--> R2 || Cf --> FBN --> A2 -   Rg from FBP to FBN
 IBIAS -->| bias --> VBP, VBC (also to A3)         |
          +----------------------------------------+
 OUTP --> R3 --> DIFP --> A3 +    R4 from DIFP to REF
 OUTN --> R3 --> DIFN --> A3 -    R4 from DIFN to OUT        OUT = REF + 100 (INP - INN)
```

## Results

Every figure below comes from one run of `signoff run signoff/kaoina.toml` on the schematic netlists (kit devices with the junction areas the models compute, and estimated wire loads), at the five corners of the specification. The statistical rows take 30 fixed-seed mismatch samples at each corner. No figure here is extracted or from a model yet.

| Row | Bench | Limit | Worst | Where | View |
|---|---|---|---|---|---|
| function_typ, gain at 1 kHz, whole front end | tran | 39.5 to 40.5 dB | 39.988 dB | typ | schematic |
| gain, the same at every corner | tran | 39.5 to 40.5 dB | 39.977 dB | fast_hot | schematic |
| cmrr_dc, worst sample | mismatch | at least 76 dB | 87.2 dB | slow_hot | schematic |
| cmrr_20k, worst sample | mismatch | at least 66 dB | 80.9 dB | slow_hot | schematic |
| cmrr_20k_stretch (extracted core in the end) | mismatch | at least 76 dB | 80.9 dB | slow_hot | schematic |
| offset, mean plus and minus 3 sigma | mismatch | within 4.5 mV | 1.41 mV | fast_hot | schematic |
| noise at 1 kHz, input-referred | noise | at most 80 nV/rtHz | 67.5 nV/rtHz | slow_hot | schematic |
| pm_input_p, A1 at unity feedback in the circuit | stability | at least 55 deg | 64.6 deg | fast_hot | schematic |
| pm_input_n, A2 at unity feedback in the circuit | stability | at least 55 deg | 64.6 deg | fast_hot | schematic |
| pm_difference, A3 at unity feedback into R4 and 5 pF | stability | at least 55 deg | 62.2 deg | fast_hot | schematic |
| pm_difference_in_circuit, A3's own loop inside kaoina | stability | at least 55 deg | 65.1 deg | fast_cold | schematic |
| supply, from a transient | supply | at most 60 uA | 49.6 uA | typ | schematic |
| model_gain, model against transistors | model | within 0.3 dB | not built | | |

`.ci/run` prints the time of each configuration. On a fresh clone on 8 cores the sign-off took 36 s, and the whole of `.ci/run` 45 s with about 4 CPU-minutes.

![Rejection against frequency](doc/plots/rejection.png)

![Loop gains](doc/plots/loop_gain.png)

![Transient at typ](doc/plots/transient.png)

The plots come from the same schematic runs: `make plots` draws them after a sign-off run, and `make compare-tail` adds the plain-tail copy to the rejection plot. `make crossings` runs the benches once at the crossings of the specification's ranges (fast and hot at 3.0 V, slow transistors with bcs passives hot and cold, fast transistors with wcs passives hot and cold) and with 3 mV of input offset at slow_cold either way and at slow_hot upward. Its record is runs/crossings.txt, and every row held there on the schematic, with 62.2 deg for A3 at slow_hot with bcs passives as the least margin.

The rows on the extracted core, the Verilog-A model and the planted faults are not done yet. `signoff/pending` lists each of them, and the sign-off ends SIGNOFF OPEN until they are.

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

`make layout` places the kit's PCells, made one at a time in KLayout, with layout/core.py (gdstk) into build/gds/core.gds, which is never committed. `make rules` measures two of the kit's rules on it (LU.b tie reach and the space beside wide metal). `make opamp-cmrr` records each op-amp's own rejection against its tail zero in runs/opamp_cmrr.txt, and `make crossings` records the benches at the crossings of the specification's ranges in runs/crossings.txt.

## Tools

The project needs ngspice (45), the IHP SG13G2 kit under `$PDK_ROOT`, KLayout (for the kit's PCells), Magic and Netgen (for the sign-off's extraction and LVS), Python 3 with numpy, pytest, matplotlib and gdstk, and `signoff`, the project's sign-off command (`signoff help`). The last line of `signoff run` gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Where things are

| Folder | Contents |
|---|---|
| cells/ | hand-written SPICE: opamp, bias, core (A1, A2 and the bias), network (typed out by network.py), kaoina (top level) |
| benches/ | ngspice decks: tran, mismatch, noise, stability, supply, the core's stability, the rejection sweeps and the sample transfer's deck |
| kaoina/ | Python that sizes (gmid, sizing) and measures (measure, post_tran, loop, tail, transfer, rules, plots) |
| layout/ | the core's layout script (core.py), the kit's PCells it places (pcells.py) and its plot (plot.py) |
| runs/ | records of the make targets that CI does not run |
| sizing/ | the deck that sweeps the gm/ID tables |
| signoff/ | the configurations (kaoina, and core for the drawn core alone), the locked limits they include, and the pending list |
| tests/ | tests of the Python code, with their inputs in tests/cases/ |
| doc/ | design review table, design notes and plots |

`make tables` sweeps both HV devices at the five corners, and `make sizing` prints the first cut that the netlists carry.

## Ports

| Pin | Use | Level |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| INP, INN | bridge outputs | common mode VDD/2 with a 100 mV tone, differential +-10 mV full scale |
| REF | output reference | VDD/2 from a buffered source |
| IBIAS | bias current | 2 uA sunk off chip, counted in the supply current |
| OUT | output | REF +- 1 V into 5 pF |
