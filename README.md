# Audio delta-sigma modulator on IHP SG13G2

This IP is a second-order, single-bit, discrete-time delta-sigma modulator for the voice-pickup
channel of a hearable. It converts a differential input of up to ±0.5 V (full scale, set by a
0.5 V bench reference) into a 3.072 MHz bitstream for a 24 kHz band (OSR 64), from one supply of
1.08 to 1.32 V on sg13_lv MOS over 0 to 70 C.

The loop is a fully differential switched-capacitor CIFF loop. Both integrators use a cascoded
NMOS dynamic amplifier whose outputs are held at VDD until all charge has moved onto the
integrating capacitors, and which is then enabled with a switched tail. Two PMOS speed branches,
mirrored 10x, carry most of the tail current into the cascode nodes, so the outputs see only the
small net current ISS and the differential current. The cascodes sit on a dynamic bias node X.
A servo in the first integrator senses the output common mode at the end of every enable and
trims the speed-branch reference, so ISS stays positive and the common-mode drop stays near its
target. A passive network sums the input and both integrator outputs onto a StrongARM comparator.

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
run of the commit that drew the leaf schematics and gave every bench pin its capacitance), on
the schematic. The step-bench rows carry five mismatch samples at each corner.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| int1_settling | 0.1 % | 0.055 to 0.093 % | 35 to 92 % | 1.8 to 2.2 % | open |
| int1_gain_error (ss_cold) | 2.5 % | 8.3 to 53 % | 66 to 108 % | 77 to 91 % | open |
| int1_cm_drop | 60 mV | 21 to 31 mV | 99 to 134 mV | 6.2 to 12.7 mV | open |
| int1_overshoot | 5 % | 0.61 to 2.3 % | 0.32 to 10.2 % | 4.5 to 12.5 % | open |
| int2_overshoot | 5 % | 0.12 % | run stopped at 5.7 us | 1.4 % | open |
| startup | 8 cycles | 18 cycles | 8 cycles | 16 cycles | open |
| noise (70 C, estimate) | 25 uV | 17.9 uV | 18.0 uV | 19.4 uV | met |
| dc_error_tt, dc_error | 2 % | 0.05 % (+0.25), 0.0 % (-0.5) | 2.0 % (+0.25), 5.1 % (-0.5) | 0.19 % (+0.25), -0.5 run stopped at 21.8 us | dc_error_tt met, dc_error open |
| power (tt) | 60 uW | 32.0 uW | 26.4 uW | 38.5 uW | met |

The first integrator sits in the dead zone of a non-positive net tail current in almost every
step run: ISS reads -0.14 to -0.02 uA at tt, -0.03 to 0.10 uA at ss_cold and -0.16 to -0.13 uA
at ff_hot, because its servo drives ISS to near zero. At tt it still settles within the limit,
but its gain is 8 to 53 % low, and at ss_cold it does not settle within e1. "Run stopped" means
that ngspice ended the transient with `timestep too small` (see the design notes). At ff_hot
the noise fixture freezes the first amplifier with no net tail current (0.8 uS of
transconductance), so its amplifier term there is not a valid estimate.

The slowest runs of the sign-off on a clean clone of the commit that matched the servo comment
to these runs were the 160-cycle `dc` deck with Gear integration and reltol 1e-4: 1709 and
1724 s of CPU at ss_cold (against a budget of 12 minutes), 1840 and 1857 s at tt and 1898 s at
ff_hot. The 40-cycle `startup` runs took 427 to 473 s and the step runs 165 to 189 s each. The
whole sign-off took about 236 CPU minutes and 32 minutes on 8 cores, against the
specification's 150 CPU minutes. Its row figures equal those above.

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

The flow needs ngspice, xschem, Python 3 with pip, GNU make, the IHP SG13G2 PDK under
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
| `cells/dsm.spice` | Top level, hand-written |
| `benches/` | ngspice decks and their post-processors |
| `benches/*_stimulus.inc` | Step-bench stimulus (generated by `tools/step_stimulus.py`) |
| `dsm/` | Measurement code (waveform reading, weighted mean, settling, gain fit, start transient, held change, start-up) |
| `tests/` | Tests of the measurement code |
| `signoff/` | Sign-off configuration, the locked limits and the open items |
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
