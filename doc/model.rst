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
   i(v+) = cplus s v+ + dplus s (v+ - v-)
   i(v-) = cminus s v- - dminus s (v+ - v-)

with wz = 2 pi fz, w1 = 2 pi fp1 and w2 = 2 pi fp2. The input noise vn has the density
en^2 (1 + fc/f). The term acm (1 + s/wz) is the common-mode gain of the tail, which
rises above its zero fz = 1/(2 pi R_SS C_SS). The terms k1 and k2 hold the part of the
op-amp's own common-mode gain that the tail does not explain (see the design notes,
section on the model's common-mode gain). Each input pin has its common-mode capacitance
to ground, about 1.1 pF, which is mostly the input pair's gate to its well in weak
inversion. It also draws a current with the rate of the input error, which in A1 and A2
is the pair's gate-source capacitance coupling one input to the other through the tail
(dplus and dminus of 240 to 410 fF over the corners). In the front end's common mode the
error is about 1.3 % of the input and in quadrature with it, so this term acts as a
conductance of about 0.5 nS at each pin at 20 kHz, of opposite sign on the two inputs. In
A3 the fitted term is no capacitor between the pins (dplus -1410 to -170 fF, dminus 560
to 1840 fF, varying from sample to sample), and it holds whatever else moves A3's pin
currents with the difference stage's load. The feedback network drives FBP and FBN
through R2, so a difference of a few tenths of a fF or a few hundredths of a nS between A1
and A2 shows in the front end's rejection at 20 kHz.

The outputs are ideal sources, so an op-amp's gain does not change with its load. Each
op-amp is therefore fitted in a closed-loop copy of the front end, under the load that
matters for the rejection: A1 and A2 with their outputs moving together, and A3 with the
common-mode current that flows from OUTN through R3N and R4N into its output.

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
cplus, cminus  F      capacitance of the non-inverting and inverting input to ground
dplus, dminus  F      each input's coupling to the rate of the input error (either sign)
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
whole front end in the bench of benches/mismatch.sp, a closed-loop copy of it with a
series source between the network and each op-amp's inverting input, a copy of the core
and of A3 at unity feedback as in benches/opamp_cmrr.sp, and the network with its pins
held. The ac sweep runs from 2 Hz to 200 MHz at 10 points a decade, so 20 kHz is one of
its points. From that run:

- a0, fp1, fp2 and tz come from the open-loop gains v(out)/(v+ - v-), read at the pins
  of the closed-loop copy while the series sources drive the loops, A1's and A2's
  together so that their outputs move in common mode. fp2 comes from a least-squares fit
  H (c0 + c1 s + c2 s^2) = 1 + tz s over the points below the first one with a gain
  under 3 (far above the crossing the network's feedthrough lifts the reading again).
  Where those show no second pole, fp2 is ten times the unity frequency. a0 is then the
  gain at 2 Hz, and fp1 and tz are solved so that the model is exact at 20 kHz. With
  W = a0 / (H (1 + j f/fp2)) at f = 20 kHz, tz = (Re W - 1) / (Im W 2 pi f) and
  fp1 = f / (Im W + 2 pi f tz Re W).
- vos is v(out) - v(in) at unity feedback in the operating point.
- The common-mode error of each op-amp is (v(out)/H - e)/vc at its pins in the
  closed-loop copy with its input driven in common mode, where e is v+ - v- and vc the
  pins' mean against REF. The copy holds every coupling of the drawn core between A1 and
  A2 and the currents that the network draws from the outputs.
- acm, k1 and k2 come from a + b s + c s^2 made exact at 2 Hz and at 20 kHz for that
  error times (1 + s tz), with acm = a, k1 = b - a/wz and k2 = c. The factor takes out the
  open-loop zero, which the error enters behind. Since H is exact at the same two points,
  the error there does not depend on the fit of the gain.
- fz comes from R_SS and C_SS read from the operating point with the formula of
  kaoina/tail.py, summed over the extracted pieces of each tail device.
- cplus, dplus, cminus and dminus come from the current that each input pin draws at
  20 kHz in the closed-loop copy with its input driven in common mode, read through a
  series source at every pin (vplus at the non-inverting pins, vdrive at the inverting
  ones). With v the pin's voltage and e the op-amp's input error there, the current is
  s v (c + d e/v) at the non-inverting pin and s v (c - d e/v) at the inverting pin. The
  imaginary part of e/v (about 0.013 in A1 and A2) gives d, and the real part what is left
  for c. The copy holds the pins as the circuit does, with the output moving with the
  inputs and the error that the loop leaves. The unity-feedback copies, which drive both
  inputs and hold the output still, left the inverting pins about 1.2 fF high and gave no
  conductance, and they now serve only the offset and the noise.
- en and fc come from en^2 + en^2 fc/f fitted to the .noise input density from 10 Hz to
  10 kHz.
- The seven resistances come from the held network's pin currents in the operating
  point, and cfp and cfn from the imaginary part of the FBP and FBN currents at 100 kHz.

The bench prints the parameters with their units in the names (``a0_a1_db``,
``fz_tail_a1_hz``, ``rss_a1_mohm``, ``noise_white_a1_nv``, ``cin_plus_a1_ff``,
``cin_error_plus_a1_ff`` (dplus), ``g1``,
``g2`` and so on), the transistors' and the model's gain at 1 kHz, and both views'
rejection at DC and at 20 kHz. The row model_gain takes ``gain_error_db``, the
difference of the two gains at 1 kHz, and the row model_cmrr_20k takes
``cmrr_20k_error_db``, the difference of the two rejections at 20 kHz, both over 30
carried samples at every corner. The row model_gain_nominal takes ``gain_error_db`` from
one run a corner without mismatch, where the same bench fits the model to the nominal
transistors and carries nothing. The parameters and the transistors' rejection sweep are
saved as parameters.json in each run's folder.

signoff runs a bench once for every sample that a row with samples asks for (folders
CORNER_sample_N) and once a corner for a row without (folders CORNER), so the one
[[bench]] serves all three rows. The planted fault ref_on_outn aims at
model_gain_nominal, so it reruns the bench five times instead of 150.

Results
-------

The figures below are from ``signoff sim -j 2 signoff/kaoina.toml model --samples 30``,
model against the extracted core (with the chopped A1 and A2, CHOP low), with A3 and the
network as schematics. Each sample's model is fitted to that sample and compared with the
transistors of that sample. The differences, in dB, are the model's figure less the
transistors', and the medians are of their magnitude.

========= ========== ================== ================== ================= ==========
Corner    gain_error 20 kHz rejection   DC rejection       100 kHz rejection tail zero
          worst (dB) median (range)     median (range)     median (range)    fz (Hz)
========= ========== ================== ================== ================= ==========
typ       0.013      0.07 (-0.05, 0.12) 0.01 (-0.02, 0.04) 0.33 (-0.4, 0.6)  126 to 136
slow_cold 0.009      0.05 (-0.10, 0.10) 0.01 (0.00, 0.03)  0.31 (-0.3, 0.5)  148 to 160
slow_hot  0.016      0.15 (0.04, 0.21)  0.02 (0.01, 0.02)  0.31 (-0.4, 0.8)  166 to 179
fast_cold 0.012      0.04 (-0.08, 0.09) 0.01 (-0.05, 0.02) 0.26 (-0.3, 0.4)  117 to 126
fast_hot  0.021      0.12 (0.03, 0.18)  0.02 (0.00, 0.03)  0.42 (-0.4, 0.8)  123 to 134
========= ========== ================== ================== ================= ==========

All three rows held at every corner: model_gain (at most 0.3 dB) with a worst of 0.021 dB
at fast_hot sample 3, model_cmrr_20k (at most 1 dB) with a worst of 0.21 dB at slow_hot
sample 5, where the transistors give 88.5 dB, and model_gain_nominal with 0.009 to
0.020 dB. The gain error is nearly the same in every sample of a corner (the model reads
high), so it lies in the model's structure rather than in each sample's fit. We have not
traced it. It grew from 0.014 dB when A3's gain at DC, which the old loop break read as
75 dB, became 93 dB.

Most of what is left at 20 kHz is the differential gain, which the model reads 0.5 to
1.9 % high and 0.7 to 1.6 deg ahead of the transistors' at 20 kHz (fast_cold lowest,
slow_hot highest). That lifts the model's rejection by 0.05 to 0.16 dB in every sample,
which is why the differences lean positive at slow_hot and fast_hot. We take it to be the
load, since the op-amps' outputs are ideal sources with the gain of the common-mode load,
while in differential drive A2 drives R3N into A3's virtual ground. In typ sample 10 the
transistors' FBP and FBN in differential drive sum to 3 % of either, where the model's
sum to 0.06 %.

The lowest 20 kHz rejection on the transistors was sample 14 at every corner (79.5 dB at
slow_hot to 84.5 dB at fast_cold), and there the model read 0.03 to 0.14 dB high. The
deepest notch, typ sample 10 at 108.25 dB, now reads 108.23 dB. Without mismatch (the
nominal runs of row model_gain_nominal) the model's 20 kHz rejection was within 0.17 dB of
the transistors' 95.4 to 100.4 dB at every corner.

Before the pins were fitted in the closed-loop copy (design notes, section "Model
rejection with the chopped inputs"), the CI run had 3 of 150 samples over 1 dB, with a
worst of 1.30 dB at typ sample 10. The same design note gives the figures of each corner
before and after.

On the unchopped core, before the fixes in the design notes (section "Model rejection
above 30 kHz and in single samples"), the same command on the fit of that time gave:

========== =========== ============ ============ ===========================
Corner     20 kHz      20 kHz off   20 kHz off   100 kHz, sample 3,
           worst (dB)  by over 1 dB by over 5 dB model and transistors (dB)
========== =========== ============ ============ ===========================
typ        7.4         22           1            68.1 and 67.6
slow_cold  18.6        12           4            70.3 and 67.8
slow_hot   29.8        20           6            60.2 and 64.9
fast_cold  12.2        21           3            74.6 and 70.1
fast_hot   27.7        26           11           82.3 and 67.5
========== =========== ============ ============ ===========================

and after them no sample was off by more than 0.51 dB at 20 kHz (fast_hot sample 2) or
1.0 dB at 100 kHz.

On the nominal extracted core at typ the model carries a tail zero of 130.8 Hz
(R_SS = 9224 MOhm, C_SS = 131.9 fF), and on the nominal schematic 127.6 Hz from
R_SS = 9224 MOhm and C_SS = 135.3 fF, the figures of ``make opamp-cmrr``
(runs/opamp_cmrr.txt). The extracted pieces carry other junction areas than the kit
computes for the schematic devices, and the extracted wiring capacitance on the tail node
is not part of the formula.

The model's output limit is not fitted, and its harmonics are left out of the records.
A DC sweep of the transistor front end (design notes, same section) shows A3 clipping
within 45 mV of the rails at 3.6 V and A1's gain changing threefold with its load, which
a model with ideal outputs cannot follow. vswing only keeps the model's output within the
supply in an overload, and the transistors' distortion is the transient bench's.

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
1 kHz and 100 mV of common mode at 20 kHz, its fundamental and tone residue).
summary.txt has one line per corner. The tone residue is a model figure of the sample's
rejection. The harmonics are left out, because the model's only nonlinearity is the
unfitted output limit vswing. A failed corner is written down with its error and the
target exits non-zero. Note that the mismatch and cmrr_sweep benches run the
extracted core with the kit's own draws, which are other deviations than the carried
sample, so those points are for orientation only.

In the last run of ``make model-records`` (model, extracted core, sample 3 at every
corner) the model's rejection at 20 kHz read 0.09 to 0.17 dB above the carried
transistors' at every corner, and 0.3 to 0.8 dB above at 100 kHz. The transient ran at
all five corners and gave a gain of 39.999 to 40.002 dB and a tone residue of 571 to
856 uV (runs/model_records/summary.txt, doc/plots/model_rejection.png). That run was made
on the unchopped core with the pins fitted in the unity-feedback copies, and it has not
been repeated since.
