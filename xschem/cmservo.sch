v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-mode servo} -1500 -1460 0 0 0.5 0.5 {}
C {ipin.sym} -1500 -560 0 0 {name=p1 lab=OUTP}
C {ipin.sym} -1500 -460 0 0 {name=p2 lab=OUTN}
C {ipin.sym} -1160 -980 0 0 {name=p3 lab=VSH}
C {ipin.sym} 1160 -980 0 1 {name=p4 lab=VSL}
C {ipin.sym} 3200 -950 0 0 {name=p16 lab=VPRE}
N 3200 -950 3340 -950 {lab=VPRE}
C {ipin.sym} -1500 -1360 0 0 {name=p5 lab=R1A}
C {ipin.sym} -1500 -1330 0 0 {name=p6 lab=P2}
C {ipin.sym} -1500 -1300 0 0 {name=p7 lab=P2B}
C {ipin.sym} -1500 -1270 0 0 {name=p8 lab=P1}
C {ipin.sym} -1500 -1240 0 0 {name=p9 lab=P1B}
C {ipin.sym} -1360 -1360 0 0 {name=p10 lab=HOLD}
C {ipin.sym} -1360 -1330 0 0 {name=p11 lab=HOLDB}
C {opin.sym} 3740 -800 0 0 {name=p12 lab=VBA}
C {opin.sym} 3740 -620 0 0 {name=p13 lab=TRIM}
C {iopin.sym} -1360 -1270 0 1 {name=p14 lab=VDD}
C {iopin.sym} -1360 -1240 0 1 {name=p15 lab=VSS}

T {Sense the output common mode} -1500 -1120 0 0 0.3 0.3 {}
N -1500 -560 -1300 -560 {lab=OUTP}
N -1300 -560 -1300 -670 {lab=OUTP}
N -1500 -460 -1180 -460 {lab=OUTN}
N -1180 -460 -1180 -670 {lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} -1300 -700 0 0 {name=C1 model=cap_cmim w=7.9u l=7.9u m=1 spiceprefix=X}
T {95 fF, under the 100 fF an output
may carry, gives k near 0.82} -1520 -760 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1180 -700 0 0 {name=C2 model=cap_cmim w=7.9u l=7.9u m=1 spiceprefix=X}
T {matched to C1} -1160 -640 0 0 0.2 0.2 {}
N -1300 -730 -1300 -800 {lab=sense}
N -1300 -800 -1180 -800 {lab=sense}
N -1180 -730 -1180 -800 {lab=sense}
N -1180 -800 -1040 -800 {lab=sense}
N -1040 -800 -960 -800 {lab=sense}
N -960 -800 -900 -800 {lab=sense}
C {lab_pin.sym} -900 -800 0 1 {name=l1 sig_type=std_logic lab=sense}
C {sg13g2_pr/sg13_lv_nmos.sym} -1060 -890 0 0 {name=M1 model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
T {settles the sense node to VSH
well inside the 10 ns of R1A} -1120 -1040 0 0 0.2 0.2 {}
N -1040 -860 -1040 -800 {lab=sense}
N -1040 -920 -1040 -980 {lab=VSH}
N -1160 -980 -1040 -980 {lab=VSH}
N -1080 -890 -1120 -890 {lab=R1A}
C {lab_pin.sym} -1120 -890 0 0 {name=l2 sig_type=std_logic lab=R1A}
N -1040 -890 -1000 -890 {lab=VSS}
C {lab_pin.sym} -1000 -890 0 1 {name=l3 sig_type=std_logic lab=VSS}

T {Clocked comparator} -500 -1320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -1130 0 0 {name=M3 model=sg13_lv_pmos w=0.15u l=2u ng=1 m=1 spiceprefix=X}
T {0.15u/2u limits the tail near 1.5 uA,
a 33 ns decision at low energy} 60 -1180 0 0 0.2 0.2 {}
N 0 -1160 0 -1200 {lab=VDD}
C {lab_pin.sym} 0 -1200 0 1 {name=l5 sig_type=std_logic lab=VDD}
N -40 -1130 -80 -1130 {lab=P2}
C {lab_pin.sym} -80 -1130 0 0 {name=l6 sig_type=std_logic lab=P2}
N 0 -1130 40 -1130 {lab=VDD}
C {lab_pin.sym} 40 -1130 0 1 {name=l7 sig_type=std_logic lab=VDD}
N 0 -1100 0 -1060 {lab=tail}
N -200 -1060 0 -1060 {lab=tail}
N 0 -1060 200 -1060 {lab=tail}
C {lab_wire.sym} -100 -1060 0 0 {name=l8 sig_type=std_logic lab=tail}
N 0 -1060 0 -930 {lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -900 0 0 {name=M4 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
T {holds the tail at VSS in p2,
so the pair is off while
the inputs sense} 20 -650 0 0 0.2 0.2 {}
N -40 -900 -80 -900 {lab=P2}
C {lab_pin.sym} -80 -900 0 0 {name=l9 sig_type=std_logic lab=P2}
N 0 -900 40 -900 {lab=VSS}
C {lab_pin.sym} 40 -900 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 0 -870 0 -840 {lab=VSS}
C {lab_pin.sym} 0 -840 0 1 {name=l11 sig_type=std_logic lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} -220 -1000 0 0 {name=M5 model=sg13_lv_pmos w=8u l=3u ng=1 m=1 spiceprefix=X}
T {24 um2 for 0.76 mV of pair offset,
wide so it runs in weak inversion
and gains before the latch} -480 -1200 0 0 0.2 0.2 {}
N -200 -1030 -200 -1060 {lab=tail}
N -240 -1000 -300 -1000 {lab=sense}
C {lab_pin.sym} -300 -1000 0 0 {name=l12 sig_type=std_logic lab=sense}
N -200 -1000 -160 -1000 {lab=VDD}
C {lab_pin.sym} -160 -1000 0 1 {name=l13 sig_type=std_logic lab=VDD}
N -200 -970 -200 -940 {lab=pair_up}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -880 0 0 {name=M7 model=sg13_lv_pmos w=1u l=0.5u ng=1 m=1 spiceprefix=X}
N -200 -940 -200 -910 {lab=pair_up}
N -240 -880 -300 -880 {lab=down}
C {lab_pin.sym} -300 -880 0 0 {name=l14 sig_type=std_logic lab=down}
N -200 -880 -160 -880 {lab=VDD}
C {lab_pin.sym} -160 -880 0 1 {name=l15 sig_type=std_logic lab=VDD}
N -200 -850 -200 -820 {lab=up}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -760 0 0 {name=M9 model=sg13_lv_nmos w=1u l=1u ng=1 m=1 spiceprefix=X}
N -200 -820 -200 -790 {lab=up}
N -240 -760 -300 -760 {lab=down}
C {lab_pin.sym} -300 -760 0 0 {name=l16 sig_type=std_logic lab=down}
N -200 -760 -160 -760 {lab=VSS}
C {lab_pin.sym} -160 -760 0 1 {name=l17 sig_type=std_logic lab=VSS}
N -200 -730 -200 -700 {lab=VSS}
C {lab_pin.sym} -200 -700 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {1u/0.5u latch load,
small beside the pair} -140 -870 0 0 0.2 0.2 {}
T {1u/1u, its offset is divided by the
gain of the pair before it latches} -480 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 -910 0 0 {name=M11 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
N -200 -940 -400 -940 {lab=pair_up}
C {lab_wire.sym} -300 -940 0 0 {name=l19 sig_type=std_logic lab=pair_up}
N -440 -910 -480 -910 {lab=P2}
C {lab_pin.sym} -480 -910 0 0 {name=l20 sig_type=std_logic lab=P2}
N -400 -910 -360 -910 {lab=VSS}
C {lab_pin.sym} -360 -910 0 1 {name=l21 sig_type=std_logic lab=VSS}
N -400 -880 -400 -860 {lab=VSS}
C {lab_pin.sym} -400 -860 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 -790 0 0 {name=M13 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
T {small resets,
light on the latch} -480 -600 0 0 0.2 0.2 {}
N -200 -820 -400 -820 {lab=up}
C {lab_wire.sym} -300 -820 0 0 {name=l23 sig_type=std_logic lab=up}
N -440 -790 -480 -790 {lab=P2}
C {lab_pin.sym} -480 -790 0 0 {name=l24 sig_type=std_logic lab=P2}
N -400 -790 -360 -790 {lab=VSS}
C {lab_pin.sym} -360 -790 0 1 {name=l25 sig_type=std_logic lab=VSS}
N -400 -760 -400 -740 {lab=VSS}
C {lab_pin.sym} -400 -740 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 -880 0 1 {name=M15 model=sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X}
T {strong PMOS and long NMOS keep the
trip point above the decision region} -600 -1000 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 -760 0 1 {name=M16 model=sg13_lv_nmos w=0.15u l=2u ng=1 m=1 spiceprefix=X}
N -560 -880 -540 -880 {lab=up}
N -540 -880 -540 -820 {lab=up}
N -540 -820 -540 -760 {lab=up}
N -540 -760 -560 -760 {lab=up}
N -400 -820 -540 -820 {lab=up}
N -600 -850 -600 -820 {lab=up_n}
N -600 -820 -600 -790 {lab=up_n}
N -600 -820 -680 -820 {lab=up_n}
C {lab_pin.sym} -680 -820 0 0 {name=l27 sig_type=std_logic lab=up_n}
N -600 -910 -600 -940 {lab=VDD}
C {lab_pin.sym} -600 -940 0 0 {name=l28 sig_type=std_logic lab=VDD}
N -600 -880 -640 -880 {lab=VDD}
C {lab_pin.sym} -640 -880 0 0 {name=l29 sig_type=std_logic lab=VDD}
N -600 -730 -600 -700 {lab=VSS}
C {lab_pin.sym} -600 -700 0 0 {name=l30 sig_type=std_logic lab=VSS}
N -600 -760 -640 -760 {lab=VSS}
C {lab_pin.sym} -640 -760 0 0 {name=l31 sig_type=std_logic lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 220 -1000 0 1 {name=M6 model=sg13_lv_pmos w=8u l=3u ng=1 m=1 spiceprefix=X}
T {matched to M5} 260 -1040 0 0 0.2 0.2 {}
N 200 -1030 200 -1060 {lab=tail}
N 240 -1000 300 -1000 {lab=reference}
C {lab_pin.sym} 300 -1000 0 1 {name=l32 sig_type=std_logic lab=reference}
N 200 -1000 160 -1000 {lab=VDD}
C {lab_pin.sym} 160 -1000 0 0 {name=l33 sig_type=std_logic lab=VDD}
N 200 -970 200 -940 {lab=pair_down}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -880 0 1 {name=M8 model=sg13_lv_pmos w=1u l=0.5u ng=1 m=1 spiceprefix=X}
T {matched to M7} 260 -860 0 0 0.2 0.2 {}
N 200 -940 200 -910 {lab=pair_down}
N 240 -880 300 -880 {lab=up}
C {lab_pin.sym} 300 -880 0 1 {name=l34 sig_type=std_logic lab=up}
N 200 -880 160 -880 {lab=VDD}
C {lab_pin.sym} 160 -880 0 0 {name=l35 sig_type=std_logic lab=VDD}
N 200 -850 200 -820 {lab=down}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -760 0 1 {name=M10 model=sg13_lv_nmos w=1u l=1u ng=1 m=1 spiceprefix=X}
T {matched to M9} 260 -740 0 0 0.2 0.2 {}
N 200 -820 200 -790 {lab=down}
N 240 -760 300 -760 {lab=up}
C {lab_pin.sym} 300 -760 0 1 {name=l36 sig_type=std_logic lab=up}
N 200 -760 160 -760 {lab=VSS}
C {lab_pin.sym} 160 -760 0 0 {name=l37 sig_type=std_logic lab=VSS}
N 200 -730 200 -700 {lab=VSS}
C {lab_pin.sym} 200 -700 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -910 0 1 {name=M12 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
T {matched to M11} 460 -960 0 0 0.2 0.2 {}
N 200 -940 400 -940 {lab=pair_down}
C {lab_wire.sym} 300 -940 0 1 {name=l39 sig_type=std_logic lab=pair_down}
N 440 -910 480 -910 {lab=P2}
C {lab_pin.sym} 480 -910 0 1 {name=l40 sig_type=std_logic lab=P2}
N 400 -910 360 -910 {lab=VSS}
C {lab_pin.sym} 360 -910 0 0 {name=l41 sig_type=std_logic lab=VSS}
N 400 -880 400 -860 {lab=VSS}
C {lab_pin.sym} 400 -860 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -790 0 1 {name=M14 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
T {matched to M13} 460 -740 0 0 0.2 0.2 {}
N 200 -820 400 -820 {lab=down}
C {lab_wire.sym} 300 -820 0 1 {name=l43 sig_type=std_logic lab=down}
N 440 -790 480 -790 {lab=P2}
C {lab_pin.sym} 480 -790 0 1 {name=l44 sig_type=std_logic lab=P2}
N 400 -790 360 -790 {lab=VSS}
C {lab_pin.sym} 360 -790 0 0 {name=l45 sig_type=std_logic lab=VSS}
N 400 -760 400 -740 {lab=VSS}
C {lab_pin.sym} 400 -740 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -880 0 0 {name=M17 model=sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X}
T {matched to M15 and M16,
a load that balances the latch} 620 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -760 0 0 {name=M18 model=sg13_lv_nmos w=0.15u l=2u ng=1 m=1 spiceprefix=X}
N 560 -880 540 -880 {lab=down}
N 540 -880 540 -820 {lab=down}
N 540 -820 540 -760 {lab=down}
N 540 -760 560 -760 {lab=down}
N 400 -820 540 -820 {lab=down}
N 600 -850 600 -820 {lab=down_n}
N 600 -820 600 -790 {lab=down_n}
N 600 -820 680 -820 {lab=down_n}
C {lab_wire.sym} 650 -820 0 1 {name=l47 sig_type=std_logic lab=down_n}
N 600 -910 600 -940 {lab=VDD}
C {lab_pin.sym} 600 -940 0 1 {name=l48 sig_type=std_logic lab=VDD}
N 600 -880 640 -880 {lab=VDD}
C {lab_pin.sym} 640 -880 0 1 {name=l49 sig_type=std_logic lab=VDD}
N 600 -730 600 -700 {lab=VSS}
C {lab_pin.sym} 600 -700 0 1 {name=l50 sig_type=std_logic lab=VSS}
N 600 -760 640 -760 {lab=VSS}
C {lab_pin.sym} 640 -760 0 1 {name=l51 sig_type=std_logic lab=VSS}

T {Reference node} 900 -1120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -890 0 1 {name=M2 model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
T {matched to M1} 1100 -1040 0 0 0.2 0.2 {}
N 1040 -860 1040 -800 {lab=reference}
N 1040 -920 1040 -980 {lab=VSL}
N 1040 -980 1160 -980 {lab=VSL}
N 1080 -890 1120 -890 {lab=R1A}
C {lab_pin.sym} 1120 -890 0 1 {name=l52 sig_type=std_logic lab=R1A}
N 1040 -890 1000 -890 {lab=VSS}
C {lab_pin.sym} 1000 -890 0 0 {name=l53 sig_type=std_logic lab=VSS}
N 900 -800 960 -800 {lab=reference}
N 960 -800 1040 -800 {lab=reference}
N 1040 -800 1180 -800 {lab=reference}
N 1180 -800 1300 -800 {lab=reference}
C {lab_pin.sym} 900 -800 0 0 {name=l54 sig_type=std_logic lab=reference}
C {sg13g2_pr/cap_cmim.sym} 1180 -700 0 0 {name=C3 model=cap_cmim w=7.9u l=7.9u m=1 spiceprefix=X}
T {matched to C1, returned to VDD as the
outputs are, so supply steps and kickback
reach both inputs alike} 1340 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -700 0 0 {name=C4 model=cap_cmim w=7.9u l=7.9u m=1 spiceprefix=X}
T {matched to C3} 1200 -620 0 0 0.2 0.2 {}
N 1180 -730 1180 -800 {lab=reference}
N 1300 -730 1300 -800 {lab=reference}
N 1180 -670 1180 -640 {lab=VDD}
C {lab_pin.sym} 1180 -640 0 0 {name=l56 sig_type=std_logic lab=VDD}
N 1300 -670 1300 -640 {lab=VDD}
C {lab_pin.sym} 1300 -640 0 1 {name=l57 sig_type=std_logic lab=VDD}

T {Charge packet} 1700 -1240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -1100 0 0 {name=M19 model=sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X}
T {on in p1 only, so the drive cannot
rise before the clamp has let go} 1860 -1180 0 0 0.2 0.2 {}
N 1800 -1130 1800 -1160 {lab=VDD}
C {lab_pin.sym} 1800 -1160 0 1 {name=l58 sig_type=std_logic lab=VDD}
N 1760 -1100 1720 -1100 {lab=P1B}
C {lab_pin.sym} 1720 -1100 0 0 {name=l59 sig_type=std_logic lab=P1B}
N 1800 -1100 1840 -1100 {lab=VDD}
C {lab_pin.sym} 1840 -1100 0 1 {name=l60 sig_type=std_logic lab=VDD}
N 1800 -1070 1800 -1010 {lab=drive_mid}
C {lab_wire.sym} 1800 -1040 0 1 {name=l61 sig_type=std_logic lab=drive_mid}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -980 0 0 {name=M20 model=sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X}
T {as M19, raises the drive
for more trim} 1860 -1020 0 0 0.2 0.2 {}
N 1760 -980 1720 -980 {lab=up_n}
C {lab_pin.sym} 1720 -980 0 0 {name=l62 sig_type=std_logic lab=up_n}
N 1800 -980 1840 -980 {lab=VDD}
C {lab_pin.sym} 1840 -980 0 1 {name=l63 sig_type=std_logic lab=VDD}
N 1800 -950 1800 -920 {lab=drive}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -860 0 0 {name=M21 model=sg13_lv_nmos w=0.15u l=4u ng=1 m=1 spiceprefix=X}
T {weak, the drive falls over a
few ns in p2 while the clamp
holds the packet node} 1560 -700 0 1 0.2 0.2 {}
N 1800 -920 1800 -890 {lab=drive}
N 1760 -860 1720 -860 {lab=up_n}
C {lab_pin.sym} 1720 -860 0 0 {name=l64 sig_type=std_logic lab=up_n}
N 1800 -860 1840 -860 {lab=VSS}
C {lab_pin.sym} 1840 -860 0 1 {name=l65 sig_type=std_logic lab=VSS}
N 1800 -830 1800 -800 {lab=VSS}
C {lab_pin.sym} 1800 -800 0 1 {name=l66 sig_type=std_logic lab=VSS}
N 1800 -920 1900 -920 {lab=drive}
N 1900 -920 1900 -640 {lab=drive}
C {lab_wire.sym} 1900 -780 0 1 {name=l67 sig_type=std_logic lab=drive}
N 1900 -640 1960 -640 {lab=drive}
N 1960 -640 2040 -640 {lab=drive}
N 2040 -640 2120 -640 {lab=drive}
N 2120 -640 2280 -640 {lab=drive}
N 2280 -640 2440 -640 {lab=drive}
N 2440 -640 2600 -640 {lab=drive}

C {sg13g2_pr/cap_cmim.sym} 1960 -700 0 0 {name=C5 model=cap_cmim w=2.55u l=2.55u m=1 spiceprefix=X}
T {10 fF unit, always on, 6 mV on
the store or 1.6 nA of ITRIM} 1700 -560 0 0 0.2 0.2 {}
N 1960 -670 1960 -640 {lab=drive}
N 1960 -730 1960 -840 {lab=packet}
C {sg13g2_pr/cap_cmim.sym} 2120 -700 0 0 {name=C6 model=cap_cmim w=2.55u l=2.55u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2280 -700 0 0 {name=C7 model=cap_cmim w=3.62u l=3.62u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2440 -700 0 0 {name=C8 model=cap_cmim w=5.15u l=5.15u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2600 -700 0 0 {name=C9 model=cap_cmim w=7.3u l=7.3u m=1 spiceprefix=X}
T {segments of 1, 2, 4 and 8 units,
sides scaled for area with perimeter} 2200 -1060 0 0 0.2 0.2 {}
T {1 unit} 2130 -690 0 0 0.2 0.2 {}
T {2 units} 2290 -690 0 0 0.2 0.2 {}
T {4 units} 2450 -690 0 0 0.2 0.2 {}
T {8 units} 2610 -690 0 0 0.2 0.2 {}
N 2120 -670 2120 -640 {lab=drive}
N 2280 -670 2280 -640 {lab=drive}
N 2440 -670 2440 -640 {lab=drive}
N 2600 -670 2600 -640 {lab=drive}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -780 0 0 {name=M22 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
T {0.3u/0.13u segment switches,
pass 0 to 0.7 V with the gate at VDD} 2200 -940 0 0 0.2 0.2 {}
N 2120 -810 2120 -840 {lab=packet}
N 2120 -750 2120 -730 {lab=segment1}
C {lab_wire.sym} 2120 -740 0 1 {name=l69 sig_type=std_logic lab=segment1}
N 2080 -780 2060 -780 {lab=select4}
C {lab_pin.sym} 2060 -780 0 0 {name=l70 sig_type=std_logic lab=select4}
N 2120 -780 2160 -780 {lab=VSS}
C {lab_pin.sym} 2160 -780 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 -780 0 0 {name=M23 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
T {as M22} 2250 -870 0 0 0.2 0.2 {}
N 2280 -810 2280 -840 {lab=packet}
N 2280 -750 2280 -730 {lab=segment2}
C {lab_wire.sym} 2280 -740 0 1 {name=l72 sig_type=std_logic lab=segment2}
N 2240 -780 2220 -780 {lab=select3}
C {lab_pin.sym} 2220 -780 0 0 {name=l73 sig_type=std_logic lab=select3}
N 2280 -780 2320 -780 {lab=VSS}
C {lab_pin.sym} 2320 -780 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 -780 0 0 {name=M24 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
T {as M22} 2410 -870 0 0 0.2 0.2 {}
N 2440 -810 2440 -840 {lab=packet}
N 2440 -750 2440 -730 {lab=segment4}
C {lab_wire.sym} 2440 -740 0 1 {name=l75 sig_type=std_logic lab=segment4}
N 2400 -780 2380 -780 {lab=select2}
C {lab_pin.sym} 2380 -780 0 0 {name=l76 sig_type=std_logic lab=select2}
N 2440 -780 2480 -780 {lab=VSS}
C {lab_pin.sym} 2480 -780 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 -780 0 0 {name=M25 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
T {as M22} 2570 -870 0 0 0.2 0.2 {}
N 2600 -810 2600 -840 {lab=packet}
N 2600 -750 2600 -730 {lab=segment8}
C {lab_wire.sym} 2600 -740 0 1 {name=l78 sig_type=std_logic lab=segment8}
N 2560 -780 2540 -780 {lab=select1}
C {lab_pin.sym} 2540 -780 0 0 {name=l79 sig_type=std_logic lab=select1}
N 2600 -780 2640 -780 {lab=VSS}
C {lab_pin.sym} 2640 -780 0 1 {name=l80 sig_type=std_logic lab=VSS}
N 1960 -840 2120 -840 {lab=packet}
N 2120 -840 2200 -840 {lab=packet}
N 2200 -840 2280 -840 {lab=packet}
N 2280 -840 2440 -840 {lab=packet}
N 2440 -840 2600 -840 {lab=packet}
N 2600 -840 2800 -840 {lab=packet}
N 2800 -840 2980 -840 {lab=packet}
N 2980 -840 3160 -840 {lab=packet}
C {lab_wire.sym} 2040 -840 0 1 {name=l81 sig_type=std_logic lab=packet}

C {sg13g2_pr/sg13_lv_nmos.sym} 2780 -780 0 0 {name=M26 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X}
T {clamps the packet node
to VSS in p2} 2680 -1000 0 0 0.2 0.2 {}
N 2800 -840 2800 -810 {lab=packet}
N 2760 -780 2740 -780 {lab=P2}
C {lab_pin.sym} 2740 -780 0 0 {name=l83 sig_type=std_logic lab=P2}
N 2800 -780 2840 -780 {lab=VSS}
C {lab_pin.sym} 2840 -780 0 1 {name=l84 sig_type=std_logic lab=VSS}
N 2800 -750 2800 -720 {lab=clamp}
C {lab_wire.sym} 2800 -735 0 1 {name=l85 sig_type=std_logic lab=clamp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 -690 0 0 {name=M27 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X}
T {opens the clamp during the hold,
so no packet reaches VSL and the
first p1 after it moves nothing} 2680 -580 0 0 0.2 0.2 {}
N 2760 -690 2740 -690 {lab=HOLDB}
C {lab_pin.sym} 2740 -690 0 0 {name=l86 sig_type=std_logic lab=HOLDB}
N 2800 -690 2840 -690 {lab=VSS}
C {lab_pin.sym} 2840 -690 0 1 {name=l87 sig_type=std_logic lab=VSS}
N 2800 -660 2800 -640 {lab=VSS}
C {lab_pin.sym} 2800 -640 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 -780 0 0 {name=M28 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
T {transmission gate, both halves so the
packet settles at every store level} 2900 -1000 0 0 0.2 0.2 {}
N 2980 -840 2980 -810 {lab=packet}
N 2940 -780 2910 -780 {lab=P1}
C {lab_pin.sym} 2910 -780 0 0 {name=l89 sig_type=std_logic lab=P1}
N 2980 -780 3020 -780 {lab=VSS}
C {lab_pin.sym} 3020 -780 0 1 {name=l90 sig_type=std_logic lab=VSS}
N 2980 -750 2980 -720 {lab=TRIM}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 -780 0 1 {name=M29 model=sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
T {matched to M28} 3220 -820 0 0 0.2 0.2 {}
N 3160 -840 3160 -810 {lab=packet}
N 3160 -750 3160 -720 {lab=TRIM}
N 2980 -720 3160 -720 {lab=TRIM}
N 3200 -780 3230 -780 {lab=P1B}
C {lab_pin.sym} 3230 -780 0 1 {name=l91 sig_type=std_logic lab=P1B}
N 3160 -780 3120 -780 {lab=VDD}
C {lab_pin.sym} 3120 -780 0 0 {name=l92 sig_type=std_logic lab=VDD}

T {Trim store} 3260 -1080 0 0 0.3 0.3 {}
N 3160 -720 3280 -720 {lab=TRIM}
N 3280 -720 3340 -720 {lab=TRIM}
N 3340 -720 3460 -720 {lab=TRIM}
N 3460 -720 3580 -720 {lab=TRIM}
C {sg13g2_pr/cap_cmim.sym} 3280 -650 0 0 {name=C10 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
T {1 pF, with the trim gate about
1.1 pF, so a unit packet is 6 mV} 3060 -560 0 0 0.2 0.2 {}
N 3280 -720 3280 -680 {lab=TRIM}
N 3280 -620 3280 -600 {lab=VSS}
C {lab_pin.sym} 3280 -600 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3320 -880 0 0 {name=M31 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
T {ties the store to VPRE until
select0 falls} 3200 -1020 0 0 0.2 0.2 {}
N 3340 -850 3340 -720 {lab=TRIM}
N 3340 -850 3480 -850 {lab=TRIM}
N 3340 -910 3480 -910 {lab=VPRE}
N 3340 -910 3340 -950 {lab=VPRE}
C {lab_pin.sym} 3340 -950 0 0 {name=l94 sig_type=std_logic lab=VPRE}
N 3300 -880 3270 -880 {lab=select0}
C {lab_pin.sym} 3270 -880 0 0 {name=l95 sig_type=std_logic lab=select0}
N 3340 -880 3380 -880 {lab=VSS}
C {lab_pin.sym} 3380 -880 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -880 0 1 {name=M32 model=sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
T {matched to M31} 3540 -920 0 0 0.2 0.2 {}
N 3520 -880 3550 -880 {lab=select0_n}
C {lab_pin.sym} 3550 -880 0 1 {name=l97 sig_type=std_logic lab=select0_n}
N 3480 -880 3440 -880 {lab=VDD}
C {lab_pin.sym} 3440 -880 0 0 {name=l98 sig_type=std_logic lab=VDD}
N 3460 -720 3460 -620 {lab=TRIM}
N 3460 -620 3740 -620 {lab=TRIM}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -720 0 0 {name=M30 model=sg13_lv_nmos w=0.6u l=50u ng=1 m=1 spiceprefix=X}
T {0.6u/50u sinks about 0.19 uA at VCMI, so the
hold preset lands near ISS 1.5 uA through the
six-fold branch mirror, and stays in strong
inversion so the step is even} 3600 -1000 0 0 0.2 0.2 {}
N 3620 -750 3620 -800 {lab=VBA}
N 3620 -800 3740 -800 {lab=VBA}
N 3620 -690 3620 -670 {lab=VSS}
C {lab_pin.sym} 3620 -670 0 1 {name=l99 sig_type=std_logic lab=VSS}
N 3620 -720 3660 -720 {lab=VSS}
C {lab_pin.sym} 3660 -720 0 1 {name=l100 sig_type=std_logic lab=VSS}

T {Search steps} -2120 40 0 0 0.3 0.3 {}
T {The delay stage and stage 0 hold the store on VPRE for two cycles after HOLD falls. The p2 that ends as HOLD falls
has the amplifier in reset, and in the first enable after it X is still rising and the outputs barely fall, so both
decisions are void. The 16-unit step follows the second enable, the first that the servo can judge.} -2120 80 0 0 0.2 0.2 {}
N -2110 250 -2050 250 {lab=HOLD}
C {lab_pin.sym} -2110 250 0 0 {name=l204 sig_type=std_logic lab=HOLD}
C {sg13g2_pr/sg13_lv_nmos.sym} -2020 230 1 0 {name=M72 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
N -2020 210 -2020 180 {lab=R1A}
C {lab_pin.sym} -2020 180 0 0 {name=l205 sig_type=std_logic lab=R1A}
N -2020 250 -2020 290 {lab=VSS}
C {lab_pin.sym} -2020 290 0 0 {name=l206 sig_type=std_logic lab=VSS}
N -1990 250 -1940 250 {lab=early}
C {lab_wire.sym} -1965 250 0 0 {name=l207 sig_type=std_logic lab=early}
C {sg13g2_pr/sg13_lv_pmos.sym} -1900 190 0 0 {name=M73 model=sg13_lv_pmos w=0.5u l=1u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1900 310 0 0 {name=M74 model=sg13_lv_nmos w=0.5u l=1u ng=1 m=1 spiceprefix=X}
N -1920 190 -1940 190 {lab=early}
N -1940 190 -1940 250 {lab=early}
N -1940 250 -1940 310 {lab=early}
N -1940 310 -1920 310 {lab=early}
N -1880 220 -1880 250 {lab=early_n}
N -1880 250 -1880 280 {lab=early_n}
N -1880 250 -1790 250 {lab=early_n}
C {lab_wire.sym} -1835 250 0 0 {name=l208 sig_type=std_logic lab=early_n}
N -1880 160 -1880 130 {lab=VDD}
C {lab_pin.sym} -1880 130 0 1 {name=l209 sig_type=std_logic lab=VDD}
N -1880 190 -1840 190 {lab=VDD}
C {lab_pin.sym} -1840 190 0 1 {name=l210 sig_type=std_logic lab=VDD}
N -1880 340 -1880 370 {lab=VSS}
C {lab_pin.sym} -1880 370 0 1 {name=l211 sig_type=std_logic lab=VSS}
N -1880 310 -1840 310 {lab=VSS}
C {lab_pin.sym} -1840 310 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -1760 190 1 0 {name=M75 model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1760 310 3 0 {name=M76 model=sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
N -1790 210 -1790 250 {lab=early_n}
N -1790 250 -1790 290 {lab=early_n}
N -1730 210 -1730 250 {lab=delay_n}
N -1730 250 -1730 290 {lab=delay_n}
N -1760 170 -1760 150 {lab=P2B}
C {lab_pin.sym} -1760 150 0 0 {name=l213 sig_type=std_logic lab=P2B}
N -1760 210 -1760 235 {lab=VSS}
C {lab_pin.sym} -1760 235 0 1 {name=l214 sig_type=std_logic lab=VSS}
N -1760 290 -1760 265 {lab=VDD}
C {lab_pin.sym} -1760 265 0 1 {name=l215 sig_type=std_logic lab=VDD}
N -1760 330 -1760 350 {lab=P2}
C {lab_pin.sym} -1760 350 0 0 {name=l216 sig_type=std_logic lab=P2}
N -1730 250 -1640 250 {lab=delay_n}
N -1640 250 -1520 250 {lab=delay_n}
C {lab_wire.sym} -1585 250 0 0 {name=l217 sig_type=std_logic lab=delay_n}
C {sg13g2_pr/sg13_lv_nmos.sym} -1660 330 0 0 {name=M77 model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
N -1640 250 -1640 300 {lab=delay_n}
N -1680 330 -1680 390 {lab=HOLD}
C {lab_pin.sym} -1680 390 0 0 {name=l223 sig_type=std_logic lab=HOLD}
N -1640 330 -1600 330 {lab=VSS}
C {lab_pin.sym} -1600 330 0 1 {name=l224 sig_type=std_logic lab=VSS}
N -1640 360 -1640 390 {lab=VSS}
C {lab_pin.sym} -1640 390 0 1 {name=l225 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1480 190 0 0 {name=M78 model=sg13_lv_pmos w=0.5u l=1u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1480 310 0 0 {name=M79 model=sg13_lv_nmos w=0.5u l=1u ng=1 m=1 spiceprefix=X}
N -1500 190 -1520 190 {lab=delay_n}
N -1520 190 -1520 250 {lab=delay_n}
N -1520 250 -1520 310 {lab=delay_n}
N -1520 310 -1500 310 {lab=delay_n}
N -1460 220 -1460 250 {lab=delay}
N -1460 250 -1460 280 {lab=delay}
N -1460 250 -1370 250 {lab=delay}
C {lab_wire.sym} -1415 250 0 0 {name=l218 sig_type=std_logic lab=delay}
N -1460 160 -1460 130 {lab=VDD}
C {lab_pin.sym} -1460 130 0 1 {name=l219 sig_type=std_logic lab=VDD}
N -1460 190 -1420 190 {lab=VDD}
C {lab_pin.sym} -1420 190 0 1 {name=l220 sig_type=std_logic lab=VDD}
N -1460 340 -1460 370 {lab=VSS}
C {lab_pin.sym} -1460 370 0 1 {name=l221 sig_type=std_logic lab=VSS}
N -1460 310 -1420 310 {lab=VSS}
C {lab_pin.sym} -1420 310 0 1 {name=l222 sig_type=std_logic lab=VSS}
T {M72 samples HOLD in R1A,
far from the CLK edge
where HOLD falls} -2120 420 0 0 0.2 0.2 {}
T {M73 to M79 as stage 0,
M77 loads a one during the hold} -1900 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1340 230 1 0 {name=M33 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
N -1340 210 -1340 180 {lab=R1A}
C {lab_pin.sym} -1340 180 0 0 {name=l102 sig_type=std_logic lab=R1A}
N -1340 250 -1340 290 {lab=VSS}
C {lab_pin.sym} -1340 290 0 0 {name=l103 sig_type=std_logic lab=VSS}
N -1310 250 -1260 250 {lab=master0}
C {lab_wire.sym} -1285 250 0 0 {name=l104 sig_type=std_logic lab=master0}
C {sg13g2_pr/sg13_lv_pmos.sym} -1220 190 0 0 {name=M34 model=sg13_lv_pmos w=0.5u l=1u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1220 310 0 0 {name=M35 model=sg13_lv_nmos w=0.5u l=1u ng=1 m=1 spiceprefix=X}
N -1240 190 -1260 190 {lab=master0}
N -1260 190 -1260 250 {lab=master0}
N -1260 250 -1260 310 {lab=master0}
N -1260 310 -1240 310 {lab=master0}
N -1200 220 -1200 250 {lab=master0_n}
N -1200 250 -1200 280 {lab=master0_n}
N -1200 250 -1110 250 {lab=master0_n}
C {lab_wire.sym} -1155 250 0 0 {name=l105 sig_type=std_logic lab=master0_n}
N -1200 160 -1200 130 {lab=VDD}
C {lab_pin.sym} -1200 130 0 1 {name=l106 sig_type=std_logic lab=VDD}
N -1200 190 -1160 190 {lab=VDD}
C {lab_pin.sym} -1160 190 0 1 {name=l107 sig_type=std_logic lab=VDD}
N -1200 340 -1200 370 {lab=VSS}
C {lab_pin.sym} -1200 370 0 1 {name=l108 sig_type=std_logic lab=VSS}
N -1200 310 -1160 310 {lab=VSS}
C {lab_pin.sym} -1160 310 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -1080 190 1 0 {name=M36 model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1080 310 3 0 {name=M37 model=sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
N -1110 210 -1110 250 {lab=master0_n}
N -1110 250 -1110 290 {lab=master0_n}
N -1050 210 -1050 250 {lab=select0_n}
N -1050 250 -1050 290 {lab=select0_n}
N -1080 170 -1080 150 {lab=P2B}
C {lab_pin.sym} -1080 150 0 0 {name=l110 sig_type=std_logic lab=P2B}
N -1080 210 -1080 235 {lab=VSS}
C {lab_pin.sym} -1080 235 0 1 {name=l111 sig_type=std_logic lab=VSS}
N -1080 290 -1080 265 {lab=VDD}
C {lab_pin.sym} -1080 265 0 1 {name=l112 sig_type=std_logic lab=VDD}
N -1080 330 -1080 350 {lab=P2}
C {lab_pin.sym} -1080 350 0 0 {name=l113 sig_type=std_logic lab=P2}
N -1050 250 -960 250 {lab=select0_n}
N -960 250 -840 250 {lab=select0_n}
C {lab_wire.sym} -1005 250 0 0 {name=l114 sig_type=std_logic lab=select0_n}
C {sg13g2_pr/sg13_lv_nmos.sym} -980 330 0 0 {name=M80 model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
N -960 250 -960 300 {lab=select0_n}
N -1000 330 -1000 390 {lab=HOLD}
C {lab_pin.sym} -1000 390 0 0 {name=l226 sig_type=std_logic lab=HOLD}
N -960 330 -920 330 {lab=VSS}
C {lab_pin.sym} -920 330 0 1 {name=l227 sig_type=std_logic lab=VSS}
N -960 360 -960 390 {lab=VSS}
C {lab_pin.sym} -960 390 0 1 {name=l228 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 190 0 0 {name=M38 model=sg13_lv_pmos w=0.5u l=1u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 310 0 0 {name=M39 model=sg13_lv_nmos w=0.5u l=1u ng=1 m=1 spiceprefix=X}
N -820 190 -840 190 {lab=select0_n}
N -840 190 -840 250 {lab=select0_n}
N -840 250 -840 310 {lab=select0_n}
N -840 310 -820 310 {lab=select0_n}
N -780 220 -780 250 {lab=select0}
N -780 250 -780 280 {lab=select0}
N -780 250 -690 250 {lab=select0}
C {lab_wire.sym} -735 250 0 0 {name=l115 sig_type=std_logic lab=select0}
N -780 160 -780 130 {lab=VDD}
C {lab_pin.sym} -780 130 0 1 {name=l116 sig_type=std_logic lab=VDD}
N -780 190 -740 190 {lab=VDD}
C {lab_pin.sym} -740 190 0 1 {name=l117 sig_type=std_logic lab=VDD}
N -780 340 -780 370 {lab=VSS}
C {lab_pin.sym} -780 370 0 1 {name=l118 sig_type=std_logic lab=VSS}
N -780 310 -740 310 {lab=VSS}
C {lab_pin.sym} -740 310 0 1 {name=l119 sig_type=std_logic lab=VSS}
T {M80 loads a one during the hold,
select0 releases the store} -1440 420 0 0 0.2 0.2 {}
T {M34 to M39 and M73 to M79 0.5u/1u, their gates hold
the dynamic nodes against leakage
for a cycle, M36, M37, M75 and M76 minimum} -1240 480 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -660 230 1 0 {name=M40 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
N -660 210 -660 180 {lab=R1A}
C {lab_pin.sym} -660 180 0 0 {name=l120 sig_type=std_logic lab=R1A}
N -660 250 -660 290 {lab=VSS}
C {lab_pin.sym} -660 290 0 0 {name=l121 sig_type=std_logic lab=VSS}
N -630 250 -580 250 {lab=master1}
C {lab_wire.sym} -605 250 0 0 {name=l122 sig_type=std_logic lab=master1}
C {sg13g2_pr/sg13_lv_pmos.sym} -540 190 0 0 {name=M41 model=sg13_lv_pmos w=0.5u l=1u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -540 310 0 0 {name=M42 model=sg13_lv_nmos w=0.5u l=1u ng=1 m=1 spiceprefix=X}
N -560 190 -580 190 {lab=master1}
N -580 190 -580 250 {lab=master1}
N -580 250 -580 310 {lab=master1}
N -580 310 -560 310 {lab=master1}
N -520 220 -520 250 {lab=master1_n}
N -520 250 -520 280 {lab=master1_n}
N -520 250 -430 250 {lab=master1_n}
C {lab_wire.sym} -475 250 0 0 {name=l123 sig_type=std_logic lab=master1_n}
N -520 160 -520 130 {lab=VDD}
C {lab_pin.sym} -520 130 0 1 {name=l124 sig_type=std_logic lab=VDD}
N -520 190 -480 190 {lab=VDD}
C {lab_pin.sym} -480 190 0 1 {name=l125 sig_type=std_logic lab=VDD}
N -520 340 -520 370 {lab=VSS}
C {lab_pin.sym} -520 370 0 1 {name=l126 sig_type=std_logic lab=VSS}
N -520 310 -480 310 {lab=VSS}
C {lab_pin.sym} -480 310 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 190 1 0 {name=M43 model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 310 3 0 {name=M44 model=sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
N -430 210 -430 250 {lab=master1_n}
N -430 250 -430 290 {lab=master1_n}
N -370 210 -370 250 {lab=select1_n}
N -370 250 -370 290 {lab=select1_n}
N -400 170 -400 150 {lab=P2B}
C {lab_pin.sym} -400 150 0 0 {name=l128 sig_type=std_logic lab=P2B}
N -400 210 -400 235 {lab=VSS}
C {lab_pin.sym} -400 235 0 1 {name=l129 sig_type=std_logic lab=VSS}
N -400 290 -400 265 {lab=VDD}
C {lab_pin.sym} -400 265 0 1 {name=l130 sig_type=std_logic lab=VDD}
N -400 330 -400 350 {lab=P2}
C {lab_pin.sym} -400 350 0 0 {name=l131 sig_type=std_logic lab=P2}
N -370 250 -280 250 {lab=select1_n}
N -280 250 -160 250 {lab=select1_n}
C {lab_wire.sym} -325 250 0 0 {name=l132 sig_type=std_logic lab=select1_n}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 330 0 0 {name=M45 model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
N -280 250 -280 300 {lab=select1_n}
N -320 330 -320 390 {lab=HOLD}
C {lab_pin.sym} -320 390 0 0 {name=l133 sig_type=std_logic lab=HOLD}
N -280 330 -240 330 {lab=VSS}
C {lab_pin.sym} -240 330 0 1 {name=l134 sig_type=std_logic lab=VSS}
N -280 360 -280 390 {lab=VSS}
C {lab_pin.sym} -280 390 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 190 0 0 {name=M46 model=sg13_lv_pmos w=0.5u l=1u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 310 0 0 {name=M47 model=sg13_lv_nmos w=0.5u l=1u ng=1 m=1 spiceprefix=X}
N -140 190 -160 190 {lab=select1_n}
N -160 190 -160 250 {lab=select1_n}
N -160 250 -160 310 {lab=select1_n}
N -160 310 -140 310 {lab=select1_n}
N -100 220 -100 250 {lab=select1}
N -100 250 -100 280 {lab=select1}
N -100 250 -10 250 {lab=select1}
C {lab_wire.sym} -55 250 0 0 {name=l136 sig_type=std_logic lab=select1}
N -100 160 -100 130 {lab=VDD}
C {lab_pin.sym} -100 130 0 1 {name=l137 sig_type=std_logic lab=VDD}
N -100 190 -60 190 {lab=VDD}
C {lab_pin.sym} -60 190 0 1 {name=l138 sig_type=std_logic lab=VDD}
N -100 340 -100 370 {lab=VSS}
C {lab_pin.sym} -100 370 0 1 {name=l139 sig_type=std_logic lab=VSS}
N -100 310 -60 310 {lab=VSS}
C {lab_pin.sym} -60 310 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {M40 to M47 as stage 0,
M45 loads a one during the hold,
select1 enables the 8-unit segment} -700 420 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 20 230 1 0 {name=M48 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
N 20 210 20 180 {lab=R1A}
C {lab_pin.sym} 20 180 0 0 {name=l141 sig_type=std_logic lab=R1A}
N 20 250 20 290 {lab=VSS}
C {lab_pin.sym} 20 290 0 0 {name=l142 sig_type=std_logic lab=VSS}
N 50 250 100 250 {lab=master2}
C {lab_wire.sym} 75 250 0 0 {name=l143 sig_type=std_logic lab=master2}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 190 0 0 {name=M49 model=sg13_lv_pmos w=0.5u l=1u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 310 0 0 {name=M50 model=sg13_lv_nmos w=0.5u l=1u ng=1 m=1 spiceprefix=X}
N 120 190 100 190 {lab=master2}
N 100 190 100 250 {lab=master2}
N 100 250 100 310 {lab=master2}
N 100 310 120 310 {lab=master2}
N 160 220 160 250 {lab=master2_n}
N 160 250 160 280 {lab=master2_n}
N 160 250 250 250 {lab=master2_n}
C {lab_wire.sym} 205 250 0 0 {name=l144 sig_type=std_logic lab=master2_n}
N 160 160 160 130 {lab=VDD}
C {lab_pin.sym} 160 130 0 1 {name=l145 sig_type=std_logic lab=VDD}
N 160 190 200 190 {lab=VDD}
C {lab_pin.sym} 200 190 0 1 {name=l146 sig_type=std_logic lab=VDD}
N 160 340 160 370 {lab=VSS}
C {lab_pin.sym} 160 370 0 1 {name=l147 sig_type=std_logic lab=VSS}
N 160 310 200 310 {lab=VSS}
C {lab_pin.sym} 200 310 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 190 1 0 {name=M51 model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 310 3 0 {name=M52 model=sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
N 250 210 250 250 {lab=master2_n}
N 250 250 250 290 {lab=master2_n}
N 310 210 310 250 {lab=select2_n}
N 310 250 310 290 {lab=select2_n}
N 280 170 280 150 {lab=P2B}
C {lab_pin.sym} 280 150 0 0 {name=l149 sig_type=std_logic lab=P2B}
N 280 210 280 235 {lab=VSS}
C {lab_pin.sym} 280 235 0 1 {name=l150 sig_type=std_logic lab=VSS}
N 280 290 280 265 {lab=VDD}
C {lab_pin.sym} 280 265 0 1 {name=l151 sig_type=std_logic lab=VDD}
N 280 330 280 350 {lab=P2}
C {lab_pin.sym} 280 350 0 0 {name=l152 sig_type=std_logic lab=P2}
N 310 250 400 250 {lab=select2_n}
N 400 250 520 250 {lab=select2_n}
C {lab_wire.sym} 355 250 0 0 {name=l153 sig_type=std_logic lab=select2_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 330 0 0 {name=M53 model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
N 400 250 400 300 {lab=select2_n}
N 360 330 360 390 {lab=HOLD}
C {lab_pin.sym} 360 390 0 0 {name=l154 sig_type=std_logic lab=HOLD}
N 400 330 440 330 {lab=VSS}
C {lab_pin.sym} 440 330 0 1 {name=l155 sig_type=std_logic lab=VSS}
N 400 360 400 390 {lab=VSS}
C {lab_pin.sym} 400 390 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 190 0 0 {name=M54 model=sg13_lv_pmos w=0.5u l=1u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 310 0 0 {name=M55 model=sg13_lv_nmos w=0.5u l=1u ng=1 m=1 spiceprefix=X}
N 540 190 520 190 {lab=select2_n}
N 520 190 520 250 {lab=select2_n}
N 520 250 520 310 {lab=select2_n}
N 520 310 540 310 {lab=select2_n}
N 580 220 580 250 {lab=select2}
N 580 250 580 280 {lab=select2}
N 580 250 670 250 {lab=select2}
C {lab_wire.sym} 625 250 0 0 {name=l157 sig_type=std_logic lab=select2}
N 580 160 580 130 {lab=VDD}
C {lab_pin.sym} 580 130 0 1 {name=l158 sig_type=std_logic lab=VDD}
N 580 190 620 190 {lab=VDD}
C {lab_pin.sym} 620 190 0 1 {name=l159 sig_type=std_logic lab=VDD}
N 580 340 580 370 {lab=VSS}
C {lab_pin.sym} 580 370 0 1 {name=l160 sig_type=std_logic lab=VSS}
N 580 310 620 310 {lab=VSS}
C {lab_pin.sym} 620 310 0 1 {name=l161 sig_type=std_logic lab=VSS}
T {M48 to M55 as stage 1,
select2 enables 4 units} -20 420 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 700 230 1 0 {name=M56 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
N 700 210 700 180 {lab=R1A}
C {lab_pin.sym} 700 180 0 0 {name=l162 sig_type=std_logic lab=R1A}
N 700 250 700 290 {lab=VSS}
C {lab_pin.sym} 700 290 0 0 {name=l163 sig_type=std_logic lab=VSS}
N 730 250 780 250 {lab=master3}
C {lab_wire.sym} 755 250 0 0 {name=l164 sig_type=std_logic lab=master3}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 190 0 0 {name=M57 model=sg13_lv_pmos w=0.5u l=1u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 310 0 0 {name=M58 model=sg13_lv_nmos w=0.5u l=1u ng=1 m=1 spiceprefix=X}
N 800 190 780 190 {lab=master3}
N 780 190 780 250 {lab=master3}
N 780 250 780 310 {lab=master3}
N 780 310 800 310 {lab=master3}
N 840 220 840 250 {lab=master3_n}
N 840 250 840 280 {lab=master3_n}
N 840 250 930 250 {lab=master3_n}
C {lab_wire.sym} 885 250 0 0 {name=l165 sig_type=std_logic lab=master3_n}
N 840 160 840 130 {lab=VDD}
C {lab_pin.sym} 840 130 0 1 {name=l166 sig_type=std_logic lab=VDD}
N 840 190 880 190 {lab=VDD}
C {lab_pin.sym} 880 190 0 1 {name=l167 sig_type=std_logic lab=VDD}
N 840 340 840 370 {lab=VSS}
C {lab_pin.sym} 840 370 0 1 {name=l168 sig_type=std_logic lab=VSS}
N 840 310 880 310 {lab=VSS}
C {lab_pin.sym} 880 310 0 1 {name=l169 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 190 1 0 {name=M59 model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 310 3 0 {name=M60 model=sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
N 930 210 930 250 {lab=master3_n}
N 930 250 930 290 {lab=master3_n}
N 990 210 990 250 {lab=select3_n}
N 990 250 990 290 {lab=select3_n}
N 960 170 960 150 {lab=P2B}
C {lab_pin.sym} 960 150 0 0 {name=l170 sig_type=std_logic lab=P2B}
N 960 210 960 235 {lab=VSS}
C {lab_pin.sym} 960 235 0 1 {name=l171 sig_type=std_logic lab=VSS}
N 960 290 960 265 {lab=VDD}
C {lab_pin.sym} 960 265 0 1 {name=l172 sig_type=std_logic lab=VDD}
N 960 330 960 350 {lab=P2}
C {lab_pin.sym} 960 350 0 0 {name=l173 sig_type=std_logic lab=P2}
N 990 250 1080 250 {lab=select3_n}
N 1080 250 1200 250 {lab=select3_n}
C {lab_wire.sym} 1035 250 0 0 {name=l174 sig_type=std_logic lab=select3_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 330 0 0 {name=M61 model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
N 1080 250 1080 300 {lab=select3_n}
N 1040 330 1040 390 {lab=HOLD}
C {lab_pin.sym} 1040 390 0 0 {name=l175 sig_type=std_logic lab=HOLD}
N 1080 330 1120 330 {lab=VSS}
C {lab_pin.sym} 1120 330 0 1 {name=l176 sig_type=std_logic lab=VSS}
N 1080 360 1080 390 {lab=VSS}
C {lab_pin.sym} 1080 390 0 1 {name=l177 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 190 0 0 {name=M62 model=sg13_lv_pmos w=0.5u l=1u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 310 0 0 {name=M63 model=sg13_lv_nmos w=0.5u l=1u ng=1 m=1 spiceprefix=X}
N 1220 190 1200 190 {lab=select3_n}
N 1200 190 1200 250 {lab=select3_n}
N 1200 250 1200 310 {lab=select3_n}
N 1200 310 1220 310 {lab=select3_n}
N 1260 220 1260 250 {lab=select3}
N 1260 250 1260 280 {lab=select3}
N 1260 250 1350 250 {lab=select3}
C {lab_wire.sym} 1305 250 0 0 {name=l178 sig_type=std_logic lab=select3}
N 1260 160 1260 130 {lab=VDD}
C {lab_pin.sym} 1260 130 0 1 {name=l179 sig_type=std_logic lab=VDD}
N 1260 190 1300 190 {lab=VDD}
C {lab_pin.sym} 1300 190 0 1 {name=l180 sig_type=std_logic lab=VDD}
N 1260 340 1260 370 {lab=VSS}
C {lab_pin.sym} 1260 370 0 1 {name=l181 sig_type=std_logic lab=VSS}
N 1260 310 1300 310 {lab=VSS}
C {lab_pin.sym} 1300 310 0 1 {name=l182 sig_type=std_logic lab=VSS}
T {M56 to M63 as stage 1,
select3 enables 2 units} 660 420 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1380 230 1 0 {name=M64 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
N 1380 210 1380 180 {lab=R1A}
C {lab_pin.sym} 1380 180 0 0 {name=l183 sig_type=std_logic lab=R1A}
N 1380 250 1380 290 {lab=VSS}
C {lab_pin.sym} 1380 290 0 0 {name=l184 sig_type=std_logic lab=VSS}
N 1410 250 1460 250 {lab=master4}
C {lab_wire.sym} 1435 250 0 0 {name=l185 sig_type=std_logic lab=master4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 190 0 0 {name=M65 model=sg13_lv_pmos w=0.5u l=1u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 310 0 0 {name=M66 model=sg13_lv_nmos w=0.5u l=1u ng=1 m=1 spiceprefix=X}
N 1480 190 1460 190 {lab=master4}
N 1460 190 1460 250 {lab=master4}
N 1460 250 1460 310 {lab=master4}
N 1460 310 1480 310 {lab=master4}
N 1520 220 1520 250 {lab=master4_n}
N 1520 250 1520 280 {lab=master4_n}
N 1520 250 1610 250 {lab=master4_n}
C {lab_wire.sym} 1565 250 0 0 {name=l186 sig_type=std_logic lab=master4_n}
N 1520 160 1520 130 {lab=VDD}
C {lab_pin.sym} 1520 130 0 1 {name=l187 sig_type=std_logic lab=VDD}
N 1520 190 1560 190 {lab=VDD}
C {lab_pin.sym} 1560 190 0 1 {name=l188 sig_type=std_logic lab=VDD}
N 1520 340 1520 370 {lab=VSS}
C {lab_pin.sym} 1520 370 0 1 {name=l189 sig_type=std_logic lab=VSS}
N 1520 310 1560 310 {lab=VSS}
C {lab_pin.sym} 1560 310 0 1 {name=l190 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 190 1 0 {name=M67 model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 310 3 0 {name=M68 model=sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
N 1610 210 1610 250 {lab=master4_n}
N 1610 250 1610 290 {lab=master4_n}
N 1670 210 1670 250 {lab=select4_n}
N 1670 250 1670 290 {lab=select4_n}
N 1640 170 1640 150 {lab=P2B}
C {lab_pin.sym} 1640 150 0 0 {name=l191 sig_type=std_logic lab=P2B}
N 1640 210 1640 235 {lab=VSS}
C {lab_pin.sym} 1640 235 0 1 {name=l192 sig_type=std_logic lab=VSS}
N 1640 290 1640 265 {lab=VDD}
C {lab_pin.sym} 1640 265 0 1 {name=l193 sig_type=std_logic lab=VDD}
N 1640 330 1640 350 {lab=P2}
C {lab_pin.sym} 1640 350 0 0 {name=l194 sig_type=std_logic lab=P2}
N 1670 250 1760 250 {lab=select4_n}
N 1760 250 1880 250 {lab=select4_n}
C {lab_wire.sym} 1715 250 0 0 {name=l195 sig_type=std_logic lab=select4_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 330 0 0 {name=M69 model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
N 1760 250 1760 300 {lab=select4_n}
N 1720 330 1720 390 {lab=HOLD}
C {lab_pin.sym} 1720 390 0 0 {name=l196 sig_type=std_logic lab=HOLD}
N 1760 330 1800 330 {lab=VSS}
C {lab_pin.sym} 1800 330 0 1 {name=l197 sig_type=std_logic lab=VSS}
N 1760 360 1760 390 {lab=VSS}
C {lab_pin.sym} 1760 390 0 1 {name=l198 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 190 0 0 {name=M70 model=sg13_lv_pmos w=0.5u l=1u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 310 0 0 {name=M71 model=sg13_lv_nmos w=0.5u l=1u ng=1 m=1 spiceprefix=X}
N 1900 190 1880 190 {lab=select4_n}
N 1880 190 1880 250 {lab=select4_n}
N 1880 250 1880 310 {lab=select4_n}
N 1880 310 1900 310 {lab=select4_n}
N 1940 220 1940 250 {lab=select4}
N 1940 250 1940 280 {lab=select4}
N 1940 250 2030 250 {lab=select4}
C {lab_pin.sym} 2030 250 0 1 {name=l199 sig_type=std_logic lab=select4}
N 1940 160 1940 130 {lab=VDD}
C {lab_pin.sym} 1940 130 0 1 {name=l200 sig_type=std_logic lab=VDD}
N 1940 190 1980 190 {lab=VDD}
C {lab_pin.sym} 1980 190 0 1 {name=l201 sig_type=std_logic lab=VDD}
N 1940 340 1940 370 {lab=VSS}
C {lab_pin.sym} 1940 370 0 1 {name=l202 sig_type=std_logic lab=VSS}
N 1940 310 1980 310 {lab=VSS}
C {lab_pin.sym} 1980 310 0 1 {name=l203 sig_type=std_logic lab=VSS}
T {M64 to M71 as stage 1,
select4 enables 1 unit} 1340 420 0 0 0.2 0.2 {}
