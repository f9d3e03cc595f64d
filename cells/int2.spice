* Second integrator
.subckt int2 X1P X1N OUTP OUTN X VCMI VBN2 VBA2 VBX P1 P1B P1DB P2 P2B P2DB RST2B E2 E2B DMP2B HOLD HOLDB VDD VSS

* amplifier, its branches dumped through the reset and its tail on through r2
* ISS is fixed by construction, without a servo.
XA AP AN OUTP OUTN X TEN E2B RDB RDB VBN2 VBA2 VBX VDD VSS dynamp
X1 TEN DMP2B E2B VDD VSS sg13g2_nand2_1
X3 RD RST2B DMP2B VDD VSS sg13g2_nand2_1
X4 RDB RD VDD VSS sg13g2_inv_1
X2 TENB TEN VDD VSS sg13g2_inv_1
XC4 TENB VBN2 cap_cmim w=4.5u l=4.5u ; 30 fF takes back the tail drain kick on VBN2
XC1 P1 VBA2 cap_cmim w=5.8u l=5.8u ; 50 fF takes back the kick of the branch drains

* integrating capacitors
XC10 AP OUTN cap_cmim w=25.8u l=25.8u ; CI2 2 pF as two 1 pF units, c2 = 1/2
XC11 AP OUTN cap_cmim w=25.8u l=25.8u
XC20 AN OUTP cap_cmim w=25.8u l=25.8u ; matched to the P side
XC21 AN OUTP cap_cmim w=25.8u l=25.8u

* sampling capacitors, first integrator output crossed so that x2 integrates +x1
XC2 TP BP cap_cmim w=25.8u l=25.8u ; CS2 1.0 pF keeps its kT/C near 8 uV at the input
XC3 TN BN cap_cmim w=25.8u l=25.8u ; matched to XC2

* sampling in p2
XM1 BP P2DB X1N VDD sg13_lv_pmos w=2u l=0.13u ; first integrator output sits near VDD
XM2 BN P2DB X1P VDD sg13_lv_pmos w=2u l=0.13u
XM3 TP P2 VCMI VSS sg13_lv_nmos w=2u l=0.13u
XM4 TN P2 VCMI VSS sg13_lv_nmos w=2u l=0.13u
XM14 TP P2B VCMI VDD sg13_lv_pmos w=4u l=0.13u ; VCMI sits at 0.6 V at ss_cold, where an NMOS alone barely conducts
XM15 TN P2B VCMI VDD sg13_lv_pmos w=4u l=0.13u

* transfer in p1 with the bottom plates shorted
XM5 TP P1 AP VSS sg13_lv_nmos w=2u l=0.13u
XM6 TN P1 AN VSS sg13_lv_nmos w=2u l=0.13u
XM16 TP P1B AP VDD sg13_lv_pmos w=4u l=0.13u ; the output reset lifts the inputs above the NMOS range at ss_cold
XM17 TN P1B AN VDD sg13_lv_pmos w=4u l=0.13u
XM7 BP P1DB BN VDD sg13_lv_pmos w=2u l=0.13u ; moves the differential charge and no common-mode charge

* power-on hold of the inputs
XM8 AP HOLD HC VSS sg13_lv_nmos w=2u l=0.13u
XM9 AN HOLD HC VSS sg13_lv_nmos w=2u l=0.13u
XM10 AP HOLDB HC VDD sg13_lv_pmos w=4u l=0.13u ; the supply ramp lifts the inputs through CI2
XM11 AN HOLDB HC VDD sg13_lv_pmos w=4u l=0.13u
XM12 HC HC HC2 VSS sg13_lv_nmos w=8u l=1u ng=4 ; local clamp, ends near VCMI after the ramp
XM13 HC2 HC2 VSS VSS sg13_lv_nmos w=8u l=1u ng=4

* wire estimates
CWIRE1 AP VSS 20f ; wire estimate
CWIRE2 AN VSS 20f ; wire estimate
CWIRE3 OUTP VSS 30f ; wire estimate
CWIRE4 OUTN VSS 30f ; wire estimate
.ends
