Design notes
============

Each entry records a failure met while the schematic was brought up at tt, its cause and the fix
now in the circuit. The figures come from schematic runs of the blocks named.

Amplifier and first integrator
------------------------------

Tail current 50 % high
   The 28 uA tail was first one 56 um device of eight fingers mirrored from a 2 um diode, and it
   carried 43 uA. Narrow-width effects make a 2 um finger and a 7 um finger different devices.
   Every mirror now repeats the finger of its reference (the tail is 28 fingers of 2 um).

Speed branches at five times instead of ten
   A branch of five 2 um fingers against a 2 um reference gave 6.5 uA. The branch is now ten
   fingers of the 1 um reference.

Input pair conductance took a third of the signal current
   At 14 uA and 0.13 to 0.33 V of Vds the bare NMOS pair has about 15 uS of output conductance,
   which is as large as the 14 uS of the cascode carrying ISS/2. Only 57 to 68 % of the pair's
   current reached the outputs, so tau was 18 to 20 ns instead of 11 ns. Drain-induced barrier
   lowering in this process keeps the Early voltage near 1.7 V even at L = 4 um, so a longer pair
   could not fix it. Lower cascodes between the pair and the speed-branch nodes raise the
   effective transconductance to about 290 uS.

Lower cascodes on a fixed gate put the pair in triode
   With the lower cascode gate on a bias from ``bias`` (0.95 V), the pair kept 0.3 V of Vds only
   while the input common mode sat at its design value, and 0.04 to 0.1 V when it moved up.
   The lower cascodes now share the dynamic bias node X, which sits a long-diode Vgs above the
   common source and follows it.

Enable kicks drove ISS negative
   With the branch switches on the PMOS source side, every enable pulled VBA down 29 mV through
   Cgs, the branch current rose 50 % and the net tail current went negative, so the outputs did
   not move at all (the dead zone of finding R2). The switches now sit on the drain side, VBA has
   1 pF, and 20 fF from E1 to VBA cancels most of the remaining kick. The X current switch was
   moved to the drain side for the same reason.

Mid-rail NMOS switches did not conduct
   The body effect of SG13G2 is large: a 1 um NMOS switch passes 1.4 kOhm at 0.3 V, 12 kOhm at
   0.6 V and almost nothing at 0.75 V. The hold switch therefore let the supply ramp lift the
   integrator inputs to 1.0 V through CI1, where the input pair had no headroom. VCMI was lowered
   to 0.49 V, the hold became a CMOS switch to a local diode clamp that sinks the ramp current,
   and the input switches became wide CMOS pairs.

VCMI could not sink the ramp current
   Through 24 pF per side a 2 us supply ramp injects about 30 uA into the hold path, and the
   VCMI replica (1 uA) was pushed to 1.06 V. The local clamp in each integrator takes that current.

Mirror drain voltage
   The fixed part of the speed-branch reference sat at a 0.65 V drain while its diode sat at
   0.27 V, and gave 1.31 uA instead of 1 uA. The reference is now a single trim device whose gate
   the servo sets, so its absolute value no longer matters.

Proportional servo too weak for mismatch
   The first servo low-passed the sensed common mode and steered a differential pair into the
   speed-branch reference. Its loop gain was about 2, and five mismatch samples at tt gave
   CM drops of 37 to 104 mV and two samples with a negative ISS (gain error 7 to 8.5 %).
   The servo is now integrating: a comparator decides in r2 whether the sensed drop exceeds its
   target, and a 5 fF packet moves the 2 pF trim gate up or down each cycle.

Servo followed the mean output
   With the average of the two outputs as its sense, the servo held the mean drop at its
   target, but that drop also holds half of the differential state and an early-enable
   transient of about 10 mV. In a walk with states up to 47 mV, ISS then settled at about zero
   and the integrator showed a dead zone (gain 0.37 to 0.78 over four mismatch samples, with the
   drop at 34 to 37 mV). The servo now senses the higher output through an NMOS follower pair,
   which falls only by the ISS term and the transient.

Servo reference kicked by the switched capacitors
   The sense node was reset to VCMI and compared with a tap 24 mV below it, but every top-plate
   switch dumps charge into VCMI, which moved by up to 0.2 V at the edges where the servo
   decides. The servo now has its own quiet references, VSH and VSL, from a separate replica
   branch in ``bias``.

Servo comparator latch and kickback
   The first integrating servo reused the modulator's comparator cell. Its latches power up
   in a balanced state, and the 160-cycle runs then stopped with ``timestep too small`` soon
   after the clock started; without that instance the same deck ran through. It was replaced
   by a latchless StrongARM clocked by p1, which holds its decision for the whole phase that
   also carries the charge packet. The sense node (100 fF) and the low-impedance reference
   then took different kickback from the comparator, about 25 mV of systematic error, so the
   reference is now a second 100 fF node reset to VSL in the same phase.

Follower pair offset
   The NMOS follower pair shares its 0.3 uA between both followers while the outputs are
   equal, at reset, and passes it all through one follower once the outputs part. In weak
   inversion that adds n UT ln 2, about 25 mV, to the sensed drop, which drove ISS to zero.
   The target between VSH and VSL was raised from 24 to 37 mV to absorb it. The error depends on
   the differential state, so the drop the servo settles to still moves with the signal.

Servo range bounded
   With the follower offset and the early-enable transient both in the sensed drop, the servo
   still raised the speed-branch current until ISS reached zero, and five mismatch samples at
   tt showed the dead zone again. The trim now adds at most 0.1 uA to a fixed 1.25 uA
   reference, so ISS stays between about 0.6 and 2.6 uA at tt whatever the servo decides.
   This is a first-cut bound: the servo itself still needs a sense without the follower
   offset before it can hold the drop at its target over corners and mismatch.

Reset switch too small
   With 2 um reset switches the outputs were still 19 mV above VDD when e1 started, because the
   DAC charge moved through CI1 in r1b. 6 um switches bring them within 10 mV.

Corner and mismatch runs (open)
   The first sign-off run over the corners showed the first integrator in its dead zone in
   three of five tt mismatch samples and at ss_cold (settling 24 to 57 %, drop up to 186 mV).
   The cause is the servo sense, whose follower offset depends on the signal, together with a
   trim bounded for tt. A sense without that offset is the fix still to make. The second
   integrator has a fixed ISS and made no measurable step at ss_cold; it needs the same servo or
   more margin. Start-up took 16 cycles at tt and ff_hot because the first integrator's X node
   follows the trim while the servo ramps; starting the trim at its settled level during the
   hold is the fix to try. These rows stand in ``signoff/pending``.

   In the sign-off run after the pin capacitance and the drawn schematics, ISS read -0.16 to
   0.10 uA in all fifteen step runs, so every tt sample now shows the dead zone in its gain
   (8 to 53 % low) while it still settles to 0.055 to 0.093 %. The servo keeps driving ISS to
   near zero, which is the fault that the ``cmservo`` cell is to remove.

   To check that it is the servo and not the window, the fixed branch reference (XM31) was
   narrowed from 1.9 to 1.8 um, which lowers the branch current by about 1.3 uA and should raise
   the whole ISS window by as much. In ``int1_step`` runs of two samples at each corner, ISS still
   read -0.11 to -0.08 uA at tt, 0.09 to 0.16 uA at ss_cold and -0.21 to -0.14 uA at ff_hot, with
   the same dead-zone gain. The servo drives ISS to near zero wherever its window sits, so the
   reference was left at 1.9 um.

ISS set by construction
   Every mirror that sets ISS now copies one of two fingers, a 4u/2u NMOS tail finger and a
   2u/2u PMOS branch finger, at 1 uA a finger. The tail reference in ``bias`` takes the bench
   current through one input-pair finger on VSL into one tail finger, so its drain sits at the
   amplifier's common source and the tail (28 fingers) sees the same drain voltage. The same
   pair-finger cascode holds the drain of every copy (4 uA of branch reference, the VBX and VBA2
   references). A copy without it had carried 1.34 uA instead of 1 uA at a 0.69 V drain, and the
   tail 8.6 % less than its reference at its 0.18 V drain. The branches are 12 fingers each from
   a four-finger diode, and the X current is two fingers of the four-finger VBX diode (0.5 uA).
   With no trim the DC operating point gives 3.24 uA of ISS at tt. Twelve mismatch samples of an
   earlier cut with the same fingers gave a spread of 0.43 uA (one sigma).

Tail line kicked by the tail's own drain
   The tail's drain falls to 0 V whenever the tail switch is open and returns to its operating
   level at every enable. A 224u/4u tail coupled that swing into its gate line and lifted it by
   15 to 17 mV at every corner, 40 to 60 % more tail current, and a kick bench showed the charge
   growing with the tail's area. The tail is now 28 fingers of 4u/2u, the IBIAS line carries
   3 pF, and 30 fF from the complement of the tail enable takes the charge back. The residual
   kick is -0.6 to +0.5 mV over the three corners.

Branch drains kicked VBA
   Each speed branch leaves triode when its drain is connected, and its channel charge moved
   VBA by 25 to 40 mV with 4u/4u fingers. The fingers are 2u/2u, VBA has 2 pF and 50 fF from P2
   takes back the kicks at both ends of p2 (within 5 mV at tt).

Tail on from r1b
   With the tail switch closing at the start of e1, the common source collapsed onto the tail's
   discharged drain, the pair drew over 100 uA for a nanosecond and both outputs fell 100 to
   125 mV at ss_cold. The tail switch now closes at the start of r1b, while the reset still
   holds the outputs at VDD, so the common source and the tail are settled when the outputs are
   released. The branches and the X current run into the dump node through the whole reset.

Pair in triode at ss_cold
   While the tail runs in r1b, the cascodes carry the whole pair current, and X (0.3u/40u diode,
   0.25 uA) sat only 0.55 V above the common source. The pair had 20 to 30 mV of Vds at
   ss_cold. The X current is 0.5 uA and the diode 0.3u/60u, which keeps 0.13 V at ss_cold.

Servo comparator without headroom at ss_cold
   The servo's levels VSH and VSL first sat near VCMI, 0.6 V at ss_cold. Its PMOS-input
   comparator then had no headroom on 1.08 V and trimmed the wrong way, which left ISS at 4 to
   5 uA and a drop of 123 to 134 mV. VSL is now a single diode (about 0.3 V), and the hold
   presets the trim store from a separate pin on VCMI. At ss_cold ISS then fell to 2.6 to
   2.7 uA and the drop to 100 to 105 mV, but the trim still ends below its preset while the drop
   stays above the target, so the servo still loses decisions there. A rerun of one ss_cold
   sample with the servo's nodes saved shows why. The first two enables after the hold still
   leave both outputs at VDD, because the bias lines have not settled from the supply ramp at
   that corner, so the first two search decisions read no drop and take the large packets the
   wrong way. The later decisions are all right, but single steps of about 3 mV on the trim
   store do not make up the loss within the bench. A longer hold or a bias that settles within
   the ramp is the fix to try. For a while the pair fingers of the bias references sat on VSL, a quieter node than
   VCMI, but with VSL at one diode they are back on VCMI, which moved the step figures by less
   than their limits at tt and ff_hot.

Output reset released before the branches
   The clock generator raises RST1B about 1 ns before E1 at tt and 1.7 ns at ss_cold, so the
   outputs were released while the branches still ran into the dump, and the tail drew on the
   outputs alone. The output reset and the dump now end together on RST1B and DMP1B, just after
   the branches have entered the cascode nodes.

Top-plate switches off at ss_cold
   The output reset lifts the inputs by the previous drop through CI1, to 0.65 V at ss_cold,
   where the NMOS transfer switch with its gate at 1.08 V does not conduct. CS1 then moved its
   charge only as the inputs came down during e1, which read as a start transient of 85 to
   95 mV and a gain 75 to 87 % low. The CS1 and Cg top-plate switches are now CMOS.

Input common mode follows the drop
   The output reset lifts the inputs by the previous drop, the common source follows, and the
   tail carries more current at the higher drain voltage. A larger drop therefore raises ISS,
   a loop gain of about 0.6 at tt, so ISS in the step runs read 2.5 times the DC figure before
   the servo. The servo absorbs it.

Summing node reset kicked the held outputs
   The summing node's top plates were reset to VCM only in p1, while Cx1 rejoined the held first
   integrator outputs, and the held difference moved by 40 to 57 mV after e1 ended. The top
   plates are now held at VCM except during r1a, so Cx1 moves no charge when it rejoins. The
   held change fell to 9 to 16 mV at tt and ff_hot.

Step figures read after the top plates opened
   With P2 and P2D now opening before e1 ends, the value 0.5 ns before the end of e1 already
   carries their charge, and ff_hot read 17 % settling error and 20 % gain error on steps that
   had settled to 0.04 %. The step figures are read 7 ns before the end of the enable, before P2
   falls at every corner (P2 leads the end of e1 by 2.6 to 5.6 ns).

Second integrator at ss_cold
   In the clean-clone sign-off ``int2_step`` gave at ss_cold a gain 43 % low and 19 % settling
   error, against 1.5 to 1.8 % and 1.6 to 1.8 % at tt and ff_hot. Its top-plate switches to VCMI
   and to its inputs were NMOS only, as the first integrator's had been. They are now CMOS
   (PMOS 4u/0.13u on P1B and P2B, two more ports of ``int2``). A design run of ``int2_step``
   without mismatch then gave at ss_cold a gain error of 6.2 % and 6.2 % settling error, and at
   tt and ff_hot 1.6 and 1.8 %, with the overshoot row met at every corner (0 to 0.08 %). No row
   judges the gain or the settling of the second integrator.

Input common mode after the hold
   With the comparator repaired, the ``startup`` bench settled in 7 cycles at tt and ff_hot but
   took 11 at ss_cold, where the input common mode crept up by about 1 mV a cycle for 30 cycles.
   The hold releases the inputs at the clamp level with the outputs at VDD, but in steady state
   CS1 holds the inputs near VCMI when P2 falls, with the outputs a drop below VDD. The first
   enable therefore pulled the inputs 60 mV under their settled level at ss_cold, and only the
   charge that CS1 shares each cycle (about a seventeenth) brought them back. The clamp's two
   stacked diodes (XM37, XM38) were halved to 24u/1u, which raises the level they release by
   about the first drop, and ``startup`` then gave 5 cycles at tt, ss_cold and ff_hot (design
   runs without mismatch).

Common-mode servo
   The ``cmservo`` cell senses the output common mode through two 95 fF capacitors reset to VSH
   during r1a, compares it on the fall of P2 with a matched node reset to VSL, and moves a 1 pF
   trim store by one charge packet in p1. During the hold the store sits on VSL (ISS near
   1.5 uA at tt), and the five cycles after the hold take packets of 16, 8, 4, 2 and 1 units.
   Its comparator offset is 0.95 mV (one sigma, ten samples) and its threshold 33.0 mV of drop
   in its own bench at tt. VSH - VSL became 27 mV (R1 52 um), and both nodes carry 2 pF. In
   ``int1_step`` (two samples a corner) it settled ISS at 1.27 to 1.37 uA at tt and 1.41 to
   1.58 uA at ff_hot, with drops of 42 to 47 mV.

Start-up walk at tt and ff_hot
   Judged over 160 cycles instead of 40, the ``startup`` deck read 52 cycles at tt and 44 at
   ff_hot, and 5 at ss_cold (design runs on the schematic without mismatch). After cycle 5 X1
   fell by 23 mV at tt and 30 mV at ff_hot, and the trim store walked for 25 to 50 cycles after
   its search. The 40-cycle deck had read 5 cycles at every corner, because the last five
   samples that set its settled value lay in the middle of that walk.

   Two faults caused the walk. The clamp (XM37 and XM38 at 24u/1u) released the inputs 44 mV
   (tt) and 48 mV (ff_hot) above the level they settle to at the start of an enable, and 20 mV
   above it at ss_cold. Only CS1's charge sharing restores the input common mode, about a
   seventeenth of the error a cycle, and the tail, whose drain sits near 0.15 V at ff_hot, draws
   more current as the common source rises, which lengthens the decay to 40 to 80 cycles. X
   follows the common source. In diagnostic runs at ff_hot (80 cycles) with the clamp replaced
   by a source at VCMI plus 20, 45 and 70 mV, the row read 5, 36 and 44 cycles.

   The servo's search also started one enable too early. In the first enable after the hold X
   is still near 0.6 V, and the outputs fell by 12 mV at tt and not at all at ss_cold, so the
   16-unit step went down at those corners. The search then ended near 0.51 V at every corner,
   against settled trims of 0.61 V (tt), 0.57 V (ff_hot) and more than 0.73 V (ss_cold), and the
   single steps that followed moved the drop and, through the reset, the input common mode.
   With the store preset to 0.57 V at ff_hot and the clamp unchanged, the row still read 28
   cycles, so the clamp level is the larger fault.

   The servo now has a delay stage in front of stage 0 (M72 to M79), and its store stays on VPRE
   until select0 falls (M80 loads a one during the hold), so the 16-unit step follows the
   second enable. The clamp diodes are 36u/1u, which releases the inputs about 30 mV lower. The
   160-cycle deck then read 5 cycles at ff_hot, with X1 within 7 mV of its settled value from
   cycle 5 on. With the clamp unchanged and the servo's store preset from a replica, it read 38
   cycles at tt and 30 at ff_hot.

   A preset from a replica of the trim device was tried to centre the search. At 0.5 uA the
   replica charged the store to only 0.26 to 0.46 V by the end of the preset, against about
   0.62 V. At 2 uA the servo reached its target within the step bench, ISS fell to 0.74 uA at
   ff_hot (sample 2) and the settling error read 0.21 %. The preset stays on VCMI, so at ff_hot
   the search still ends about 65 mV below the settled trim, and single steps take about 25
   cycles to reach it.

   The step bench reads its landings about 30 cycles after the hold. With the inputs released
   at their settled level, ISS at ss_cold is lower there and the settling error rises (samples
   1 and 2 in design runs: 1.11 and 1.00 %, against 0.62 and 0.57 % before). The clamp alone
   gives 1.04 % on sample 1, the delay stage alone 0.67 %. At ff_hot the same two samples read
   0.031 and 0.018 % (0.038 and 0.021 % before), and the drop falls from 47 and 50 mV to 33 and
   36 mV.

   In the clean-clone sign-off that followed, the 160-cycle ``startup`` runs at tt and ss_cold
   stopped with ``timestep too small`` at 11.67 and 24.37 us, at the same instants as the
   design runs of the same circuit, and ff_hot read 5 cycles. With a 0.1 fF shunt on every node,
   as in the step decks, the next clean-clone sign-off finished all three runs and read 5 cycles
   at each. At ss_cold the input common mode at mid-enable then alternated with the loop's state by
   24 mV, which the start-up measurement took for a node that never settles, so it is now logged
   with its spread and no longer judged. Only the X nodes make the row.

Transfer switch at ss_cold
   After the clamp change above, ``int1_step`` at ss_cold read 0.68 to 1.14 % settling and 84
   to 103 mV of drop (five samples, schematic), against 0.37 to 0.71 % before. In a rerun of
   sample 1 with the inputs saved, the inputs sat 20 to 25 mV lower through the stretched
   landing than with the old clamp (0.607 against 0.631 V 10 ns into the enable), and the
   differential charge still crossing the transfer switches 7 ns before the normal end of the
   enable was 0.84 mV against 0.44 mV. At about 0.6 V and ss_cold the NMOS of each transfer
   switch is off, so the 8u PMOS (gate at 0 V, body at VDD) carries the charge, and its
   resistance rises steeply as the inputs fall. The old clamp had released the inputs above
   their settled level, and the step bench reads its landings within 20 cycles of the hold,
   before that excess has decayed, so the old figures were taken on inputs that the loop does
   not keep: the 160-cycle ``startup`` run at ss_cold reads the settled input common mode at
   0.60 V at mid-enable, below both.

   The transfer PMOS (XM58, XM59) is now 32u in four fingers. An operating-point reading of one
   switch at ss and 0 C (no mismatch) gives 3.7 kOhm at 0.55 V and 1.4 kOhm at 0.6 V, against
   9.3 and 5.4 kOhm with the 8u PMOS. Design runs of sample 1 at ss_cold with the PMOS at 16u,
   24u, 32u and 48u read 0.32, 0.21, 0.15 and 0.12 % settling and 67.5, 57.9, 54.4 and 53.2 mV
   of drop, and with 24u and the NMOS doubled 0.17 % and 56.3 mV, so beyond 32u the switch is
   no longer the main term. With 32u the five ss_cold samples read 0.099 to 0.22 % and 54.4 to
   70.9 mV, with start transients of 8.5 to 12.1 mV instead of 43 to 48 mV. The larger gate
   adds about 70 fF to P2B, which is under the 200 fF that the ``clkgen`` bench loads it with,
   and e1 still ends 2.5 ns after P2 falls at ss_cold (2.6 ns before). At tt and ff_hot the
   finished runs still meet both limits (0.015 to 0.082 % and 35.9 to 47.8 mV). The ff_hot run
   of sample 2 now stops with ``timestep too small`` at 6.66 us, at the same instant in two
   runs, and the tt run of sample 1, which stopped before, finishes. The extracted first
   integrator at ss_cold (no mismatch) reads 0.48 % settling, 75.8 mV and a gain error of
   0.11 %, against 1.02 %, 97.3 mV and 0.50 % with the 8u PMOS.

   In the clean-clone sign-off that followed, the planted DAC-reference fault of
   ``signoff/int1.toml`` was not judged: its faulted ``int1_step`` run at ss_cold stopped with
   ``timestep too small`` at 7.96 us, so no row went from pass to fail and that configuration
   read SIGNOFF FAIL. The stop was numerical, in a circuit the fault changes; the step decks now
   run at reltol 1e-4 (see "Step decks at reltol 1e-4" under Benches), and the faulted run
   finishes.

Start transient at ss_cold (open)
   At ss_cold the start transient reads 13 to 18 mV on small states and 59 to 67 mV on the
   landings on +-52 mV, where both outputs fall together in the first 10 ns instead of one.
   With ISS held near 2.6 uA by the servo fault above, the drop reads 66 to 75 mV on small
   states and 100 to 126 mV on the landings.

   A later ``int1_step`` run at ss_cold (sample 1, trim store saved every 40 ns) shows the search
   itself going wrong as well. The first packet moved the store by 23 mV, as 16 units should, but
   the second moved it by 1 mV instead of about 11 mV, and the later ones by 2 to 5 mV. Each
   packet first kicks the store by 10 to 25 mV and then settles back over about 150 ns, which
   suggests that at ss_cold the packet capacitor shares its charge with the store through its
   0.3u switches before its own level has settled. The packet circuit at ss_cold is the next
   thing to mend in the servo.

Clock generator
---------------

Hold counter lost its count without a clock
   The benches start the clock 50 ns after the 2 us supply ramp. The dynamic shift register of
   the power-on hold leaked while the clock stood still, and HOLD fell 1.8 us into the ramp. Its
   four stages now have weak keepers, the single pass devices became transmission gates (an
   NMOS alone passed 0.4 V at ss_cold, which counted one cycle), and the last keeper takes an
   internal copy of HOLD, because the loaded HOLD line took a kick from the servo and the keeper
   then turned it over. The hold ends at the second clock edge at all five corners.

Step stimulus ramped its clock
   The step benches' clock source rose linearly from 0 V to VDD over the first 2 us, because its
   list of points started only at the first edge, and the hold counted that ramp as an edge.
   The stimulus now holds CLK low until the first edge.

Enable ended before the top plates opened
   E1 fell on the clock edge, before P2 and P2D, so the top-plate and CS2 switches released
   their charge onto outputs that nothing held. A third RC section behind P2D now ends E1, and
   only then may p1 start, and the same holds for E2 at the end of p1. In the generator's own
   bench E1 falls 0.90 to 1.77 ns after P2D and P1 rises 0.82 to 1.10 ns after E1 over the
   three corners. The same rework removed the two kit flip-flops of the hold counter, the clock
   buffer and the parallel inverter pairs (224 MOS before, 120 now).

Kit delay cells too short and too costly
   A ``dlygate4sd1`` gave only 0.04 ns of P1D lag, and a ``dlygate4sd3`` switches about 30 fF.
   Small rppd RC sections read by weak inverters replaced them.

Slow ramps cost power
   Each RC timer drew 0.63 uW, mostly short-circuit current while its ramp recovered. A PMOS
   that snaps the ramp back at the end of the phase cut it to 0.35 uW.

Power-on detector tail
   The detector RC was still charging 0.6 us after the ramp and added 0.4 uW. A PMOS now ties the
   node to VDD once HOLD falls.

Power-on detector spread
   With a balanced sense inverter the release ranged from 1.35 us (ff_hot) to 2.16 us (ss_cold),
   which gave holds of one and three cycles. A PMOS-heavy sense inverter moves against the RC
   corner and brings the three corners to 1.70 to 1.86 us. Mixed corners (tt with wcs passives,
   tt at 1.08 V) still move the release between 1.09 and 2.23 us and are not closed.

Comparator and summing network
------------------------------

Shorting switches pulled the summing node down by 340 mV
   The floating plate network has only tens of fF to ground, so the r1a switch charge moved its
   common mode from 0.63 to 0.28 V. Smaller shorting switches with half-size dummies fixed it.

Decision on the settling transient
   The StrongARM resolved in 0.5 ns, before the bottom-plate short had settled, and inputs of
   mixed sign came out wrong. Three delay cells now delay its clock by 1.2 ns at tt.

Hysteresis from the latch load
   A NAND latch straight on the StrongARM outputs loaded them by state, and inputs of 2 mV
   repeated the previous decision. Two equal inverters with a low trip point now drive a NOR
   latch.

Decisions after r1a, so the loop ran a cycle late
   At tt and ff_hot the modulator did not toggle around a zero or DC input. Its bitstream ran in
   blocks of 6 to 37 equal bits, the first integrator swung to +-300 mV, ten times its design
   range, and its X node followed the input common mode over 80 to 170 mV, which the start-up
   row read as "never settles". Only ss_cold gave a normal bitstream. The summing network's top
   plates were precharged to VCMI, and the summing node then sat at 0.32 V at tt and 0.12 to
   0.15 V at ff_hot, where the comparator's NMOS pair barely conducts. Its latch split 4 to
   10 ns after the delayed clock at tt and 7 to 9 ns at ff_hot, so D often changed after r1a
   had closed the decision latch and the DAC used the previous decision. A loop model with one
   cycle of extra delay and clipped states gives the same blocks of equal bits. The comparator's
   bench had hidden it, because it precharged the summing node from its own 0.6 V source.

   The summing node is now precharged to VREFP (VCM + 0.25 V), a low-impedance node at which the
   pair is well on at every corner, and the comparator's bench uses the same. Its decision then
   takes 2.4 to 4.6 ns at the three corners and at both crossings (against 4.4 to 8.6 ns on
   VCMI), with no wrong decision. VREFP takes the top plates' common-mode charge at the start of
   r1b, which is a few tens of fC through the reference pin. The ``startup`` bench then gave 7
   cycles at tt and ff_hot, where it had never settled.

Corner crossings
----------------

Each small block's bench ran once, outside CI, at the three sign-off corners and at two
crossings: X1 (ss, 0 C, 1.08 V, passives bcs) and X2 (ff, 70 C, 1.08 V, passives wcs). The runs
went through ``signoff sim`` on a configuration that defines these five corners, one thread
each. None stopped.

.. list-table::
   :header-rows: 1

   * - Block
     - tt
     - ss_cold
     - ff_hot
     - X1
     - X2
   * - ``clkgen`` timing
     - met
     - met
     - met
     - met
     - hold of 3 cycles
   * - ``comparator``, summing node on VREFP
     - met, 3.0 ns
     - met, 4.5 ns
     - met, 2.4 ns
     - met, 4.6 ns
     - met, 3.2 ns
   * - ``comparator``, summing node on VCMI
     - met, 4.4 ns
     - met, 4.8 ns
     - 5 errors
     - met, 4.8 ns
     - met, 8.2 ns
   * - ``cmservo`` offset, one sigma (1.5 mV)
     - 1.37 mV
     - 1.20 mV
     - 2.65 mV
     - 1.31 mV
     - 2.00 mV
   * - ``bias`` VSH - VSL (27 to 31 mV)
     - 27.9 mV
     - 30.0 mV
     - 25.9 mV
     - 24.6 mV
     - 31.25 mV
   * - ``bias`` settled after the supply (cycles)
     - 7.5
     - 13.3
     - 4.4
     - 10.8
     - 6.9
   * - input switch path (10 kOhm)
     - met
     - 19.1 kOhm
     - met
     - 19.1 kOhm
     - met
   * - transfer path (2.2 kOhm)
     - 2.5 kOhm
     - 19.2 kOhm
     - met
     - 19.2 kOhm
     - met

Step benches at the crossings
   ``int1_step`` and ``int2_step`` ran once without mismatch at both crossings. At X1 the first
   integrator misses settling (0.184 %) and the drop (110 mV, start transient 56.8 mV), with ISS
   at 2.68 uA, as at ss_cold. At X2 it misses only the drop (64.6 mV, start transient 8.5 mV,
   ISS 2.35 uA). The gain error is 0.18 and 0.03 %, and the overshoot rows of both integrators
   are met (0 to 0.004 %). The second integrator's settling error reads 2.6 and 4.8 % and its
   gain error 2.5 and 4.5 %, with no row on them.

Tail current at +-5 % (R2)
   With the tail width of ``dynamp`` scaled by 1.05 and 0.95 (in both integrators), the servo
   took back little of the change. ISS moved from 1.70 to 2.86 and 0.87 uA at tt and from 2.35
   to 3.32 and 0.94 uA at X2. The +5 % runs read drops of 82 and 85 mV, and at X2 ISS left its
   3 uA window. The -5 % runs read 35.7 and 34.3 mV. Settling, gain error and overshoot stayed
   within their limits in all six runs, so the tail's tolerance is bounded by the common-mode
   drop, and the servo's range and packet size (see the ss_cold note) set how much of it can be
   taken back.

Enable tripled at ss_cold (R4)
   A copy of the stimulus generator lengthened the low phase of every cycle so that e1 lasted
   397.6 ns (3.00 times 132.4 ns). The settling error fell from 0.54 to 0.0008 % and the gain
   error from 0.42 to 0.25 %, so about 0.17 points of the gain error at ss_cold are incomplete
   settling and 0.25 % remains once the transfer has settled. The longer enable also raised the
   drop to 145 mV, so that remainder was read at a lower output common mode. Two more runs with
   264.6 and 264.0 ns of extra low time stopped with ``timestep too small`` 6.8 ns after the
   clock edge that ended a lengthened low phase, and only the 265.2 ns run finished.

Hold of three cycles at X2
   The power-on detector releases the hold counter 107 ns after the first clock edge at X2,
   because its threshold node sits at 0.495 V at ff and 70 C (0.405 V at ss_cold) and its RC
   node climbs slowly on wcs passives. The count then starts one edge late, so the hold lasts
   three cycles. At X1 P1 follows the end of E1 by only 0.57 to 0.71 ns, the smallest margin of
   the five corners. Both are recorded and not mended.

Servo comparator offset at 70 C (open)
   The servo's comparator offset grows as VSL falls, from 1.20 mV (VSL at 0.28 V) to 2.65 mV at
   ff_hot and 2.00 mV at X2 (VSL at 0.14 V), over 10 or 20 samples each, against the plan's
   1.5 mV. Its threshold follows VSH - VSL from the bias and spans 32.5 to 39.5 mV. The offset
   of a PMOS pair that gains overdrive at a low input level is the likely cause, and it is not
   isolated yet.

Bias starts late
   Alone on a 2 us supply ramp, the bias settles 4.4 to 13.3 cycles after the supply passes
   90 %, while the hold lasts two. Its start-up device (M18, 0.15u/20u) feeds VCMI about
   0.19 uA at ss_cold, and VCMI rises about 90 mV per us until the loop turns on. Within the
   whole modulator other nodes help VCMI up, and the ``int1_step`` run at ss_cold has VCMI and
   the tail line settled before the hold ends, but VSH - VSL reads 23.7 and 28.8 mV at the
   first two enables against its settled 30.3 mV.

Switch resistance at ss_cold (R6, open)
   At ss and 1.08 V both devices of each mid-rail CMOS switch sit near their thresholds. The
   input switch of ``int1`` (4u NMOS with 8u PMOS) reaches 9.3 kOhm at 0.552 V, and the input
   path reads 19.1 kOhm with its 1 kOhm source (28.7 ns against 16 ns) at ss_cold and X1. The
   transfer path, read as two transfer-side switches and one DAC switch, reads 19.2 kOhm at
   ss_cold and X1 and 2.5 kOhm at tt against 2.2 kOhm. ``int1_step`` still meets the gain row at
   ss_cold, because the charge has the whole phase to move, but its settling at ss_cold is not
   met, and the switches are the first suspects there. The transfer PMOS has since been widened
   from 8u to 32u (see "Transfer switch at ss_cold"), and the path sweep has not been rerun with
   it. The input switches are unchanged.

Schematics
----------

Drawn leaves
   The leaf schematics were first written by a script from SPICE copies, as rows of symbols
   joined by labels. Each leaf is now drawn in xschem and is its own source, and the script and
   the copies are gone. Each drawn schematic was netlisted and compared once with the netlist
   it replaced, by netgen with the kit's setup (which matches the kit devices and logic cells
   by pins) and by a sorted diff of the device lines (which covers the sizes). ``dynamp``,
   ``bias``, ``comparator`` and ``clkgen`` (95 devices, 73 nets) matched uniquely, with equal
   device lines and port order. ``sumnet`` differed only in its two wire loads, which became
   plain capacitors (``CWIRE_SUMP``, ``CWIRE_SUMN``, 4 fF), and matched once those two lines of
   the old netlist were rewritten. After the comparison the clock generator lost one inverter
   whose output drove nothing (``late10``).

   The repairs of the first integrator then changed ``dynamp``, ``bias``, ``sumnet`` and
   ``clkgen`` in their drawn schematics, and ``bias`` and ``clkgen`` were redrawn for their new
   circuits. ``cmservo`` was drawn new, and its xschem netlist matched a hand-written netlist of
   the same circuit device for device. A sorted diff of the device lines against the SPICE cut
   that was simulated first showed only internal net and device names for ``dynamp`` and
   ``bias``.

Layout of the first integrator
------------------------------

``layout/int1.py`` draws ``int1`` with the kit's PCells (421 x 671 um). CI1 and CS1 share one
8 x 8 array of 31.6 um units: the inner 6 x 6 is a checkerboard of the P and N halves of CI1,
CS1P and CS1N sit side by side next to the centre, and a ring of 28 dummies with shorted plates
tied to VSS surrounds them. Cg has its own 3 x 4 array with ten dummies. In ``dynamp`` the input
pair is interleaved ABBAABBA and the branch mirror ABBAABBAABBA. The rest of ``int1`` sits in
rows below the arrays, each row with its own zone of Metal3 tracks. The layout has no DRC
error in the kit's deck and matches the schematic in LVS, and ``signoff/int1.toml`` extracts it.

Wiring capacitance twenty times the estimate
   The extraction puts 425 and 391 fF on AP and AN and 365 and 443 fF on OUTP and OUTN, where
   the schematic carried 20 and 30 fF. Most of it is in the array: each unit's Metal5 bottom
   plate adds about 11 fF to the substrate (180 fF on each output), and the TopMetal1 channels
   of AP and AN couple 66 fF between them. The sides differ by 33 fF on the inputs and 78 fF on
   the outputs, because each array direction has seven channels and the P side gets four. CS1
   sits half a pitch below the centroid of CI1, which shifts c1 alike on both sides under a
   vertical gradient. The estimates came out of the schematic once the block was drawn, so the
   extraction now supplies these loads.

First figures on the extracted cell
   ``int1_step`` on the extracted ``int1`` (design run, no mismatch) gave a gain error of 0.22,
   0.68 and 0.29 % at tt, ss_cold and ff_hot, but settling errors of 0.27, 1.33 and 0.22 % and
   drops of 67, 96 and 58 mV, against 0.006, 1.14 and 0.008 % and 43, 96 and 40 mV on the
   schematic. The servo settled ISS at 2.6 uA at tt instead of 1.2 uA. The unequal loads turn
   part of the common-mode drop into a differential error, and the larger load slows the
   settling. Each run took 214 to 225 s of CPU, 37 % more than on the schematic. The layout key
   of ``int1`` is therefore not in ``signoff/modulator.toml`` yet, and the rows that the
   specification sets on the extracted first integrator stay open. Balancing the channels of
   the array and putting CS1 on the centroid are the next layout steps.

Timing of the ``dc`` deck on the extracted cell (T4)
   The ``dc`` deck at ss_cold (-0.5 FS) with the extracted ``int1`` took 1708 s of CPU and
   stopped with ``timestep too small`` at 53.2 of 54.2 us, while the same run on the schematic
   took 1369 s and finished in the sign-off that ran beside it. With the layout key in place
   every bench that holds the first integrator would grow by about a quarter to a third, and
   the whole sign-off, already over its 150 CPU minutes, would leave CI's limit on two cores.

Start-up on the extracted cell at ff_hot
   With the extracted ``int1`` in place of its schematic, the ``startup`` deck at ff_hot misses
   the start-up row, on the present servo, input clamp and transfer switch. Neither sign-off
   configuration makes this run and no run of the project's own has made it, so no cycle count
   or waveform is recorded here and the cause has not been found in the waveforms. In the run
   that showed the miss, the first integrator's inputs were released below the level they
   settle to and rose for more than a hundred cycles, the drop over each enable grew with
   them, and the second integrator's input common mode, which its sampling capacitors do not
   restore, fell with them. Not yet fixed: the layout key of ``int1`` stays out of
   ``signoff/modulator.toml`` and the miss stays open under ``int1_layout``.

Benches
-------

Failed operating point
   A DC operating point of the whole modulator does not converge, and ngspice then starts from
   a transient operating point in an arbitrary state. Every transient bench starts from an
   unpowered circuit (``uic``) with the supply ramped.

Timestep too small
   The first sign-off run stopped six of thirty runs with ``timestep too small``, each reported
   at CLK, IBIAS or P1. ngspice names the first node in its order that fails the convergence
   test, so these names say only that the whole solution failed. A run of the ``dc`` deck at
   ss_cold (+0.25 FS) that stopped at 37.37 us on every repeat was saved node by node. Its last
   step was 0.83 ns wide, 3.6 ns after the clock fell, across the fall of P1D, and in that step
   the floating stack node of the nand3 that drives RST2B jumped to -0.34 V.

   Every bench pin now carries its pin and wire capacitance (1 pF on IBIAS, 0.2 pF on CLK,
   VREFP, VREFN, INP and INN). That was not enough on its own. The trials below ran the same
   deck, all with the pin capacitance, eight at a time on one machine.

   .. list-table::
      :header-rows: 1

      * - Integration and tolerances
        - Run
        - Result
      * - Gear, reltol 5e-3, vntol 5e-5, abstol 1e-11, rshunt 1e11, cshunt 0.1 fF
        - ``dc`` ss_cold, -0.5 FS
        - finished, 491 s of CPU
      * - the same
        - ``dc`` ss_cold, +0.25 FS
        - stopped at 37.37 us
      * - the same with gmin 1e-10, or with pivrel 1e-2
        - ``dc`` ss_cold, +0.25 FS
        - stopped at 37.37 us, the same step
      * - the same with KLU
        - ``dc`` ss_cold, +0.25 FS
        - stopped at 32.65 us
      * - the same with KLU and pivrel 1e-2
        - ``dc`` ss_cold, +0.25 FS
        - finished, 491 s
      * - the same with cshunt 1 fF
        - ``dc`` ss_cold, +0.25 FS
        - stopped at 21.26 us
      * - Gear, default tolerances, rshunt 1e9, cshunt 0.1 fF
        - ``dc`` ss_cold, +0.25 FS
        - stopped at 17.87 us
      * - trapezoidal with xmu 0.3, default tolerances, rshunt 1e9, cshunt 0.1 fF
        - ``dc`` ss_cold, +0.25 FS
        - finished, 698 s
      * - the same
        - ``int1_step`` ss_cold, samples 1 to 5
        - sample 5 stopped at 6.99 us
      * - the same with cshunt 1 fF
        - ``int1_step`` ss_cold, sample 5
        - finished, 175 s
      * - Gear, default tolerances, rshunt 1e9, cshunt 0.1 fF or 1 fF
        - ``int1_step`` ss_cold, sample 5
        - finished, 196 to 201 s
      * - trapezoidal with xmu 0.3, default tolerances, rshunt 1e9, cshunt 0.1 fF
        - ``dc`` ff_hot +0.25 FS, ss_cold -0.5 FS
        - stopped at 4.18 us and 12.34 us
      * - trapezoidal with xmu 0.3, default tolerances, rshunt 1e9, cshunt 1 fF
        - ``dc`` at tt, ss_cold and ff_hot, both inputs
        - three of the first three to end stopped (tt +0.25 FS at 25.17 us, ss_cold +0.25 FS
          at 1.92 us, ff_hot -0.5 FS at 10.05 us)
      * - the same
        - ``int1_step`` ff_hot, samples 1 to 5
        - sample 4 stopped at 2.54 us

   A stop that gmin and pivrel leave exactly in place but KLU moves is a divergence of the
   Newton iteration from one bad step, not a matrix that is nearly singular. Two more stops
   were saved node by node. The ss_cold stop at 1.92 us came while the power-on detector's
   reset ramped through mid-rail at 33 mV/ns into the hold counter's flip-flops, and one
   flip-flop's internal node jumped 0.32 V in a single 1 ns step. The ff_hot stop at 4.18 us
   came while the r1a timer's RC ramp crossed the threshold of its sense inverter, in steps of
   0.125 to 0.25 ns. Every saved stop sits on a slow ramp into kit logic or just after a clock
   edge, and none was removed by a solver setting at every corner.

   A diagnostic run with the MOS contact resistance (``rint``) set to zero in a copy of the
   kit's models, which removes an internal node of every transistor, moved the stops (ff_hot,
   +0.25 FS, from 4.82 to 10.70 us, and ss_cold, -0.5 FS, to 15.73 us) but did not remove
   them. The project keeps the kit's models as they are.

   The reset of the hold counter now passes two more inverters, so the flip-flops see a square
   edge. The RC timers of the clock generator remain, and their replacement belongs to its
   rework for the order of edges at the end of each enable.

   The ``dc`` and ``startup`` decks keep Gear with ``reltol=1e-4``, because it is the only
   setting whose 160-cycle tt runs have finished in every sign-off run so far, and those runs
   gate the sign-off. The step decks use damped trapezoidal integration with a 0.1 fF shunt on
   every node (``.options rshunt=1e9 xmu=0.3 cshunt=1e-16``). In the sign-off run on a clean
   clone with these settings, 28 of 30 runs finished. The ``dc`` run at ff_hot (-0.5 FS)
   stopped at 21.8 us, and the ``int2_step`` run at ss_cold at 5.7 us. The ``dc`` runs took 1709
   to 1898 s of CPU each, between two and three times their budget, and the whole sign-off
   about 236 CPU minutes. The stops and the budget stand in ``signoff/pending``.

   The stops depend on the order of the deck's lines. Moving the six pin capacitors of each
   deck into one shared include, after the circuit instead of beside their sources, changed no
   element value, yet the tt ``dc`` run at -0.5 FS then stopped at 23.4 us, and the sign-off
   failed on ``dc_error_tt``. The capacitors went back beside their sources, where the same
   runs had finished in two clean-clone sign-offs with the same figures, and they stay written
   out in each deck until the stops are removed at their cause.

   With the reworked clock generator (RC timers read by small inverters, the hold counter a
   dynamic shift register, 120 MOS against 224 before), the servo cell and the new first
   integrator, every step run and every ``startup`` run of the clean-clone sign-off finished
   (15 ``int1_step``, 3 ``int2_step``, 3 ``startup``). Two of the six ``dc`` runs still stopped,
   both at +0.25 FS and both reported at CLK: tt at 15.6 us and ss_cold at 25.0 us. On its own
   160-cycle deck the new clock generator took 0.47 of the old one's CPU at tt and 0.44 at
   ss_cold, run side by side, and neither stopped. The ``dc`` runs that finished took 1468 to
   1503 s of CPU each, and the whole sign-off about 186 CPU minutes.

   Design runs of ``int1_step`` made while the circuit was brought up stopped the same way:
   of two samples a corner, one tt run stopped at 6.65, 6.98, 8.31 or 8.49 us in four of the
   cuts, one ff_hot run at 2.54 or 3.53 us and one ss_cold run at 2.88, 4.51 or 11.08 us, each
   reported at CLK or IBIAS. Earlier ``dc`` runs of the previous circuit stopped at ff_hot
   (-0.5 FS), ss_cold (+0.25 FS) and tt (+0.25 FS). Every stop is a failure of that run, not
   a skipped row, and the stops are not removed at their cause yet.

   Five runs kept from the design runs of earlier cuts also stopped and are failures of those
   runs: ``int1_step`` at ss_cold sample 1 (11.08 us) and tt sample 2 (6.13 us), and the ``dc``
   deck with damped trapezoidal integration and a 1 fF shunt at ff_hot -0.5 FS (10.05 us),
   ss_cold +0.25 FS (1.92 us) and tt +0.25 FS (25.17 us), the last three listed in the table
   above.

   With the comparator repaired, the loop no longer runs through +-300 mV states, and all six
   ``dc`` runs of the next clean-clone sign-off finished with Gear and ``reltol=1e-4``, in 1369
   to 1453 s of CPU each. In design runs of the same loop, damped trapezoidal integration with a
   0.1 fF shunt stopped three of six ``dc`` runs (at 6.5, 11.7 and 12.0 us), and Gear with
   default tolerances stopped the tt +0.25 FS run at 6.8 us, so the ``dc`` deck keeps its
   setting. Two of the fifteen ``int1_step`` runs of that sign-off stopped under damped
   trapezoidal integration (tt sample 4 at 3.53 us, ss_cold sample 2 at 3.03 us, near the end of
   the hold). Both finished with Gear and default tolerances in 180 s of CPU, against about
   155 s for the trapezoidal runs. On tt sample 1, which finished both ways, Gear read 0.0236 %
   settling, a 50.8 mV drop, a 5.07 mV start transient and 0.005 % gain error, against 0.0239 %,
   51.3 mV, 5.83 mV and 0.00002 %, all within a tenth of their limits. The step decks now use
   Gear with the 0.1 fF shunt. In the clean-clone sign-off that followed, two other
   ``int1_step`` runs stopped under Gear (ff_hot samples 4 and 5, at 10.4 and 9.8 us), so the
   change moved the stops rather than removing them.

   Two weaknesses of the benches stand. The step decks write their stop time and measurement
   instants out by hand (11.62, 11.472 and 11.542 us in ``int1_step``), though the stimulus
   generator knows the cycle timing and could emit them as ``.csparam`` values. And the step
   figures are read a fixed 7 ns before the enable ends, which holds for the present clock
   generator at the three corners but would better be read from the fall of P2 (P1 for the
   second integrator) itself.

Tolerance check of the step deck
   The ``int1_step`` deck was rerun at tt without mismatch with tighter settings. Its figures
   moved by less than a tenth of each limit (0.01 % settling, 0.25 % gain, 6 mV drop, 0.5 %
   overshoot). The first integrator sits near its dead zone in this run, which shows in its
   gain.

   .. list-table::
      :header-rows: 1

      * - Settings
        - Settling (%)
        - Overshoot (%)
        - Drop (mV)
        - Gain
      * - deck: xmu 0.3, reltol 1e-3, cshunt 0.1 fF
        - 0.0795
        - 1.136
        - 26.04
        - 0.7860
      * - reltol 1e-4
        - 0.0775
        - 1.272
        - 26.42
        - 0.7842
      * - reltol 1e-5
        - 0.0778
        - 1.321
        - 26.39
        - 0.7843
      * - trtol 1
        - 0.0775
        - 1.262
        - 26.39
        - 0.7839
      * - Gear, reltol 1e-4
        - 0.0786
        - 1.325
        - 26.27
        - 0.7846

   The same check failed with a 1 fF shunt, whose gain moved from 0.727 to 0.781 when reltol
   was cut to 1e-4, so that setting was dropped.

Step decks at reltol 1e-4
   In the clean-clone sign-off after the transfer-switch change, three step runs stopped with
   ``timestep too small``, each at the same instant on every repeat: ``int1_step`` at ff_hot
   sample 2 (6.66 us), ``int2_step`` at ff_hot (8.16 us), and the faulted ``int1_step`` run of
   the DAC-reference fault on the extracted first integrator at ss_cold (7.96 us). The last left
   that fault unjudged, so ``signoff/int1.toml`` failed. The two ``int1_step`` stops were saved
   node by node. At ff_hot the last accepted step was 0.5 ns wide, the largest the deck allows,
   and carried R1A from 1.27 to 0.89 V as the r1a timer's sense inverter switched; the sum nodes
   fell 62 mV in it. At ss_cold the stop came in an 83 ps step during the rise of P2, as RST1B
   fell. Copies of the decks were run to 0.1 to 0.15 us past each stop:

   .. list-table::
      :header-rows: 1

      * - Change to Gear, default reltol, 0.1 fF shunt
        - ``int1_step`` ff_hot sample 2
        - faulted ``int1_step`` ss_cold
        - ``int2_step`` ff_hot
      * - itl4 20, 40 or 100
        - stopped, same instant
        - stopped, same instant
        - not run
      * - KLU with pivrel 1e-2
        - stopped, same instant
        - finished
        - not run
      * - 1 fF shunt
        - finished
        - finished
        - finished
      * - trtol 1
        - finished
        - finished
        - finished
      * - 0.25 ns largest step
        - finished
        - finished
        - finished
      * - reltol 1e-4
        - finished
        - finished
        - finished

   A stop that no iteration limit moves is not a slow Newton iteration but a step from which
   none converges. The 1 fF shunt had failed the tolerance check above, and trtol 1 and the
   smaller step have no record over 160 cycles. Both step decks now use Gear with reltol 1e-4,
   the setting of the ``dc`` and ``startup`` decks, whose 160-cycle runs have finished in every
   sign-off since the shunt went into ``startup``. In design runs with it (``signoff sim``, one
   thread a run, eight runs at a time), all fifteen ``int1_step`` runs, the three
   ``int2_step`` runs, the extracted ``int1_step`` run at ss_cold and the faulted run finished.
   The figures moved by less than a tenth of each limit: at ss_cold 0.098 to 0.212 %
   settling and 53.7 to 70.3 mV of drop (0.099 to 0.22 % and 54.4 to 70.9 mV before), at
   ff_hot 0.017 to 0.082 % and 34.7 to 47.5 mV over all five samples, and on the extracted cell
   0.48 %, 75.9 mV and a gain error of 0.11 %. The faulted run read a gain error of 60 %, so the
   gain row catches that fault again. Each step run took 500 to 615 s of CPU (700 and 800 s on
   the extracted cell), against 220 to 400 s in the last clean-clone sign-off, which adds about
   95 CPU minutes to the sign-off.

   In the clean-clone sign-off that followed, every run of both configurations finished, with
   the same step figures, and the planted DAC-reference fault failed the gain row again. The
   step runs took 358 to 486 s of CPU each, and the whole sign-off about 458 CPU minutes (97
   minutes on 8 cores). A second clean-clone run, with the stale pending rows of the two stretch
   rows removed, gave the same figures in 496 CPU minutes (407 to 567 s a step run) and ended
   with both configurations open on pending items only.

   The change is a solver setting and does not remove the cause. The stops fall on edges made by
   the clock generator's RC timers, whose slow ramps into small sense inverters sat under every
   earlier stop saved node by node, and earlier changes of setting moved stops rather than
   removing them. Those timers stay until the clock generator's rework.

Release spike in the drop
   The drop was first taken from the common mode at the instant e1 crossed mid-rail. The
   release of the reset switches puts a spike of 5 to 12 mV on both outputs, under 1 ns wide,
   whose sampled height followed the time step, so the drop moved by 7 mV when reltol was cut
   to 1e-4. The drop now starts from the held level 1 ns before the enable.

CPU time
   ngspice in batch mode substitutes ``$`` inside ``shell`` commands, so the CPU time is read by
   a one-line Python call that finds the ngspice process without a ``$``.
