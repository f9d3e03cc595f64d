* First integrator
.subckt int1 INP INN VREFP VREFN D DB X2P X2N OUTP OUTN X VCMI VSH VSL VBN VBX P1 P1B P1D P1DB P2 T1 T1B RST1B E1 E1B HOLD HOLDB VDD VSS

* amplifier
XA AP AN OUTP OUTN X E1 E1B RST1B VBN VBA VBX VDD VSS dynamp

* integrating capacitors
XC10 AP OUTN cap_cmim w=31.6u l=31.6u ; CI1 24 pF as 16 units of 1.5 pF, c1 = 1/16
XC11 AP OUTN cap_cmim w=31.6u l=31.6u
XC12 AP OUTN cap_cmim w=31.6u l=31.6u
XC13 AP OUTN cap_cmim w=31.6u l=31.6u
XC14 AP OUTN cap_cmim w=31.6u l=31.6u
XC15 AP OUTN cap_cmim w=31.6u l=31.6u
XC16 AP OUTN cap_cmim w=31.6u l=31.6u
XC17 AP OUTN cap_cmim w=31.6u l=31.6u
XC18 AP OUTN cap_cmim w=31.6u l=31.6u
XC19 AP OUTN cap_cmim w=31.6u l=31.6u
XC20 AP OUTN cap_cmim w=31.6u l=31.6u
XC21 AP OUTN cap_cmim w=31.6u l=31.6u
XC22 AP OUTN cap_cmim w=31.6u l=31.6u
XC23 AP OUTN cap_cmim w=31.6u l=31.6u
XC24 AP OUTN cap_cmim w=31.6u l=31.6u
XC25 AP OUTN cap_cmim w=31.6u l=31.6u
XC30 AN OUTP cap_cmim w=31.6u l=31.6u ; matched to the P side
XC31 AN OUTP cap_cmim w=31.6u l=31.6u
XC32 AN OUTP cap_cmim w=31.6u l=31.6u
XC33 AN OUTP cap_cmim w=31.6u l=31.6u
XC34 AN OUTP cap_cmim w=31.6u l=31.6u
XC35 AN OUTP cap_cmim w=31.6u l=31.6u
XC36 AN OUTP cap_cmim w=31.6u l=31.6u
XC37 AN OUTP cap_cmim w=31.6u l=31.6u
XC38 AN OUTP cap_cmim w=31.6u l=31.6u
XC39 AN OUTP cap_cmim w=31.6u l=31.6u
XC40 AN OUTP cap_cmim w=31.6u l=31.6u
XC41 AN OUTP cap_cmim w=31.6u l=31.6u
XC42 AN OUTP cap_cmim w=31.6u l=31.6u
XC43 AN OUTP cap_cmim w=31.6u l=31.6u
XC44 AN OUTP cap_cmim w=31.6u l=31.6u
XC45 AN OUTP cap_cmim w=31.6u l=31.6u

* sampling capacitors, input crossed so that x1 integrates +u
XC1 TP BP cap_cmim w=31.6u l=31.6u ; CS1 1.5 pF, kT/C share of the noise budget
XC2 TN BN cap_cmim w=31.6u l=31.6u ; matched to XC1

* input sampling in p1
XM1 BP P1D INN VSS sg13_lv_nmos w=4u l=0.13u ; mid-rail Vth with body effect needs a wide CMOS pair for a CS1 time constant under 16 ns
XM2 BP P1DB INN VDD sg13_lv_pmos w=8u l=0.13u
XM3 BN P1D INP VSS sg13_lv_nmos w=4u l=0.13u
XM4 BN P1DB INP VDD sg13_lv_pmos w=8u l=0.13u
XM5 TP P1 VCMI VSS sg13_lv_nmos w=2u l=0.13u ; top plates released first
XM6 TN P1 VCMI VSS sg13_lv_nmos w=2u l=0.13u

* transfer in p2
XM7 TP P2 AP VSS sg13_lv_nmos w=4u l=0.13u ; part of the 2.2 kOhm transfer path
XM8 TN P2 AN VSS sg13_lv_nmos w=4u l=0.13u

* reference selection from the decision
X1 DTB D T1 VDD VSS sg13g2_nand2_1
X2 DT DTB VDD VSS sg13g2_inv_1
X3 DBTB DB T1 VDD VSS sg13g2_nand2_1
X4 DBT DBTB VDD VSS sg13g2_inv_1

* DAC plates, D high subtracts vref
XM9 BP DT VREFN VSS sg13_lv_nmos w=6u l=0.13u ; transfer path at mid-rail
XM10 BP DTB VREFN VDD sg13_lv_pmos w=12u l=0.13u
XM11 BP DBT VREFP VSS sg13_lv_nmos w=6u l=0.13u
XM12 BP DBTB VREFP VDD sg13_lv_pmos w=12u l=0.13u
XM13 BN DT VREFP VSS sg13_lv_nmos w=6u l=0.13u
XM14 BN DTB VREFP VDD sg13_lv_pmos w=12u l=0.13u
XM15 BN DBT VREFN VSS sg13_lv_nmos w=6u l=0.13u
XM16 BN DBTB VREFN VDD sg13_lv_pmos w=12u l=0.13u

* resonator capacitors, -g x2 into the same-side inputs
XC3 GTP GP cap_cmim w=5u l=5u ; Cg 38 fF, g = 8e-4 with c2 = 1/2
XC4 GTN GN cap_cmim w=5u l=5u ; matched to XC3
XM17 GP P1DB X2P VDD sg13_lv_pmos w=1u l=0.13u ; second integrator output sits near VDD
XM18 GN P1DB X2N VDD sg13_lv_pmos w=1u l=0.13u
XM19 GTP P1 VCMI VSS sg13_lv_nmos w=0.5u l=0.13u
XM20 GTN P1 VCMI VSS sg13_lv_nmos w=0.5u l=0.13u
XM21 GP T1B GN VDD sg13_lv_pmos w=1u l=0.13u ; shorted plates move the differential charge only
XM22 GTP P2 AP VSS sg13_lv_nmos w=0.5u l=0.13u
XM23 GTN P2 AN VSS sg13_lv_nmos w=0.5u l=0.13u

* power-on hold of the inputs
XM24 AP HOLD HC VSS sg13_lv_nmos w=4u l=0.13u
XM25 AN HOLD HC VSS sg13_lv_nmos w=4u l=0.13u
XM35 AP HOLDB HC VDD sg13_lv_pmos w=8u l=0.13u ; the supply ramp lifts the inputs through CI1, where only a PMOS conducts
XM36 AN HOLDB HC VDD sg13_lv_pmos w=8u l=0.13u
XM37 HC HC HC2 VSS sg13_lv_nmos w=48u l=1u ng=24 ; local clamp sinks the ramp current, wide so it ends near VCMI two cycles after the ramp
XM38 HC2 HC2 VSS VSS sg13_lv_nmos w=48u l=1u ng=24

* drop of the higher output at the end of enable
* The lower output also carries half the differential state, which says nothing about ISS,
* so the servo follows the higher output only.
XM39 VDD OUTP SM VSS sg13_lv_nmos w=1u l=0.5u ; follower pair passes the higher output
XM40 VDD OUTN SM VSS sg13_lv_nmos w=1u l=0.5u
XM41 SM VBN VSS VSS sg13_lv_nmos w=0.5u l=1u ; 0.3 uA keeps the followers' Vgs constant
X5 R1 RST1B VDD VSS sg13g2_inv_1
XC5 SM SV cap_cmim w=8.2u l=8.2u ; 100 fF sense
XM26 SV R1 VSH VSS sg13_lv_nmos w=0.5u l=0.13u ; sense node starts each transfer on the quiet VSH
XM53 SR R1 VSL VSS sg13_lv_nmos w=0.5u l=0.13u ; reference node sampled the same way, so both inputs take the same kickback
XC55 SR VSS cap_cmim w=8.2u l=8.2u ; matches the 100 fF sense capacitor

* servo decision, a StrongARM that evaluates through p1 while the outputs hold
* It needs no latch, because p1 also carries the charge packet, and a latchless decision
* powers up in a defined state.
XM42 ST P1 VSS VSS sg13_lv_nmos w=2u l=0.13u ; tail switch
XM43 DP SV ST VSS sg13_lv_nmos w=4u l=0.5u ; long pair keeps the decision offset near a few mV
XM44 DM SR ST VSS sg13_lv_nmos w=4u l=0.5u
XM45 XP XN DP VSS sg13_lv_nmos w=1u l=0.13u
XM46 XN XP DM VSS sg13_lv_nmos w=1u l=0.13u
XM47 XP XN VDD VDD sg13_lv_pmos w=1u l=0.13u
XM48 XN XP VDD VDD sg13_lv_pmos w=1u l=0.13u
XM49 XP P1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XM50 XN P1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XM51 DP P1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XM52 DM P1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
X6 DN XP VDD VSS sg13g2_inv_1
X7 UP XN VDD VSS sg13g2_inv_1
X8 UPB UP VDD VSS sg13g2_inv_1

* charge pump on the trim gate, one packet a cycle
XM27 Q DN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; drop of the higher output below target empties the packet
XM28 Q UPB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; drop above target fills it
XC7 Q VSS cap_cmim w=1.8u l=1.8u ; 5 fF packet, about 2 mV a cycle on the trim gate
XM29 Q P2 VT VSS sg13_lv_nmos w=0.5u l=0.13u
XC8 VT VSS cap_cmim w=36u l=36u ; 2 pF trim store, steps of about 0.5 uA in ISS
XM30 VT HOLD VBN VSS sg13_lv_nmos w=0.5u l=0.13u ; hold starts the trim at one unit of the reference

* speed-branch reference with its trim
* The trim can add at most 0.1 uA to the reference, which moves ISS over about 2 uA. The
* servo still settles ISS near zero, see the design notes.
XM31 VBA VBN VSS VSS sg13_lv_nmos w=1.9u l=1u ; 1.25 uA fixed at its 0.7 V drain, ISS near 2.6 uA without trim
XM54 VBA VT TT VSS sg13_lv_nmos w=2u l=1u ; trim switch, set by the servo
XM55 TT VBN VSS VSS sg13_lv_nmos w=0.5u l=4u ; limits the trim to 0.1 uA, 1 uA of IA per branch
XM34 VBA VBA VDD VDD sg13_lv_pmos w=1u l=1u ; one tenth of a speed branch
XC9 VDD VBA cap_cmim w=26u l=26u ; 1 pF keeps VBA recovering within 30 ns of each enable kick
XC53 E1 VBA cap_cmim w=3.6u l=3.6u ; 20 fF cancels most of that kick

* wire estimates
CWIRE1 AP VSS 20f ; wire estimate
CWIRE2 AN VSS 20f ; wire estimate
CWIRE3 OUTP VSS 30f ; wire estimate
CWIRE4 OUTN VSS 30f ; wire estimate
.ends
