Behavioural model
=================

model/kaoina.va is a Verilog-A model of the whole front end with the ports INP, INN,
REF and OUT. It is built with OpenVAF (``make model`` writes build/model/kaoina.osdi)
and is loaded in ngspice with ``pre_osdi``. The model is continuous-time only, so its
poles are internal nodes with ``ddt`` and it uses no laplace filter, event or delay.

Equations
---------

The model holds the three op-amps and the gain network of the circuit. A1 drives OUTP
from INP and FBP, A2 drives OUTN from INN and FBN, and A3 drives OUT from DIFP and DIFN.
For each op-amp, with v+ and v- its inputs and s the Laplace variable:

.. code-block:: text

   vc = (v+ + v-)/2 - v(REF)
   e  = v+ - v- + vos + vn
   ec = acm (1 + s/wz) vc + k1 s vc + k2 s^2 vc
   v1 = a0 ((1 + s tz) e + ec) / (1 + s/w1)
   v2 = v1 / (1 + s/w2)
   v(out) = v(REF) + vswing tanh(v2 / vswing), through ro

with wz = 2 pi fz, w1 = 2 pi fp1 and w2 = 2 pi fp2. The input noise vn has the density
en^2 (1 + fc/f). The term acm (1 + s/wz) is the common-mode gain of the tail, which rises
above its zero fz = 1/(2 pi R_SS C_SS). The terms k1 and k2 hold the part of the
op-amp's own common-mode gain that the tail does not explain (see the design notes,
section on the model's common-mode gain).

The open-loop zero acts on the differential error e only, and the common-mode error ec
is added behind it. Because vc holds the inverting input, which is a node of the loop,
k2 s^2 taken through the zero as well gives a loop gain that keeps rising with frequency.
With tz < 0 that places a real pole of the model in the right half plane at tens of MHz,
which an ac sweep does not show but a transient does (design notes, section on fitting
the model).

The network is R2P and Cf (CFP) from OUTP to FBP, R2N and CFN from OUTN to FBN, Rg from
FBP to FBN, R3P from OUTP to DIFP, R4P from DIFP to REF, R3N from OUTN to DIFN and R4N
from DIFN to OUT. Every resistor has its thermal noise. The first stage gain is
G1 = 1 + (R2P + R2N)/Rg and the difference stage gain is G2 = R4/R3. Because each arm
has its own value, the model carries the resistor match that sets the DC rejection.

Parameters
----------

Every parameter is a module parameter, set per instance from the fit. The op-amp
parameters carry the suffix of their op-amp (``a0_a1``, ``a0_a2``, ``a0_a3``).

============== ====== ==========================================================
Parameter      Unit   Meaning
============== ====== ==========================================================
a0             V/V    open-loop gain at DC
fp1, fp2       Hz     dominant and second pole
tz             s      time constant of the open-loop zero (either sign)
vos            V      input offset
acm            V/V    own common-mode gain at low frequency, signed
fz             Hz     tail zero, 1/(2 pi R_SS C_SS)
k1, k2         s, s^2 rising common-mode terms beyond the tail
en             V/rtHz white input noise
fc             Hz     flicker corner of the input noise
ro             Ohm    output resistance (10 Ohm, not fitted)
vswing         V      output swing about REF (1.55 V, not fitted)
r2p ... r4n    Ohm    network arms
cfp, cfn       F      feedback capacitors across R2P and R2N
============== ====== ==========================================================

Fit
---

The ``model`` bench (``python3 -m kaoina.model``) fits the parameters for every corner
and mismatch sample. The sample is the one that the transfer bench uses: a schematic run
with the kit's mismatch reads the deviations of every device, and they are applied by
name with ``alter`` to a run with nominal models, where every extracted piece of the
core takes the deviations of its schematic device. The same schematic run gives the
operating point that the block runs start from as nodesets. Without a seed nothing is
carried.

One ngspice run (benches/model_blocks.sp) then holds four circuits on one supply: the
whole front end in the bench of benches/mismatch.sp, a copy with the loops broken at the
op-amps' inverting inputs (1 GH to the network and 1 F to a source), a copy with each
op-amp at unity feedback as in benches/opamp_cmrr.sp, and the network with its pins held.
From that run:

- a0, fp1, fp2 and tz come from the open-loop gains. fp2 comes from a least-squares fit
  of the op-amp run alone, H (c0 + c1 s + c2 s^2) = 1 + tz s, over the points with a gain
  of 3 or more. Where those show no second pole, fp2 is ten times the unity frequency.
  For A1 and A2, a0 is then the gain at 1 Hz with both driven together, and fp1 and tz
  are solved so that the model is exact at 20 kHz. A3 takes all four from its own run. With W = a0 / (H (1 + j f/fp2)) at f = 20 kHz,
  tz = (Re W - 1) / (Im W 2 pi f) and fp1 = f / (Im W + 2 pi f tz Re W).
- vos is v(out) - v(in) at unity feedback in the operating point.
- acm, k1 and k2 come from a + b s + c s^2 fitted up to 30 kHz to the unity-feedback
  common-mode gain times (1 + s tz), with acm = a, k1 = b - a/wz and k2 = c. The factor
  takes out the open-loop zero, which divides ec at the follower's output because ec
  enters behind it.
- fz comes from R_SS and C_SS read from the operating point with the formula of
  kaoina/tail.py, summed over the extracted pieces of each tail device.
- en and fc come from en^2 + en^2 fc/f fitted to the .noise input density from 10 Hz to
  10 kHz.
- The seven resistances come from the held network's pin currents in the operating
  point, and cfp and cfn from the imaginary part of the FBP and FBN currents at 100 kHz.

The bench prints the parameters with their units in the names (``a0_a1_db``,
``fz_tail_a1_hz``, ``rss_a1_mohm``, ``noise_white_a1_nv``, ``g1``, ``g2`` and so on),
the transistors' and the model's gain at 1 kHz, and both views' rejection at DC and at
20 kHz. The row model_gain takes ``gain_error_db``, the difference of the two gains at
1 kHz. The parameters and the transistors' rejection sweep are saved as parameters.json
in each run's folder.

Results
-------

The figures below are from ``signoff sim -j 2 signoff/kaoina.toml model --corner CORNER
--samples 30`` on the extracted core, with A3 and the network as schematics. Each sample's
model is fitted to that sample and compared with the transistors of that sample.

========== ============ ================= ================= ============= ============= ============
Corner     gain_error   20 kHz rejection  DC rejection,     lowest 20 kHz model at that tail zero
           worst (dB)   model less        model less        on            sample (dB)   fz (Hz)
                        transistors,      transistors,      transistors
                        median (range)    median (range)    (dB)
========== ============ ================= ================= ============= ============= ============
typ        0.0086       1.4 (-7.4, 4.2)   0.3 (-8.7, 3.6)   82.2          83.6          124 to 137
slow_cold  0.0061       0.9 (-18.6, 2.1)  0.2 (-16.9, 2.3)  82.6          83.5          147 to 161
slow_hot   0.0111       1.6 (-29.8, 6.0)  0.3 (-3.1, 8.5)   80.1          81.6          165 to 181
fast_cold  0.0079       1.5 (-12.2, 3.3)  0.3 (-2.6, 8.0)   84.5          85.9          116 to 127
fast_hot   0.0140       3.5 (-27.7, 10.7) 0.5 (-12.1, 16.4) 82.3          84.4          122 to 135
========== ============ ================= ================= ============= ============= ============

The row model_gain (at most 0.3 dB) held for all 150 samples. The gain error is nearly
the same in every sample of a corner (the model reads high), so it is a difference
between the model's structure and the circuit rather than a result of each sample's fit.
We have not traced it. The medians are of the magnitude of the
difference. The lowest 20 kHz rejection on the transistors was sample 3 at every corner,
and there the model read 0.9 to 2.1 dB high.

The 20 kHz rejection of the model is not a close match in every sample. It differed by
more than 5 dB in 1 (typ) to 11 (fast_hot) of the 30 samples, at transistor rejections
from 84 to 107 dB, mostly with the model reading low. What the model misses in those
samples we have not found, so its rejection curves are records of a fitted model and not
a substitute for the transistor benches.

On the nominal schematic at typ the model gave 125.6 dB at 20 kHz where the transistors
gave 102.1 dB (a run of ``python3 -m kaoina.model`` on the schematic cells with the
nominal header). Without mismatch the common mode reaches the transistors' output through
paths that the model does not hold, so its rejection is meant for the mismatch samples
that the rows judge and not for the ideal circuit.

On the nominal schematic at typ the model carries a tail zero of 127.6 Hz from
R_SS = 9224 MOhm and C_SS = 135.3 fF, the figures of ``make opamp-cmrr``
(runs/opamp_cmrr.txt). On the nominal extracted core the same formula gives 130.8 Hz
(R_SS = 9224 MOhm, C_SS = 131.9 fF), because the extracted pieces carry other junction
areas than the kit computes for the schematic devices. The extracted wiring capacitance on the tail node is not
part of the formula.

Make targets
------------

========================== ============================================== =========================
Target                     Runs                                           Writes
========================== ============================================== =========================
``make model``             OpenVAF on model/kaoina.va                     build/model/kaoina.osdi
``make model-records``     transfer, model, mismatch and cmrr_sweep       runs/model_records/
                           benches with 30 samples at each corner, then
                           the model records
========================== ============================================== =========================

``make model-records`` picks at each corner the sample with the lowest ``cmrr_20k_db``
of the transfer bench and runs the model with that sample's parameters. It writes, for
each corner, CORNER_rejection.txt (the model's rejection from 1 Hz to 1 MHz beside the
carried transistors' sweep from the model bench, and the mismatch and cmrr_sweep benches'
points of that sample number) and CORNER_spectrum.txt (a 100 ms transient with 10 mV at
1 kHz and 100 mV of common mode at 20 kHz, its fundamental, tone residue and harmonics).
summary.txt has one line per corner. The tone residue is a model figure of the sample's
rejection. The harmonics are not a linearity figure, because the model's only
nonlinearity is the unfitted output limit vswing. A failed corner is written down with
its error and the target exits non-zero. Note that the mismatch and cmrr_sweep benches run the
extracted core with the kit's own draws, which are other deviations than the carried
sample, so those points are for orientation only.

In the last run of ``make model-records`` (model, extracted core, sample 3 at every
corner) the model's rejection at 20 kHz read 0.9 to 2.1 dB above the carried transistors'
at every corner. The transient ran at all five corners and gave a gain of 39.99 to
40.00 dB and a tone residue of 491 to 729 uV (runs/model_records/summary.txt).
