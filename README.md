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
reference, so ISS stays positive and the common-mode drop stays near its target. The cascodes
sit on a dynamic bias node X. A passive network sums the input and both integrator outputs onto a StrongARM comparator.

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

All figures come from one `signoff run` of `signoff/modulator.toml` on a clean clone (the CI
run of the commit that listed the open items from the run before it, whose figures it repeated
exactly), on the schematic. The step-bench
rows carry five mismatch samples at each corner, and each cell gives the range over them.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| int1_settling | 0.1 % | 0.011 to 0.065 % | 0.80 to 1.95 % | 0.018 to 0.078 % | open |
| int1_gain_error (ss_cold) | 2.5 % | | 1.22 to 2.29 % | | met on the schematic |
| int1_cm_drop | 60 mV | 42.5 to 59.8 mV | 100 to 127 mV | 42.5 to 52.3 mV | open |
| int1_overshoot | 5 % | 0.011 to 0.068 % | 0 % | 0.49 to 0.78 % | met on the schematic |
| int2_overshoot | 5 % | 0 % | 0 % | 0 % | met |
| startup | 8 cycles | never settles (X spread 25.8 mV) | 21 cycles | never settles (X spread 52.2 mV) | open |
| noise (70 C, estimate) | 25 uV | 18.2 uV | 18.2 uV | 18.3 uV | met |
| dc_error_tt, dc_error | 2 % | 1.1 % (-0.5), +0.25 run stopped at 15.6 us | 0.0 % (-0.5), +0.25 run stopped at 25.0 us | 1.7 % (+0.25), 1.7 % (-0.5) | open |
| power (tt) | 60 uW | 43.0 uW (-0.5), +0.25 run stopped | 37.2 to 37.4 uW | 52.0 to 52.1 uW | open |

The first integrator now has its common-mode servo (`cmservo`), mirrors set by construction and
the clock order that ends e1 after the top plates open. At tt and ff_hot the servo holds ISS at
1.3 to 2.0 uA, the start transient reads 3.9 to 6.3 mV and the held output moves by 11 to 12 mV
after e1. At ss_cold the servo still loses decisions and holds ISS at 2.6 to 3.5 uA, and the
start transient of the landings on +-52 mV (62 to 73 mV) puts the drop and the settling over
their limits. The X nodes follow the input common mode, which the output reset lifts by each
cycle's drop, so they move by more than the 20 mV band of the start-up row. "Run stopped" means
that ngspice ended the transient with `timestep too small` (see the design notes).

The slowest runs of that sign-off were the 160-cycle `dc` deck with Gear integration and reltol 1e-4: 1468 to 1503 s
of CPU each for the runs that finished (against a budget of 12 minutes). The 40-cycle `startup`
runs took 374 to 390 s and the step runs 150 to 179 s each. The whole sign-off took 179 to 189
CPU minutes in three clean-clone runs with the same figures (about 27 minutes on 8 cores), with
two `dc` runs ending early, against the specification's 150 CPU minutes. All

## Verification

Every figure above comes from the schematic: the leaf cells are netlisted by xschem from their
drawn schematics, the integrators and the top level are hand-written SPICE, and all of it is
simulated in ngspice 45 with the kit's models, junction areas from the kit's MOS wrapper and
estimated wire loads as plain capacitors. The first integrator is not drawn yet, so no figure comes
from an extracted layout, and the rows that the specification sets on the extracted first
integrator stand open in `signoff/pending`. The Python model, its agreement with the
transistors and the sinc3 decimator are later work.

| Bench | Rows | What it runs |
|---|---|---|
| `dc` | dc_error_tt, dc_error, power | Whole modulator from an unpowered supply, 160 clock cycles, DC input of +0.25 or -0.5 of full scale |
| `int1_step` | int1_settling, int1_gain_error, int1_cm_drop, int1_overshoot | First integrator with the clock generator, its servo and its real loads, runs of small states that end in landings on +52, -52 and +52 mV, two of them with the clock low stretched by 200 ns for the true final value, least-squares fit of leak, gain and g, start transient, held-output change, ISS and servo trim |
| `int2_step` | int2_overshoot | Second integrator with its loads, two steps with the clock high stretched, ISS |
| `noise` | noise | kT/C and .noise terms of both integrators at the transfer operating point with the first integrator trimmed to its settled ISS, an estimate that is not printed when gm1 or gm2 is under its budget |
| `startup` | startup | Whole modulator from an unpowered supply, 40 cycles, X nodes and input common mode |
| `clkgen`, `comparator` | none | Block benches, run outside CI at tt, ss_cold and ff_hot; their figures are listed at the end of each deck |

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
| VDD, VSS | supply | 1.08 to 1.32 V | Single supply |
| CLK | input | 0 to VDD, 50 % duty | 3.072 MHz clock |
| IBIAS | input | 1 uA into the pin | Bias current |
| VREFP, VREFN | input | VDD/2 ± 0.25 V | Reference, VREFP - VREFN = 0.5 V |
| INP, INN | input | VDD/2 ± 0.25 V | Differential input |
| DOUT | output | 0 to VDD | Bitstream, new value during r1a |
