* Modulator top level
.subckt dsm CLK IBIAS VREFP VREFN INP INN DOUT VDD VSS

* phases and bias
XCLK CLK P1 P1B P1D P1DB P2 P2B P2D P2DB R1A R1AB T1 T1B RST1B E1 E1B R2 RST2B E2 E2B HOLD HOLDB DMP1B DMP2B VDD VSS clkgen
XBIAS IBIAS VBN2 VBA2 VBX VCMI VSH VSL VBA1 VDD VSS bias

* loop filter
XINT1 INP INN VREFP VREFN D DB X2P X2N X1P X1N XB1 VCMI VSH VSL IBIAS VBA1 VBX P1 P1B P1D P1DB P2 P2B T1 T1B R1A RST1B E1 E1B DMP1B HOLD HOLDB TRIM1 VDD VSS int1
XINT2 X1P X1N X2P X2N XB2 VCMI VBN2 VBA2 VBX P1 P1B P1DB P2 P2B P2DB RST2B E2 E2B DMP2B HOLD HOLDB VDD VSS int2

* quantizer
* The summing node is precharged to VREFP, because near VCMI the comparator's NMOS pair decided
* after r1a had ended at tt and ff_hot, so the loop ran a cycle late.
XSUM INP INN X1P X1N X2P X2N SUMP SUMN VREFP P1 P1B P1D P1DB T1 T1B R1A R1AB VDD VSS sumnet
XCMP SUMP SUMN R1A D DB DOUT VDD VSS comparator
.ends
