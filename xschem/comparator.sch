v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with output latches} -1200 -640 0 0 0.6 0.6 {}
C {devices/ipin.sym} -1200 40 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -1200 80 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -1200 160 0 0 {name=p3 lab=CK}
C {devices/opin.sym} 1800 -340 0 0 {name=p4 lab=D}
C {devices/opin.sym} 1800 -220 0 0 {name=p5 lab=DB}
C {devices/opin.sym} 1800 -420 0 0 {name=p6 lab=DOUT}
C {devices/iopin.sym} -760 -400 2 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -560 260 2 0 {name=p8 lab=VSS}
N -760 -400 -640 -400 {lab=VDD}
N -640 -400 -360 -400 {lab=VDD}
N -360 -400 -100 -400 {lab=VDD}
N -100 -400 100 -400 {lab=VDD}
N 100 -400 360 -400 {lab=VDD}
N 360 -400 640 -400 {lab=VDD}
N -560 260 0 260 {lab=VSS}

T {delay the evaluation} -1080 110 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} -1040 160 0 0 {name=XDL1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} -900 160 0 0 {name=XDL2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} -760 160 0 0 {name=XDL3 VDD=VDD VSS=VSS prefix=sg13g2_}
T {XDL1 to XDL3 in series, 1.2 ns at tt} -1080 195 0 0 0.22 0.22 {}
T {Evaluation starts about 1.2 ns (tt) to 1.6 ns (ss) after CK
because the summing network settles within about 1 ns of R1A
and a decision taken earlier follows the settling transient.} -1080 225 0 0 0.22 0.22 {}
N -1200 160 -1080 160 {lab=CK}
N -1000 160 -940 160 {lab=CKD1}
C {devices/lab_wire.sym} -960 160 0 0 {name=l1 sig_type=std_logic lab=CKD1}
N -860 160 -800 160 {lab=CKD2}
C {devices/lab_wire.sym} -820 160 0 0 {name=l2 sig_type=std_logic lab=CKD2}
N -720 160 -40 160 {lab=CKD}
C {devices/lab_wire.sym} -600 160 0 0 {name=l3 sig_type=std_logic lab=CKD}

T {regenerate the decision} -60 -470 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -300 0 1 {name=M5 model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
N -100 -300 -180 -300 {lab=VDD}
C {devices/lab_pin.sym} -180 -300 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {minimum length
for speed} -200 -378 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -300 0 0 {name=M6 model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
N 100 -300 180 -300 {lab=VDD}
C {devices/lab_pin.sym} 180 -300 0 1 {name=l5 sig_type=std_logic lab=VDD}
T {minimum length
for speed} 114 -378 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 -130 0 1 {name=M3 model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
N -100 -130 -180 -130 {lab=VSS}
C {devices/lab_pin.sym} -180 -130 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {minimum length for
fast regeneration} -225 -92 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -130 0 0 {name=M4 model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
N 100 -130 180 -130 {lab=VSS}
C {devices/lab_pin.sym} 180 -130 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {minimum length for
fast regeneration} 114 -92 0 0 0.22 0.22 {}
N -100 -400 -100 -330 {lab=VDD}
N 100 -400 100 -330 {lab=VDD}
N -100 -270 -100 -250 {lab=XP}
N -100 -250 -100 -215 {lab=XP}
N -100 -215 -100 -180 {lab=XP}
N -100 -180 -100 -160 {lab=XP}
N 100 -270 100 -250 {lab=XN}
N 100 -250 100 -215 {lab=XN}
N 100 -215 100 -180 {lab=XN}
N 100 -180 100 -160 {lab=XN}
N -60 -300 100 -250 {lab=XN}
N 60 -300 -100 -250 {lab=XP}
N -60 -130 100 -180 {lab=XN}
N 60 -130 -100 -180 {lab=XP}
N -100 -100 -100 -45 {lab=DIP}
N 100 -100 100 -45 {lab=DIN}

T {reset internal nodes to VDD} -480 -470 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 -300 0 1 {name=M7 model=sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -320 -300 0 1 {name=l8 sig_type=std_logic lab=CKD}
N -360 -300 -440 -300 {lab=VDD}
C {devices/lab_pin.sym} -440 -300 0 0 {name=l9 sig_type=std_logic lab=VDD}
T {small to load the latch lightly,
reset has the rest of the cycle} -455 -388 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -300 0 0 {name=M8 model=sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l10 sig_type=std_logic lab=CKD}
N 360 -300 440 -300 {lab=VDD}
C {devices/lab_pin.sym} 440 -300 0 1 {name=l11 sig_type=std_logic lab=VDD}
T {small to load the latch lightly,
reset has the rest of the cycle} 276 -388 0 0 0.2 0.2 {}
N -360 -400 -360 -330 {lab=VDD}
N 360 -400 360 -330 {lab=VDD}
N -360 -270 -360 -215 {lab=XP}
N 360 -270 360 -215 {lab=XN}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 -90 0 1 {name=M9 model=sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -320 -90 0 1 {name=l12 sig_type=std_logic lab=CKD}
N -360 -90 -440 -90 {lab=VDD}
C {devices/lab_pin.sym} -440 -90 0 0 {name=l13 sig_type=std_logic lab=VDD}
T {as M7} -445 -40 0 0 0.22 0.22 {}
N -360 -120 -360 -150 {lab=VDD}
C {devices/lab_pin.sym} -360 -150 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -90 0 0 {name=M10 model=sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -90 0 0 {name=l15 sig_type=std_logic lab=CKD}
N 360 -90 440 -90 {lab=VDD}
C {devices/lab_pin.sym} 440 -90 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {as M8} 370 -40 0 0 0.22 0.22 {}
N 360 -120 360 -150 {lab=VDD}
C {devices/lab_pin.sym} 360 -150 0 1 {name=l17 sig_type=std_logic lab=VDD}
N -360 -60 -360 -45 {lab=DIP}
N -360 -45 -200 -45 {lab=DIP}
N -200 -45 -100 -45 {lab=DIP}
C {devices/lab_wire.sym} -260 -45 0 0 {name=l18 sig_type=std_logic lab=DIP}
N 360 -60 360 -45 {lab=DIN}
N 360 -45 200 -45 {lab=DIN}
N 200 -45 100 -45 {lab=DIN}
C {devices/lab_wire.sym} 300 -45 0 0 {name=l19 sig_type=std_logic lab=DIN}

T {integrate the input difference} -580 0 0 0 0.3 0.3 {}
N -1200 40 -240 40 {lab=INP}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 40 0 0 {name=M1 model=sg13_lv_nmos w=2u l=0.2u ng=1 m=1 spiceprefix=X}
N -200 40 -120 40 {lab=VSS}
C {devices/lab_pin.sym} -120 40 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {longer than minimum for matching,
2.4 fF input capacitance in reset,
5.2 fF when decided} -560 55 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 40 0 1 {name=M2 model=sg13_lv_nmos w=2u l=0.2u ng=1 m=1 spiceprefix=X}
N 200 40 120 40 {lab=VSS}
C {devices/lab_pin.sym} 120 40 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 40 0 1 {name=l22 sig_type=std_logic lab=INN}
T {longer than minimum for matching,
2.4 fF input capacitance in reset,
5.2 fF when decided} 300 55 0 0 0.22 0.22 {}
N -200 -45 -200 10 {lab=DIP}
N 200 -45 200 10 {lab=DIN}
N -200 70 -200 100 {lab=TAIL}
N -200 100 0 100 {lab=TAIL}
N 0 100 200 100 {lab=TAIL}
N 200 100 200 70 {lab=TAIL}
N 0 100 0 130 {lab=TAIL}
C {devices/lab_wire.sym} -100 100 0 0 {name=l23 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 160 0 0 {name=MT model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
N 0 160 80 160 {lab=VSS}
C {devices/lab_pin.sym} 80 160 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {tail switch, minimum length
for a fast start} 130 175 0 0 0.22 0.22 {}
N 0 190 0 260 {lab=VSS}

T {buffer the latch nodes} -820 -470 0 0 0.3 0.3 {}
T {A gate on XP or XN alone would load it by an amount
that depends on the latch state, which shows up as a few
mV of hysteresis, so both see an identical inverter.} -1200 -240 0 0 0.22 0.22 {}
N -600 -215 -360 -215 {lab=XP}
N -360 -215 -100 -215 {lab=XP}
C {devices/lab_wire.sym} -200 -215 0 0 {name=l25 sig_type=std_logic lab=XP}
N 100 -215 360 -215 {lab=XN}
N 360 -215 600 -215 {lab=XN}
C {devices/lab_wire.sym} 260 -215 0 0 {name=l26 sig_type=std_logic lab=XN}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 -300 0 1 {name=MIPP model=sg13_lv_pmos w=0.15u l=1u ng=1 m=1 spiceprefix=X}
N -640 -300 -720 -300 {lab=VDD}
C {devices/lab_pin.sym} -720 -300 0 0 {name=l27 sig_type=std_logic lab=VDD}
T {weak pull-up sets the trip point
near 0.45 V, below the dip of
the losing latch node} -1040 -335 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 -130 0 1 {name=MIPN model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
N -640 -130 -720 -130 {lab=VSS}
C {devices/lab_pin.sym} -720 -130 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {strong against MIPP so the
trip point sits low} -1040 -150 0 0 0.22 0.22 {}
N -640 -100 -640 -60 {lab=VSS}
C {devices/lab_pin.sym} -640 -60 0 0 {name=l29 sig_type=std_logic lab=VSS}
N -640 -400 -640 -330 {lab=VDD}
N -600 -300 -600 -215 {lab=XP}
N -600 -215 -600 -130 {lab=XP}
N -640 -270 -640 -215 {lab=SP}
N -640 -215 -640 -160 {lab=SP}
N -640 -215 -700 -215 {lab=SP}
C {devices/lab_pin.sym} -700 -215 0 0 {name=l30 sig_type=std_logic lab=SP}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -300 0 0 {name=MINP model=sg13_lv_pmos w=0.15u l=1u ng=1 m=1 spiceprefix=X}
N 640 -300 720 -300 {lab=VDD}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l31 sig_type=std_logic lab=VDD}
T {weak pull-up sets the trip point
near 0.45 V, below the dip of
the losing latch node} 790 -335 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -130 0 0 {name=MINN model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
N 640 -130 720 -130 {lab=VSS}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {strong against MINP so the
trip point sits low} 790 -150 0 0 0.22 0.22 {}
N 640 -100 640 -60 {lab=VSS}
C {devices/lab_pin.sym} 640 -60 0 1 {name=l33 sig_type=std_logic lab=VSS}
N 640 -400 640 -330 {lab=VDD}
N 600 -300 600 -215 {lab=XN}
N 600 -215 600 -130 {lab=XN}
N 640 -270 640 -215 {lab=SN}
N 640 -215 640 -160 {lab=SN}
N 640 -215 1000 -215 {lab=SN}
N 1000 -215 1000 -320 {lab=SN}
N 1000 -320 1080 -320 {lab=SN}
C {devices/lab_wire.sym} 900 -215 0 0 {name=l34 sig_type=std_logic lab=SN}

T {hold the decision through reset} 1000 -470 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1140 -300 0 0 {name=XSR2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1140 -180 2 1 {name=XSR1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1080 -160 0 0 {name=l35 sig_type=std_logic lab=SP}
N 1200 -300 1240 -300 {lab=Q}
N 1240 -300 1350 -300 {lab=Q}
N 1240 -300 1240 -260 {lab=Q}
N 1240 -260 1060 -220 {lab=Q}
N 1060 -220 1060 -200 {lab=Q}
N 1060 -200 1080 -200 {lab=Q}
C {devices/lab_wire.sym} 1300 -300 0 0 {name=l36 sig_type=std_logic lab=Q}
N 1200 -180 1220 -180 {lab=QB}
N 1220 -180 1350 -180 {lab=QB}
N 1220 -180 1220 -220 {lab=QB}
N 1220 -220 1060 -260 {lab=QB}
N 1060 -260 1060 -280 {lab=QB}
N 1060 -280 1080 -280 {lab=QB}
C {devices/lab_wire.sym} 1300 -180 0 0 {name=l37 sig_type=std_logic lab=QB}

T {pass while CK is high} 1300 -430 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 1440 -320 0 0 {name=XLD VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1350 -340 0 0 {name=l38 sig_type=std_logic lab=CK}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 1440 -200 0 0 {name=XLDB VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1350 -220 0 0 {name=l39 sig_type=std_logic lab=CK}
N 1530 -340 1580 -340 {lab=D}
N 1580 -340 1800 -340 {lab=D}
N 1530 -220 1800 -220 {lab=DB}

T {buffer the bitstream} 1600 -490 0 0 0.3 0.3 {}
N 1580 -340 1580 -420 {lab=D}
N 1580 -420 1640 -420 {lab=D}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1680 -420 0 0 {name=XBUF VDD=VDD VSS=VSS prefix=sg13g2_}
N 1720 -420 1800 -420 {lab=DOUT}
