Design review
=============

The plan was reviewed before design by reading and hand calculation. Each finding below keeps its
failing case, its severity, the fix that is now in the circuit or the benches, and the test or run
that covers it. Findings that later work covers are tied to a row of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - DAC plates moved after the reset was released: with (u, v) = (-0.5, +1) after an output of
       -80 mV one output was kicked by up to 375 mV and the common mode dropped up to 213 mV.
     - serious
     - Reset is split into r1a (decision) and r1b (DAC plates, CS1 and Cg moved with the outputs
       still held at VDD). The enable starts only after r1b.
     - ``int1_step``: full DAC steps that land on +46.9 mV and -46.9 mV from the opposite side,
       ``release_rise_mv`` (largest output rise above VDD after release).
   * - R2
     - Common-mode drop held by open-loop matching: 62.8 mV at tt and 66.9 mV at ff_hot, and a
       negative ISS gives a dead zone.
     - serious
     - c1 = 1/16 (CI1 24 pF), ISS set by construction, and the ``cmservo`` cell, which senses
       the output common mode before e1 ends and trims the speed-branch reference one charge
       packet a cycle (see C3 and C4).
     - ``int1_cm_drop`` row at every corner with five mismatch samples. The runs with the tail at
       +-5 % (tt and ff, 70 C, 1.08 V) were made: the +5 % runs read 82 and 85 mV, recorded in
       the design notes and open in ``modulator:spec:int1_*``.
   * - R3
     - Cold start set the input common mode only through CS1 charge sharing, about 40 cycles.
     - serious
     - Power-on hold in ``clkgen`` for two cycles after a 2 us supply ramp passes 90 %, with
       the inputs of both integrators clamped and the outputs held at VDD. The first
       integrator's clamp releases its inputs above VCMI by about the first drop.
     - ``startup`` row at every corner over 160 cycles (5 cycles at each). It fails when the X
       nodes never settle.
   * - R4
     - 33 dB of open-loop gain at ss_cold gives 2.46 % gain error against a 2.5 % limit.
     - serious
     - Gain fitted by least squares, Vo[n] = p Vo[n-1] + G (CS1/CI1) dV[n] - g X2[n].
     - Unit tests of the fit (p = 0.998, G = 0.975, both orders and polarities, truncated record
       fails). ``int1_gain_error`` row at ss_cold. The run with e1 tripled at ss_cold left 0.25 %
       of gain error against 0.42 % (design notes).
   * - R5
     - The noise budget left out the second integrator (25.4 uV against 25 uV).
     - serious
     - See R11.
     - ``noise`` row prints all four terms and their sum at 70 C.
   * - R6
     - Mid-rail CMOS switches cost more drive power, and the input time constant was 16.5 ns.
     - serious
     - Switch widths chosen for the body effect of SG13G2 at mid-rail (an NMOS of 1 um passes
       12 kOhm at 0.6 V), and the gate load counted in ``power``.
     - ``power`` row at tt. The switch-resistance sweep at ss_cold was made and misses its budget
       (19.1 kOhm on the input path, 19.2 kOhm on the transfer path), recorded in the design
       notes and in ``review_R6_switches`` of the pending list.
   * - R7
     - CI time over its aim (244 to 259 CPU minutes).
     - serious
     - Every bench prints its own CPU time (``cpu_s``).
     - CI log. The ``dc`` deck at ss_cold is timed in the README.
   * - R8
     - The cascode bias node X had no operating point, so the input pair went into triode.
     - serious
     - 0.5 uA into X while enabled, through a long diode to the common source. X also biases
       the lower cascodes, so the input pair keeps about 0.2 V of Vds wherever the input common
       mode sits.
     - ``int1_step`` and ``startup`` print ``pair_vds_v`` at mid-enable, the ``startup`` row holds X.
   * - R9
     - CS2 delivered no charge, or common-mode charge that pulled the second integrator's inputs
       toward 0 V.
     - serious
     - The two CS2 bottom plates are shorted by a PMOS switch for the transfer.
     - ``int2_step`` prints ``gain`` (transferred step against CS2/CI2 times the input), and
       ``dc_error_tt`` depends on it.
   * - R10
     - Cg gave g = 0, or +g when wired to the same side.
     - serious
     - Cg samples x2 in p1 against VCMI, and in p2 its bottom plates are shorted and its top
       plates go to the inputs, so it delivers -g x2.
     - ``int1_step`` holds x2 at +60 mV and then -60 mV and prints ``g_fit``.
   * - R11
     - With c1 = 1/20 the second integrator added 15.4 uV at the input.
     - serious
     - c1 = 1/16, CS2 1.0 pF and CI2 2.0 pF.
     - ``noise`` row.
   * - R12
     - Loads joining at release kicked the outputs by about 10 mV.
     - minor
     - Cx1 and CS2 join the first integrator's outputs at the start of p2 (r1a and r1b), Cx2 and
       Cg join the second integrator's outputs in r2, while the outputs are held at VDD.
     - ``int1_step`` ``release_rise_mv``.
   * - S1
     - The settling bench had no true final value: with the real clock generator the output
       freezes when e1 ends, so a held value after the transfer gives nearly zero error however
       slow the amplifier is (tau of 20 ns instead of 11 ns still reads about 0 %).
     - serious
     - Two of the measured steps run with CLK low stretched by 200 ns (more than 8 tau). The
       final value comes from the stretched enable, and the error compares it with the output
       at the normal end of e1.
     - ``int1_step`` with ``--stretched 2``, and the unit tests of the settling measurement (known
       exponential, both orders of the worst pick, truncated record fails). ``int2_step`` does the
       same for its overshoot.
   * - C1
     - The tail starts before the speed branches. At ss_cold both outputs of the first integrator
       fall 95 to 130 mV in the first 5 ns of e1, and the drop reads 109 to 186 mV.
     - serious
     - The branch and X currents run into a dump node (a diode near the cascode node's
       0.55 V) through the whole reset, the tail runs from r1b with the outputs still held, and
       the reset and the dump end together just after the branches enter the cascode nodes.
     - ``int1_step`` prints ``start_transient_mv`` (drop over the first 10 ns of e1 less half
       the differential change), with unit tests of the measurement. Two samples a corner gave
       3.9 to 5.4 mV at tt and ff_hot and 56 to 62 mV at ss_cold, where the servo trims the wrong
       way (``modulator:spec:int1_*`` in the pending list).
   * - C2
     - The enable ends before the output is sampled. At tt the held outputs fall 40 to 85 mV
       within 10 ns of the fall of e1, when P2 and P2D open the top-plate and CS2 switches.
     - serious
     - The clock generator ends p2 in the order P2, P2D, E1, P1 (and p1 as P1, P1D, E2, P2),
       with at least 0.8 ns between the edges at every corner. The summing node's top plates
       stay on VCM except in r1a, so Cx1 moves no charge onto the held outputs in p1. The step
       figures are read 7 ns before e1 ends, before P2 falls.
     - ``int1_step`` prints ``held_change_mv`` (largest change of the held difference from the
       end of e1 to the next reset), with unit tests. Two samples a corner gave 10 to 12 mV at
       tt and ff_hot and 37 mV at ss_cold.
   * - C3
     - The servo decides on the end-of-enable drop of C2 and on a follower offset of 25 mV, and
       trims ISS to its floor (-0.07 to 1.14 uA over five tt samples).
     - serious
     - The ``cmservo`` cell senses the output common mode through two 95 fF capacitors, decides
       on the fall of P2 while e1 is on, and steps a trim store by charge packets. Its
       PMOS-input comparator has no headroom at ss_cold, where its inputs sit near 0.6 V on
       1.08 V, and it trims the wrong way there.
     - ``int1_step`` prints ``iss_ua`` and ``trim_v`` at every corner and sample.
   * - C4
     - ISS is the difference of currents 28 times larger, and the second integrator's branch
       reference is a 4.3 um device of four fingers against 1 um fingers. At ss_cold that
       integrator makes no measurable step.
     - serious
     - Every mirror that sets ISS copies one 4u/2u tail finger or one 2u/2u branch finger, and
       the drain of every NMOS reference is held at the amplifier's common source by an
       input-pair finger. The second integrator has a fixed ISS (2.4 uA at tt in ``int2_step``).
     - ``int1_step`` and ``int2_step`` print ``iss_ua``. The R2 runs are still open
       (``review_R2_runs``).
   * - C5
     - The noise fixture biases the first amplifier from a fixed 1.25 uA, which at ff_hot leaves
       ISS below zero and gm1 at 1 uS, so the row reads 19.4 uV as met.
     - serious
     - The fixture uses the bias cell, and an ideal loop sinks the trim from the first
       amplifier's branch reference until it draws the 1.47 uA of ISS that the servo settles to.
       It prints no noise figure when gm1 or gm2 is under its budget (300 and 60 uS at 0 C,
       scaled by 273 K/T).
     - ``noise`` row, which prints ``iss1_ua``, ``gm1_us`` and ``gm2_us`` at every corner
       (256 to 273 uS and 74 to 77 uS at 70 C).
   * - C6
     - Pins of a few femtofarads behind an ideal source or 100 Ohm stopped six of thirty runs.
     - serious
     - Every bench pin carries its pin and wire capacitance (1 pF on IBIAS, 0.2 pF on CLK,
       VREFP, VREFN, INP and INN). Pin capacitance alone did not stop the failures, see the
       design notes on solver settings.
     - Every run of every bench at every corner, in the sign-off run. A stopped run fails its row.
       In the last clean-clone sign-off 28 of 30 runs finished, and the ``dc`` runs at +0.25 FS
       stopped at tt and ss_cold (``modulator:spec:dc_error_tt`` in the pending list).
   * - C7
     - The 160-cycle deck took 32 to 62 CPU minutes at ss_cold.
     - serious
     - Integration method and tolerances chosen per deck, and a clock generator with about half
       the devices (224 to 120 MOS). Not met yet: every faster setting stopped some long runs,
       so the ``dc`` deck keeps Gear with reltol 1e-4 and its completed runs take 1468 to 1503 s
       of CPU. The budget stands in ``signoff/pending``.
     - Each bench prints ``cpu_s``, and the README lists the slowest runs.
   * - C8
     - Wire estimates were drawn as MIM capacitors, which a drawn layout cannot match.
     - minor
     - Wire estimates are plain capacitors named ``CWIRE*``.
     - LVS of the drawn first integrator in ``signoff/int1.toml``, whose schematic carries no
       wire estimates now that the extraction supplies them.
   * - C9
     - The leaf schematics were written by a script from SPICE copies.
     - serious
     - Every leaf (``dynamp``, ``cmservo``, ``bias``, ``sumnet``, ``comparator``, ``clkgen``) is
       drawn in xschem as its source. ``int1`` and ``int2`` are hand-written SPICE above their leaves. The
       schematic writer and the SPICE copies of the leaves are removed.
     - The netgen comparison of each drawn schematic with the netlist it replaced, recorded in
       the design notes.
   * - T1
     - The drop is a sum: with a 40 mV ISS term the largest state reads 51 to 53 mV before the
       servo's step and offset.
     - serious
     - The servo holds a 33 mV drop, and its comparator offset is 0.95 mV (one sigma, ten
       samples in the cell's own bench).
     - ``int1_cm_drop`` after landings on +52, -52 and +52 mV from runs of small states, which the
       step stimulus now contains.
   * - T2
     - A branch that runs into a held cascode node precharges it, and the idle output rejoins 20 to
       40 ns late with 4 to 13 % overshoot.
     - serious
     - Branches steered into a dump node until the enable (see C1).
     - ``int1_overshoot`` at every corner and sample (under 1 % in two samples a corner).
   * - T3
     - A servo that starts from one end needs about 17 cycles.
     - serious
     - The trim store sits on VCMI during the hold and the first enable after it, and the five
       cycles after that take packets of 16, 8, 4, 2 and 1 units.
     - ``startup`` row.
   * - T4
     - Seven 160-cycle runs at 12 minutes each leave about 4.5 s of CPU a cycle.
     - serious
     - The ``dc`` deck is timed at ss_cold, and again on the extracted first integrator before
       its layout key goes in.
     - ``cpu_s`` of the ``dc`` runs in the CI log and the README. The extracted first integrator
       made ``int1_step`` 37 % slower, and its layout key waits for the ``dc`` timing.
   * - L1
     - Found in the working circuit: the summing node was precharged to VCMI (0.32 V at tt,
       0.12 to 0.15 V at ff_hot), where the comparator decided after r1a, so the DAC used the
       previous decision and the loop ran in blocks of equal bits.
     - serious
     - The summing node is precharged to VREFP, and the comparator's bench does the same.
     - ``comparator`` bench at the three corners and both crossings (decisions in 2.4 to
       4.6 ns), ``startup`` and ``dc_error_tt`` rows.
   * - L2
     - Found in the working circuit: judged over 160 cycles, start-up read 52 cycles at tt and 44
       at ff_hot.
     - serious
     - Wider input clamp, servo search after the second enable, transfer PMOS widened from 8u
       to 32u for the lower input level at ss_cold.
     - ``startup`` row on a 160-cycle run, ``int1_settling`` at ss_cold.
