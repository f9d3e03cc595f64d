* First integrator
.subckt int1 INP INN VREFP VREFN D DB X2P X2N OUTP OUTN X VCMI VSH VSL VBT VBA VBX P1 P1B P1D P1DB P2 P2B T1 T1B R1A RST1B E1 E1B DMP1B HOLD HOLDB TRIM VDD VSS

* amplifier, its branches dumped through the reset and its tail on from r1b
* The output reset and the branch dump end together, just after the branches enter the
* cascode nodes, so no output is released while the tail draws on it alone.
XA AP AN OUTP OUTN X TEN E1B RDB RDB VBT VBA VBX VDD VSS dynamp
X9 TEN DMP1B E1B VDD VSS sg13g2_nand2_1
X11 RD RST1B DMP1B VDD VSS sg13g2_nand2_1
X12 RDB RD VDD VSS sg13g2_inv_1
X10 TENB TEN VDD VSS sg13g2_inv_1
XC54 TENB VBT cap_cmim w=4.5u l=4.5u ; 30 fF takes back the charge that the tail drain swing kicks into its gate line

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
XM56 TP P1B VCMI VDD sg13_lv_pmos w=4u l=0.13u ; at ss_cold VCMI sits at 0.6 V, where an NMOS alone barely conducts
XM57 TN P1B VCMI VDD sg13_lv_pmos w=4u l=0.13u

* transfer in p2
XM7 TP P2 AP VSS sg13_lv_nmos w=4u l=0.13u ; part of the 2.2 kOhm transfer path
XM8 TN P2 AN VSS sg13_lv_nmos w=4u l=0.13u
XM58 TP P2B AP VDD sg13_lv_pmos w=32u l=0.13u ng=4 ; the inputs sit near 0.6 V at ss_cold, where the NMOS is off and an 8u PMOS left 1 % of the step unsettled
XM59 TN P2B AN VDD sg13_lv_pmos w=32u l=0.13u ng=4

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
XM60 GTP P1B VCMI VDD sg13_lv_pmos w=1u l=0.13u
XM61 GTN P1B VCMI VDD sg13_lv_pmos w=1u l=0.13u
XM21 GP T1B GN VDD sg13_lv_pmos w=1u l=0.13u ; shorted plates move the differential charge only
XM22 GTP P2 AP VSS sg13_lv_nmos w=0.5u l=0.13u
XM23 GTN P2 AN VSS sg13_lv_nmos w=0.5u l=0.13u
XM62 GTP P2B AP VDD sg13_lv_pmos w=1u l=0.13u
XM63 GTN P2B AN VDD sg13_lv_pmos w=1u l=0.13u

* power-on hold of the inputs
XM24 AP HOLD HC VSS sg13_lv_nmos w=4u l=0.13u
XM25 AN HOLD HC VSS sg13_lv_nmos w=4u l=0.13u
XM35 AP HOLDB HC VDD sg13_lv_pmos w=8u l=0.13u ; the supply ramp lifts the inputs through CI1, where only a PMOS conducts
XM36 AN HOLDB HC VDD sg13_lv_pmos w=8u l=0.13u
XM37 HC HC HC2 VSS sg13_lv_nmos w=36u l=1u ng=18 ; local clamp sinks the ramp current and releases the inputs near their settled level at the start of an enable
XM38 HC2 HC2 VSS VSS sg13_lv_nmos w=36u l=1u ng=18

* speed-branch reference, 4 uA from bias plus the servo's trim
XM34 VBA VBA VDD VDD sg13_lv_pmos w=8u l=2u ng=4 ; four fingers of the 2u/2u branch finger, each branch mirrors it 3:1
XC9 VDD VBA cap_cmim w=36u l=36u ; 2 pF
XC53 P2 VBA cap_cmim w=5.8u l=5.8u ; 50 fF takes back the kick of the branch drains leaving and rejoining VDD

* common-mode servo
XS OUTP OUTN VSH VSL VCMI R1A P2 P2B P1 P1B HOLD HOLDB VBA TRIM VDD VSS cmservo
.ends
