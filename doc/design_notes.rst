Design notes
============

Each section records a fault that a simulation showed while the first cut was
being designed, with its cause and the fix that went into the netlist.

Tail source squeezed by the cascode bias
----------------------------------------

The first VBC diode (``xmbc``, W = 6 um, L = 10 um) set VBC only 1.01 V below
VDD at typ. The tail cascode then took 0.78 V of source-gate voltage, which left
the five tail units 0.23 V of source-drain voltage against a saturation voltage
of 0.21 V. Any mismatch or a colder corner would have pushed them into triode.

We narrowed ``xmbc`` to W = 4 um. VBC now sits about 1.1 V below VDD, and with
A3's input at 1.68 V at slow_cold the tail units keep 0.25 V and the cascode
0.14 V (one op-amp in an open-loop ngspice deck, schematic, with the sizes of
that time). The sizing script now sets ``xmbc`` (4.14 um by 7.6 um) from the same
split of the headroom.

Miller zero too close at fast_hot with bcs resistors
----------------------------------------------------

With Rz at 12 kOhm (rppd, L = 46 um), one op-amp in an open-loop ngspice deck
(schematic, the sizes of that time), loaded by 5 pF and read at unity feedback, had
66 degrees of phase margin at ff, 3.6 V, 125 C with bcs resistors, against 76
degrees at typ. At that corner 1/gm6 grows while rppd drops by 10 %, so the
left-half-plane zero moves up and helps less.

Rz went to 15.6 kOhm (L = 60 um), 3.4/gm6 at typ with the M6 of that time. The same
open-loop run then gave 72 degrees at fast_hot and 84 degrees at typ. The present
M6 has gm6 of about 180 uS, so Rz is 2.8/gm6.

What the cascoded tail buys in this sizing
------------------------------------------

``make compare-tail`` runs the rejection sweep at slow_hot over 30 mismatch
samples, once on the design and once on a copy patched to a plain tail
(benches/variants/plain_tail.patch). The worst rejection at 20 kHz came out
80.9 dB with the cascode and 81.7 dB without it (schematic, ``signoff sim``).
The samples are not the same draws, because the device list differs, so the two
figures agree within the spread of a 30-sample worst case.

The reason is in the operating point at typ. The tail node carries 112 fF of
source junction from the input pair itself (two devices 355 um wide), 11 fF of
cascode drain junction and the 10 fF wire estimate. The five tail units that the
cascode hides have only 2.3 fF of drain junction each. At 20 kHz the tail
impedance is capacitive with or without the cascode, and the capacitance is
nearly the same, so each op-amp's own rejection at 20 kHz hardly moves. The
cascode still raises the tail resistance, which helps below a few kHz.

At the level of the whole front end the rejection at 20 kHz is set by how well
the open-loop gains of A1 and A2 match (the tail currents and the Miller
capacitors). Both variants meet the 66 dB row and the 76 dB stretch figure on the
schematic. To make the tail's part count, the pair's source junctions would
have to shrink, for example with fewer, longer fingers shared between M1 and M2
in the layout.

Op-amp rejection set by the pair's drain step
---------------------------------------------

``make opamp-cmrr`` holds each op-amp at unity feedback with one common-mode
source on INP and an equal one between OUT and INN, so the loop stays closed and
v(OUT)/vcm is the op-amp's own 1/CMRR. It reads R_SS and C_SS from the operating
point and compares the zero 1/(2 pi R_SS C_SS) with the frequency where the
rejection has fallen 3 dB from its 10 Hz value (the turn). With the first-cut
mirror (15 um by 20 um) it gave, at typ on the schematic:

.. list-table::
   :header-rows: 1

   * - Tail
     - R_SS
     - C_SS
     - Zero
     - Turn
     - CMRR at 10 Hz
     - CMRR at 20 kHz
   * - cascoded
     - 9.22 GOhm
     - 135 fF
     - 128 Hz
     - 16.6 kHz
     - 95.1 dB
     - 91.1 dB
   * - plain
     - 55.4 MOhm
     - 133 fF
     - 21.5 kHz
     - 16.7 kHz
     - 95.0 dB
     - 91.0 dB

Both tails gave the same figure, so the tail set neither. The cause is the drain
step across the pair. ``mir`` sat at M3's gate voltage (0.84 V) and ``first`` at
M6's (0.65 V), so M1 and M2 had 15.3 and 14.7 nS of output conductance. In common
mode the source follows the gates by only 1/n (0.72, since the bulk is on VDD),
so both drain-source voltages move and the difference of the two conductances
gives a differential current that no tail resistance limits.

We fixed it by sizing the mirror so that ``mir`` sits at M6's gate voltage, which
is the zero-systematic-offset ratio. Because the mirror then runs at M6's
inversion level, gm3 roughly triples, and its noise and offset grow. The mirror's
length trades that against its pole. Three sizes were tried in copies of the tree
(``signoff sim`` on the schematic, noise at slow_hot and stability at fast_hot,
the worst corners of those rows):

.. list-table::
   :header-rows: 1

   * - Mirror
     - Drain step at typ
     - Own CMRR at 10 Hz
     - Cascoded turn / zero
     - Noise
     - Phase margin A1, A3
   * - 49.1 um by 10 um
     - -0.15 mV
     - 160.9 dB
     - 2.0
     - 78.1 nV/rtHz
     - 68.6, 65.5 deg
   * - 95 um by 20 um
     - -0.41 mV
     - 149.7 dB
     - 11
     - 67.5 nV/rtHz
     - 54.1, 59.4 deg
   * - 58.14 um by 12 um
     - -0.07 mV
     - 167.6 dB
     - 0.98
     - 74.0 nV/rtHz
     - 64.9, 62.6 deg

The 10 um mirror left too little noise margin, and the 20 um mirror's pole broke
the phase margin of A1 and A2. The 12 um mirror went into the netlist. At the
other corners its drain step stays within about 6 mV, and the op-amp's own
rejection at 10 Hz within 127 to 135 dB (the 10 um mirror, which behaves the
same, was run at all five corners). Every row of the specification still holds
at all five corners (``signoff sim`` with 30 samples for the mismatch rows, on the
schematic).

Note that the cascoded tail only shows its zero while the drain step is within a
few tens of microvolts. Its own path leaves about 4e-9 of common-mode gain at
10 Hz, and each millivolt of step adds about 1.3e-7. One 60 nm step of the mirror
width moves the drain step by about 80 uV and the turn from 0.98 of the zero to
0.37 (58.08 um) or 2.6 (58.2 um). Fixed-seed mismatch samples lose it entirely.
``signoff sim signoff/kaoina.toml opamp_cmrr --corner typ --schematic --samples 3``
gave drain steps of -1.5 to 2.1 mV and own rejections of 95 to 123 dB at 10 Hz,
with turns at 62 to 257 times the zero.

Plain tail masked by the mirror pole
------------------------------------

With the drain step closed, the plain tail still turns at 1.59 kHz, 0.074 of its
21.5 kHz zero (runs/opamp_cmrr.txt, schematic, typ). Below that its own path
sets 135.0 dB. Above a few kHz both tails fall at 40 dB per decade and agree
within 1 dB from 10 kHz up, because the tail's capacitive current (rising with
frequency) is copied by a mirror whose own phase lag also grows with frequency.
For the plain tail to follow its zero, the mirror pole would have to sit about
14 times higher, or the static conversion be that much larger, which would only
lower the rejection. We found no size within the topology that does it, so this
part stays unmet.

For the same reason the cascoded tail leads the plain one at 10 Hz by 32.7 dB,
where the ratio of the two tail impedances predicts 44.4 dB.
