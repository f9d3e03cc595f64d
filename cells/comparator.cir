* StrongARM comparator with output latches
.subckt comparator INP INN CK D DB DOUT VDD VSS

* delay the evaluation
* Evaluation starts about 1.2 ns (tt) to 1.6 ns (ss) after CK because the summing network settles within about 1 ns of R1A and a decision taken earlier follows the settling transient.
XDL1 CKD1 CK VDD VSS sg13g2_dlygate4sd3_1 ; three gates, 1.2 ns at tt
XDL2 CKD2 CKD1 VDD VSS sg13g2_dlygate4sd3_1
XDL3 CKD CKD2 VDD VSS sg13g2_dlygate4sd3_1

* integrate the input difference
XMT TAIL CKD VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; tail switch
XM1 DIP INP TAIL VSS sg13_lv_nmos w=2u l=0.2u ng=1 ; 2.4 fF input capacitance in reset, 5.2 fF when decided
XM2 DIN INN TAIL VSS sg13_lv_nmos w=2u l=0.2u ng=1 ; 2.4 fF input capacitance in reset, 5.2 fF when decided

* regenerate
XM3 XP XN DIP VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM4 XN XP DIN VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM5 XP XN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM6 XN XP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* reset every internal node to VDD
XM7 XP CKD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM8 XN CKD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM9 DIP CKD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM10 DIN CKD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* buffer the latch nodes
* A gate on XP or XN alone would load it by an amount that depends on the latch state, which shows up as a few mV of hysteresis, so both see an identical inverter.
XMIPN SP XP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMIPP SP XP VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 ; weak pull-up sets the trip point near 0.45 V, below the dip of the losing latch node
XMINN SN XN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMINP SN XN VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 ; weak pull-up sets the trip point near 0.45 V, below the dip of the losing latch node

* hold the decision through the reset
XSR1 QB SP Q VDD VSS sg13g2_nor2_1
XSR2 Q SN QB VDD VSS sg13g2_nor2_1

* pass the decision while CK is high and hold it from its fall
XLD D Q CK VDD VSS sg13g2_dlhq_1
XLDB DB QB CK VDD VSS sg13g2_dlhq_1

* buffer the bitstream
XBUF DOUT D VDD VSS sg13g2_buf_1
.ends
