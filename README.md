# Audio delta-sigma modulator on IHP SG13G2

This IP is a second-order, single-bit, discrete-time delta-sigma modulator for the voice-pickup
channel of a hearable. It converts a differential input of up to ±0.5 V (full scale, set by a
0.5 V bench reference) into a 3.072 MHz bitstream for a 24 kHz band (OSR 64), from one supply of
1.08 to 1.32 V on sg13_lv MOS over 0 to 70 C.

The loop is a fully differential switched-capacitor CIFF loop. Both integrators use a cascoded
NMOS dynamic amplifier whose outputs are held at VDD until all charge has moved onto the
integrating capacitors, and which is then enabled. Two PMOS speed branches carry most of the
tail current into the cascode nodes, so the outputs see only the small net current ISS and the
differential current. The branches run into a dump node through the reset and the tail from
its second half, so every current is settled when the outputs are released. The mirrors that
set ISS copy one tail finger and one branch finger, and a servo in the first integrator
(`cmservo`) senses the output common mode before every enable ends and trims the speed-branch
reference, so ISS stays positive. The drop settles above the servo's target, and the
`int1_cm_drop` row is open. The cascodes sit on a dynamic bias node X. A passive network sums
the input and both integrator outputs onto a StrongARM comparator.

```
             +-----------+       +-----------+
 INP/INN --->|   int1    |--X1-->|   int2    |--X2--+
    |        | CS1/CI1   |<-Cg---|  CS2/CI2  |      |
    |        | DAC, servo|       +-----------+      |
    |        +-----------+                          |
    |              ^  |X1                           |
    |              |  v                             v
    +------------->|--------- sumnet (Cu, Cx1, Cx2) ----> comparator ---> DOUT
                   |                                         |
                   +-------------- D, DB --------------------+
 CLK ---> clkgen (p1, p2, r1a, r1b, r2, e1, e2, hold)     IBIAS ---> bias (tails, X, VCMI)
```

## Results

All figures come from one `signoff run` of `signoff/modulator.toml` on a clean clone, on the
schematic. The step-bench rows carry five mismatch samples at each corner, and each cell gives
the range over them.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| int1_settling | 0.1 % | 0.015 to 0.059 % | 0.098 to 0.21 % | 0.017 to 0.082 % | open |
| int1_gain_error (ss_cold) | 2.5 % | | 0.14 to 0.26 % | | met on the schematic |
| int1_cm_drop | 60 mV | 38.4 to 40.7 mV | 53.7 to 70.3 mV | 34.7 to 47.5 mV | open |
| int1_overshoot | 5 % | 0.015 to 0.067 % | 0 to 0.027 % | 0.57 to 0.77 % | met on the schematic |
| int2_overshoot | 5 % | 0 % | 0 % | under 0.001 % | met |
| startup (160 cycles) | 8 cycles | 5 | 5 | 5 | met |
| noise (70 C, estimate) | 25 uV | 18.2 uV | 18.2 uV | 18.3 uV | met |
| dc_error_tt, dc_error | 2 % | 0.048 % (+0.25), 0.096 % (-0.5) | 0.048 % (+0.25), 0 % (-0.5) | 0.19 % (+0.25), 0.48 % (-0.5) | met on the schematic |
| power (tt) | 60 uW | 43.5 uW | 37.4 to 37.5 uW | 52.1 to 52.3 uW | met |

The step decks run Gear integration with reltol 1e-4, as the `dc` and `startup` decks do;
under the default reltol three step runs of the previous sign-off stopped with `timestep too
small`. At ss_cold the inputs sit near 0.6 V, where the transfer switch's NMOS is off and its
32u PMOS carries the charge; the settling misses its limit on four of five samples and the drop
on three, with the servo leaving ISS at 1.9 to 2.6 uA. At tt and ff_hot every run meets the
settling and drop limits.

The `startup` deck carries a 0.1 fF shunt on every node, as the step decks do, because without
it the 160-cycle runs at tt and ss_cold stopped with `timestep too small` at 11.7 and 24.4 us.

The first integrator is drawn (`layout/int1.py`) and passes DRC and LVS in `signoff/int1.toml`.
Its extracted cell gives a gain error of 0.11 % at ss_cold in the same sign-off (no mismatch),
with 0.48 % settling and a 75.9 mV drop. Design runs on it before the present servo and input
clamp read 0.27 % settling and a 67 mV drop at tt, because the array's wiring loads the inputs
and outputs with 390 to 440 fF and the two sides differ by 33 and 78 fF, so its layout key is
not yet in the modulator's configuration. On the extracted first integrator, int1_settling and
int1_cm_drop fail at tt, ss_cold and ff_hot, and the start-up row fails at ff_hot. The settling
and drop misses at tt and ff_hot were found before the present servo, input clamp and transfer
switch, and since then the ss_cold run above is the only run of those two rows on the extracted
cell. The start-up miss is on the present servo, input clamp and transfer switch (design notes,
"Start-up on the extracted cell at ff_hot").

The slowest runs of that sign-off were the 160-cycle `dc` and `startup` runs with Gear
integration and reltol 1e-4: 1891 to 2437 s of CPU each, against a budget of 12 minutes. The
step runs, on the same setting, took 407 to 567 s each. The whole sign-off took about 496 CPU
minutes (97 minutes on 8 cores; 458 CPU minutes in the clean-clone run before it, with the same
figures), against the specification's 150 CPU minutes.

## Verification

The figures in the table come from the schematic: the leaf cells are netlisted by xschem from
their drawn schematics, the integrators and the top level are hand-written SPICE, and all of it
is simulated in ngspice 45 with the kit's models and junction areas from the kit's MOS wrapper.
The leaves other than the first integrator's carry estimated wire loads as plain capacitors.
The first integrator is drawn, and `signoff/int1.toml` runs DRC, LVS and extraction on it and
its gain row on the extracted cell. The rows that the specification sets on the extracted first
integrator stay open in `signoff/pending` until its layout key is in `signoff/modulator.toml`.
Two planted faults in `signoff/int1.toml` check the checks: a checkerboard of CI1 written with
a product instead of a sum, which LVS must refuse, and an N-side DAC plate wired to the wrong
reference, which the gain row must catch (the faulted run reads a gain error of 60 %). The
Python model, its agreement with the transistors and the sinc3 decimator are later work.

| Bench | Rows | What it runs |
|---|---|---|
| `dc` | dc_error_tt, dc_error, power | Whole modulator from an unpowered supply, 160 clock cycles, DC input of +0.25 or -0.5 of full scale |
| `int1_step` | int1_settling, int1_gain_error, int1_cm_drop, int1_overshoot | First integrator with the clock generator, its servo and its real loads, runs of small states that end in landings on +52, -52 and +52 mV, two of them with the clock low stretched by 200 ns for the true final value, least-squares fit of leak, gain and g, start transient, held-output change, ISS and servo trim |
| `int2_step` | int2_overshoot | Second integrator with its loads, two steps with the clock high stretched, ISS |
| `noise` | noise | kT/C and .noise terms of both integrators at the transfer operating point with the first integrator trimmed to its settled ISS, an estimate that is not printed when gm1 or gm2 is under its budget |
| `startup` | startup | Whole modulator from an unpowered supply, 160 cycles, X nodes and input common mode. Start-up figures hold for a supply ramp from 0 V to VDD in 2 us, with CLK running by the end of the ramp. A slower ramp (20 us) ends the power-on hold before the supply is up and fails the start-up row. |
| `clkgen`, `comparator` | none | Block benches, run outside CI at the three corners and at the two crossings; their results are in the design notes |

## Using it

The flow needs ngspice, xschem, KLayout, Python 3 with pip, GNU make, the IHP SG13G2 PDK under
`$PDK_ROOT` (default `/opt/pdk`) and `signoff`, the project's sign-off command, which is
installed on every machine of this kind. Only a `signoff run` verdict of SIGNOFF PASS is signed
off; a SIGNOFF OPEN verdict means that the rows in `signoff/pending` are still open.

Run the whole modulator at the typical corner (both DC inputs):

    make tt

Run the tests of the measurement code:

    make test

Both commands install the Python packages they need. `make signoff` runs every row at every
corner, as CI does (`.ci/run`).

## Files

| Path | Content |
|---|---|
| `xschem/` | Drawn schematics and symbols of the leaf cells (`dynamp`, `cmservo`, `bias`, `sumnet`, `comparator`, `clkgen`), each with the reason for its sizes |
| `cells/int1.spice`, `cells/int2.spice` | The two integrators, hand-written above their leaves |
| `cells/int1_caps.spice` | Netlist of the first integrator's capacitor arrays, the layout's sub-cell |
| `layout/int1.py` | Layout script of the first integrator (KLayout with the kit's PCells), run by `make layout` |
| `doc/int1_layout.png` | Picture of the drawn first integrator (generated by `tools/render_layout.py` through `make picture`) |
| `cells/dsm.spice` | Top level, hand-written |
| `benches/` | ngspice decks and their post-processors |
| `benches/*_stimulus.inc` | Step-bench stimulus (generated by `tools/step_stimulus.py`) |
| `dsm/` | Measurement code (waveform reading, weighted mean, settling, gain fit, start transient, held change, start-up) |
| `tests/` | Tests of the measurement code, and the planted faults (`tests/faults/`) |
| `signoff/` | Sign-off configurations (`modulator.toml` for every row, `int1.toml` for the drawn first integrator), the locked limits and the open items |
| `doc/` | Design review and design notes |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | Single supply. Start-up figures hold for a supply ramp from 0 V to VDD in 2 us, with CLK running by the end of the ramp. A slower ramp (20 us) ends the power-on hold before the supply is up and fails the start-up row. |
| CLK | input | 0 to VDD, 50 % duty | 3.072 MHz clock |
| IBIAS | input | 1 uA into the pin | Bias current |
| VREFP, VREFN | input | VDD/2 ± 0.25 V | Reference, VREFP - VREFN = 0.5 V |
| INP, INN | input | VDD/2 ± 0.25 V | Differential input |
| DOUT | output | 0 to VDD | Bitstream, new value during r1a |
