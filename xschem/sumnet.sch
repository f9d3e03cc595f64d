v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Passive summing network} -1900 -1330 0 0 0.6 0.6 {}
C {devices/ipin.sym} -1900 -740 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 1900 -740 2 0 {name=p2 lab=INN}
C {devices/ipin.sym} -1900 -440 0 0 {name=p3 lab=X1P}
C {devices/ipin.sym} 1900 -440 2 0 {name=p4 lab=X1N}
C {devices/ipin.sym} -1900 -140 0 0 {name=p5 lab=X2P}
C {devices/ipin.sym} 1900 -140 2 0 {name=p6 lab=X2N}
C {devices/opin.sym} 2000 -1110 0 0 {name=p7 lab=SUMP}
C {devices/opin.sym} 2000 -1150 0 0 {name=p8 lab=SUMN}
C {devices/ipin.sym} -1900 100 0 0 {name=p9 lab=VCM}
C {devices/ipin.sym} -1900 140 0 0 {name=p10 lab=P1}
C {devices/ipin.sym} -1900 180 0 0 {name=p11 lab=P1B}
C {devices/ipin.sym} -1900 220 0 0 {name=p12 lab=P1D}
C {devices/ipin.sym} -1900 260 0 0 {name=p13 lab=P1DB}
C {devices/ipin.sym} -1900 300 0 0 {name=p14 lab=T1}
C {devices/ipin.sym} -1900 340 0 0 {name=p15 lab=T1B}
C {devices/ipin.sym} -1900 380 0 0 {name=p16 lab=R1A}
C {devices/ipin.sym} -1900 420 0 0 {name=p17 lab=R1AB}
C {devices/iopin.sym} -1900 -1250 2 0 {name=p18 lab=VDD}
C {devices/iopin.sym} -900 360 2 0 {name=p19 lab=VSS}
T {no device uses T1} -1870 292 0 0 0.22 0.22 {}

T {weight the three signals} -1150 -1020 0 0 0.3 0.3 {}
T {The P-side capacitors land on SUMN and the N-side ones on SUMP,
so shorting the bottom plates gives a positive sum.} -1400 -1100 0 0 0.22 0.22 {}
N -760 -1150 -760 -950 {lab=SUMN}
N -760 -950 -760 -650 {lab=SUMN}
N -760 -650 -760 -350 {lab=SUMN}
N -760 -350 -760 40 {lab=SUMN}
N -760 40 -760 230 {lab=SUMN}
N -760 -1150 2000 -1150 {lab=SUMN}
N 760 -1110 760 -950 {lab=SUMP}
N 760 -950 760 -650 {lab=SUMP}
N 760 -650 760 -350 {lab=SUMP}
N 760 -350 760 40 {lab=SUMP}
N 760 40 760 230 {lab=SUMP}
N 760 -1110 2000 -1110 {lab=SUMP}

T {track the modulator input} -1700 -910 0 0 0.3 0.3 {}
N -1900 -740 -1600 -740 {lab=INP}
C {sg13g2_pr/sg13_lv_nmos.sym} -1620 -800 0 0 {name=MUPN model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1640 -800 0 0 {name=l1 sig_type=std_logic lab=P1D}
N -1600 -800 -1520 -800 {lab=VSS}
C {devices/lab_pin.sym} -1520 -800 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {25 fF settles well within P1} -1700 -725 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1360 -800 2 1 {name=MUPP model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1380 -800 0 0 {name=l3 sig_type=std_logic lab=P1DB}
N -1340 -800 -1260 -800 {lab=VDD}
C {devices/lab_pin.sym} -1260 -800 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {covers the upper half
of the input range} -1420 -725 0 0 0.22 0.22 {}
N -1600 -830 -1600 -860 {lab=BUP}
N -1600 -860 -1340 -860 {lab=BUP}
N -1340 -860 -1340 -830 {lab=BUP}
N -1600 -770 -1600 -740 {lab=INP}
N -1600 -740 -1340 -740 {lab=INP}
N -1340 -740 -1340 -770 {lab=INP}
N -1340 -860 -1050 -860 {lab=BUP}
C {devices/lab_wire.sym} -1510 -860 0 0 {name=l5 sig_type=std_logic lab=BUP}
C {sg13g2_pr/cap_cmim.sym} -1050 -890 0 0 {name=CUP model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
T {25.0 fF, the unit weight} -1200 -845 0 0 0.22 0.22 {}
N -1050 -920 -1050 -950 {lab=SUMN}
N -1050 -950 -760 -950 {lab=SUMN}

N 1900 -740 1600 -740 {lab=INN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -800 0 1 {name=MUNN model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1640 -800 0 1 {name=l6 sig_type=std_logic lab=P1D}
N 1600 -800 1520 -800 {lab=VSS}
C {devices/lab_pin.sym} 1520 -800 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {as MUPN} 1580 -725 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -800 2 0 {name=MUNP model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -800 0 1 {name=l8 sig_type=std_logic lab=P1DB}
N 1340 -800 1260 -800 {lab=VDD}
C {devices/lab_pin.sym} 1260 -800 0 0 {name=l9 sig_type=std_logic lab=VDD}
T {as MUPP} 1300 -725 0 0 0.22 0.22 {}
N 1600 -830 1600 -860 {lab=BUN}
N 1600 -860 1340 -860 {lab=BUN}
N 1340 -860 1340 -830 {lab=BUN}
N 1600 -770 1600 -740 {lab=INN}
N 1600 -740 1340 -740 {lab=INN}
N 1340 -740 1340 -770 {lab=INN}
N 1340 -860 1050 -860 {lab=BUN}
C {devices/lab_wire.sym} 1510 -860 0 0 {name=l10 sig_type=std_logic lab=BUN}
C {sg13g2_pr/cap_cmim.sym} 1050 -890 0 1 {name=CUN model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
T {25.0 fF, the unit weight} 1070 -845 0 0 0.22 0.22 {}
N 1050 -920 1050 -950 {lab=SUMP}
N 1050 -950 760 -950 {lab=SUMP}

T {track the first integrator} -1700 -610 0 0 0.3 0.3 {}
N -1900 -440 -1600 -440 {lab=X1P}
C {sg13g2_pr/sg13_lv_pmos.sym} -1620 -500 2 1 {name=M1PT model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1640 -500 0 0 {name=l11 sig_type=std_logic lab=T1B}
N -1600 -500 -1520 -500 {lab=VDD}
C {devices/lab_pin.sym} -1520 -500 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {a few kohm near VDD, tau about
1.3 ns with the 1 kohm source} -1700 -425 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1360 -500 2 1 {name=M1PS model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1380 -500 0 0 {name=l13 sig_type=std_logic lab=P1DB}
N -1340 -500 -1260 -500 {lab=VDD}
C {devices/lab_pin.sym} -1260 -500 0 1 {name=l14 sig_type=std_logic lab=VDD}
T {same size as M1PT for
the same tau in P1} -1420 -425 0 0 0.22 0.22 {}
N -1600 -530 -1600 -560 {lab=B1P}
N -1600 -560 -1340 -560 {lab=B1P}
N -1340 -560 -1340 -530 {lab=B1P}
N -1600 -470 -1600 -440 {lab=X1P}
N -1600 -440 -1340 -440 {lab=X1P}
N -1340 -440 -1340 -470 {lab=X1P}
N -1340 -560 -1050 -560 {lab=B1P}
C {devices/lab_wire.sym} -1510 -560 0 0 {name=l15 sig_type=std_logic lab=B1P}
C {sg13g2_pr/cap_cmim.sym} -1050 -590 0 0 {name=C1P model=cap_cmim w=14.555u l=14.555u m=1 spiceprefix=X}
T {320.1 fF with edge
capacitance, 12.80 units} -1200 -545 0 0 0.22 0.22 {}
N -1050 -620 -1050 -650 {lab=SUMN}
N -1050 -650 -760 -650 {lab=SUMN}

N 1900 -440 1600 -440 {lab=X1N}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -500 2 0 {name=M1NT model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1640 -500 0 1 {name=l16 sig_type=std_logic lab=T1B}
N 1600 -500 1520 -500 {lab=VDD}
C {devices/lab_pin.sym} 1520 -500 0 0 {name=l17 sig_type=std_logic lab=VDD}
T {as M1PT} 1580 -425 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -500 2 0 {name=M1NS model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -500 0 1 {name=l18 sig_type=std_logic lab=P1DB}
N 1340 -500 1260 -500 {lab=VDD}
C {devices/lab_pin.sym} 1260 -500 0 0 {name=l19 sig_type=std_logic lab=VDD}
T {as M1PS} 1300 -425 0 0 0.22 0.22 {}
N 1600 -530 1600 -560 {lab=B1N}
N 1600 -560 1340 -560 {lab=B1N}
N 1340 -560 1340 -530 {lab=B1N}
N 1600 -470 1600 -440 {lab=X1N}
N 1600 -440 1340 -440 {lab=X1N}
N 1340 -440 1340 -470 {lab=X1N}
N 1340 -560 1050 -560 {lab=B1N}
C {devices/lab_wire.sym} 1510 -560 0 0 {name=l20 sig_type=std_logic lab=B1N}
C {sg13g2_pr/cap_cmim.sym} 1050 -590 0 1 {name=C1N model=cap_cmim w=14.555u l=14.555u m=1 spiceprefix=X}
T {320.1 fF with edge
capacitance, 12.80 units} 1070 -545 0 0 0.22 0.22 {}
N 1050 -620 1050 -650 {lab=SUMP}
N 1050 -650 760 -650 {lab=SUMP}

T {track the second integrator} -1700 -310 0 0 0.3 0.3 {}
N -1900 -140 -1600 -140 {lab=X2P}
N -1600 -140 -1600 -170 {lab=X2P}
C {sg13g2_pr/sg13_lv_pmos.sym} -1620 -200 2 1 {name=M2P model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1640 -200 0 0 {name=l21 sig_type=std_logic lab=P1DB}
N -1600 -200 -1520 -200 {lab=VDD}
C {devices/lab_pin.sym} -1520 -200 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {tau about 2 ns on 560 fF
with the 1 kohm source} -1700 -125 0 0 0.22 0.22 {}
N -1600 -230 -1600 -260 {lab=B2P}
N -1600 -260 -1050 -260 {lab=B2P}
C {devices/lab_wire.sym} -1510 -260 0 0 {name=l23 sig_type=std_logic lab=B2P}
C {sg13g2_pr/cap_cmim.sym} -1050 -290 0 0 {name=C2P model=cap_cmim w=19.27u l=19.27u m=1 spiceprefix=X}
T {560.1 fF with edge
capacitance, 22.40 units} -1200 -245 0 0 0.22 0.22 {}
N -1050 -320 -1050 -350 {lab=SUMN}
N -1050 -350 -760 -350 {lab=SUMN}

N 1900 -140 1600 -140 {lab=X2N}
N 1600 -140 1600 -170 {lab=X2N}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -200 2 0 {name=M2N model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1640 -200 0 1 {name=l24 sig_type=std_logic lab=P1DB}
N 1600 -200 1520 -200 {lab=VDD}
C {devices/lab_pin.sym} 1520 -200 0 0 {name=l25 sig_type=std_logic lab=VDD}
T {as M2P} 1580 -125 0 0 0.22 0.22 {}
N 1600 -230 1600 -260 {lab=B2N}
N 1600 -260 1050 -260 {lab=B2N}
C {devices/lab_wire.sym} 1510 -260 0 0 {name=l26 sig_type=std_logic lab=B2N}
C {sg13g2_pr/cap_cmim.sym} 1050 -290 0 1 {name=C2N model=cap_cmim w=19.27u l=19.27u m=1 spiceprefix=X}
T {560.1 fF with edge
capacitance, 22.40 units} 1070 -245 0 0 0.22 0.22 {}
N 1050 -320 1050 -350 {lab=SUMP}
N 1050 -350 760 -350 {lab=SUMP}

T {short each bottom plate pair} -170 -1010 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -170 -800 0 0 {name=MSUN model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -190 -800 0 0 {name=l27 sig_type=std_logic lab=R1A}
N -150 -800 -70 -800 {lab=VSS}
C {devices/lab_pin.sym} -70 -800 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 170 -800 2 0 {name=MSUP model=sg13_lv_pmos w=4u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 190 -800 0 1 {name=l29 sig_type=std_logic lab=R1AB}
N 150 -800 70 -800 {lab=VDD}
C {devices/lab_pin.sym} 70 -800 0 0 {name=l30 sig_type=std_logic lab=VDD}
T {near threshold at mid-rail in ss,
wide so the sum settles within 1 ns} -160 -725 0 0 0.22 0.22 {}
N -150 -830 -150 -860 {lab=BUP}
N -150 -860 150 -860 {lab=BUP}
N 150 -860 150 -830 {lab=BUP}
N -150 -770 -150 -740 {lab=BUN}
N -150 -740 150 -740 {lab=BUN}
N 150 -740 150 -770 {lab=BUN}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -500 2 1 {name=MS1 model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -40 -500 0 0 {name=l31 sig_type=std_logic lab=R1AB}
N 0 -500 80 -500 {lab=VDD}
C {devices/lab_pin.sym} 80 -500 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {estimated tau 0.5 ns on the pair} -90 -425 0 0 0.22 0.22 {}
N 0 -530 0 -560 {lab=B1P}
N 0 -470 0 -440 {lab=B1N}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -200 2 1 {name=MS2 model=sg13_lv_pmos w=3u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -40 -200 0 0 {name=l33 sig_type=std_logic lab=R1AB}
N 0 -200 80 -200 {lab=VDD}
C {devices/lab_pin.sym} 80 -200 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {estimated tau 0.5 ns on the pair} -90 -125 0 0 0.22 0.22 {}
N 0 -230 0 -260 {lab=B2P}
N 0 -170 0 -140 {lab=B2N}

T {cancel the switch charge} -720 -970 0 0 0.3 0.3 {}
T {The floating plates have only a few tens of fF to ground, so uncancelled switch
charge moves the comparator input common mode by hundreds of mV.} -720 -935 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 -800 0 0 {name=MDUPN model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -660 -800 0 0 {name=l35 sig_type=std_logic lab=R1AB}
N -620 -800 -540 -800 {lab=VSS}
C {devices/lab_pin.sym} -540 -800 0 1 {name=l36 sig_type=std_logic lab=VSS}
N -620 -770 -620 -740 {lab=BUP}
C {devices/lab_pin.sym} -620 -740 0 0 {name=l37 sig_type=std_logic lab=BUP}
T {half of MSUN} -690 -725 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -410 -800 2 1 {name=MDUPP model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -430 -800 0 0 {name=l38 sig_type=std_logic lab=R1A}
N -390 -800 -310 -800 {lab=VDD}
C {devices/lab_pin.sym} -310 -800 0 1 {name=l39 sig_type=std_logic lab=VDD}
N -390 -770 -390 -740 {lab=BUP}
C {devices/lab_pin.sym} -390 -740 0 0 {name=l40 sig_type=std_logic lab=BUP}
T {half of MSUP} -460 -725 0 0 0.22 0.22 {}
N -620 -830 -620 -860 {lab=BUP}
N -390 -830 -390 -860 {lab=BUP}
N -620 -860 -390 -860 {lab=BUP}
N -390 -860 -150 -860 {lab=BUP}
C {devices/lab_wire.sym} -480 -860 0 0 {name=l41 sig_type=std_logic lab=BUP}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -800 0 1 {name=MDUNN model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 -800 0 1 {name=l42 sig_type=std_logic lab=R1AB}
N 620 -800 540 -800 {lab=VSS}
C {devices/lab_pin.sym} 540 -800 0 0 {name=l43 sig_type=std_logic lab=VSS}
N 620 -830 620 -860 {lab=BUN}
C {devices/lab_pin.sym} 620 -860 0 1 {name=l44 sig_type=std_logic lab=BUN}
T {half of MSUN} 590 -725 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 410 -800 2 0 {name=MDUNP model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 430 -800 0 1 {name=l45 sig_type=std_logic lab=R1A}
N 390 -800 310 -800 {lab=VDD}
C {devices/lab_pin.sym} 310 -800 0 0 {name=l46 sig_type=std_logic lab=VDD}
N 390 -830 390 -860 {lab=BUN}
C {devices/lab_pin.sym} 390 -860 0 1 {name=l47 sig_type=std_logic lab=BUN}
T {half of MSUP} 360 -725 0 0 0.22 0.22 {}
N 620 -770 620 -740 {lab=BUN}
N 390 -770 390 -740 {lab=BUN}
N 620 -740 390 -740 {lab=BUN}
N 390 -740 150 -740 {lab=BUN}
C {devices/lab_wire.sym} 520 -740 0 0 {name=l48 sig_type=std_logic lab=BUN}

C {sg13g2_pr/sg13_lv_pmos.sym} -410 -500 2 1 {name=MD1P model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -430 -500 0 0 {name=l49 sig_type=std_logic lab=R1A}
N -390 -500 -310 -500 {lab=VDD}
C {devices/lab_pin.sym} -310 -500 0 1 {name=l50 sig_type=std_logic lab=VDD}
N -390 -470 -390 -440 {lab=B1P}
C {devices/lab_pin.sym} -390 -440 0 0 {name=l51 sig_type=std_logic lab=B1P}
T {half of MS1} -460 -425 0 0 0.22 0.22 {}
N -390 -530 -390 -560 {lab=B1P}
N -390 -560 0 -560 {lab=B1P}
C {devices/lab_wire.sym} -220 -560 0 0 {name=l52 sig_type=std_logic lab=B1P}
C {sg13g2_pr/sg13_lv_pmos.sym} 410 -500 2 0 {name=MD1N model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 430 -500 0 1 {name=l53 sig_type=std_logic lab=R1A}
N 390 -500 310 -500 {lab=VDD}
C {devices/lab_pin.sym} 310 -500 0 0 {name=l54 sig_type=std_logic lab=VDD}
N 390 -530 390 -560 {lab=B1N}
C {devices/lab_pin.sym} 390 -560 0 1 {name=l55 sig_type=std_logic lab=B1N}
T {half of MS1} 360 -425 0 0 0.22 0.22 {}
N 390 -470 390 -440 {lab=B1N}
N 390 -440 0 -440 {lab=B1N}
C {devices/lab_wire.sym} 220 -440 0 0 {name=l56 sig_type=std_logic lab=B1N}

C {sg13g2_pr/sg13_lv_pmos.sym} -410 -200 2 1 {name=MD2P model=sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -430 -200 0 0 {name=l57 sig_type=std_logic lab=R1A}
N -390 -200 -310 -200 {lab=VDD}
C {devices/lab_pin.sym} -310 -200 0 1 {name=l58 sig_type=std_logic lab=VDD}
N -390 -170 -390 -140 {lab=B2P}
C {devices/lab_pin.sym} -390 -140 0 0 {name=l59 sig_type=std_logic lab=B2P}
T {half of MS2} -460 -125 0 0 0.22 0.22 {}
N -390 -230 -390 -260 {lab=B2P}
N -390 -260 0 -260 {lab=B2P}
C {devices/lab_wire.sym} -220 -260 0 0 {name=l60 sig_type=std_logic lab=B2P}
C {sg13g2_pr/sg13_lv_pmos.sym} 410 -200 2 0 {name=MD2N model=sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 430 -200 0 1 {name=l61 sig_type=std_logic lab=R1A}
N 390 -200 310 -200 {lab=VDD}
C {devices/lab_pin.sym} 310 -200 0 0 {name=l62 sig_type=std_logic lab=VDD}
N 390 -230 390 -260 {lab=B2N}
C {devices/lab_pin.sym} 390 -260 0 1 {name=l63 sig_type=std_logic lab=B2N}
T {half of MS2} 360 -125 0 0 0.22 0.22 {}
N 390 -170 390 -140 {lab=B2N}
N 390 -140 0 -140 {lab=B2N}
C {devices/lab_wire.sym} 220 -140 0 0 {name=l64 sig_type=std_logic lab=B2N}

T {hold top plates on VCM} -700 -20 0 0 0.3 0.3 {}
T {The top plates are released only for r1a. Held on VCM through r1b,
e1 and p1, they move no charge onto the held first-integrator
outputs when Cx1 rejoins them in p1.} -700 220 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 100 0 0 {name=MTNN model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -660 100 0 0 {name=l65 sig_type=std_logic lab=R1AB}
N -620 100 -540 100 {lab=VSS}
C {devices/lab_pin.sym} -540 100 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {as MTPN} -660 175 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 100 2 1 {name=MTNP model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 100 0 0 {name=l67 sig_type=std_logic lab=R1A}
N -360 100 -280 100 {lab=VDD}
C {devices/lab_pin.sym} -280 100 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {as MTPP} -400 175 0 0 0.22 0.22 {}
N -760 40 -620 40 {lab=SUMN}
N -620 40 -360 40 {lab=SUMN}
N -620 70 -620 40 {lab=SUMN}
N -360 70 -360 40 {lab=SUMN}
N -620 130 -620 160 {lab=VCM}
N -360 130 -360 160 {lab=VCM}
N -620 160 -360 160 {lab=VCM}
N -360 160 0 160 {lab=VCM}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 100 0 1 {name=MTPN model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 100 0 1 {name=l69 sig_type=std_logic lab=R1AB}
N 620 100 540 100 {lab=VSS}
C {devices/lab_pin.sym} 540 100 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {passes VCM near
0.5 V at ss} 580 175 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 100 2 0 {name=MTPP model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 100 0 1 {name=l71 sig_type=std_logic lab=R1A}
N 360 100 280 100 {lab=VDD}
C {devices/lab_pin.sym} 280 100 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {passes VCM near
0.7 V at ss} 320 175 0 0 0.22 0.22 {}
N 760 40 620 40 {lab=SUMP}
N 620 40 360 40 {lab=SUMP}
N 620 70 620 40 {lab=SUMP}
N 360 70 360 40 {lab=SUMP}
N 620 130 620 160 {lab=VCM}
N 360 130 360 160 {lab=VCM}
N 620 160 360 160 {lab=VCM}
N 360 160 0 160 {lab=VCM}
N 0 160 0 200 {lab=VCM}
C {devices/lab_pin.sym} 0 200 0 0 {name=l73 sig_type=std_logic lab=VCM}

T {load the top plates} -1100 200 0 0 0.3 0.3 {}
C {devices/capa.sym} -760 260 0 0 {name=CWIRE_SUMN value=4f m=1}
T {4 fF wire estimate
across the array} -960 245 0 0 0.22 0.22 {}
C {devices/capa.sym} 760 260 0 0 {name=CWIRE_SUMP value=4f m=1}
T {4 fF wire estimate
across the array} 820 245 0 0 0.22 0.22 {}
N -900 360 -760 360 {lab=VSS}
N -760 360 760 360 {lab=VSS}
N -760 290 -760 360 {lab=VSS}
N 760 290 760 360 {lab=VSS}
