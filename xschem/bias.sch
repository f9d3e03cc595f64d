v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias generator} -200 -860 0 0 0.5 0.5 {}
T {tail reference from the bench current} -100 -780 0 0 0.25 0.25 {}
T {first integrator branch reference} 560 -780 0 0 0.25 0.25 {}
T {PMOS reference, also the X current bias} 960 -780 0 0 0.25 0.25 {}
T {second integrator speed branches} 1460 -780 0 0 0.25 0.25 {}
T {second integrator tail} 1960 -780 0 0 0.25 0.25 {}
T {input common-mode replica} 2460 -780 0 0 0.25 0.25 {}
T {quiet servo references} 2960 -780 0 0 0.25 0.25 {}
T {one input-pair finger, holds CR at the
amplifier's common source so the tail
finger sees the tail's drain voltage} 40 -450 0 0 0.2 0.2 {}
T {the tail finger, 1 uA, long and wide
so the copies match to about 1 %} 40 -320 0 0 0.2 0.2 {}
T {3 pF, holds the tail line against the
tail's drain swing with the 30 fF
cancelling capacitor in each integrator} 220 -480 0 0 0.2 0.2 {}
T {four tail fingers, 4 uA} 640 -320 0 0 0.2 0.2 {}
T {four pair fingers, drain
held as the reference's} 640 -440 0 0 0.2 0.2 {}
T {tail finger, 1 uA} 1040 -320 0 0 0.2 0.2 {}
T {pair finger} 1040 -420 0 0 0.2 0.2 {}
T {four 2u/2u fingers, 0.25 uA each} 1040 -640 0 0 0.2 0.2 {}
T {0.5 pF} 1110 -620 0 0 0.2 0.2 {}
T {tail finger, 1 uA} 1540 -320 0 0 0.2 0.2 {}
T {pair finger} 1540 -420 0 0 0.2 0.2 {}
T {six fingers of the 2u/2u branch
finger, 2 uA in each 12-finger branch} 1540 -660 0 0 0.2 0.2 {}
T {1 pF} 1610 -620 0 0 0.2 0.2 {}
T {four VBX fingers, 1 uA} 2040 -640 0 0 0.2 0.2 {}
T {five tail fingers, 0.2 uA each,
5.6 uA in the 28-finger tail} 2040 -320 0 0 0.2 0.2 {}
T {3 pF} 2110 -300 0 0 0.2 0.2 {}
T {four VBX fingers, 1 uA} 2540 -640 0 0 0.2 0.2 {}
T {input node near 0.46 V
at tt} 2540 -450 0 0 0.2 0.2 {}
T {starts the loop through VCMI at
power-up, about 0.15 uA} 2680 -640 0 0 0.2 0.2 {}
T {2 pF, top plates return
their charge here} 2760 -460 0 0 0.2 0.2 {}
T {four VBX fingers, 1 uA} 3040 -640 0 0 0.2 0.2 {}
T {27 mV, the servo's drop
target through its 0.81 divider} 3040 -530 0 0 0.2 0.2 {}
T {one diode, so VSL sits near 0.3 V,
where the servo's PMOS comparator
keeps its headroom at ss_cold} 3040 -440 0 0 0.2 0.2 {}
T {2 pF} 3160 -430 0 0 0.2 0.2 {}
N -200 -700 3400 -700 {lab=VDD}
N -200 -100 3400 -100 {lab=VSS}
N 20 -370 20 -330 {lab=CR}
N 20 -430 20 -500 {lab=IBIAS}
N -200 -500 -80 -500 {lab=IBIAS}
N -80 -500 20 -500 {lab=IBIAS}
N -20 -300 -80 -300 {lab=IBIAS}
N -80 -300 -80 -500 {lab=IBIAS}
N 20 -270 20 -100 {lab=VSS}
N 20 -500 200 -500 {lab=IBIAS}
N 200 -500 200 -460 {lab=IBIAS}
N 200 -400 200 -100 {lab=VSS}
N 620 -370 620 -330 {lab=N3}
N 620 -430 620 -500 {lab=IBR}
N 620 -500 700 -500 {lab=IBR}
N 620 -270 620 -100 {lab=VSS}
N 1020 -370 1020 -330 {lab=N5}
N 1020 -270 1020 -100 {lab=VSS}
N 1020 -630 1020 -700 {lab=VDD}
N 1020 -570 1020 -540 {lab=VBX}
N 1020 -540 1020 -430 {lab=VBX}
N 980 -600 960 -600 {lab=VBX}
N 960 -600 960 -540 {lab=VBX}
N 960 -540 1020 -540 {lab=VBX}
N 1020 -540 1100 -540 {lab=VBX}
N 1100 -540 1140 -540 {lab=VBX}
N 1100 -660 1100 -700 {lab=VDD}
N 1100 -600 1100 -540 {lab=VBX}
N 1520 -370 1520 -330 {lab=N8}
N 1520 -270 1520 -100 {lab=VSS}
N 1520 -630 1520 -700 {lab=VDD}
N 1520 -570 1520 -540 {lab=VBA2}
N 1520 -540 1520 -430 {lab=VBA2}
N 1480 -600 1460 -600 {lab=VBA2}
N 1460 -600 1460 -540 {lab=VBA2}
N 1460 -540 1520 -540 {lab=VBA2}
N 1520 -540 1600 -540 {lab=VBA2}
N 1600 -540 1640 -540 {lab=VBA2}
N 1600 -660 1600 -700 {lab=VDD}
N 1600 -600 1600 -540 {lab=VBA2}
N 2020 -630 2020 -700 {lab=VDD}
N 2020 -570 2020 -360 {lab=VBN2}
N 2020 -360 2020 -330 {lab=VBN2}
N 1980 -300 1960 -300 {lab=VBN2}
N 1960 -300 1960 -360 {lab=VBN2}
N 1960 -360 2020 -360 {lab=VBN2}
N 2020 -360 2100 -360 {lab=VBN2}
N 2100 -360 2140 -360 {lab=VBN2}
N 2100 -330 2100 -360 {lab=VBN2}
N 2100 -270 2100 -100 {lab=VSS}
N 2020 -270 2020 -100 {lab=VSS}
N 2520 -630 2520 -700 {lab=VDD}
N 2520 -570 2520 -480 {lab=VCMI}
N 2520 -480 2520 -460 {lab=VCMI}
N 2480 -430 2460 -430 {lab=VCMI}
N 2460 -430 2460 -480 {lab=VCMI}
N 2460 -480 2520 -480 {lab=VCMI}
N 2520 -400 2520 -350 {lab=N16}
N 2520 -350 2520 -330 {lab=N16}
N 2480 -300 2460 -300 {lab=N16}
N 2460 -300 2460 -350 {lab=N16}
N 2460 -350 2520 -350 {lab=N16}
N 2520 -270 2520 -100 {lab=VSS}
N 2660 -630 2660 -700 {lab=VDD}
N 2660 -570 2660 -480 {lab=VCMI}
N 2520 -480 2660 -480 {lab=VCMI}
N 2660 -480 2740 -480 {lab=VCMI}
N 2740 -480 2800 -480 {lab=VCMI}
N 2740 -420 2740 -100 {lab=VSS}
N 3020 -630 3020 -700 {lab=VDD}
N 3020 -570 3020 -540 {lab=VSH}
N 3020 -540 3260 -540 {lab=VSH}
N 3260 -540 3260 -520 {lab=VSH}
N 3260 -460 3260 -100 {lab=VSS}
N 3020 -480 3020 -470 {lab=VSL}
N 3020 -470 3020 -460 {lab=VSL}
N 2980 -430 2960 -430 {lab=VSL}
N 2960 -430 2960 -470 {lab=VSL}
N 2960 -470 3020 -470 {lab=VSL}
N 3020 -470 3080 -470 {lab=VSL}
N 3080 -470 3140 -470 {lab=VSL}
N 3140 -470 3200 -470 {lab=VSL}
N 3140 -410 3140 -100 {lab=VSS}
N 3020 -400 3020 -100 {lab=VSS}
C {iopin.sym} -200 -500 0 1 {name=p1 lab=IBIAS}
C {iopin.sym} 2140 -360 0 0 {name=p2 lab=VBN2}
C {iopin.sym} 1640 -540 0 0 {name=p3 lab=VBA2}
C {iopin.sym} 1140 -540 0 0 {name=p4 lab=VBX}
C {iopin.sym} 2800 -480 0 0 {name=p5 lab=VCMI}
C {iopin.sym} 3300 -540 0 0 {name=p6 lab=VSH}
N 3260 -540 3300 -540 {lab=VSH}
C {sg13g2_pr/cap_cmim.sym} 3260 -490 0 0 {name=C7 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
T {2 pF} 3280 -500 0 0 0.2 0.2 {}
C {iopin.sym} 3200 -470 0 0 {name=p7 lab=VSL}
C {iopin.sym} 700 -500 0 0 {name=p8 lab=IBR}
C {iopin.sym} -200 -700 0 1 {name=p9 lab=VDD}
C {iopin.sym} -200 -100 0 1 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=M1 model=sg13_lv_nmos w=4u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l1 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 20 -400 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M2 model=sg13_lv_nmos w=4u l=2u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 -300 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 20 -350 0 0 {name=l31 sig_type=std_logic lab=CR}
C {sg13g2_pr/cap_cmim.sym} 200 -430 0 0 {name=C1 model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=M3 model=sg13_lv_nmos w=16u l=2u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l4 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 620 -300 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=M4 model=sg13_lv_nmos w=16u l=0.5u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 580 -400 0 0 {name=l6 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 620 -400 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -300 0 0 {name=M5 model=sg13_lv_nmos w=4u l=2u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 980 -300 0 0 {name=l8 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1020 -300 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -400 0 0 {name=M6 model=sg13_lv_nmos w=4u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 980 -400 0 0 {name=l10 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1020 -400 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -600 0 0 {name=M7 model=sg13_lv_pmos w=8u l=2u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 -600 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1100 -630 0 0 {name=C2 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -300 0 0 {name=M8 model=sg13_lv_nmos w=4u l=2u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1480 -300 0 0 {name=l13 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1520 -300 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -400 0 0 {name=M9 model=sg13_lv_nmos w=4u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1480 -400 0 0 {name=l15 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1520 -400 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -600 0 0 {name=M11 model=sg13_lv_pmos w=12u l=2u ng=6 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 -600 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1600 -630 0 0 {name=C4 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -600 0 0 {name=M12 model=sg13_lv_pmos w=8u l=2u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 1980 -600 0 0 {name=l18 sig_type=std_logic lab=VBX}
C {lab_pin.sym} 2020 -600 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -300 0 0 {name=M14 model=sg13_lv_nmos w=20u l=2u ng=5 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 -300 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2100 -300 0 0 {name=C3 model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -600 0 0 {name=M15 model=sg13_lv_pmos w=8u l=2u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 2480 -600 0 0 {name=l21 sig_type=std_logic lab=VBX}
C {lab_pin.sym} 2520 -600 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -430 0 0 {name=M16 model=sg13_lv_nmos w=8u l=1u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 -430 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -300 0 0 {name=M17 model=sg13_lv_nmos w=8u l=1u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 -300 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 -600 0 0 {name=M18 model=sg13_lv_pmos w=0.15u l=20u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2620 -600 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2660 -600 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2740 -450 0 0 {name=C5 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -600 0 0 {name=M19 model=sg13_lv_pmos w=8u l=2u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 2980 -600 0 0 {name=l27 sig_type=std_logic lab=VBX}
C {lab_pin.sym} 3020 -600 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 3020 -510 0 0 {name=R1 model=rppd w=0.5u l=52u m=1 b=0 spiceprefix=X body=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -430 0 0 {name=M20 model=sg13_lv_nmos w=8u l=1u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 3020 -430 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3140 -440 0 0 {name=C6 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
