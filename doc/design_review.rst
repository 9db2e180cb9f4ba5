Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it by hand and reported only faults that
they could show. A second reading of the plan and the specification added
rows 11 and 12, and a review of the first cut added rows 13 and 14. Rows 15
to 21 were found while the model, the planted faults and the datasheet were
built, and rows 22 to 24 come from a review of the chopped mode before it was
built. Rows 25 to 30 come from a review of the chopped mode as built, which ran
its own decks on the schematic and on the extracted core. The table
keeps each finding with its failing case, its severity, the fix that went into
the design and the test or run that covers it. Figures named here come from
``signoff run signoff/kaoina.toml`` in the CI run, where the core is extracted
and A3 and the network are schematic, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - For common mode Rg carries no current, so A1 and A2 are followers
       whose feedback runs through R2 (240 kOhm) into a gate of over 1 pF.
       That pole sits near the unity-gain frequency and took the margin
       down to 35 to 49 deg. A bench that ties OUT straight to the input
       reads about 83 deg and misses it.
     - Breaks binding row 6
     - Cf of 1.5 pF (cap_cmim) across each R2, about the 1.46 pF gate load
       of the input device. The stability bench breaks each loop inside
       kaoina between the network's FBP (FBN) and the core, with R2, Cf
       and the gate in the loop, and drives A1 and A2 in common mode.
     - Rows pm_input_p and pm_input_n at every corner on the extracted
       core, worst 61.7 deg (A2 at fast_hot, 64.9 deg on the schematic). Row pm_core of ``signoff run
       signoff/core.toml`` takes each op-amp of the drawn core alone at
       unity feedback with the network's loads, worst 61.7 deg at fast_hot.
   * - 2
     - M6 sized to M3's gate voltage inherits M3's strong inversion, gm6
       about 59 uS, and A3's margin falls to about 51 deg.
     - Breaks binding row 6
     - M6 sized on its own at gm/ID 18, gm6 about 180 uS at 10 uA. The
       systematic offset this leaves is common to A1 and A2.
     - Row pm_difference at every corner (worst 62.6 deg at fast_hot), and
       the mean of the offset row.
   * - 3
     - With a fixed bias current 1/gm6 grows about 24 % from 27 to 125 C
       while rppd hardly moves and bcs takes 10 % off. A nulling resistor
       sized at typ lets the zero cross into the right half plane at
       fast_hot.
     - Breaks binding row 6
     - Rz of 15.6 kOhm, 2.8/gm6 at typ against the 1.4/gm6 floor. A 12 kOhm
       Rz gave 66 deg at fast_hot in an open-loop run (design notes).
     - Row pm_difference at every corner. ``make crossings`` ran the
       stability bench at ss, 125 C and bcs passives with the core
       extracted: A3 has 62.6 deg and A2 61.1 deg there
       (runs/crossings.txt).
   * - 4
     - With the kit's HV PMOS flicker coefficient and a 4 um NMOS mirror,
       the front end came to about 150 nV/rtHz against 80.
     - Breaks binding row 5
     - Input pair of 800 um^2 (355 um by 2.25 um), mirror of 58.14 um by
       12 um (700 um^2) at the ratio that row 13 needs, its pole carried in
       the phase-margin rows.
     - Row noise at every corner on the extracted core, worst 73.9 nV/rtHz at slow_hot (74.0 on the schematic). The
       noise bench also prints the pair, mirror and Rg shares, found by
       extracted piece.
   * - 5
     - The input sees Vos1 - Vos2, so 0.8 mV per op-amp gives 3.4 mV at
       3 sigma, and a 13 um^2 mirror gave 4.0 to 4.8 mV. A 30-sample sigma
       can read 20 % high.
     - Breaks binding row 4
     - Pair of 800 um^2 and mirror of 700 um^2, each drawn as a common
       centroid with dummies.
     - Row offset, 3 sigma of 30 samples at every corner on the extracted
       core, worst 1.28 mV at slow_hot (1.57 mV on the schematic).
   * - 6
     - The plan's layout text put the tail cascodes among the unit devices
       on VBP. Built that way M5 goes into triode and the cascoded tail is
       gone.
     - Breaks LVS or the main feature
     - Each M5C is its own wide device (73.5 um by 1 um) on VBC, in the
       netlist and in its own row of the drawn core.
     - LVS of the drawn core matched in ``signoff run signoff/core.toml``,
       whose planted fault (the Miller plates swapped) LVS caught. What the
       cascode buys is in rows 13 and 14.
   * - 7
     - A3's inputs sit at 0.8 OUTP + 0.2 REF, up to 1.68 V at slow_cold, so
       a VBC set for A1 leaves A3's cascode near triode on positive peaks.
     - Degrades margin
     - VBC set about 1.1 V below VDD at slow_cold, which splits the room
       left under A3's pair evenly between M5 and M5C.
     - The transient prints A3's cascode and tail source-drain margins
       (179 mV and 222 mV at slow_cold in the CI run), and row gain at
       slow_cold.
   * - 8
     - At slow_cold, full scale plus 100 times a 3 sigma offset reaches
       2.84 V at OUT, which puts M7 in triode.
     - Degrades margin
     - A3 must stay linear over REF +- (1 V + 100 Vos), 0.2 to 2.8 V at
       slow_cold.
     - ``make crossings`` runs the transient at slow_cold with 3 mV of
       input offset either way, and at slow_hot upward, with the core
       extracted. The gain stays within 39.977 and 39.987 dB, and the
       distortion at least 78 dB down (runs/crossings.txt).
   * - 9
     - A transient inside each model sample put the sign-off at about 430
       CPU-minutes.
     - Breaks CI
     - The mismatch deck uses .op and .ac only (0.9 to 2 s a run), and the
       model bench .op, .ac and .noise (about 15 s of CPU a sample). One
       circuit fault aims at the supply bench, and the model's fault must
       rerun the model bench.
     - ``.ci/run`` prints the time of each configuration. On a fresh
       clone on 8 cores signoff/core.toml took 10 s and
       signoff/kaoina.toml 1050 s, of which the two circuit faults took
       577 s, and the whole of ``.ci/run`` 18 min with about 100
       CPU-minutes.
   * - 10
     - The plan divided the open-loop mismatch of A1 and A2 by G1 + A. The
       rejection at 20 kHz is \|A(20 kHz)\| over the relative gain
       mismatch, whatever G1 is.
     - Degrades margin of binding row 3
     - Tails of five 100 um^2 units, A1's and A2's units interleaved in one
       array about a common centroid, both Miller capacitors in one array,
       and the 20 kHz open-loop gain kept high.
     - Row cmrr_20k at every corner on the extracted core, worst 77.7 dB at slow_hot (78.1 dB on the schematic),
       and row cmrr_20k_extracted with the schematic's samples carried to
       the extracted core, worst 80.1 dB at slow_hot. The model bench
       prints the fitted open-loop gain and unity-gain frequency of A1 and
       A2 for every sample.
   * - 11
     - The planned A3 bench measured the margin inside kaoina, where R4
       against R3 gives a feedback factor of 0.2. The bench reads that
       loop high where it matters: at fast_hot it gives 71.7 deg where A3
       at unity feedback has 62.2 deg.
     - Breaks binding row 6 unseen
     - pm_difference now returns OUT straight to A3's inverting input,
       with R4 and 5 pF still on OUT. The in-circuit margin is kept as the
       project's row pm_difference_in_circuit.
     - Rows pm_difference (worst 62.6 deg) and pm_difference_in_circuit
       (worst 65.3 deg at fast_cold) at every corner.
   * - 12
     - The worst mismatch sample is known only by its seed. ngspice draws
       deviations in netlist order, so the extracted core and the model's
       block decks get other deviations from the same seed, and the real
       worst sample with layout parasitics is never simulated.
     - Breaks binding row 3 unseen once extracted
     - The transfer bench reads each schematic device's deviations for a
       sample (delvto, factuo, and w and l where drawn) and applies them by
       name to the schematic and to every extracted piece of that device.
     - Row transfer_schematic at every corner over 30 samples, the
       schematic with the applied deviations within 2.7e-7 dB of the
       kit-drawn sample, and row cmrr_20k_extracted (row 10). The model
       bench's block decks take the same carried deviations, through the
       transfer's own functions.
   * - 13
     - Each op-amp alone at unity feedback with a common-mode tone had its
       own rejection flat at about 95 dB to 30 kHz with the cascoded and
       the plain tail alike, so the tail zero showed in no figure. The mirror
       node ``mir`` sat at M3's gate voltage and ``first`` at M6's, 0.19 V
       lower, and the pair's unequal output conductances turned the common
       mode into a differential current.
     - Hides the main feature
     - Mirror sized so that ``mir`` sits at M6's gate voltage (58.14 um by
       12 um, drain step -0.07 mV at typ). Three mirror sizes and their
       noise and margins are in the design notes.
     - ``make opamp-cmrr`` (runs/opamp_cmrr.txt, schematic, typ): the
       cascoded tail's own rejection is 167.6 dB at 10 Hz and turns at 0.98
       of its 128 Hz zero. Mismatch samples bring the step back to 1 or 2
       mV and the rejection at 10 Hz to 95 to 123 dB (design notes).
   * - 14
     - With the drain step closed, the plain tail's own rejection turns at
       1.59 kHz, 0.074 of its 21.5 kHz zero, and the cascoded tail leads it
       at 10 Hz by 32.7 dB where the two tail resistances predict 44.4 dB.
       At 20 kHz the two tails differ by 0.2 dB (99.6 and 99.4 dB).
     - Overstates the main feature
     - None found within the topology. Three recorded attempts (shorter
       mirrors, a shorter pair) reached 0.109 at best while every row held,
       and showed that the mirror pole sets only about a third of the
       rising term (design notes).
     - ``make opamp-cmrr`` and ``make compare-tail``. The best figure stands
       as the project's pending row ``plain_tail_turn``.
   * - 15
     - The specification loads OUT with 5 pF. At fast_hot A3 at unity
       feedback keeps 55 deg only up to 8.5 pF (62.6 deg at 5 pF, 52.4 deg
       at 10 pF), so wiring and the next stage's input may add only 3.5 pF.
     - Limits integration
     - None in the circuit. The datasheet gives 8.5 pF as the largest load
       and 19.9 pF for A3 in its own loop.
     - ``make load-range`` (runs/load_range.txt, core extracted).
   * - 16
     - A noise run whose input-referred spectrum was zero gave 0 nV for
       every share, silently, and a zero output spectrum gave infinity.
     - Hides a failed run
     - The noise post refuses a spectrum that is not positive and finite.
     - tests/test_loop.py, case loop_noise_no_input.
   * - 17
     - The model's op-amp common-mode gain written as acm (1 + s/wz) alone
       gave 64 dB at 20 kHz where the transistors gave 98 dB (typ sample 1).
       In a mismatch sample the gain below the zero is set by the pair's
       mismatch and stays flat far above the tail zero, so the tail term
       taken at that level overstated the rise 150 times.
     - Breaks the model's rejection
     - The tail term keeps its zero from R_SS and C_SS, and the rest of the
       rise is fitted as k1 s + k2 s^2 (doc/model.rst).
     - The model bench prints each op-amp's own rejection at 20 kHz on the
       transistors and on the model, within 0.1 dB at typ sample 1.
   * - 18
     - Fitted one at a time, A1 gave 89.4 dB of open-loop gain and A2 79.5
       dB, because OUTN drives R3N into A3's virtual ground while OUTP
       drives R3P and R4P in series. The model turned that load difference
       into common-mode error, 68.8 dB at 20 kHz against 88.1 dB on the
       transistors.
     - Breaks the model's rejection
     - A1 and A2 are also driven together in the fit, so that their
       outputs move in common mode, and that run sets their gain at DC and
       at 20 kHz.
     - Row model_gain at every corner over 30 samples, and the model
       bench's rejection figures beside the transistors'.
   * - 19
     - The model's front-end rejection at 20 kHz differed from the
       transistors' by more than 5 dB in 1 (typ) to 11 (fast_hot) of the 30
       samples, and above 30 kHz it left them (82.3 dB against 67.5 dB at
       100 kHz, fast_hot sample 3).
     - Degrades the model
     - Five causes, each fixed in the fit or the model (design notes, "Model
       rejection above 30 kHz and in single samples"): an ill-conditioned
       loop break, the coupling of A1 and A2 in the drawn core, A3's error
       under the network's common-mode current, the input pins'
       capacitance, and the second pole taken from runs of one op-amp alone.
     - Row model_cmrr_20k, the model's 20 kHz rejection within 1 dB of the
       transistors' for 30 carried samples at every corner, and
       tests/test_model.py with a planted missing pin capacitance.
   * - 20
     - The model's 100 ms transient stopped at 24 ns with "Timestep too
       small" at fast_cold and gave no output at fast_hot. Its open-loop
       zero acted on the whole input error, which holds the inverting
       input's k2 s^2 term, so the loop gain kept rising above fp2, and
       with a negative tz each op-amp had a real pole in the right half
       plane in 30 of 30 samples at the fast corners. An ac sweep does not
       show it.
     - Breaks the model's records
     - The zero acts on the differential error only, and the common-mode
       error is added after it. The fit divides the same factor out, so
       k1 and k2 mean the same in both.
     - tests/test_model.py runs a 3 ms transient with the fast_hot sample's
       values. ``make model-records`` runs at all five corners
       (runs/model_records/summary.txt).
   * - 21
     - Without mismatch the supply rejection is 155 to 159 dB at 50 Hz, but
       the worst of 30 samples keeps only 88.4 dB there and 77.4 dB at
       100 kHz (slow_hot). A datasheet figure taken without mismatch would
       overstate it by 60 dB.
     - Overstates a datasheet figure
     - The datasheet gives the worst sample's figures for budgeting.
     - ``make psrr`` (runs/psrr.txt, core extracted, 30 samples at every
       corner).
   * - 22
     - With the phases following CLK's high and low times, phase 1 lasts
       0.4 T and phase 2 0.6 T at 40 % duty, and the Miller integrator
       leaves (t1 - t2)/T of the unchopped offset at the input, 314 uV for
       a 1.57 mV sample. A3's share of the chopped offset is 1/20 of its
       own, not 1/25.
     - Breaks the chopped offset aim
     - The clock generator divides CLK by two, so each phase is one CLK
       period. The two dead times and the two high times are held as rows
       of the clock generator (clock_dead_match and clock_imbalance, within
       5 ns). A3's share is taken as 1/20.
     - Rows clock_imbalance (worst -0.95 ns), clock_dead_match (worst
       -1.23 ns) and clock_phase1_length and clock_phase2_length (2.454 to
       2.481 us) at every corner, schematic, CI. Row chop_offset_duty, CLK
       at 30 % duty, 5 samples at slow_hot, is in signoff/kaoina.toml. Its
       first samples read within 0.01 uV of the 50 % runs (extracted,
       ``signoff sim -j 2 signoff/kaoina.toml chop_offset --corner slow_hot
       --samples 5 --at duty=0.3``).
   * - 23
     - Four switches sit in series with the gates of A1 and A2, so their
       thermal noise adds to binding row 5 in both modes, and their
       resistance with the 1.5 pF gate adds a pole to each loop. A
       unit-ratio switch at A3's inputs (1.68 V at slow_cold) would cost A3
       about 21 deg.
     - Breaks binding rows 5 and 6
     - A3 keeps the unchopped op-amp (tests/test_cells.py). The input
       switches are transmission gates of 4 um PMOS and 2 um NMOS, 2.8 kOhm
       at slow_hot and 1.6 V and 1.6 kOhm at slow_cold.
     - Rows noise and pm_input_p, pm_input_n in the unchopped mode at every
       corner. The noise bench prints the switches' share (15.4 nV/rtHz at
       slow_hot). The rows with phase 2 held (pm_held_input_p and
       pm_held_input_n) take their operating point from a settling
       transient's last point and hold at every corner, 58.4 deg at worst
       (A2, fast_hot, extracted).
   * - 24
     - The budget left out the chopped transient and a fault's rerun, and a
       mirror chopper on the wrong phases inverts the op-amp in the
       unchopped mode as well, so it guards nothing of the chopped mode.
     - Breaks CI's time
     - The planted chopped fault inverts CHOP's gating inside the clock
       generator, and the clock generator's short bench catches it in the
       chopped state. The chopped rows are in signoff/kaoina.toml, from a
       gain and tone bench and an offset bench that start chopping from the
       unchopped operating point and read DC windows of whole chop periods,
       about 156 and 39 CPU-seconds a run on a quiet machine, and the
       1.25 ms transient is ``make chop-tran``, outside CI (design notes,
       "Chopped benches cut to their windows").
     - Fault chop_gating_inverted, caught by row clock_chopping in the CI
       run. ``.ci/run`` prints each configuration's time.
   * - 25
     - The drawn core put 55 to 60 fF of wiring on each delay node of the
       clock generator, several times its designed gate, so inside the
       extracted core the dead times were 96 to 247 ns and differed by -2.8
       to -14.2 ns, outside the 5 ns of clock_dead_match at four corners.
       The rows in CI read 19.5 to 46 ns, because they ran the clock
       generator's schematic.
     - A met row that the drawn circuit breaks
     - Each delay node carries a 34 fF PMOS gate tied to VDD (2.5 um by
       3 um), which stays in inversion over the rise, charged by a PMOS of
       L = 9 um. Both nodes are drawn alike in two short rows of their own,
       with 8.1 and 7.8 fF of wiring. The timing rows are taken from the
       whole front end with the extracted core.
     - Rows clock_dead_min, clock_dead_match, clock_imbalance,
       clock_phase1_length, clock_phase2_length and clock_overlap from
       benches/chop_clock.sp at every corner, extracted: dead times 20.7 to
       51.0 ns, difference 0.71 to 1.27 ns, imbalance 0.11 to 2.16 ns.
   * - 26
     - Lowering CHOP in phase 2 drove P1 and P2B high at once through their
       NAND gates while P2 fell one inverter later, so for a few ns INP,
       FBP and both pair gates were tied together. No bench lowered CHOP
       in phase 2.
     - A glitch at every mode change from phase 2
     - CHOP's fall reaches the phases through the phase request, so the
       branches make the dead time. The output NANDs are gated by a late
       copy of CHOP that falls 60 to 165 ns after it, through two always-on
       long pass devices and a 41 fF gate, and rises within a few ns. In DC
       it equals CHOP, so the operating point is unchanged.
     - Row clock_mode_overlap, the highest min(P1, P2) while
       benches/chop_clock.sp lowers CHOP in the middle of phase 2 and of
       phase 1 and raises it in each: 29 to 49 mV at every corner,
       extracted. Fault chop_gating_inverted, still caught by row
       clock_chopping.
   * - 27
     - The chopped rows ran outside CI, six to eight CPU-hours, and 3 of 150
       offset transients and 2 of 60 drift reruns stopped, so chop_offset
       and chop_drift were not measured.
     - A mode that is not signed off
     - The benches were cut (rows 28 and 29) and the rows moved into
       signoff/kaoina.toml, every corner on the extracted core. The chopped
       offset rows take 10 samples a corner, not 30, to keep CI within its
       time (signoff/pending).
     - Rows chop_gain (39.727 to 39.884 dB), chop_cmrr_20k (75.9 dB at
       worst), chop_offset (-89.0 to +82.6 uV), chop_drift (0.169 uV/C at
       most), chop_offset_duty (-27.4 to +44.3 uV) and chop_supply
       (51.7 uA) met, extracted, from ``signoff sim`` runs of the CI decks
       (README). Row chop_offset_hot misses, -116.5 uV at 3 sigma at the
       conditions of slow_hot, and stands in signoff/pending.
   * - 28
     - Five 1.25 ms chopped runs cost about 30 CPU-minutes each, and the
       offset, drift and duty runs came to 341 to 460 CPU-minutes in all.
     - Breaks CI's time
     - The chopped gain comes from DC windows at plus and minus full scale,
       and the 20 kHz rejection from one tone period in each
       (benches/chop_gain.sp). The offset bench starts chopping from the
       unchopped operating point and reads one chop period 40 us later,
       and the hot corners' offsets are read from the cold corners' reruns
       at 125 C, which repeat those runs exactly. The 1.25 ms run is ``make
       chop-tran``, and the unchopped tran bench runs 1.25 ms instead of
       3 ms. Each cut was measured against the figure it could move
       (design notes, "Chopped benches cut to their windows" and "Shorter
       unchopped transient").
     - ``.ci/run`` prints the CPU time of the whole run and each
       configuration's wall time. The sign-off still costs some 500
       CPU-minutes on this machine, 237 of them in the model bench, so the
       budget stays open in signoff/pending (ci_cpu_budget,
       chop_offset_samples).
   * - 29
     - Five of 210 chopped transients stopped with "timestep too small",
       so with some 220 a landing all of them would finish about once in
       200 landings.
     - CI that fails by chance
     - The stops began in the clock generator's edges, where KLU's reused
       pivot order went singular and a Newton update ran past 1e10 V. The
       chopped decks run KLU with 1 fF from every node to ground, which
       makes every diagonal grow as a failed step is cut (design notes,
       "Stops in the chopped transients").
     - Every chopped transient run since ran to its end: chop_clock and
       chop_gain at every corner, chop_offset without mismatch at typ and
       slow_cold, its 30 typ samples, and the offset rows at 10 samples a
       corner with their reruns (56 transients). That is one full run of the
       rows as CI takes them, not two, and the landing CI is the second.
   * - 30
     - Capacitors of several times 60 fF on the delay nodes would add 0.14
       to 0.25 uA to the clock generator, which drew 1.47 of its 1.5 uA at
       fast_hot, and the choppers' gates add to each phase line.
     - A met row would fail
     - The designed 34 fF sits on a node with 8 fF of wiring instead of 55
       to 60 fF. The clock generator's bench loads each phase line with its
       extracted wiring and couplings and 33 fF of switch gates.
     - Rows clock_supply, 1.29 uA at worst (fast_hot), and clock_edge,
       3.91 ns at worst (slow_hot), schematic with the extracted line loads.
