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
(benches/variants/plain_tail.patch). With the first-cut mirror the worst
rejection at 20 kHz came out 80.9 dB with the cascode and 81.7 dB without it,
and with the present mirror 78.1 dB and 80.1 dB (schematic, ``signoff sim``).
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

Plain tail turns below its zero
-------------------------------

With the drain step closed, the plain tail still turns at 1.59 kHz, 0.074 of its
21.5 kHz zero (runs/opamp_cmrr.txt, schematic, typ). Below that its own path
sets 135.0 dB. Above a few kHz both tails fall at 40 dB per decade and agree
within 1 dB from 10 kHz up. The cascoded tail leads the plain one at 10 Hz by
32.7 dB, where the ratio of the two tail resistances predicts 44.4 dB. Our first
reading was that the mirror pole holds the turn down, since the tail's
capacitive current is copied by a mirror whose own phase lag grows with
frequency, and that a pole about 14 times higher would bring the turn to the
zero. The turn is where the part of the common-mode gain that rises with
frequency (the rising term) overtakes the flat part, and the attempts below
show that the pole is only part of the rising term.

We made three attempts to bring the plain tail's turn up to its zero, each in
its own copy of the tree with the unchanged netlist beside them
for reference. In every copy we
trimmed the mirror width on its grid so that the cascoded drain step at typ
stayed within 0.1 mV, and we kept the plain-tail patch as it is (it applied
without change). All runs are on the schematic. The rejection figures come from
``make opamp-cmrr`` in each copy at typ, the noise from
``signoff sim signoff/kaoina.toml noise --corner slow_hot --schematic``, the
phase margins from
``signoff sim signoff/kaoina.toml stability --corner fast_hot --schematic``
and the offset from
``signoff sim -j 2 signoff/kaoina.toml mismatch --corner slow_hot --samples 30 --schematic``.
The limits are 80 nV/rtHz for noise, 55 deg for each phase margin and 4.5 mV
for the offset.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Plain R_SS, C_SS, zero, turn, turn/zero
     - Cascoded turn/zero
     - Own CMRR at 10 Hz, cascoded and plain
     - Cascoded lead at 10 Hz, measured and predicted
     - Noise, slow_hot
     - PM A1, A2, A3 and A3 in circuit, fast_hot
     - Offset, slow_hot, 3 sigma
   * - Netlist as it is (mirror 58.14 um by 12 um, 6 fingers, pair L 2.25 um)
     - 55.4 MOhm, 133 fF, 21.5 kHz, 1.59 kHz, 0.074
     - 0.98
     - 167.6 dB, 135.0 dB
     - 32.7 dB, 44.4 dB
     - 74.0 nV/rtHz
     - 64.9, 64.9, 62.6, 72.0 deg
     - 1.57 mV
   * - Attempt 1, mirror 30.90 um by 6 um, 3 fingers (drain step 0.075 mV)
     - 55.4 MOhm, 133 fF, 21.5 kHz, 2.06 kHz, 0.096
     - 0.72
     - 165.0 dB, 131.1 dB
     - 33.9 dB, 44.4 dB
     - 98.2 nV/rtHz (missed)
     - 75.4, 75.4, 73.2, 76.2 deg
     - not run
   * - Attempt 2, mirror 17.76 um by 3 um, 2 fingers (drain step 0.038 mV)
     - 55.4 MOhm, 133 fF, 21.5 kHz, 2.35 kHz, 0.109
     - 0.26 (missed)
     - 169.5 dB, 127.1 dB
     - 42.4 dB, 44.4 dB
     - 158.7 nV/rtHz (missed)
     - 78.7, 78.7, 78.2, 77.4 deg
     - not run
   * - Attempt 3, pair L 1.5 um (W and fingers kept), mirror 58.08 um by 12 um (drain step 0.010 mV)
     - 56.8 MOhm, 133 fF, 21.1 kHz, 2.29 kHz, 0.109
     - 0.675
     - 170.6 dB, 132.0 dB
     - 38.7 dB, 44.4 dB
     - 76.2 nV/rtHz
     - 69.7, 69.7, 64.7, 75.1 deg
     - 1.77 mV

The shorter mirrors raise its pole as expected. From the operating point at typ
the pole gm3 over the capacitance on ``mir`` moves from 1.5 MHz to 5.4 MHz at
6 um and to 16.4 MHz at 3 um, 3.6 and 11 times higher. The plain turn, however,
only moves from 1.59 kHz to 2.06 and 2.35 kHz, while the mirror noise takes the
noise row out of its limit. The 3 um mirror also pulls
the cascoded turn down to a quarter of its zero, and no width we tried brought it
above 0.55 (widths from 17.70 to 17.82 um, drain steps from -0.20 to 0.27 mV).
With the 6 um mirror the cascoded ratio ran between 0.24 and 1.6 over seven
widths from 30.84 to 31.02 um, and we kept the one that gave 0.72.

The third attempt keeps the mirror and shortens the pair. It holds every row
we ran, but the plain turn only reaches 0.109 of its zero. The noise margin
shrinks from 6.0 to 3.8 nV/rtHz and the offset grows by 0.2 mV. The cascoded
turn sits at 0.675 of its zero, just inside the factor of 1.5, and the next
grid step of the mirror width (58.14 um) gives 3.2. The worst mismatch samples
of the same run keep 86.1 dB of DC CMRR and 78.4 dB at 20 kHz (86.0 and 78.1 dB
for the netlist as it is).

To see what holds the turn down we also ran the plain tail alone at typ
(``signoff sim signoff/kaoina.toml opamp_cmrr --corner typ --schematic`` in a
patched copy). The added capacitors leave the
topology, and none of these probes was checked against any other row.

.. list-table::
   :header-rows: 1

   * - Change to the plain-tail op-amp
     - Turn
     - Turn/zero
     - Own CMRR at 10 Hz
   * - none
     - 1.59 kHz
     - 0.074
     - 135.0 dB
   * - 2 pF added on ``mir``
     - 1.36 kHz
     - 0.063
     - 135.0 dB
   * - 6 pF added on ``mir``
     - 0.94 kHz
     - 0.044
     - 135.0 dB
   * - Pair L 1.0 um
     - 3.55 kHz
     - 0.17
     - 127.9 dB
   * - Mirror 3 um and pair L 1.0 um
     - 4.37 kHz
     - 0.21
     - 123.8 dB
   * - Pair W and fingers halved
     - 1.93 kHz
     - 0.052
     - 134.0 dB

Adding capacitance on ``mir`` lowers the turn much less than in proportion, so
the mirror pole sets only about a third of the rising term. Where the turn does
rise, it rises with the plain tail's static conversion, and the 10 Hz
rejection falls by about as much. We conclude that within this topology the
plain turn cannot be brought within 1.5 times its zero while every binding row
keeps its margin. The best figure that holds all rows we ran is 0.109
(attempt 3), and the best figure of any run is 0.21, with noise far out of its
limit.

The netlist keeps the 12 um mirror and the 2.25 um pair. Attempt 3 would raise
the ratio from 0.074 to 0.109 and still miss the factor of 1.5 by far, at the
cost of a third of the noise margin and with the cascoded ratio on the edge of
its own bound. What else sets the rising term we have not found. The figure
stays open in signoff/pending as ``plain_tail_turn``.

Noise shares lost on the extracted core
---------------------------------------

The noise post finds the pair, mirror and Rg shares by device path, such as
``xcore.xa1.xm1``. Once signoff/kaoina.toml listed the core with its layout, the
extracted core came in flat with Magic's device names. The post found none of
the core's devices, and the noise bench failed with "0 noise totals hold
'xcore.xa1.xm1.', expected one" even though the total noise was there.

We gave the post the mapping that the sample transfer already uses. Each
extracted piece belongs to the schematic device whose drain, gate and source
nets it shares, so the groups are renamed piece by piece before the shares are
summed. A device with no piece is an error, never a share of zero. tests/test_loop.py runs it on a small extracted case
(tests/cases/loop_noise_extracted, typed out by tests/cases/loop_cases.py).

Mirror and pair halves with unequal neighbours
----------------------------------------------

The first drawn rows were symmetric about their centres, which puts each
device's centroid in the middle but does not give the two halves of a mirror
like neighbours. In the mirror rows (``E F H G`` over ``G H F E``) M3 of A1 met
a dummy twice and M4 never, and in the pair rows (``A B C D D C B A`` over
``B A D C C D A B``) A2's devices met their own segments in the middle where
A1's met dummies. An etch or stress gradient at a row end would then have
moved one half of a mirror and not the other, which is an offset.

The second row is now the first turned half round with each device's partner
in its place (``F E G H`` and ``D C B A C D A B``). Each mirror device meets its
partner twice, a dummy once and the other op-amp once, and each pair device
meets its partner four times, a dummy once and the other op-amp three times,
in A1 and A2 alike. The counts are written beside the rows in layout/core.py.

Tail units off centre
---------------------

In the first unit array every row was symmetric about its centre column, but
A1's tail units sat lower than A2's: the centroid of A1's five units was 0.4 of
a row pitch below that of A2's. A vertical gradient across the array then
gives the two tails different currents, and the match of the tails sets the
open-loop gain match that limits the rejection at 20 kHz (design review,
finding 10).

The array is now arranged so that a half turn about the VBC branch unit maps it
onto itself with A1 and A2 exchanged. The tails, the second-stage loads and the
VBP diode all have their centroid on that unit, and A1's and A2's tail units
have the same neighbours (the other tail six times, a dummy, a load of each
op-amp and the VBP diode once each).

Bias mirror drawn as a common centroid
--------------------------------------

The NMOS mirror of the VBC branch (``xmn1`` and ``xmn2``, 5 um by 20 um) was
first drawn with one finger each, side by side between the two M6. Its
mismatch moves only VBC, which has about 0.14 V of margin for the tail cascode
at slow_cold, but a gradient along the row shifted one device against the
other.

Each device now has two fingers of 2.5 um (``ng=2`` in the bias netlist, with
the same total W and L), drawn as ``S V V S`` in the middle of the second-stage
row. The right half is drawn with drain and source swapped, so the group is
its own mirror image, and a dummy of the same 20 um length stands at each end.
Both devices then share one centroid, and a gradient along the row moves them
alike.

Layout script stopped at the chopped op-amp
-------------------------------------------

Once A1 and A2 became the chopped op-amp, ``make layout`` stopped with
``KeyError: 'chopamp'``. The script read a fixed list of netlists (op-amp and
bias) and flattened one level below the core, so it knew neither the chopped
op-amp nor its choppers and clock generator.

It now starts at the core's netlist, follows its ``.include`` lines and
flattens every level, naming each device by its instance path (for example
``xa1.xin.xn1a`` for a switch of A1's input chopper). The clock generator's
devices are placed from its netlist in netlist order, so a revised clock
generator is drawn as it stands.

Choppers and clock generator in the drawn core
----------------------------------------------

Each input chopper is split into an NMOS row just below the n-well and a PMOS
row at the bottom of the well, right under the pair rows. The mirror choppers
have a row of their own below the mirror rows. In each of these rows A1's four
switches and A2's four stand between dummies, ordered so that each chopper is
its own mirror image once its two sides are exchanged (``INP`` with ``FBP`` and
``gate2`` with ``gate1`` at A1's input). In the track channel below the
switches the two outputs lie side by side between the two inputs, and both
tracks of each side pair run over the same span, from the farther of their two
trunks to the same end. gate1 and gate2 then have wires of one length with like
neighbours, and every phase trunk crosses both input tracks of an op-amp or
neither.

The clock generator is placed at the bottom, below the Miller capacitors and
about 165 um below the pair rows, with one NMOS row on its own substrate ties
and one PMOS row in its own n-well. Its small devices leave no room for tracks
over the active area, so their drain and source tracks run in a channel between
the tie and the devices, as in the chopper rows.

Clock generator nodes loaded by their tracks
--------------------------------------------

In the first drawn core the clock generator's own nets took free trunk columns
at the core's left edge, and their tracks ran up to 180 um to the devices.
``signoff extract signoff/core.toml core`` gave its nodes up to 230 fF of
wiring (``xclock_two_delay`` 223 fF, ``xclock_one_delay`` 182 fF), where each
delay node was meant to carry a 2 um by 2 um MOS capacitor and two gates. The
phase 2 branch, which lies farther right, also carried about 40 fF more on
each node than the phase 1 branch, so the two dead times would have differed.

Those nets now have trunks just beside the clock rows, each on the side nearer
its devices. The same extraction gives 36 fF on ``xclock_two_delay`` and 40 fF
on ``xclock_one_delay``, at most 71 fF on any clock node, and 4852 fF of wiring
for the whole core instead of 6170 fF. The clock generator's delays were sized
on the schematic, and the 36 to 40 fF that remained still swamped them (see "Delay
nodes swamped by their wiring").

Fitting the model
-----------------

The model bench (doc/model.rst) was first run on typ sample 1 with the extracted core.
Each of the faults below showed in that run or in the first 30 samples at typ.

*All three loops open at once.* The first block deck broke the loops of A1, A2 and A3
together and drove one at a time. A1's open-loop gain came out as -4 at 1 Hz. An
op-amp with its loop open has a high output impedance, so the network drove OUTP from
the other two outputs. Only the op-amp under test now has its loop open, and the other
two are closed with 1 nH and 1 fF in place of 1 GH and 1 F.

*Open-loop gain taken at the differential load.* With A1 and A2 measured one at a time,
A1 gave 29,700 (89.4 dB) and A2 9,400 (79.5 dB). The difference is the load and not the
sample: OUTN drives R3N into A3's virtual ground at DIFN, while OUTP drives R3P and R4P
in series to REF. In common mode both outputs see R3 and R4 in series, so the model,
whose op-amps have a fixed gain, turned that load difference into common-mode error and
gave 86.7 dB at DC and 68.8 dB at 20 kHz against 91.7 dB and 88.1 dB on the transistors.
A1 and A2 are now also driven together, so that their outputs move in common mode, and
that run sets their gain at DC and at 20 kHz. The runs of each op-amp alone still give
the shape (fp2).

*Two poles fitted over the whole sweep.* A least-squares fit of two poles over the sweep
left the model's gain at 20 kHz a few percent away from the transistors', and the
difference between A1 and A2 there is what sets the front end's rejection at 20 kHz
(design review, finding 10). In the same sample the phase lag at 20 kHz was 87.8
degrees, less than one pole gives, so no pair of real poles matches it. The model now
has an open-loop zero (tz), and fp1 and tz are solved from the complex gain at 20 kHz
with fp2 from the fit. On typ sample 1 the model then gave 91.5 dB at DC and 90.2 dB at
20 kHz against 91.7 dB and 88.1 dB.

*The model's common-mode gain.* With the op-amp's own common-mode gain written as
acm (1 + s/wz) alone, the model gave each op-amp 64 dB at 20 kHz where the transistors
gave 98 dB (typ sample 1). In a mismatch sample the low-frequency gain is set by the
pair's mismatch, not by the tail, and stays flat far above the tail zero (4.0e-6 from
1 Hz to 1 kHz in A1), so the tail term taken at that level overstates the rise 150 times.
The tail term keeps its zero from R_SS and C_SS, and the rest of the rise is fitted as
k1 s + k2 s^2. The model's own rejection at 20 kHz then agreed within 0.1 dB.

*No real poles in 2 of 30 samples.* At typ sample 6 and one other the fit of the sweep
gave a negative s^2 coefficient. The sweep of A1 and A2 driven together has a pole and zero
near 1 MHz, where the two open outputs load each other, and a zero below the second
pole makes a two-pole fit fail. The fit now includes the zero
(H (c0 + c1 s + c2 s^2) = 1 + tz s) and takes fp2 from the run of each op-amp alone.

*No second pole at slow_cold.* Every sample at slow_cold failed the same fit. There the
sweep of A1 alone still had 86 degrees of lag at its unity crossing (1.6 MHz) and less
above it, so it shows no second pole. We take this to be feedthrough through the network
near the crossing, but have not traced it. The fit now uses the points with a gain of 3 or more,
and where those show no second pole either, fp2 is placed a decade above the unity
crossing, out of the band in which the model is compared. tests/test_model.py holds
both cases.

*Slow operating point.* The block deck's first operating point took 8 s of gmin
stepping. It now starts from nodesets taken from the schematic run that reads the
sample's deviations, and the operating point takes 1.7 s.

*Model transient at fast_cold and fast_hot.* In ``make model-records`` the 100 ms
transient of the model stopped at 24 ns with "Timestep too small" on A2's first pole
node for fast_cold sample 3 (tz_a2 = -11.4 ns, a zero in the right half plane). At
fast_hot sample 3 it ran to 100 ms, but the output held no 1 kHz component (4.6 pV).
Both failures repeat with the model alone and the saved parameters. The sources' start
turned out not to be the cause. The open-loop zero acted on the whole input error, the
common-mode terms included, and the common mode holds the inverting input, which is a
node of the loop. Through the zero, k2 s^2 of that node adds a loop gain that rises as
s above the second pole, and with tz < 0 it closes as positive feedback. The
characteristic polynomial of A2 with its feedback network (the other inputs held) has a
real pole at +77 MHz for fast_cold sample 3 and at +33 MHz for fast_hot sample 3, which
an ac sweep cannot show. At fast_cold the growth stopped the step control. At fast_hot
OUTN reached the swing limit within 60 ns and A2 stayed in a fast relaxation, with OUTN
switching between the limits (1.55 V either side of REF) and its first pole node running
away, so OUT sat at REF. The same check
finds such a pole in all 30 samples of fast_cold and fast_hot and in 3 of slow_cold.

One attempt fixed it. The zero now acts on the differential error only, and the
common-mode error is added behind it at the first pole node, so no loop gain rises with
frequency. The check then finds no pole in the right half plane in any of the 150
samples. A follower now shows the common-mode error divided by (1 + s tz), so the fit
multiplies the unity-feedback common-mode gain by (1 + s tz) before it fits
a + b s + c s^2. This moved k2 by about 2 % (A1 of fast_cold sample 3, -3.81e-16 to
-3.89e-16 s^2). With the old parameters the new model gave 39.998 dB and a tone residue
of 488 uV at fast_cold and 39.992 dB and 551 uV at fast_hot. The rerun of
``make model-records`` (model, extracted core, refitted) then completed at every corner:

========== ====== ============= ============= ============= ============
Corner     Sample Model 20 kHz  Transistors   Gain at       Tone
                  (dB)          20 kHz (dB)   1 kHz (dB)    residue (uV)
========== ====== ============= ============= ============= ============
typ        3      83.56         82.19         39.9968       622
slow_cold  3      83.48         82.55         39.9991       633
slow_hot   3      81.61         80.14         39.9932       729
fast_cold  3      85.91         84.53         39.9982       491
fast_hot   3      84.42         82.28         39.9920       555
========== ====== ============= ============= ============= ============

The row model_gain held at every corner, with a worst of 0.014 dB (fast_hot) over the
30 samples of each corner. The figures at typ, slow_cold and slow_hot moved by no more
than 0.02 dB and 2 uV from the run before the fix.

Clock generator
---------------

The clock generator (``cells/clockgen.spice``) makes the four chopper phases from
the CLK pin. It contains 76 HV devices: a two-inverter clock buffer, a static
master-slave toggle flip-flop built from transmission gates with a two-inverter delay
in its loop, a NAND that gates the flip-flop's output with CHOP (the phase request),
a late copy of CHOP, and two branches that make the non-overlapping phases. Each
branch is a NAND cross-coupled with the other branch through the far phase's
complement, a delay inverter with its capacitor, a sharpening inverter, inverters up
to the output NAND, and an output inverter.

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - VDD, VSS
     - supply, 3.0 to 3.6 V
   * - CLK
     - clock at twice the chop frequency, any duty cycle from 30 to 70 %
   * - CHOP
     - high chops, low holds phase 1
   * - P1, P1B, P2, P2B
     - switch gates, 240 to 290 fF each with the drawn core's wiring
   * - HALF
     - flip-flop state, for a bench's nodeset and for reading; nothing else uses it

The flip-flop toggles on each rising CLK edge, so each phase lasts exactly one CLK
period whatever the duty cycle. With CHOP high, P2 is high while HALF is high and
P1 while HALF is low. With CHOP low the phase request holds phase 1 (P1 high, P2 low),
and CHOP also stops the flip-flop with HALF low.

The dead time is set by the rise of each branch's delay node, where a PMOS of
W = 0.3 um and L = 9 um charges the gate of a 2.5 um by 3 um PMOS whose source, drain
and well are on VDD (34 fF). That gate stays in inversion until the node comes
within |Vtp| of VDD, so its capacitance is flat over the rise to the sharpening
inverter's threshold: a 3 um by 3 um gate reads 41.0 fF at 0 V and 40.6 fF at 1.5 V
(typ). An NMOS gate to VSS, as in the first cut, is in depletion below its threshold
and reads 14 fF there against 40 fF above it. The drawn delay node adds 8.1 fF
(``xclock_one_delay``) and 7.8 fF (``xclock_two_delay``) of wiring, so the designed
capacitance carries about three quarters of the node. The rising edge of a phase
waits for that delay and the falling edge does not, so both transitions take the
same path through two identical branches.

The sharpening inverter has L = 1 um to limit its crowbar current on the slow edge,
and it drives one minimum inverter in each branch, so both delay nodes and both
sharpening outputs carry the same load. The output NAND of each branch is driven from
an inverter, four stages after the delay node in both branches. The output NANDs
(NMOS 3 um, PMOS 4 um) and inverters (NMOS 1.5 um, PMOS 4 um, all at L = 0.45 um)
give edges of 1.4 to 3.9 ns into the drawn lines. The flip-flop uses minimum devices
(0.3 um NMOS, 0.3 or 0.6 um PMOS). The first clock inverter is small (0.3 um and
0.6 um) because it sees the pin's 5 ns edge through 1 kOhm.

The output NANDs are gated by ``chop_late`` rather than by CHOP itself. When CHOP
falls in phase 2, the phase request changes over through the branches, which put
the dead time between P2 falling and P1 rising. ``chop_late`` follows CHOP through
an always-on pair of pass devices (W = 0.3 um, L = 40 um) into 41 fF of PMOS gate,
so its fall comes about 60 to 165 ns after CHOP's, some three times the change-over
(P1 rises about 20 to 55 ns after CHOP falls), on the schematic with the drawn wiring
added. A PMOS on the inverse of CHOP pulls it up within
a few ns when CHOP rises. In DC ``chop_late`` equals CHOP through the pass devices,
so with CHOP low the four phases are still set from the pin, whatever the divider
and the latch do (see "Chopped front end without an operating point" and "Operating
point lost with a delayed CHOP").

The flip-flop's nodes are ``master``, ``master_bar`` and ``master_hold`` in the
master, ``toggle_bar`` and ``toggle`` in the loop delay, and ``HALF``,
``slave_bar`` and ``slave_hold`` in the slave, with ``clock_bar`` and ``clock``
from the clock buffer. HALF is the slave's storage node. With CLK low it sits in
the slave's own loop (HALF, slave_bar, slave_hold) and drives the master through
the open master gate. With CLK high the open slave gate joins it to ``toggle``, so
it follows the master. Before the loop delay was added, a nodeset on HALF alone set
every node of the flip-flop at typ and slow_cold. With the delay it no longer does
at any corner (figure nodeset_hold of ``benches/clockgen_hold.sp``), so the bench with phase 2
held sets the divider with a short transient instead (see "Phase 2 held in the
operating point").

In the drawn core the two delay nodes have two short rows of their own between the
clock generator's NMOS and PMOS rows: the delay and sharpening NMOS of both branches
in one, the charging PMOS, the capacitor and the sharpening PMOS of both branches in
the other. The phase 2 branch is the mirror image of the phase 1 branch about the
middle, and each delay node's trunk runs over its own devices instead of to the side
of the block.

Figures
~~~~~~~

The timing rows are taken on the whole front end with the extracted core, from
``signoff sim -j 2 signoff/kaoina.toml chop_clock --corner
typ,slow_cold,slow_hot,fast_cold,fast_hot``. CLK runs at 400 kHz with 50 % duty
through 1 kOhm, CHOP rises at 0.3 us from the unchopped operating point, and the
edges are read at VDD/2 over the next two chop periods (three transitions P1 to P2,
two P2 to P1). CHOP is then lowered in phase 2 with CLK high, raised with CLK low,
lowered in phase 1 with CLK high and raised with CLK high, and the mode overlap is
the highest min(P1, P2) over that part. A corner costs about 70 CPU-seconds.

.. list-table:: Extracted core in the whole front end (chop_clock)
   :header-rows: 1

   * - Corner
     - Dead time P1 to P2 (ns)
     - Dead time P2 to P1 (ns)
     - Difference (ns)
     - Imbalance (ns)
     - P1 high (us)
     - Overlap (mV)
     - Mode overlap (mV)
   * - typ
     - 31.28
     - 30.38
     - 0.90
     - 0.57
     - 2.470
     - 39
     - 39
   * - slow_cold
     - 30.65
     - 29.50
     - 1.15
     - 0.75
     - 2.470
     - 29
     - 29
   * - slow_hot
     - 50.01
     - 48.73
     - 1.28
     - 2.21
     - 2.452
     - 36
     - 36
   * - fast_cold
     - 21.06
     - 20.35
     - 0.71
     - 0.15
     - 2.479
     - 43
     - 44
   * - fast_hot
     - 34.81
     - 34.02
     - 0.78
     - 1.01
     - 2.466
     - 49
     - 49

The overlap is the lift that each edge couples into the line held low, and the mode
changes add nothing to it. The dead time is longest at slow_hot and shortest at
fast_cold, following the mobility of the charging PMOS.

The supply current, the edges and the held phase come from the clock generator alone
on its schematic, ``signoff sim -j 2 signoff/kaoina.toml clockgen --corner
typ,slow_cold,slow_hot,fast_cold,fast_hot``. Each phase line carries the extracted
wiring, with the couplings between the lines kept as capacitors between them (P1 to
P1B 102 fF, P2 to P2B 71 fF), and 33 fF of switch gates. CHOP rises at 8 us and the
figures are taken over four chop periods from 12 us on.

.. list-table:: Clock generator schematic with the drawn line loads (clockgen)
   :header-rows: 1

   * - Corner
     - Supply current (uA)
     - Slowest edge (ns)
     - Phase 2 share
     - Shorter dead time (ns)
   * - typ
     - 1.17
     - 2.27
     - 0.496
     - 19.52
   * - slow_cold
     - 1.08
     - 3.00
     - 0.496
     - 18.49
   * - slow_hot
     - 1.11
     - 3.91
     - 0.493
     - 30.84
   * - fast_cold
     - 1.25
     - 1.35
     - 0.497
     - 13.30
   * - fast_hot
     - 1.29
     - 1.86
     - 0.495
     - 22.39

Phase 1 stayed held with CHOP low while CLK ran at every corner. The schematic's dead
times lack the 8 fF of wiring on each delay node and the wiring between the branch
stages, so they read about 35 % short, and their difference reads 1.9 to 5.2 ns
against 0.7 to 1.3 ns extracted. No row reads them. About 0.9 uA of the current at typ
is the four phase lines themselves. The figures of the first cut at 30 % and 70 % duty
(``--at duty=0.3,0.7`` at typ and slow_hot) moved by less than 0.01 ns from those at
50 %, and they were not rerun after the changes below.

On the first cut, at the crossings of ``benches/crossings.toml`` (``signoff sim
benches/crossings.toml clockgen clockgen_hold``, schematic), slow_hot_bcs gave 44.98 ns, slow_cold_bcs 26.93
ns and fast_hot_wcs 32.80 ns of dead time, with imbalances within 0.03 ns and 1.11 uA
at fast_hot_wcs. The transient stopped with "timestep too small" on node ``clk`` at
fast_hot_low and fast_cold_wcs, so those two gave no figures. The nodeset held at
slow_cold_bcs, fast_cold_wcs and fast_hot_wcs and was lost at fast_hot_low and
slow_hot_bcs. The crossings have not been rerun on this cut.

Delay nodes swamped by their wiring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut set each dead time with a 24 um long PMOS charging a 2 um by 2 um NMOS
gate, sized on the schematic. In the drawn core each delay node also carried 55 to
60 fF of tracks and trunks, several times the designed gate, and inside the
extracted core the dead times were 96 to 247 ns, with a difference of -2.8 to
-14.2 ns. The node now carries a 34 fF PMOS gate to VDD and a charging PMOS of
L = 9 um, and its devices sit in the delay rows described above. The extraction
gives 8.1 fF and 7.8 fF on the two nodes, and the dead times on the extracted core
are 20.3 to 50.0 ns with a difference of 0.7 to 1.3 ns. With L = 10 um they were
22.2 to 54.5 ns, so L went to 9 um to keep the slow_hot figure near 50 ns. The PMOS
gate capacitors charge and discharge once per chop period, and the shorter charging
PMOS puts less gate on the set node, so the clock generator's current fell rather
than rose.

Phases tied together when CHOP fell in phase 2
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first cut CHOP drove the output NANDs directly, so a falling CHOP in phase 2
drove P1 and P2B high at once while P2 fell one inverter later, and for a few ns
INP, FBP and both pair gates were tied together. The NANDs are now gated by
``chop_late``, and the change-over goes through the phase request and the branches,
which make the dead time. On the extracted core the highest min(P1, P2) over the
four mode changes of the chop_clock bench is 29 to 49 mV, equal to the figure while
chopping.

Operating point lost with a delayed CHOP
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first late copy of CHOP was two inverters, the first with a 24 um long PMOS
charging a PMOS gate. With it the whole front end found no operating point at typ:
dynamic and true gmin stepping and source stepping failed, and ngspice fell back to
a transient start (stability bench and chop_clock, extracted core). Rewiring only the
four NAND inputs from the late copy back to CHOP in the extracted netlist brought
back convergence by dynamic gmin stepping, as it was before the change, so the
weakly driven logic node was the cause, as with the phase lines of "Chopped front end
without an operating point". The late copy is now CHOP itself through the always-on
pass devices, which hold it at CHOP's voltage in DC whatever gmin does, with the
PMOS on the inverse of CHOP for a fast rise. With it every corner of chop_clock solves its operating point
by dynamic gmin stepping. The pass devices alone let ``chop_late`` rise as slowly as
it falls, so P1 came down only as far as ``chop_late`` allowed while P2 rose: in a
schematic trial the mode overlap was 0.26 to 0.46 V when CHOP rose with CLK high,
and the PMOS on the inverse of CHOP removed it.

P1 and P2 coupled in the chopper rows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In each chopper row the phase tracks lay side by side between two supply tracks, so
in the NMOS rows P1 ran next to P2 across both op-amps. The extraction gave them
43 fF between each other, and each edge of one lifted the other, held low, so the
overlap read 0.113 V at typ on the extracted core, over the row's 0.1 V. Every phase
track now has a supply track on both sides (the rows grow by one track pitch a
phase line). The coupling is 1.6 fF, the lines carry 241 to 292 fF each with their
switch gates as before, and the overlap is 29 to 49 mV. The core grew from 316 um to
336 um in height with this and the delay rows.

P1's rising edge with the drawn line loads
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With each line loaded by its extracted wiring and its couplings in the clockgen
bench, the slowest edge at slow_hot was P1's rise, 5.15 ns, over the row's 5 ns. The
P1 NAND was driven straight from the sharpening inverter (W = 0.3 um, L = 1 um),
which also carried its 46 fF of wiring, so P1 followed a slow input. The phase 1
branch now has a drive inverter after its middle inverter, as the phase 2 branch
drives its NAND from its middle inverter, and the slowest edge is 3.91 ns. The
current at fast_hot fell from 1.44 uA to 1.29 uA, because the NAND no longer conducts
through a slow input edge.

Cost of the chopped clock bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first chop_clock deck ran 24 us with a 2 ns step limit and took 165 CPU-seconds at
typ. A 5 ns limit read the same dead times within 0.02 ns in 97 CPU-seconds, and
4 ns took 94, so the edges and not the limit set the cost. ``reltol=1e-3`` took 60
CPU-seconds but moved the shorter dead time by 2.3 ns, so it was not used. The deck
now runs 17.1 us (two chop periods and the four mode changes) at 5 ns and takes 69
CPU-seconds at typ and 70 at slow_hot (``/usr/bin/time`` on ngspice, with the machine
at a load of 13), still over the 60 CPU-seconds aimed at.

HALF first taken from the slave's output
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

HALF was first the output of the slave's inverter. With CLK held high the slave is
transparent and the state lives in the master's loop, which a nodeset on the slave's
output cannot reach, so the operating point settled with every flip-flop node at
1.49 V (typ). We made HALF the slave's storage node, as described above. The flip-flop
alone then settled in the state the nodeset asked for with CLK low and high.

Nodeset lost when the operating point falls back to gmin stepping
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A nodeset works only while ngspice's first Newton solve converges. When it fails,
gmin stepping starts with a conductance so large that the flip-flop loses its gain,
settles at its metastable point, and keeps it as the conductance shrinks. The phase
logic alone does not converge directly at every corner (the flip-flop alone does), and
whether the whole cell does depends on the sizes. With the present sizes the held copies
in ``benches/clockgen_hold.sp`` keep their state at four corners, but at slow_hot the copy
with HALF high and CLK high came out with HALF low, and at the crossings fast_hot_low and
slow_hot_bcs lost it too. This is not fixed. The held-phase stability runs will need
either a phase logic that converges directly or a nodeset on the phase nodes as well.

With the drawn delay capacitors, the late copy of CHOP and the drive inverter, the held
copies find no operating point at all at typ and fast_cold (gmin and source stepping
fail and the transient start stops), and they lose the nodeset at the other three
corners (``signoff sim -j 2 signoff/kaoina.toml clockgen_hold``, schematic). Before
these changes the operating point converged at every corner and lost the nodeset at
all five. Trial netlists without the drive inverter, with a wider sharpening inverter,
or with a matching unloaded inverter in the phase 2 branch each left one to three
corners without a solution, and each at other corners, so the outcome follows the
sizes of the live branch loop rather than one fault in it. The figure is therefore not
measured at typ and fast_cold. It was a stretch row, which gates nothing and which the
pending list did not name, so it is now a figure that ``signoff sim signoff/kaoina.toml
clockgen_hold`` prints and no row reads, and ``signoff run`` leaves the bench out. The
held phase is shown by the held-phase stability bench, which sets the
phases with a settling transient and is not affected (pm_held_input_p 70.5 deg and
pm_held_input_n 69.3 deg at typ on the extracted core).

The held copies were first in the transient deck. At slow_cold their failed operating
point voided the whole run, so they now have a deck of their own.

Phase lines as drawn
~~~~~~~~~~~~~~~~~~~~

The clock generator was sized for 150 fF on each phase line. Once the choppers were
drawn and their phase tracks shielded, ``signoff extract signoff/core.toml core``
gave 194 to 235 fF of wiring on each line, and the eight switch gates on a line add
about 40 fF more. With 280 fF in the bench the slowest edge at slow_hot was 5.0 ns,
at the row's 5 ns limit. The output NANDs went from 2 um to 3 um (NMOS) and 2.5 um to
4 um (PMOS), and the inverters from 1 um to 1.5 um and 2.5 um to 4 um, which gives
4.1 ns at slow_hot. The bench then loaded each line with 280 fF, and now carries each
line's own extracted wiring (see "P1's rising edge with the drawn line loads").

Divider toggling on both CLK edges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each latch of the toggle flip-flop is a transmission gate driven by ``clock_bar``
and ``clock``, and ``clock`` is ``clock_bar`` inverted. On each CLK edge the early
phase opens one latch's gate before the late phase has closed the other's, so for
one inverter delay both latches are transparent. At fast_cold and fast_hot the new
state ran round the loop (master gate, master inverter, slave gate) within that
window, and the divider toggled on both CLK edges. Each phase then lasted half a CLK
period (1.22 us in place of 2.47 us), so the chop frequency doubled, while phase 2's
share stayed at 0.49 and no row saw it. The runs showed it only at reltol 1e-3, where
the clock generator's current also read 2.85 uA at fast_hot in place of 1.47 uA.
At reltol 1e-4 the same circuit toggled once per period, so the margin was too thin
to trust either way.

Two minimum inverters with L = 1 um now sit between ``master_bar`` and the slave's
gate, which makes the loop slower than the overlap. With them each phase lasts one
CLK period at every corner at both tolerances. Rows clock_phase1_length and
clock_phase2_length (2.3 to 2.5 us at 400 kHz) now hold each phase's high time, so
a divider that toggles on both edges fails them.

Step control in the transient
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the project's gear integration the clockgen transient stopped with "timestep too
small" at fast_hot on the first phase change after CHOP rose. Plain trapezoidal
integration ran fast_hot but stopped on node ``clk`` at the cold corners. With the
changes above, damped trapezoidal steps (``xmu=0.45``) also stopped on ``clk``, at
fast_cold, always a few ns into a CLK edge or CHOP's edge, where the input NAND
switches. The stop follows no option. We ran the clock generator and its planted
fault at all five corners under 26 sets of options over the last three versions of
the cell (xmu from 0.35 to 0.45, trtol 3 and 5, maximum steps of 0.5, 1 and 2 ns,
gear, reltol 1e-3 and 1e-5, vntol 1e-5, abstol 1e-11, rshunt, and 100 fF to 1 pF on
``clk``), and most sets stopped in one to three of the ten runs, each at another
corner. It is not the node's stiffness, because a 1 Ohm drive on ``clk`` stopped at
the same point. Of the sets that ran all ten, three were at reltol 1e-3, which
misreads the current (see above), and one had rshunt = 1e10, which moved phase 2's
share to 0.66 at slow_cold. Gear at reltol 1e-3 ran through but read a share of 0
at fast_cold.

The deck now uses ``method=trap xmu=0.4`` and a 0.5 ns maximum step, which ran all ten
runs. A run is repeatable, so CI gives the same result each time, but any change to
the cell or the bench can bring the stop back at some corner. The chopped decks of
the whole front end keep ``xmu=0.45`` and their own step limits, and the runs that
stopped are named with their rows (see "Chopped rows on the drawn core").

On the cut with the drawn delay capacitors, the clockgen bench ran all five corners,
but a trial deck with the same options and another CHOP pattern stopped at slow_cold
on ``clk``, 2.5 ns into the CLK rising edge at 7.5 us, so the stop is still there.
The chop_clock bench (extracted core, KLU, ``xmu=0.45``, 5 ns) ran all five corners
with no stop and no singular-matrix warning during its transients. Its operating
point at fast_cold met one singular matrix at ``p1b`` in the first Newton solve and
then converged by dynamic gmin stepping.

Model rejection above 30 kHz and in single samples
--------------------------------------------------

With the fit above, the model's rejection left the transistors' above 30 kHz (at
fast_hot sample 3 near 100 kHz it read 82.3 dB where the transistors gave 67.5 dB), and
in 1 to 11 of the 30 samples of a corner it missed their 20 kHz rejection by more than
5 dB. We took fast_hot sample 2, whose model read 82.3 dB at 20 kHz against 105.6 dB on
the transistors, and rebuilt the front end in Python from the block sweeps, once with
the fitted op-amps and once with the measured ones. The faults below turned up one after
the other, and the block deck and the model now carry a fix for each.

*Ill-conditioned open loop.* The broken loop (1 GH to the network and 1 F to a source)
gave A1 an open-loop gain at 10 kHz of -1.46 - 136.16j in the bench's sweep and
0.015 - 137.26j in the same deck swept from 1 kHz. SPARSE keeps the pivot order that it
chose at the first frequency, and with elements of 1e9 H and 1 F the order chosen at 1 Hz
loses about 1 % of A1's gain between 1 kHz and 100 kHz. Since fp1 and tz are solved at
20 kHz, the fitted A1 and A2 then differed by 0.69 % at every frequency where the
transistors differ by 0.04 %. A2 and A3 happened to keep their digits. The loops now stay
closed and a series source between the network and each inverting input drives them, so
the deck holds no extreme element, and the gain is read at the op-amp's pins as
v(out)/(v+ - v-). A3's gain at DC moved from 75 dB to 93 dB with this, the same as A1 and
A2, which share its cell and load.

*Feedthrough above the crossing.* The first run with the series sources failed in all 5
samples at fast_hot ("open-loop fit has a coefficient that is not positive"). Above
20 MHz the network's feedthrough lifts the closed-loop reading of the gain past 3 again
(3.95 at 200 MHz), and those points entered the fit of the second pole. The fit now uses
only the points below the first one under the floor.

*A1 and A2 coupled in the drawn core.* The extraction couples the two op-amps' first
stages (41 fF), mirrors (85 fF) and tails (a few fF each to the other's inputs), and the
unity-feedback copy drove one op-amp's common mode at a time. Driving both together, and
with the series sources, sample 2 read 96.9 dB against 105.6 dB.

*A3's error depends on its stage.* With the front end's node voltages and the fitted
gains, A3's common-mode error in the circuit came out as +1.35e-5 at 100 Hz, rising as
j 1.35e-5 per kHz, where its unity-feedback copy gave -7.85e-6 and almost no rise. In the
difference stage the common mode drives vc/(R3N + R4N), 2.2 uA per volt, from OUTN into
OUT, and A3 needs an input error to sink it through its output impedance. Above the
dominant pole that error is i s Cc/(gm1 gm6), which gives the measured rise for Cc near
8 pF. A copy of A3 with R3 and R4 alone reproduced the circuit's figure, and with A3's
error taken from such a copy sample 2 read 110.5 dB against 105.6 dB and the other four
samples of fast_hot came within 0.8 dB.

*Input capacitance.* In the 30 samples at typ, 11 still missed by more than 1 dB (worst
5.4 dB, sample 25 at 98.2 dB). Every op-amp input draws about 1.07 to 1.12 pF in common
mode (the pair's gate to its well in weak inversion, with the pin's wiring). The network
drives FBP and FBN through R2, so OUTP runs about 3 % ahead of FBP at 16 kHz, and a few
fF between A1 and A2 turn that into a differential signal. With the op-amps' error and
gain taken from the circuit the rebuilt front end still missed by 5 dB, so the missing
part lay in the network's nodes. Removing the bridge's 2.5 kOhm source moved the
transistors' figure by 1.6 dB at 16 kHz, while ideal resistors in place of the rppd
strings moved it by less than 0.1 dB. The model's pins now have a capacitance to ground
each, fitted from the current that they draw in the unity-feedback copies. The first 5
samples at typ then came within 0.8 dB (sample 2 from 3.6 dB to 0.8 dB), and 149 of the
150 samples within 1 dB.

*Second pole from the runs alone.* At fast_hot sample 3 the model still read 74.7 dB at
100 kHz against 67.5 dB. fp2 came from each op-amp driven alone, where A1 showed a pole
at 1.0 MHz and A2, whose output then drives R3N into A3's virtual ground, showed none and
was given 10.7 MHz, so the two differed above 20 kHz although their gains there agreed.
Taken from the run that drives both, fp2 is 0.89 and 0.91 MHz, and the model reads
68.3 dB at 100 kHz. Refitted from the saved sweeps of all 150 samples, the worst
difference at 100 kHz fell from 3.8 to 8.3 dB to 1.3 to 1.5 dB a corner.

*The last sample at a notch.* fast_hot sample 2 still missed by 1.20 dB (104.4 dB
against 105.6 dB, where the front end's common-mode gain nearly cancels). Read from the
circuit, the real part of A1's error less A2's at 20 kHz was 2.94e-6, and the followers
gave 3.43e-6. The followers hold their outputs still while the circuit moves them with
the common mode, and the 15 % were not traced further. The closed-loop copy already
holds the circuit's loads and couplings, so each op-amp's error is now read at its pins
there with the copy's input driven in common mode. The followers now serve only the
pins, the offset and the noise, and the difference-stage copy has gone. Since the gain is
fitted exact at 2 Hz and 20 kHz, the error read at those two points does not depend on
the gain's fit. Sample 2 then read 105.1 dB, within 0.51 dB.

*Output limit not fitted.* A DC sweep of the front end at fast_hot sample 2 to several
times full scale shows why the harmonics of the model mean nothing. A3's output stays
within 0.5 % of the straight line up to 1.5 V about REF and then clips hard at +1.755 V
and -1.798 V, and A3's incremental gain at +1 V is 21 % below the one at rest, but 2.5 %
above it at -1 V. A1's gain at that sample, loaded by R2 and Rg in differential mode, is
2.4 times below its gain with the common-mode load at rest and 3.7 times below at 1.17 V.
A fitted limit would therefore need outputs whose gain depends on the load, which the
model does not have. The harmonics are left out of the model's records and plot, and the
transistors' distortion stays with the transient bench.

Chopped front end without an operating point
--------------------------------------------

With the clock generator in the core, ngspice found no operating point for the
whole front end, first at typ and then in 3 of 150 mismatch samples at the cold
corners. Direct Newton, both gmin steppings and source stepping failed, and the
transient start stopped with "Timestep too small". The node voltages went to NaN,
and with ideal resistors in place of the network's rppd units the same circuit
converged, so the rppd model was the place where the iterates broke down. The
trigger was the clock logic. With the phases driven from resistors the circuit
converged every time, and it did with the real clock generator as long as its
outputs did not reach the switches.

Two changes fixed it. CHOP now gates the clock input, the divider's two latches
and the phase buffers directly (P1 and P2B from NAND gates on CHOP, P1B and P2 as
their inverses), so with CHOP low the phases are set from the pin and no logic
loop is closed. And every deck that solves an operating point of the chopped
core uses KLU (``.options klu``), because Sparse met singular pivots during gmin
stepping even then. With both, 150 of 150 mismatch samples converged by direct
Newton or gmin stepping, with no transient start (``signoff sim signoff/kaoina.toml
mismatch --samples 30 --schematic``). Once CHOP also gated the clock input, the
same command found no operating point for fast_cold sample 30 with KLU, while
Sparse solves it. The transfer's and the model's operating points are therefore
solved again with Sparse when KLU misses them. The mismatch deck is not, and on
the extracted core in CI it converged in every sample. KLU breaks ngspice's
.noise, so the noise decks keep Sparse, and they converge at every corner.

The chopped transients stopped on the clock generator's edges with gear
integration ("Timestep too small" at INP and at the clock request node). They now
use trapezoidal steps with xmu = 0.45, as the clock generator's own bench does.
Some schematic runs at the cold corners still stop at INP, whose only capacitance
on the schematic is the switches' junctions. The extracted core's wiring on INP
has not shown it.

Phase 2 held in the operating point
-----------------------------------

With CLK stopped low and CHOP high the divider's state lives in its slave latch,
and HALF high selects phase 2. The stability bench for this state got no
operating point at any corner of the extracted core, nor at typ on the
schematic. Direct
Newton iteration from ngspice's default start fails for the front end in either
mode, with every node at NaN after the first iterations, so even the unchopped
operating point comes from gmin stepping. With CHOP high, gmin stepping, source
stepping and the transient start lose the nodeset on HALF, as in the clock
generator's own bench ("Nodeset lost when the operating point falls back to gmin
stepping"), and the iterates then broke down in the op-amps' compensation
resistors (the rppd model reported voltages beyond its vmax) and in the network.
Where the transient start finished, it landed in phase 1.

We tried a nodeset on HALF, nodesets on every node of the clock generator under
both its schematic and its extracted names, .ic in place of the nodesets, CLK held
high, and the options itl1, gminsteps, srcsteps, gminfactor, rshunt and optran,
with Sparse and with KLU. None gave phase 2. Diagnosis runs with the old deck
(nodeset on HALF, KLU, typ, schematic) then put the fault in the free latch rather
than in the phase logic or the switches:

.. list-table::
   :header-rows: 1

   * - Clock generator in the run
     - Operating point
   * - as drawn
     - none, every stepping and the transient start fail
   * - phases from 1 kOhm resistors, phase 2
     - gmin stepping, phase 2
   * - as drawn, HALF tied to VDD by 1 kOhm
     - gmin stepping, phase 2
   * - as drawn, HALF pulled to VDD by 10 MOhm
     - transient start, phase 1

With the transient's end state of the front end's nodes and HALF as nodesets,
true gmin stepping reached phase 2, and with the clock generator's nodes alone
it did not. Newton needs a start near the analog solution, and every stepping
method that could give it one clears the latch.

The bench is now the command kaoina.held on the template
benches/stability_held.sp, run twice. A 5 us transient starts unchopped, where
the phases come from the pin, raises CHOP at 0.5 us and gives CLK one 0.5 us
pulse at 1 us, so the divider toggles once and ends with HALF high. Every node of
its last point, device-internal nodes left out, is then given as a nodeset to the
operating point, and Newton converges from there directly at every corner with no
stepping, so the latch keeps the state that the transient set. The operating point
is solved with Sparse, because KLU refuses a nodeset on a node without a diagonal
entry, as the network's rppd chain has. Both the transient's end and the operating
point must read P2 above 0.95 and P1 below 0.05 of VDD, or the command fails, and
the deck writes the loop runs only after the same check. As a check of the
method, the same two passes without the CLK pulse (phase 1, CHOP high) repeated
the unchopped stability bench's margins at typ, 71.403 deg and 70.734 deg.

Both rows hold at every corner. The table gives the extracted core from
``signoff sim signoff/kaoina.toml stability_held``, and the last column the
schematic from the same command with ``--schematic``, where A1 and A2 agree
within 0.002 deg. A run takes 9 to 12 CPU-seconds a corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - P1 / VDD
     - P2 / VDD
     - A1 margin, crossover
     - A2 margin, crossover
     - Schematic margin
   * - typ
     - 2.6e-10
     - 1.000
     - 70.5 deg, 0.77 MHz
     - 69.4 deg, 0.77 MHz
     - 75.3 deg
   * - slow_cold
     - 2.5e-12
     - 1.000
     - 80.7 deg, 0.88 MHz
     - 79.4 deg, 0.87 MHz
     - 85.6 deg
   * - slow_hot
     - 6.6e-8
     - 1.000
     - 69.8 deg, 0.57 MHz
     - 68.7 deg, 0.57 MHz
     - 74.4 deg
   * - fast_cold
     - 7.8e-10
     - 1.000
     - 68.2 deg, 0.99 MHz
     - 67.0 deg, 0.98 MHz
     - 73.1 deg
   * - fast_hot
     - 2.9e-7
     - 1.000
     - 59.4 deg, 0.67 MHz
     - 58.4 deg, 0.67 MHz
     - 64.2 deg

Against phase 1 at fast_hot (60.3 deg and 59.7 deg in CI) the drawn core loses
0.9 deg in A1 and 1.3 deg in A2 in phase 2, while the schematic gives 64.2 deg in
both phases, so the difference comes from the drawn core's wiring.

Chopped offset of the drawn core
--------------------------------

On the schematic the chopped offset at typ is -1.6 uV mean with a sigma of
13.4 uV over 14 samples, so 3 sigma stays within about 42 uV. With the first
drawn core extracted the same benches gave -94.7 uV mean and 18.7 uV sigma over
13 samples, and 4 samples a corner read -48 to -149 uV, the hot corners worst
(``signoff sim signoff/kaoina.toml chop_offset``, with and without
``--schematic``). The shift was systematic. The extraction showed phase 2
coupled to A1's left mirror drain by 2.6 fF and phase 1 to A2's left drain by
1.8 fF, against 0.2 fF on the right drains, and INN took 3 fF from P1 and P1B
where INP took 1.3 fF from P2. The mirror drains are the first stage's
high-impedance nodes, and one of them is the integrator's input in each phase,
so an edge that reaches only one side is rectified by the mirror chopper.

In the first attempt we moved the phase trunks between quiet bias trunks, so
that no net of A1 or A2 runs beside one. The coupling did not change, because
it sits in the rows' own Metal2 tracks. Magic couples a track to its nearest
neighbour on the same metal up to 8 um away (``sidehalo`` in the kit's
extraction rules). Each phase track of a chopper row runs about 140 um from its
trunk at the core's left edge to the switches, and over that run nothing else
lies in the gate channel. The lower phase track therefore took its coupling
from the top track of the row's drain channel 4 um below (A2's left drain in
the mirror chopper row, INN in both input chopper rows), and the upper one from
the lowest track of the row above (A1's left drain in the first mirror row, INP
in the PMOS input chopper row, A1's tail above the PMOS row).

In the second attempt each chopper row's phase tracks lie between two supply
tracks, VSS in the NMOS rows and VDD in the PMOS row, which run from the
farthest phase trunk to the row's right end. The core grows by 3.6 um to 264 um
by 309 um. The couplings below are from ``signoff extract signoff/core.toml
core`` and ``python3 -m kaoina.coupling`` (extracted), and they now differ by
0.04 fF at most between the two sides of either op-amp.

================ ===== ============== ==============
Nets             Phase Before (fF)    After (fF)
================ ===== ============== ==============
A1 left, right   P2    2.589, 0.161   0.126, 0.133
A2 left, right   P1    1.807, 0.222   0.223, 0.195
A2 left, right   P2    0.254, 0.442   0.217, 0.195
INP, FBP         P2    1.268, 0.093   0.079, 0.079
INN, FBN         P1    1.700, 0.122   0.117, 0.093
INN, FBN         P1B   1.278, 0.209   0.220, 0.190
INP, INN         P2B   0.080, 0.241   0.080, 0.225
================ ===== ============== ==============

The largest difference left is INP against INN, 0.14 fF from P1B and from P2B.
It most likely comes from A2's input tracks, which cross the phase trunks on
their way to their own trunks farther out, where A1's stop short of them.
Gate1 and gate2 of either op-amp differ by 0.012 fF at most from any phase.

The chopped offset moved by about 80 uV at typ and 105 uV at fast_hot
(``signoff sim benches/chopped.toml chop_offset --corner CORNER --samples 4 -j 2``,
extracted, in uV):

========= ====== ======== ======== ======== ======== ======= =======
Corner    Layout Sample 1 Sample 2 Sample 3 Sample 4 Mean    Sigma
========= ====== ======== ======== ======== ======== ======= =======
typ       before -72.7    -95.6    -112.9   -87.7    -92.2   16.7
typ       after  3.4      -12.2    -10.5    -23.9    -10.8   11.2
fast_hot  before -101.3   -128.1   -149.2   -121.4   -125.0  19.8
fast_hot  after  -3.1     -21.3    -18.8    -37.5    -20.2   14.1
========= ====== ======== ======== ======== ======== ======= =======

The extraction numbers its devices afresh, so a sample of the new core need not be
the same draw as the sample of the same number before, and the means are what
compare. Mean and 3 sigma of the 4 samples stay within -63 to +23 uV, and the
30 samples a corner of the row have not been run. The ripple at OUT at typ
read 28 to 48 mV over the same samples, against 6 to 42 mV before.

The shields load the phase lines. The extraction gives 235 fF of wiring on P1,
199 fF on P2, 194 fF on P1B and 216 fF on P2B, against 166 to 202 fF before,
and the clock generator's rows were taken on its schematic with 150 fF on each
line. The bench now carries 280 fF a line (see "Phase lines as drawn").

Chopped rows on the drawn core
------------------------------

A 100 us chopped transient of the extracted core takes about 90 CPU-seconds at typ,
against about 20 on the schematic, because the clock edges keep the time step near
the decks' 10 and 20 ns limits and the extracted core has about 5300 fF of wiring on
its nodes. The chopped rows need 150 offset runs, 60 drift reruns, 30 runs at 30 %
duty and five 1.25 ms transients of about 30 CPU-minutes each, some six CPU-hours,
far beyond CI's 30 minutes on 8 cores. They are in benches/chopped.toml, which
``make chopped`` runs. In CI the chopped mode is held by the clock generator's rows,
the held-phase margins, the supply current with the clock running (one chopped
offset run at typ) and the planted chopped fault.

The last run of the two commands of ``make chopped`` (runs/chopped.txt, extracted,
after the phase tracks were shielded and the divider's loop delayed) gave the
figures below. The offset's 3 sigma is taken over the samples whose transient ran to
the end.

========== ======= ============= ============== ============= ===============
Corner     Samples Mean (uV)     Sigma (uV)     3 sigma (uV)  Drift (uV/C)
========== ======= ============= ============== ============= ===============
typ        29      -16.8         18.8           -73 to +40
slow_cold  29      -10.0         16.5           -60 to +39    0.185 at most
slow_hot   30      -20.4         23.6           -91 to +50
fast_cold  29      -10.5         16.2           -59 to +38    0.185 at most
fast_hot   30      -25.4         21.8           -91 to +40
========== ======= ============= ============== ============= ===============

At 30 % duty the slow_hot samples read within 0.02 uV of the 50 % ones. The chopped
gain at 1 kHz was 39.70 to 39.88 dB and the 20 kHz tone's rejection 77.8 to 88.1 dB
over the five corners (fast_hot and slow_hot worst), and the ripple at OUT 8 to 14 mV
peak to peak without mismatch and up to 111 mV over the samples (fast_cold).

Three of the 150 offset runs stopped with "timestep too small" (typ sample 25 on the
supply branch, slow_cold sample 27 and fast_cold sample 4 on INP), so signoff reports
rows chop_offset and chop_drift as not measured, and they stay in signoff/pending with
these figures. The cause and the fix are under "Stops in the chopped transients". The mean offset of -10 to -25 uV is what remains of
the phase lines' coupling after the shields, and the hot corners, where it is
largest, leave 9 uV of margin at 3 sigma. The rows have since moved into
signoff/kaoina.toml, and the settled hot offsets read about 10 uV lower (see
"Chopped benches cut to their windows").

Chopped benches cut to their windows
------------------------------------

A chopped transient of the extracted core spends its time steps on the clock. Each
CLK edge sets off the divider, the dead-time branches, the phase buffers and the
switches. The offset deck took about 360 accepted time points per CLK period with a
20 ns step limit, which alone would ask for 125, and about 300 with a 50 ns limit. The
cost of a run therefore follows the length of the clocked transient, and the chopped
rows could only come into CI by running no more of it than the figures need. A DC
figure needs a window of whole chop periods once the loops have settled, and nothing
before it except the settling.

Both chopped DC benches (benches/chop_offset.sp and benches/chop_gain.sp) now start
from the unchopped operating point. Supplies, bridge, REF and IBIAS are DC sources,
so the operating point is solved with CHOP low, where the clock generator holds
phase 1 and HALF and the operating point has one solution. CHOP rises in the first
5 ns and CLK starts at 1 us. The offset deck checks that the first point already
draws over 20 uA with OUT within 0.5 V of REF, since a failed operating point would
start the run unpowered, and it prints that first point's offset as
``held_offset_uv`` (the unchopped offset with phase 1 held).

Each window opens 40 us after the last step, eight closed-loop time constants of
about 5 us. The offset window is two CLK periods, one chop period at any CLK rate
and duty, computed from ``clock_period`` in the deck, so ``make chop-records`` can
still sweep CLK. Neither deck's windows depend on the dead time.

Cuts to the offset deck
~~~~~~~~~~~~~~~~~~~~~~~

We measured each cut against the deck as it was (power-up ramp over 20 us, bias
current ramped in to 40 us, window from 50 to 100 us, 20 ns step limit) on samples 1
to 4 at typ, extracted (``signoff sim -j 2 CONFIG BENCH --corner typ --samples 4``).
Offsets are in uV. The CPU seconds were read from each ngspice process while the
machine carried a load of 10 to 13 on its 8 cores, so they run about 2.3 times
the 90 CPU-seconds that the old deck took on a quieter machine. The accepted time
points compare the decks without that noise.

====================================== ======= ======= ====== ======= ============ ==========
Deck                                   Smp 1   Smp 2   Smp 3  Smp 4   Points       CPU-s
====================================== ======= ======= ====== ======= ============ ==========
as it was, 50 to 100 us, 20 ns         -49.08  -37.87  6.92   -28.27  12510-12640  about 210
operating point, 41 to 91 us, 20 ns    -49.70  -38.87  5.89   -28.84  12980-13160  207-227
operating point, 41 to 51 us, 20 ns    -49.70  -38.86  5.90   -28.86  7290-7390    109-134
operating point, 41 to 51 us, 50 ns    -49.72  -38.84  5.87   -28.83  5950-6000    99-103
operating point, 41 to 46 us, 50 ns    -49.72  -38.82  5.87   -28.83  5380-5410    105-126
====================================== ======= ======= ====== ======= ============ ==========

The last line is the deck now. Against the old deck the offset moved by -0.56 to
-1.05 uV, all of it with the start from the operating point. Windows of one, two and
ten chop periods read alike to 0.03 uV, and the 50 ns step limit
moved no sample by more than 0.03 uV. The shift has one sign in all four samples. The
old window opened only 10 us (two time constants) after its bias current stopped
rising, so we read the shift as the old deck's settling. The supply current moved by
under 0.01 uA (53.73 to 53.88 uA over the samples) and the ripple at OUT by under
1.4 mV of 19 to 68 mV. The step limit stayed under the dead times of the clock
generator as it then was (96 to 247 ns), so it was measured again against the 20 ns
deck once the redrawn clock generator brought them to 21 to 51 ns. On slow_cold
samples 1 to 3, each with its rerun at 125 C (``signoff sim signoff/kaoina.toml
chop_offset --corner slow_cold --samples 3``, extracted, KLU with the shunt
capacitance), the 50 ns limit read within 0.03 uV of the 20 ns one:

=========== ==================== ==================== ====================
Step limit  Sample 1, cold / hot Sample 2, cold / hot Sample 3, cold / hot
=========== ==================== ==================== ====================
20 ns       -3.170 / -27.384     43.280 / 32.455      42.859 / 44.334
50 ns       -3.179 / -27.404     43.292 / 32.466      42.881 / 44.317
=========== ==================== ==================== ====================

The drift reruns at 125 C did move. At slow_cold samples 1 and 2 the old deck read
-66.49 and -39.70 uV at 125 C, and the new one -75.27 and -51.06 uV, while the cold
readings moved by 0.14 and 0.10 uV. Both decks were then run at slow_hot, whose
process, supply and 125 C are those of the rerun, with windows further out. The old
deck's own later windows (100 to 105, 150 to 155 and 195 to 200 us) read -75.41 to
-75.42 and -50.91 to -50.92 uV, and the new deck's (61 to 146 us) -75.42 to -75.43
and -50.91 to -50.93 uV. The new deck's 41 us window is settled to 0.15 uV, and the
old deck's window at 125 C still held 9 to 11 uV of the power-up. The drift of
samples 1 and 2 at slow_cold moves from 0.185 and 0.053 to 0.237 and 0.121 uV/C,
still far inside 1 uV/C.

This has a cost for the offset row. The old figures at the hot corners (means of
-20.4 and -25.4 uV over 30 samples, runs/chopped.txt) came from the unsettled
window. With the new deck, 4 samples a corner (``signoff sim -j 2
signoff/kaoina.toml chop_offset --corner typ,slow_cold,slow_hot,fast_cold,fast_hot
--samples 4``, extracted) read as below, in uV. The unchopped offset is the first
point of the same runs, with phase 1 held.

========== ======= ======= ====== ======= ====== ====== ============= ============
Corner     Smp 1   Smp 2   Smp 3  Smp 4   Mean   Sigma  Unchopped     Drift (uV/C)
========== ======= ======= ====== ======= ====== ====== ============= ============
typ        -49.72  -38.82  5.87   -28.83  -27.9  24.1   -515 to 1016
slow_cold  -36.11  -31.08  9.69   -19.19  -19.2  20.5   -473 to 980   0.033-0.237
slow_hot   -75.27  -51.06  4.22   -43.45  -41.4  33.3   -547 to 1047
fast_cold  -36.33  -32.18  6.41   -21.38  -20.9  19.3   -473 to 980   0.032-0.207
fast_hot   -70.54  -50.01  1.20   -42.31  -40.4  30.2   -543 to 1043
========== ======= ======= ====== ======= ====== ====== ============= ============

Four samples give a poor sigma, but their hot means lie 15 to 21 uV below the old
30-sample means, which had 9 uV of margin at 3 sigma, and 9 to 11 uV of that is the
old window's error measured above. The offset row will most likely fail at slow_hot
and fast_hot once its 30 samples run. The cause is the systematic mean (design
review, the finding on the unlocated mean), which grows with temperature, so the fix
belongs to the cell, not the bench. Without mismatch the settled deck reads
-31.7 uV at slow_hot.

With CLK at 30 % duty the five slow_hot samples of chop_offset_duty read -75.3 to
+4.2 uV, each within 0.01 uV of its 50 % run (``signoff sim -j 2 signoff/kaoina.toml
chop_offset --corner slow_hot --samples 5 --at duty=0.3``), and their unchopped
offsets are -547 to +1047 uV. Phases that followed CLK's high and low times would
leave 0.4 of the unchopped offset at 30 % duty, up to 419 uV in these five samples
and about 0.7 mV at the unchopped 3 sigma of slow_hot. Samples 2 and 4 alone would
leave 219 and 419 uV, so the row catches that fault whatever its sign.

Cost and stops
~~~~~~~~~~~~~~

At the old deck's rate of about 90 CPU-seconds for 12560 points, the offset run of
5400 points costs about 39 CPU-seconds, the 125 C rerun (5200 points) about 37, and
the gain run (21800 points) about 156. The rows then take 150 offset runs, 60
reruns and 5 runs at 30 % duty, about 140 CPU-minutes, and 5 gain runs, about 13
CPU-minutes. That is more than the 200 CPU-minutes of CI less the 117 to 149
CPU-minutes that the CI runs of dd7cd02 and a1f9421 took, so the unchopped benches
must give room as well. The 60 reruns repeat the slow_hot and fast_hot runs of the
same samples exactly (slow_hot sample 1 and the rerun of slow_cold sample 1 both read
-75.2709 uV), about 37 CPU-minutes that a row reading two corners of one sample would
save.

Three transients of these runs stopped with "timestep too small", each exactly on a
CLK rising edge: chop_gain at fast_cold (78.5 us, node ``bp``) and fast_hot (68.5 us,
node ``clk``), and chop_offset at typ with CLK at 30 % duty, sample 2 (31.0 us, node
``clk``). The offset row at typ with its 30 samples (``signoff sim -j 2
signoff/kaoina.toml chop_offset --corner typ``) then stopped samples 25, 27 and 30,
each at 31.0 us on node ``clk``, again a CLK rising edge. Sample 25 stopped in the old
deck too, at 56.3 us. The 27 samples that ran read a mean of -17.7 uV and a sigma of
19.1 uV, -75.2 to +39.7 uV at 3 sigma, and 53.37 to 54.05 uA of supply current. The
other 28 transients of the 4-sample runs at 50 % duty ran to their end.

The costs above were scaled from points and not measured. Measured with ngspice's
``rusage`` on the redrawn clock generator (typ without mismatch, KLU, 50 ns limit, one
process a core with eight busy), one offset transient of 46 us took 88 CPU-seconds.
Run side by side, the same deck took 114 CPU-seconds without the shunt capacitance of
"Sparse at the operating point, and the shunt capacitance" and 130 with it. It takes 7104 time points, 1758 of them rejected, and 23396 Newton
iterations, and 72 of its 86 seconds of analysis go to loading the devices, so the cost
follows the iterations and not the matrix. The offset rows thus take about 155
transients of 90 to 130 CPU-seconds, some 230 to 330 CPU-minutes, and the gain bench
about 8 CPU-minutes a corner. That is beyond the 200 CPU-minutes of the whole CI run,
and the README gives the CI run's own figure.

A looser ``reltol`` of 1e-3 in the offset deck cut the time points to 2851 and the
iterations to 9589, about 49 CPU-seconds a transient, but it moved the offsets by up
to 2.7 uV, past the 2 uV that a cut may move them, so it was not adopted:

===================== ======================= =======================
Run                   reltol 1e-4 (uV)        reltol 1e-3 (uV)
===================== ======================= =======================
typ, no mismatch      -11.173                 -9.195
slow_cold sample 1    -3.179, 125 C -27.404   -1.374, 125 C -24.679
slow_cold sample 2    43.292, 125 C 32.466    44.901, 125 C 32.644
===================== ======================= =======================

The CI check of commit 90786f6 (``.ci/run`` on a fresh clone, 8 cores) then showed what
the unchopped part of the sign-off costs on this machine: read from its run folders,
the mismatch bench took 29 CPU-minutes, tran 32, noise, stability and supply 6, and the
model bench 237, about 90 CPU-seconds a carried sample, and the chopped benches began
after 43 minutes. With the chopped offset rows at 30 samples a corner (about 325
CPU-minutes) the check would have ended near 115 minutes, too close to CI's 120, so it
was stopped, and the rows chop_offset, chop_offset_hot and chop_drift now take 10
samples a corner in CI. That is a weaker statistic than the 30 of the other
statistical rows, and signoff/pending says so. The 30 typ samples that ran on the
present cells before that (``signoff sim -j 6 signoff/kaoina.toml chop_offset``,
extracted, stopped after typ) read a mean of -14.4 uV and a sigma of 23.7 uV, -85.3 to
+56.6 uV at 3 sigma, and every one ran to its end.

Gain and tone bench
~~~~~~~~~~~~~~~~~~~

benches/chop_gain.sp applies +10 mV with the 100 mV, 20 kHz common-mode tone from the
start, and steps to -10 mV in 100 ns at 100 us. The windows are 50 to 100 us and
140.1 to 190.1 us, each one tone period and ten chop periods. The gain is the
difference of the two window means of OUT - REF over that of INP - INN. The
rejection is the input tone times that DC gain over the 20 kHz term at OUT, the
transient bench's definition with the DC gain in place of the 1 kHz gain, and the
row takes the worse of the two windows. The 1 kHz gain of the loops, at about 50 kHz
bandwidth, differs from the DC gain by under 0.001 dB.

At typ the first form of the bench, with the minus window two chop periods long and
the tone off, read 39.821 dB at either step limit (20 and 50 ns), with 21085 and
17201 time points, and its rejection at plus full scale moved by 0.004 dB between
them. The bench as it stands (50 ns) gave the figures below (``signoff sim -j 2
signoff/kaoina.toml chop_gain --corner typ,slow_cold,slow_hot,fast_cold,fast_hot``,
extracted). The 1 kHz figures are those of the 1.25 ms chopped transient on the same
cells (runs/chopped.txt).

========== ========= ========= ========== ========== ========== ======= =======
Corner     Gain (dB) 1 kHz     Rejection  Rejection  Rejection  Points  CPU-s
                     gain (dB) +10 mV     -10 mV     1 kHz run
========== ========= ========= ========== ========== ========== ======= =======
typ        39.821    39.820    91.9       78.7       83.6       21794   425
slow_cold  39.877    39.876    89.9       82.0       85.5       21736   429
slow_hot   39.717    39.714    83.8       73.8       77.8       20968   406
fast_cold  stopped                                   88.1
fast_hot   stopped                                   80.6
========== ========= ========= ========== ========== ========== ======= =======

The DC gain agrees with the 1 kHz gain to 0.003 dB. The rejection moves by 8 to 13 dB
between the two inputs, because A1 and A2 sit apart by the signal and their gain
mismatch moves with it. The 1 kHz run averages the tone's term over the signal's
swing, and its figure lies between the two, so the worse window is the row's figure
and reads 3.5 to 4.9 dB under the 1 kHz run. At fast_cold the transient stopped with
"timestep too small" at 78.5 us on node ``bp``, and at fast_hot at 68.5 us on node
``clk``. Both times fall on a CLK rising edge (1 us plus a whole number of 2.5 us
periods), not 100 to 157 ns after it as the old offset stops did.

Stops in the chopped transients
-------------------------------

The three chopped offset runs that stopped in ``make chopped`` stop again at the same
instant when run alone, so they can be studied one at a time. A single sample is cheap
to rerun. ``signoff sim signoff/kaoina.toml chop_offset --corner CORNER --samples 1``
writes its deck to spec/chop_offset/CORNER_sample_1 under
build/signoff/kaoina.sim.chop_offset, and ngspice's start-up file to spice/ beside it.
Setting ``.option seed=`` in that deck to the sample's number and running ``ngspice -b``
on it, with ``SPICE_USERINIT_DIR`` on the spice folder, repeats the sample of the full
row. The cold transient of fast_cold sample 4 stops
after 30 us of simulated time, about one CPU-minute.

None of the stops lies in the switches. Each begins inside the clock generator, on the
extracted core:

- fast_cold sample 4 (30.0999 us) and slow_cold sample 27 (55.1572 us) stopped 97 and
  155 ns after a CLK rising edge, while phase 2's sharpening inverter switched
  (``two_sharp`` crossing mid-supply and ``two_mid`` starting to rise), before P2 moved.
- typ sample 25 (56.2550 us) stopped 5 ns after a CLK falling edge, while the master
  latch opened onto HALF.

With ngspice's ``set ngdebug`` the failing steps show what goes wrong. In fast_cold
sample 4 the failing step starts as the network's rppd arms warn that they see more than ``vmax`` (9.9e9 V) against their body, so a Newton update has
put nodes beyond 1e10 V. The models return NaN there, and ngspice starts each shorter
retry from that iterate: every retry reports INP as NaN, down to steps of 2.5e-20 s. In
slow_cold sample 27 the failing step begins with KLU's refactorization meeting a zero
pivot in the order that it reuses, and the fresh factorization of the same matrix is
singular too (numerical rank 231 of about 3400 unknowns) on every retry, which are the
warnings at ``x238``'s internal source node. KLU reuses the pivot order of its
last full factorization, the first of which is taken with every source at 0 V, and
catches only an exactly zero pivot. In the first 30 us of fast_cold sample 4 that order had gone
singular 25 times before the stop, each time rescued by a fresh factorization, while
the typ run without mismatch met none in 100 us. A pivot
that is small but not zero is not caught, and gives the wild update. Typ sample 25
shows neither NaN nor a singular pivot: the supply's branch current stops meeting its
tolerance as the step shrinks, which we read as the same loss of accuracy. The node that
ngspice names is therefore no lead. INP carries 55 fF of wiring and four switch
junctions behind the bridge's 2.5 kOhm, and at 1e-20 s steps it could not move by its
0.15 mV tolerance with any physical current.

The decks now run on Sparse, which ngspice builds with diagonal pivoting on the nodal
matrix. Every node's diagonal carries its capacitance over the step, which grows as a
failed step is cut, so a reused order gets more accurate on shorter retries. KLU had
been chosen for the operating point of the chopped core, where Sparse met singular
pivots during gmin stepping. The chopped decks start with every source at 0 V, so that
operating point is never solved there, and Sparse solved each start below.

=========================== ====================== ===========================================
Run (extracted core)        KLU                    Sparse
=========================== ====================== ===========================================
typ sample 25               stop at 56.2550 us     to 100 us, -25.46 uV
slow_cold sample 27         stop at 55.1572 us     to 100 us, 1.08 uV, 0.045 uV/C to 125 C
fast_cold sample 4          stop at 30.0999 us     to 100 us, -21.34 uV, 0.105 uV/C to 125 C
fast_hot, +-5 mV steps      to 211 us, gain 96.662 to 211 us, gain 96.662
typ, no mismatch            -16.7285 uV            -16.7323 uV
=========================== ====================== ===========================================

The mismatch runs are the signoff decks rerun by hand as above, and fast_cold samples 1
to 3 also ran to their ends on Sparse (-36.27, -32.09 and 6.45 uV, cold runs only). The fast_hot row is
``signoff sim -j 2 signoff/kaoina.toml chop_steps --corner fast_hot``, the offset bench's
bridge with +2.5 mV and -2.5 mV in series with the two outputs, swapped at 111 us. A
stop at 145.158 us was seen with a step deck of this kind, but its step timing was not
kept, and this reconstruction ran to its end on both solvers, so that stop is not
repeated here. The nominal typ pair ran side by side on the same load and took 242 and
255 CPU-seconds, and the fast_hot steps 524 and 506, so on these decks Sparse costs
about as much as KLU. The 1.25 ms chop_tran at typ on Sparse had not finished after 53
CPU-minutes, against about 30 recorded for KLU on a lighter load, and was stopped, so
its cost and figures on Sparse are still to be measured. On Sparse every corner starts and runs to its end without mismatch
(``signoff sim -j 2 signoff/kaoina.toml chop_offset --corner
typ,slow_cold,slow_hot,fast_cold,fast_hot``):

========== ============ =============== ===================
Corner     Offset (uV)  Ripple (mV pp)  Drift (uV/C)
========== ============ =============== ===================
typ        -16.73       2.52
slow_cold  -8.66        1.68            0.074
slow_hot   -20.93       10.64
fast_cold  -9.97        2.17            0.096
fast_hot   -25.84       6.84
========== ============ =============== ===================

What we ruled out. Replacing the clock generator by ideal phase sources with the
extracted edges (P2 up 110 ns and P1 down 14 ns after CLK, 1 to 10 ns ramps) let
fast_cold sample 4 run to its end on KLU, which places the trigger in the clock
generator and not in the switches or INP. No device on a signal net has zero junction
area in the extraction (as is 0 only on the dummies and the delay capacitors, for which
the kit computes both areas), and the stacked nodes carry 8 to 24 fF. Raising the
Newton limit (``itl4=100``) or favouring KLU's diagonal (``pivrel=1e-6``) left the stop
at 30.0999 us, and ``pivrel=1`` moved it to 30.0992 us. The threshold cannot help where
a column has no diagonal entry, as the network's rppd chain has (see the held-phase
bench), and the first wild update appeared at those arms.

The clock generator as drawn has two features at these instants that the redraw should
remove, since they are the fastest and least damped events in the chopped core. Phase
2's delay node has 19.0 fF of wiring to its set NAND's output ``two_set_bar`` and
16.5 fF to ``two_sharp``, against 6.3 fF to ground, so each fall of ``two_set_bar``
drives it to -0.68 to -0.75 V and forward-biases the delay NMOS's drain junction (phase
1's node, with 30 fF to ``one_sharp`` and little to its set node, reaches -0.21 to
-0.26 V). ``two_mid`` also couples 3.9 fF back into it in phase, a positive feedback
around the two inverters. When the master latch opens at a CLK fall, HALF (71 fF)
shares its charge with ``master`` (54 fF), and in typ sample 25 it dipped to 2.64 V
before the slave's loop restored it.

Sparse at the operating point, and the shunt capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The move to Sparse was made on decks that power up from 0 V. The offset, gain and clock
benches now start from the unchopped operating point, and with the redrawn clock
generator the first 30 typ samples of the offset row on Sparse (``signoff sim -j 5
signoff/kaoina.toml chop_offset``, extracted) gave two failures. Sample 2 stopped at
31.0 us, on a CLK rising edge ("trouble with node clk", after a singular-matrix warning at
A2's ``zero`` node), and the operating point of sample 11 came out with the supply
sourcing 149 uA, which the deck's start check refused. On KLU the older clock generator
had stopped at the same instant in typ samples 25, 27 and 30 and in sample 2 at 30 %
duty ("Chopped benches cut to their windows"). A stop on a CLK edge therefore follows
neither solver.

The chopped decks now run KLU with ``cshunt = 1e-15``, which puts 1 fF from every node
to ground. Its admittance C/h grows as a failed step is cut, so every diagonal entry of
the matrix, including the internal nodes of the models and the rppd arms, which carry
none of their own, becomes large on the retries where KLU's reused pivot order went
singular. 1 fF is smaller than the wiring of any drawn net. Samples 2 and 11 were
rerun by hand from signoff's decks with only the options changed:

===================== ============================== ==============================
Options               typ sample 2                   typ sample 11
===================== ============================== ==============================
Sparse                stop at 31.0 us                no operating point
Sparse, cshunt 1 fF   no operating point             runs to its end, -25.908 uV
KLU, cshunt 1 fF      runs to its end, 38.450 uV     runs to its end, -25.902 uV
===================== ============================== ==============================

Without mismatch the shunt moved the figures by under 0.1 uV (KLU, with and without it,
``signoff sim -j 2 signoff/kaoina.toml chop_offset --corner typ,slow_cold --samples 0``,
extracted):

=================================== ============== ==============
Figure                              KLU            KLU, cshunt
=================================== ============== ==============
offset at typ (uV)                  -11.266        -11.173
offset at slow_cold (uV)            -2.983         -2.960
offset at 125 C, slow_cold (uV)     -22.167        -22.084
drift at slow_cold (uV/C)           0.1163         0.1159
supply current at typ (uA)          51.653         51.675
=================================== ============== ==============

The dead times of ``chop_clock`` grew by about 0.6 ns with the shunt (31.86 and 30.97 ns
at typ, against 31.28 and 30.38 ns without it). With the shunt, chop_gain ran to its
end at every corner, where on KLU without it the older clock generator had stopped at
fast_cold and fast_hot. That a stop no longer occurs is shown only by full runs of the
rows, and the README names them.

Recovery record after a mode change
-----------------------------------

The first record of ``make chop-records`` raises CHOP at 400 us and lowers it at
1.2 ms while a full-scale 1 kHz signal runs, and kaoina.recovery fits OUT to the
input over the last 400 us before each change, then asks when OUT, averaged over a
chop period, stays within 10 mV (1 % of full scale) of that fit. Every run failed
(runs/chop_mode.txt, extracted, typ nominal and three samples, slow_hot): OUT was
still 11 to 17 mV off at the end of the chopped window. Reading the typ waveform
again shows two causes. In the unchopped window the front end lags the input by
1.3 deg, which a fit to the input alone leaves as 26 mV of quadrature, and a fit
with the input's slope takes it to 0.1 mV. In the chopped window the lag is under
0.01 deg, and the residue is a smooth bow, 11 mV at the window's start and -6 mV
in its middle. A 2 kHz component of 9 mV and a slow settling tail fit it equally
well (each leaves under 2 mV), because the window is shorter than one signal
period, so the run does not tell a harmonic from incomplete settling. The slope
term also took up part of a slow decay in the test with a known answer, so the
measure was left as it is. A longer window of whole signal periods, with the
harmonics in the fit, is the next attempt. The chopped transient's own distortion
figure is -58 to -68 dB (chop_tran, runs/chopped.txt).

Clock generator held still with CHOP low
----------------------------------------

Once CHOP gates the clock input, the divider stands still in the unchopped mode,
and the clock generator's bench, which required HALF to toggle while CHOP was
low, read held_phase = 0 at every corner. The bench now requires HALF to stay
low instead, since that is the design's behaviour. The phases are still checked
as before.

Unchopped rows with the choppers in place
-----------------------------------------

With CHOP low, A1 and A2 run in phase 1 with the input switches in series with
their gates and the mirror switches on their mirror drains. In the CI run on the
extracted core the phase margins at fast_hot fell from 61.9 to 60.3 deg (A1) and
from 61.7 to 59.7 deg (A2), which is the switches' resistance with the 1.5 pF
gate and their junctions on the mirror nodes, and the noise at slow_hot rose
from 73.9 to 75.5 nV/rtHz, the switches' thermal share of 15.4 nV/rtHz added in
quadrature. A2's 2.0 deg is the largest loss, and no row lost more than 1 dB.

The CI run of dd7cd02, with the shielded chopper rows and the clock generator's
last changes, gave the same margins and noise, 89.7 dB of DC CMRR and 77.0 dB at
20 kHz (85.1 and 77.7 dB before the choppers), and 1.77 mV of offset at 3 sigma
(1.28 mV before the choppers, 1.26 mV in the first CI run with them). A1 and A2
did not change between those runs. The kit draws each sample's mismatch device by
device in netlist order, and the extracted netlist changed, so the 30 samples are
other draws (the offset's sigma at slow_hot is now 0.57 mV). We have
not run more samples to separate the draw from a shift of the mean, which stays
under 0.07 mV at every corner.

Model rejection with the chopped inputs
---------------------------------------

Once A1 and A2 became chopped op-amps, the model bench missed row model_cmrr_20k in 3 of
150 carried samples (worst 1.30 dB at typ sample 10 in the CI run). We reran typ with
``signoff sim -j 2 signoff/kaoina.toml model --corner typ --samples 30`` (model against
extracted core) and took sample 10, where the transistors give 108.25 dB at 20 kHz and the
model gave 106.96 dB. That sample sits close to a notch, where the front end's
common-mode gain is the small sum of large parts, so an error of a few percent in any part
shows in dB.

We saved every node of the transistors' front end at 20 kHz in sample 10 and checked each
part of the model against it. Each op-amp's common-mode error, read at its pins in the
front end with the fitted gain, agreed with the fit within 3e-8. The remaining currents at
the nodes pointed at the input pins. Read through series sources in the closed-loop copy,
A1's inverting pin drew 1135.3 fF and 0.54 nS at 20 kHz, where the unity-feedback copy
that the fit used gave 1136.4 fF and 0.02 nS. The non-inverting pins drew -0.49 nS (A1)
and -0.51 nS (A2), and A2's inverting pin 0.57 nS. With these pin currents in place of the
fitted ones, a front end rebuilt in Python from the model's equations came from 1.30 dB to
0.03 dB of the transistors on sample 10.

The cause is the condition in which the pins were fitted. The unity-feedback copy drives
both inputs of an op-amp with the same source and holds its output still, so its input
error is about 1e-5 of the drive. In the front end the output moves with the inputs, and
the loop leaves an error of 1.3 % of the common mode, in quadrature with it. The pair's
gate-source capacitance couples the two inputs through the tail, so each pin draws a
current with the rate of that error (about 300 fF times s e), which is a conductance of
either sign at 20 kHz. The input switches' own share is small. In the follower the pins
draw 0.02 nS, of the order that 2 kOhm in series with the 1.1 pF gate gives. We have not
rerun the unchopped core to compare, but these terms were missing there as well, and sample
10 lies deeper in its notch (108.3 dB) than any unchopped sample did (105.6 dB).

The fix is in the fit and the model. Each op-amp's pin now draws s (c v +- d (v+ - v-)),
and the bench reads every pin's current at 20 kHz in the
closed-loop copy (a series source on each input) with its input driven in common mode, as
it already did for the error. The imaginary part of e/v gives d and the real part c, so
the pins are exact at 20 kHz in the front end's common mode. In A1 and A2 d comes out at
242 to 405 fF over the corners, the same in every sample of a corner within 3 fF. In A3 it
varies from sample to sample (-1410 to -170 fF on DIFP, 560 to 1840 fF on DIFN), so there
it is no capacitor between the pins. It takes up how A3's pins follow the load current of
the difference stage, which we have not traced. The unity-feedback copies now serve only
the offset and the noise.

With an extra real variable in the op-amp macro for the error's derivative, the compiled
model gave sample 10 a common-mode gain of 0.034 instead of 3.6e-4, even with that variable
set to zero and the new parameters at zero. We did not trace it in OpenVAF. The error's
term is written as two contributions of its own instead.

The figures below are the worst difference of the 20 kHz rejection over 30 carried samples
at each corner, from ``signoff sim -j 2 signoff/kaoina.toml model --samples 30`` (model
against extracted core) on commit 0f2ceea before the fix and on the fix after it.

========== ============================== ==============================
Corner     Before: worst (dB), sample,    After: worst (dB), sample,
           transistors (dB)               transistors (dB)
========== ============================== ==============================
typ        1.30, 10, 108.3                0.12, 13, 87.8
slow_cold  0.78, 10, 103.5                0.10, 17, 92.6
slow_hot   1.13, 10, 100.5                0.21, 5, 88.5
fast_cold  0.39, 10, 100.4                0.09, 13, 89.6
fast_hot   1.11, 10, 106.8                0.18, 13, 89.2
========== ============================== ==============================

Before the fix, sample 10 was the worst at every corner, and the deepest notch of each
corner but slow_hot. 3 of the 150 samples missed the row (sample 10 at typ, slow_hot and
fast_hot), as in the CI run. After it no sample is off by more than 0.21 dB, and the worst
ones are no longer the notches but the samples where the model's differential gain at
20 kHz, 0.5 to 1.9 % high, lifts the rejection most ("Behavioural model", section
"Results", gives the rest of the figures). Row model_gain stayed at
0.009 to 0.021 dB and model_gain_nominal at 0.009 to 0.020 dB. A model run takes about
25 to 30 CPU-seconds, as before (typ sample 10 run alone, 30.5 s before and 25.4 s after,
on a shared machine).

Shorter unchopped transient
---------------------------

The tran bench ran 3 ms and read its figures from 1 ms to 3 ms. With CLK running into
the core, each CLK edge pulls the time step down, and the five corners cost about 31
CPU-minutes, a sixth of the CI run's budget once the chopped rows join it. The bench now
runs 1.25 ms and reads one 1 kHz period from 250 us, as the chopped transient does. The
loops settle within about 80 us of the bias current's rise, so the window starts long
after any start-up tail.

Reading the waveforms of the 3 ms runs over 250 us to 1.25 ms instead of 1 ms to 3 ms
moved no figure in its fifth digit at any corner (CI configuration, extracted core). A
1.25 ms run at slow_cold (``signoff sim signoff/kaoina.toml tran --corner slow_cold``)
against the 3 ms run at the same corner gave:

============================ ============== ============== ============
Figure                       3 ms run       1.25 ms run    Change
============================ ============== ============== ============
gain (dB)                    39.986474      39.986474      -1.5e-9
distortion (dB)              -82.9723       -82.9722       +0.0001
tone rejection (dB)          99.80753       99.80751       -0.00002
A3 cascode margin (mV)       179.217        179.22
A3 tail margin (mV)          221.779        221.78
============================ ============== ============== ============
