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
