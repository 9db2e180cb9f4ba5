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
0.14 V (single op-amp, open loop, schematic, ngspice operating point).

Miller zero too close at fast_hot with bcs resistors
----------------------------------------------------

With Rz at 12 kOhm (rppd, L = 46 um), A3 alone in unity feedback into 5 pF had
66 degrees of phase margin at ff, 3.6 V, 125 C with bcs resistors, against 76
degrees at typ. At that corner 1/gm6 grows while rppd drops by 10 %, so the
left-half-plane zero moves up and helps less.

Rz went to 15.6 kOhm (L = 60 um), 3.4/gm6 at typ. The same open-loop run then gave
72 degrees at fast_hot and 84 degrees at typ.
