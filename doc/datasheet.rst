kaoina datasheet
================

kaoina is the front end of a resistive-bridge pressure and strain sensor on IHP
SG13G2. It is a three-op-amp instrumentation amplifier with a fixed gain of 100
(40 dB) around a reference pin, built from 3.3 V sg13_hv devices only. Each input
pair runs on a cascoded tail source, and the front end keeps at least 66 dB of
common-mode rejection out to 20 kHz over process, supply, temperature and
mismatch.

The input op-amps A1 and A2 give a differential gain of 25 and pass the common
mode at unity. The difference stage A3 with four matched rppd arms gives another
4 and places the output around REF, so OUT = REF + 100 (INP - INN). With CHOP high
A1 and A2 are chopped at half the CLK frequency, so that their offset and flicker
noise leave the band. A1 and A2 with their choppers, the bias mirror and the clock
generator are drawn as one common-centroid core of 264 um by 316 um. A3 and the gain
network are not drawn yet.

.. figure:: plots/core_layout.png
   :width: 60 %

   The drawn core (A1 and A2 with their choppers, the bias and the clock
   generator), from ``make layout-plot``.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Use
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V
   * - INP, INN
     - input
     - bridge outputs, common mode near VDD/2
   * - REF
     - input
     - output reference, VDD/2 from a buffered source
   * - IBIAS
     - input
     - bias current, 2 uA sunk off chip
   * - OUT
     - output
     - REF + 100 (INP - INN)
   * - CLK
     - input
     - chop clock, 0 to VDD, twice the chop frequency; 400 kHz, the
       frequency at which the chopped rows hold (all but the offset at
       125 C, signoff/pending)
   * - CHOP
     - input
     - high chops A1 and A2, low leaves them unchopped in phase 1

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage VDD
     - 3.0
     - 3.3
     - 3.6
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - Bias current sunk from IBIAS
     -
     - 2
     -
     - uA
   * - REF
     -
     - VDD/2
     -
     - V
   * - Input common mode, with a tone of 100 mV amplitude on it
     -
     - VDD/2
     -
     - V
   * - Differential input, full scale
     - -10
     -
     - 10
     - mV
   * - Load capacitance on OUT
     -
     - 5
     - 8.5
     - pF

Every bench drives the inputs from a bridge of four 5 kOhm arms excited from its
own copy of VDD, REF from an ideal source through 100 Ohm, and IBIAS from an
ideal 2 uA sink with 100 MOhm in parallel. The 8.5 pF ceiling is where A3 at
unity feedback falls to 55 deg of phase margin at fast_hot (see the output load
below). The supply current counts the 2 uA on IBIAS.

The characteristics are given over five corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VDD
     - Temperature
     - Resistors and capacitors
   * - typ
     - tt
     - 3.3 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 3.0 V
     - -40 C
     - wcs
   * - slow_hot
     - ss
     - 3.0 V
     - 125 C
     - wcs
   * - fast_cold
     - ff
     - 3.6 V
     - -40 C
     - bcs
   * - fast_hot
     - ff
     - 3.6 V
     - 125 C
     - bcs

Electrical characteristics
--------------------------

Min and max are the least and greatest of the five corners, and typ is the typ
corner. A row over mismatch takes the worst of 30 fixed-seed samples at each
corner first. The limit is the specification's, and the binding row that sets it
is named where there is one. The view says whether the figure comes from the
extracted core (with A3 and the network schematic, since they are not drawn) or
from the schematic throughout. Only the model's agreement rows come from the model. The runs are
listed under `Runs`_.

.. list-table::
   :header-rows: 1
   :widths: 30 8 8 8 9 17 10 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - View
     - Run
   * - Differential gain at 1 kHz
     - 39.972
     - 39.982
     - 39.986
     - dB
     - 39.5 to 40.5 (row 1)
     - extracted
     - CI tran
   * - Distortion at 1 kHz and full scale, 1 V output amplitude (second and third harmonic)
     - -83.1
     - -79.1
     - -73.8
     - dB
     -
     - extracted
     - CI tran
   * - DC CMRR, worst sample
     - 86.0
     - 89.1
     - 89.2
     - dB
     - at least 76 (row 2)
     - schematic
     - mismatch-samples
   * -
     - 85.1
     - 87.7
     - 90.4
     - dB
     -
     - extracted
     - CI mismatch
   * - CMRR at 20 kHz, worst sample
     - 78.1
     - 80.2
     - 82.4
     - dB
     - at least 66 (row 3), stretch 76
     - schematic
     - mismatch-samples
   * -
     - 77.7
     - 79.6
     - 81.7
     - dB
     -
     - extracted
     - CI mismatch
   * - CMRR at 20 kHz, schematic samples carried to the extracted core, worst sample
     - 80.1
     - 82.2
     - 84.5
     - dB
     - at least 66 (row 3), stretch 76
     - extracted
     - CI transfer
   * - CMRR at 20 kHz without mismatch, from the transient's 100 mV tone
     - 96.4
     - 99.0
     - 100.7
     - dB
     -
     - extracted
     - CI tran
   * - Input offset, largest magnitude of mean plus or minus 3 sigma
     - 1.45
     - 1.51
     - 1.57
     - mV
     - at most 4.5 (row 4)
     - schematic
     - mismatch-samples
   * -
     - 1.14
     - 1.22
     - 1.28
     - mV
     -
     - extracted
     - CI mismatch
   * - Input-referred noise density at 1 kHz, bridge noiseless
     - 44.9
     - 56.9
     - 73.9
     - nV/rtHz
     - at most 80 (row 5)
     - extracted
     - CI noise, noise-sweep
   * - Input-referred noise density at 10 Hz
     - 400
     - 490
     - 608
     - nV/rtHz
     -
     - extracted
     - noise-sweep
   * - Input-referred noise, 10 Hz to 20 kHz
     - 5.33
     - 6.79
     - 8.91
     - uV rms
     -
     - extracted
     - noise-sweep
   * - PSRR, least from 50 Hz to 100 kHz (at 100 kHz), without mismatch
     - 91.1
     - 96.7
     - 99.6
     - dB
     -
     - extracted
     - psrr
   * - PSRR, least from 50 Hz to 100 kHz (at 100 kHz), worst sample
     - 77.4
     - 82.2
     - 86.0
     - dB
     -
     - extracted
     - psrr
   * - PSRR at 50 Hz, worst sample
     - 88.4
     - 92.4
     - 97.8
     - dB
     -
     - extracted
     - psrr
   * - Phase margin of A1 at unity feedback in the circuit
     - 61.9
     - 73.0
     - 83.4
     - deg
     - at least 55 (row 6)
     - extracted
     - CI stability
   * - Phase margin of A2 at unity feedback in the circuit
     - 61.7
     - 72.8
     - 83.1
     - deg
     - at least 55 (row 6)
     - extracted
     - CI stability
   * - Phase margin of A3 at unity feedback, 5 pF on OUT
     - 62.6
     - 72.5
     - 81.2
     - deg
     - at least 55 (row 6)
     - extracted
     - CI stability
   * - Phase margin of A3 in its own loop, 5 pF on OUT
     - 65.3
     - 71.4
     - 75.9
     - deg
     -
     - extracted
     - CI stability
   * - Largest load on OUT for 55 deg, A3 at unity feedback
     - 8.5
     - 14.4
     - 20.5
     - pF
     -
     - extracted
     - load-range
   * - Largest load on OUT for 55 deg, A3 in its own loop
     - 19.9
     - 34.1
     - 49.6
     - pF
     -
     - extracted
     - load-range
   * - Settling of a full-scale (10 mV) input step to 1 % of full scale
     - 10.3
     - 14.4
     - 20.9
     - us
     -
     - extracted
     - overload
   * - Recovery from a 20 mV input overload, worse polarity
     - 12.1
     - 16.7
     - 24.2
     - us
     -
     - extracted
     - overload
   * - OUT - REF in overload, positive
     - 1.469
     - 1.618
     - 1.765
     - V
     -
     - extracted
     - overload
   * - OUT - REF in overload, negative
     - -1.799
     - -1.648
     - -1.498
     - V
     -
     - extracted
     - overload
   * - Model against transistors, differential gain at 1 kHz, worst of 30 samples
     - 0.009
     - 0.013
     - 0.021
     - dB
     - at most 0.3
     - model
     - CI model
   * - Model against transistors, CMRR at 20 kHz, worst of 30 samples
     - 0.13
     - 0.13
     - 0.22
     - dB
     - at most 1
     - model
     - CI model
   * - Supply current, including the gain network and IBIAS
     -
     - 49.6
     -
     - uA
     - at most 60 at typ (row 7)
     - extracted
     - CI supply

For the load and PSRR rows the min is the worst case. The load range is set at
fast_hot, the PSRR at slow_hot, and the recovery and settling maxima at slow_hot.

Output load
-----------

A3 drives OUT, R4 (400 kOhm to DIFN) and the load. In the circuit its feedback
factor is 0.2, set by R4 against R3, but the specification takes each op-amp at
unity feedback, so both are given. ``make load-range`` breaks A3's loop as the
stability bench does and steps the load from 0.5 to 100 pF, with the core
extracted. At 5 pF it repeats the CI run's margins exactly.

.. figure:: plots/load_range.png

   A3's phase margin against the load on OUT at every corner.

At unity feedback A3 keeps 55 deg up to 8.5 pF at every corner, and fast_hot
sets the limit (62.6 deg at 5 pF, 52.4 deg at 10 pF). In its own loop inside
kaoina it keeps 55 deg up to 19.9 pF, where fast_cold sets the limit. The
margin only grows as the load shrinks, down to 0.5 pF. The total load on OUT,
including wiring and the next stage's input, must stay below 8.5 pF to hold the
specification's margin and below 19.9 pF to keep 55 deg in the real loop. That
leaves only 3.5 pF over the nominal 5 pF, and a sampling ADC's input must be
counted with its sampling capacitor.

Supply rejection
----------------

``make psrr`` puts a unit AC source on VDD alone, with REF and the bridge
excitation held quiet, and divides the differential gain by the gain from VDD to
OUT - REF. The PSRR is therefore referred to the input: a ripple v on VDD reads
as a differential input of v / PSRR. It runs once without mismatch and once over
30 samples at every corner, with the core extracted.

.. figure:: plots/psrr.png

   PSRR against frequency at every corner, without mismatch (solid) and for the
   sample with the least rejection in the band (dashed).

Without mismatch the rejection falls from 155 to 159 dB at 50 Hz to 91 to 100 dB
at 100 kHz, so the least in the band is always at its top. Mismatch takes off
far more than that: the worst of the 30 samples keeps 88.4 dB at 50 Hz and
77.4 dB at 100 kHz (both at slow_hot), and these are the figures to budget with.
At 77.4 dB, 10 mV of ripple on VDD reads as 1.3 uV at the input. The ripple that
reaches the bridge through its excitation is common mode and falls under the
CMRR rows instead.

Overload recovery
-----------------

``make overload`` drives three copies of the front end at once after power-up.
Two take 20 mV of differential input, twice full scale, one in each polarity, and
the third a full-scale step of 10 mV. Each drive is applied at 300 us and
released at 500 us with 1 us edges. The recovery time runs from the release,
taken where the drive falls through half its step, to the last moment that
OUT - REF lies more than 10 mV (1 % of the 1 V full-scale output) from its final
value. The final value is the mean over the last 50 us of the 800 us run, and the
run is refused if the output still moves by more than 2.5 mV there.

.. figure:: plots/overload.png

   OUT - REF through the overload and the full-scale step at typ.

A 20 mV input drives OUT to within 46 mV of VDD or 3 mV of VSS at every corner,
so A3 saturates. It asks only 0.25 V of swing of A1's and A2's outputs, so the
overload falls on A3 (the bench does not probe A1 and A2). The recovery is 12.1
to 24.2 us over the corners, slow_hot being slowest, and 1.8 to 3.3 us longer
than the settling from a full-scale step at the same corner. The two polarities
differ by less than 0.5 us.

Rejection against frequency
---------------------------

The front end's rejection is flat to a few kHz and then falls with the open-loop
gains of A1 and A2, whose match sets it at 20 kHz. ``make compare-tail`` runs it
from 1 Hz to 1 MHz at slow_hot over 30 samples on the schematic, with the
cascoded tail and with a plain one.

.. figure:: plots/rejection.png

   Front-end CMRR against frequency, cascoded and plain tail, slow_hot,
   schematic.

Each op-amp's own rejection shows the tail zero. ``make opamp-cmrr`` holds one
op-amp at unity feedback and drives both its inputs in common mode, at typ on
the schematic (runs/opamp_cmrr.txt).

.. figure:: plots/opamp_rejection.png

   A1's own CMRR with each tail, the tail zeros (dashed) and the 3 dB turns
   (dots), typ, schematic.

.. list-table::
   :header-rows: 1

   * - Tail
     - R_SS
     - C_SS
     - Tail zero
     - 3 dB turn
     - Own CMRR at 10 Hz
     - Own CMRR at 20 kHz
   * - cascoded
     - 9.22 GOhm
     - 135 fF
     - 128 Hz
     - 125 Hz
     - 167.6 dB
     - 99.6 dB
   * - plain
     - 55.4 MOhm
     - 133 fF
     - 21.5 kHz
     - 1.59 kHz
     - 135.0 dB
     - 99.4 dB

The cascoded tail turns at its zero. The plain one turns at 0.074 of its zero,
for reasons not yet found (design notes, "Plain tail turns below its zero"), and
the two agree within 0.2 dB at 20 kHz. These figures are nominal. Three mismatch
samples brought the own rejection at 10 Hz down to 95 to 123 dB (design notes,
"Op-amp rejection set by the pair's drain step"), so in a real part the
front end's rejection is set by mismatch, as in the characteristics above.

Model figures
~~~~~~~~~~~~~

The Verilog-A model (doc/model.rst) is fitted to each sample in the model bench and
agrees with the transistors on the differential gain at 1 kHz within 0.021 dB and on
the rejection at 20 kHz within 0.22 dB at every corner over 30 samples (rows model_gain
and model_cmrr_20k in the CI run that the README quotes, model against extracted core). ``make
model-records`` takes each corner's worst sample, the one with the least 20 kHz
rejection once the schematic samples are carried to the extracted core, and runs its
model from 1 Hz to 1 MHz and through a 100 ms transient (runs/model_records/).

.. figure:: plots/model_rejection.png

   Front-end CMRR of the model (lines) and of the transistors with the same carried
   sample (dots), worst sample of each corner, core extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst sample
     - Transistors at 20 kHz
     - Model at 20 kHz
     - Model gain at 1 kHz
     - Tone residue at OUT
   * - typ
     - 3
     - 82.2 dB
     - 82.3 dB
     - 40.001 dB
     - 724 uV
   * - slow_cold
     - 3
     - 82.6 dB
     - 82.6 dB
     - 40.002 dB
     - 701 uV
   * - slow_hot
     - 3
     - 80.1 dB
     - 80.3 dB
     - 39.999 dB
     - 856 uV
   * - fast_cold
     - 3
     - 84.5 dB
     - 84.6 dB
     - 40.002 dB
     - 571 uV
   * - fast_hot
     - 3
     - 82.3 dB
     - 82.4 dB
     - 39.999 dB
     - 704 uV

At the worst samples the model reads 0.09 to 0.17 dB above the transistors at 20 kHz
and 0.3 to 0.8 dB above at 100 kHz. Over all 30 samples of every corner it differs by
no more than 0.51 dB at 20 kHz and 1.0 dB at 100 kHz (doc/model.rst). The
tail zero that the model carries is 1/(2 pi R_SS C_SS) from each op-amp's operating
point, 127.6 Hz on the nominal schematic at typ, as ``make opamp-cmrr`` measures it.

.. figure:: plots/spectrum.png

   Output spectrum of the model at typ, worst sample, 10 mV at 1 kHz with 100 mV of
   common mode at 20 kHz, window 20 to 100 ms (``make model-plots``).

The 20 kHz tone leaves 571 to 856 uV at OUT over the corners, 81 to 85 dB of
rejection in the transient.
The plot leaves out the model's harmonics, which would come from its output limit. That
limit is not fitted and says nothing about the circuit's linearity (doc/model.rst). The
transistors' own distortion is in the characteristics above.

Noise
-----

The noise is taken from .noise with the bridge resistors noiseless, referred to
the input by the differential gain. ``make noise-sweep`` runs from 1 Hz to
1 MHz with the core extracted, and repeats the CI run's figure at 1 kHz exactly.

.. figure:: plots/noise.png

   Input-referred noise density at every corner.

Flicker noise of the pair and the mirror dominates below a few kHz, and from
10 kHz up the density sits near its white floor (32 to 55 nV/rtHz at 20 kHz over
the corners) until it rises again above a few hundred kHz. At 1 kHz the pair
gives 51 nV/rtHz, the mirror 49 nV/rtHz and Rg 21 nV/rtHz at slow_hot, the worst
corner. The integrated noise
is taken from 10 Hz to 20 kHz with the density treated as a power law between
the sweep's points (10 a decade). Note that the bridge adds its own thermal
noise, about 9.1 nV/rtHz for its two 2.5 kOhm outputs at 27 C.

Gain and mismatch
-----------------

.. figure:: plots/gain_corners.png

   Differential gain at 1 kHz over the corners, CI run, core extracted.

The gain is set by unit counts of one rppd resistor, so it moves by only 0.014 dB
over the corners. Mismatch moves the DC gain by 0.021 dB (one sigma, schematic).

.. figure:: plots/mismatch.png

   Offset and CMRR at 20 kHz over 30 mismatch samples at every corner,
   schematic (``make mismatch-samples``).

The offset is untrimmed. Its mean is 0.02 mV at every corner, and its sigma
0.48 to 0.52 mV, so the 3 sigma band stays within 1.57 mV against the 4.5 mV
limit. The worst sample at 20 kHz keeps 78.1 dB on the schematic and 77.7 dB
with the core extracted, 1.7 dB above the 76 dB stretch figure.

Chopped mode
------------

With CHOP high the clock generator divides CLK by two and drives the input and
mirror choppers of A1 and A2 with non-overlapping phases, so each phase lasts one
CLK period whatever CLK's duty cycle. The signal passes both choppers, while the
offset and flicker noise of the input pairs and mirrors pass only the mirror
chopper and come out at the chop frequency, 200 kHz for a 400 kHz CLK. A3 is not
chopped, and its offset reaches the input divided by 20. The chopped rows are the
project's own, and every one of them runs in CI on the extracted core at every corner.
The figures below name the run that made them: "clock" is ``signoff sim -j 3
signoff/kaoina.toml chop_clock`` (the whole front end, extracted), "clockgen" the clock
generator's own bench on its schematic with each phase line loaded by its extracted
wiring, "gain" ``signoff sim -j 5 signoff/kaoina.toml chop_gain``, "offset" the
chop_offset bench over 10 samples a corner (``signoff sim -j 5 signoff/kaoina.toml
chop_offset``, the rows as CI runs them), and
"nominal" ``signoff sim signoff/kaoina.toml chop_offset --corner typ,slow_cold --samples
0``. These commands run the decks of the CI check unchanged.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Value
     - View
     - Run
   * - Offset, 3 sigma of 10 samples, typ, slow_cold and fast_cold
     - -89.0 to +82.6 uV (typ widest)
     - extracted
     - offset
   * - Offset at 125 C, 3 sigma of 10 samples, slow and fast process
     - -116.5 to +88.6 uV (slow process), past the 100 uV aim
     - extracted
     - offset
   * - Offset without mismatch
     - -11.2 uV at typ, -3.0 uV at slow_cold, -22.1 uV at 125 C
     - extracted
     - nominal
   * - Offset with CLK at 30 % duty, slow_hot, 5 samples
     - -27.4 to +44.3 uV
     - extracted
     - offset
   * - Drift, -40 C to 125 C, slow and fast process
     - 0.169 uV/C at most
     - extracted
     - offset
   * - Gain, DC windows at plus and minus full scale
     - 39.727 to 39.884 dB
     - extracted
     - gain
   * - 20 kHz tone rejection, worse full-scale window
     - 75.9 to 84.9 dB
     - extracted
     - gain
   * - Ripple at OUT, zero input, without mismatch
     - 0.7 to 1.0 mV peak to peak (typ, slow_cold)
     - extracted
     - nominal
   * - Ripple at OUT, zero input, over the samples
     - up to 68.9 mV peak to peak (fast_cold)
     - extracted
     - offset
   * - Supply current, typ, clock running
     - 51.7 uA
     - extracted
     - nominal
   * - Dead time between phases
     - 20.7 to 51.0 ns, the two within 1.3 ns
     - extracted
     - clock
   * - Phase high time at 400 kHz
     - 2.449 to 2.479 us, the two within 2.2 ns
     - extracted
     - clock
   * - Highest min(P1, P2), chopping and at mode changes
     - 49 mV
     - extracted
     - clock
   * - Clock generator current at 400 kHz
     - 1.08 to 1.29 uA
     - schematic
     - clockgen

With CHOP high the supply current rises by about 2 uA over the unchopped 49.6 uA at
typ. The clock generator's own bench reads 1.17 uA of it, and the rest has not been
broken down. Chopping takes the offset from 1.3 to 1.4 mV at 3 sigma (schematic and
extracted) down to 0.09 mV at typ and -40 C and 0.12 mV at 125 C, where it misses the
100 uV aim (signoff/pending).

At zero input the ripple is the chopped offset of A1 and A2 as a square wave at
the chop frequency, integrated by their loops and amplified by A3. The next stage
must remove it. A second-order low-pass at 20 kHz takes about 40 dB off at 200 kHz,
which brings the worst sample's 68.9 mV peak to peak to about a hundredth of
that, and an ADC that averages over whole chop periods removes it entirely.
The ripple grows with the signal, because each phase change recharges the swapped
mirror drains by an amount that follows it: with the 1 kHz signal at full scale and
the 20 kHz tone, and both taken out of OUT, it read 8.3 to 14.3 mV peak to peak over
the corners without mismatch (chop_tran in runs/chopped.txt, extracted, made on an
earlier cut, the cells of commit dd7cd02, before the clock generator's delay nodes
had their drawn capacitors). Full scale with mismatch has not been run.

The chopped noise is an estimate, because ngspice has no periodic noise analysis
and its devices are silent in a transient. It takes the unchopped front end's
input-referred density from ``make noise-sweep`` at the odd harmonics of the chop
frequency, weighted by 8/(pi n)^2 as square-wave chopping folds them into the
band (kaoina.datasheet.chopped_noise). It gave 36 to 76 nV/rtHz over the corners
(first drawn core, extracted, ``signoff sim signoff/kaoina.toml noise_sweep``),
flat in the band, against 400 to 610 nV/rtHz at 10 Hz unchopped. It reads high,
because above the first stage's bandwidth the front end's input-referred density
rises with the noise of A3 and the network.

The chopped rows run with CLK at 400 kHz, chop_offset_duty at 30 % duty. With CLK
at 800 kHz and at 1 MHz the chopped gain at fast_hot fails binding row 1 (gain on
extracted transistors at every corner), because the load that the mirror chopper's
recharging puts on the first stage grows with the CLK frequency (signoff/pending,
chop_quiet_nodes). Those two runs are not kept in runs/. The rest of the sweep from
200 kHz to 1 MHz (``make chop-records``) has not been run on the present cells. The
recovery after CHOP is raised and lowered was run on the first chopped cut, but its
measure did not settle within 1 % of full scale in any run, so no recovery time is
given (design notes, "Recovery record after a mode change"). Lowering or raising
CHOP in the middle of either phase keeps the phases apart: the highest min(P1, P2)
is 49 mV (clock).
With the clock stopped the amplifier works unchopped in the phase where it stopped.
Phase 1 (CHOP low) is the unchopped mode and holds every row of the unchopped
tables. With phase 2 held the margins are at least 59.4 deg for A1 and 58.4 deg for A2, both at fast_hot (extracted core, ``signoff sim signoff/kaoina.toml stability_held``;
design notes, "Phase 2 held in the operating point").

Runs
----

Every figure comes from one of these runs. The records that ``make datasheet``,
``make crossings`` and ``make model-records`` keep in runs/ were made on the
unchopped core, before the choppers and the clock generator joined it, and have
not been rerun since. The extracted runs simulate the core
as Magic extracts it from the drawn GDS (capacitance only), with A3 and the
network as schematics. The ``make`` targets ran in this tree with
``signoff sim``, and each keeps its record in runs/.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Run
     - View
     - Command, and where its figures are
   * - clock, gain, nominal
     - extracted
     - ``signoff sim signoff/kaoina.toml`` with the benches chop_clock,
       chop_gain and chop_offset (``--samples 0``), on the decks and cells of
       the CI check. The same rows run in CI.
   * - offset
     - extracted
     - ``signoff sim -j 5 signoff/kaoina.toml chop_offset``: the chop_offset
       bench over 10 samples at typ, slow_cold and fast_cold, each cold sample
       rerun at 125 C, and 5 samples at slow_hot with CLK at 30 % duty, as the
       rows of the CI run take them.
   * - clockgen
     - schematic
     - ``signoff sim signoff/kaoina.toml clockgen`` at every corner, the clock
       generator alone with each phase line loaded by its extracted wiring and
       33 fF of switch gates. The same rows run in CI.
   * - CI
     - extracted
     - ``signoff run signoff/kaoina.toml`` in the CI run on a fresh clone
       (``.ci/run``) that the README's results quote, benches tran, mismatch,
       transfer, noise, stability, stability_held, supply and the chopped
       benches. Its per-corner and per-sample
       figures are in spec/values.csv and spec/table.md of that run.
   * - CI model
     - model
     - The model bench of the same CI run, fitted to each sample of the
       extracted core (rows model_gain, model_gain_nominal and model_cmrr_20k).
   * - model-records
     - model
     - ``make model-records`` and ``make model-plots``: the model of each
       corner's worst carried sample (runs/model_records/).
   * - mismatch-samples
     - schematic
     - ``make mismatch-samples``: the mismatch bench over 30 samples at every
       corner (runs/mismatch_samples.txt).
   * - load-range
     - extracted
     - ``make load-range``: benches/load_range.sp at every corner
       (runs/load_range.txt).
   * - psrr
     - extracted
     - ``make psrr``: benches/psrr.sp at every corner, without mismatch and
       over 30 samples (runs/psrr.txt).
   * - overload
     - extracted
     - ``make overload``: benches/overload.sp at every corner
       (runs/overload.txt).
   * - noise-sweep
     - extracted
     - ``make noise-sweep``: benches/noise_sweep.sp at every corner
       (runs/noise_sweep.txt).
   * - opamp-cmrr, compare-tail
     - schematic
     - ``make opamp-cmrr`` (runs/opamp_cmrr.txt) and ``make compare-tail``
       (plot only).

``make datasheet`` runs the targets above and then ``make datasheet-plots``,
which draws the plots from their run folders. The gain plot reads a finished
signoff run, by default build/signoff/kaoina/spec, and the one shown here was
drawn from the CI run's folder (``SIGNOFF_RUNS`` set to it).
