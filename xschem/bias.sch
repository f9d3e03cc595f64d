v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias generator} -200 -860 0 0 0.5 0.5 {}
T {cascode reference from the bench current} -60 -760 0 0 0.25 0.25 {}
T {PMOS reference, also the X current bias} 560 -760 0 0 0.25 0.25 {}
T {second integrator speed branches, ISS near 1 uA} 1160 -760 0 0 0.25 0.25 {}
T {second integrator tail, a fifth of the first} 1760 -760 0 0 0.25 0.25 {}
T {input common-mode replica} 2360 -760 0 0 0.25 0.25 {}
T {quiet servo references, kept apart from the switched VCMI} 2960 -760 0 0 0.25 0.25 {}
T {cascode diode} 130 -370 0 0 0.2 0.2 {}
T {1 uA unit, every NMOS tail
is a multiple of it} 130 -285 0 0 0.2 0.2 {}
T {4 pF against the
tail switching kick} 375 -240 0 0 0.2 0.2 {}
T {1 uA unit for the PMOS mirrors} 730 -610 0 0 0.2 0.2 {}
T {0.5 pF against
the X switch kick} 1040 -625 0 0 0.2 0.2 {}
T {cascode as M1, holds M3 at
the drain voltage of M2} 730 -370 0 0 0.2 0.2 {}
T {matched to M2, 1 uA} 730 -285 0 0 0.2 0.2 {}
T {10u branch gives
2.3 uA each side} 1330 -620 0 0 0.2 0.2 {}
T {1 pF} 1640 -625 0 0 0.2 0.2 {}
T {cascode as M1, holds M8 at
the drain voltage of M2} 1330 -370 0 0 0.2 0.2 {}
T {matched to M2, 1 uA} 1330 -285 0 0 0.2 0.2 {}
T {matched to M5, 1 uA} 1930 -610 0 0 0.2 0.2 {}
T {5x wider diode, 5.6 uA
in the 56u tail} 1930 -285 0 0 0.2 0.2 {}
T {0.5 pF} 2175 -240 0 0 0.2 0.2 {}
T {1 uA} 2530 -610 0 0 0.2 0.2 {}
T {input node near 0.49 V,
where the NMOS switches
still conduct} 2530 -380 0 0 0.2 0.2 {}
T {2 pF, top plates return
their charge here} 2775 -340 0 0 0.2 0.2 {}
T {as M13, the second diode
that sets VCMI} 2530 -285 0 0 0.2 0.2 {}
T {1 uA} 3130 -610 0 0 0.2 0.2 {}
T {37 mV, the drop target of the
higher output plus the 25 mV
the follower pair adds when
one output leads} 3140 -510 0 0 0.2 0.2 {}
T {0.5 pF} 3375 -340 0 0 0.2 0.2 {}
T {replica of M13, so VSL
sits at the VCMI level} 3130 -370 0 0 0.2 0.2 {}
T {replica of M14} 3130 -285 0 0 0.2 0.2 {}
N -200 -700 620 -700 {lab=VDD}
N 620 -700 960 -700 {lab=VDD}
N 960 -700 1220 -700 {lab=VDD}
N 1220 -700 1560 -700 {lab=VDD}
N 1560 -700 1820 -700 {lab=VDD}
N 1820 -700 2420 -700 {lab=VDD}
N 2420 -700 3020 -700 {lab=VDD}
N 3020 -700 3500 -700 {lab=VDD}
N -200 -160 20 -160 {lab=VSS}
N 20 -160 360 -160 {lab=VSS}
N 360 -160 620 -160 {lab=VSS}
N 620 -160 1220 -160 {lab=VSS}
N 1220 -160 1820 -160 {lab=VSS}
N 1820 -160 2160 -160 {lab=VSS}
N 2160 -160 2420 -160 {lab=VSS}
N 2420 -160 2760 -160 {lab=VSS}
N 2760 -160 3020 -160 {lab=VSS}
N 3020 -160 3360 -160 {lab=VSS}
N 3360 -160 3500 -160 {lab=VSS}
N -200 -420 -20 -420 {lab=IBIAS}
N -20 -420 20 -420 {lab=IBIAS}
N -20 -420 -20 -360 {lab=IBIAS}
N 20 -420 20 -390 {lab=IBIAS}
N 20 -360 80 -360 {lab=VSS}
N 20 -330 20 -310 {lab=VBN}
N 20 -310 20 -290 {lab=VBN}
N -20 -260 -20 -310 {lab=VBN}
N -20 -310 20 -310 {lab=VBN}
N 20 -260 80 -260 {lab=VSS}
N 20 -230 20 -160 {lab=VSS}
N 20 -310 360 -310 {lab=VBN}
N 360 -250 360 -160 {lab=VSS}
N 360 -310 440 -310 {lab=VBN}
N 440 -310 500 -310 {lab=VBN}
N 440 -310 440 -260 {lab=VBN}
N 440 -260 580 -260 {lab=VBN}
N 620 -700 620 -630 {lab=VDD}
N 620 -600 680 -600 {lab=VDD}
N 580 -600 580 -540 {lab=VBX}
N 580 -540 620 -540 {lab=VBX}
N 620 -570 620 -540 {lab=VBX}
N 620 -540 620 -390 {lab=VBX}
N 620 -540 960 -540 {lab=VBX}
N 960 -700 960 -630 {lab=VDD}
N 960 -570 960 -540 {lab=VBX}
N 960 -540 1040 -540 {lab=VBX}
N 580 -360 540 -360 {lab=IBIAS}
N 620 -360 680 -360 {lab=VSS}
N 620 -330 620 -290 {lab=N1}
N 620 -260 680 -260 {lab=VSS}
N 620 -230 620 -160 {lab=VSS}
N 1220 -700 1220 -630 {lab=VDD}
N 1220 -600 1280 -600 {lab=VDD}
N 1180 -600 1180 -540 {lab=VBA2}
N 1180 -540 1220 -540 {lab=VBA2}
N 1220 -570 1220 -540 {lab=VBA2}
N 1220 -540 1220 -390 {lab=VBA2}
N 1220 -540 1560 -540 {lab=VBA2}
N 1560 -700 1560 -630 {lab=VDD}
N 1560 -570 1560 -540 {lab=VBA2}
N 1560 -540 1640 -540 {lab=VBA2}
N 1180 -360 1140 -360 {lab=IBIAS}
N 1220 -360 1280 -360 {lab=VSS}
N 1220 -330 1220 -290 {lab=N2}
N 1180 -260 1140 -260 {lab=VBN}
N 1220 -260 1280 -260 {lab=VSS}
N 1220 -230 1220 -160 {lab=VSS}
N 1820 -700 1820 -630 {lab=VDD}
N 1820 -600 1880 -600 {lab=VDD}
N 1780 -600 1740 -600 {lab=VBX}
N 1820 -570 1820 -320 {lab=VBN2}
N 1820 -320 1820 -290 {lab=VBN2}
N 1780 -260 1780 -320 {lab=VBN2}
N 1780 -320 1820 -320 {lab=VBN2}
N 1820 -320 2160 -320 {lab=VBN2}
N 2160 -320 2160 -310 {lab=VBN2}
N 2160 -320 2240 -320 {lab=VBN2}
N 2160 -250 2160 -160 {lab=VSS}
N 1820 -260 1880 -260 {lab=VSS}
N 1820 -230 1820 -160 {lab=VSS}
N 2420 -700 2420 -630 {lab=VDD}
N 2420 -600 2480 -600 {lab=VDD}
N 2380 -600 2340 -600 {lab=VBX}
N 2420 -570 2420 -420 {lab=VCMI}
N 2420 -420 2420 -390 {lab=VCMI}
N 2380 -360 2380 -420 {lab=VCMI}
N 2380 -420 2420 -420 {lab=VCMI}
N 2420 -420 2760 -420 {lab=VCMI}
N 2760 -420 2760 -410 {lab=VCMI}
N 2760 -420 2840 -420 {lab=VCMI}
N 2760 -350 2760 -160 {lab=VSS}
N 2420 -360 2480 -360 {lab=VSS}
N 2420 -330 2420 -310 {lab=N3}
N 2420 -310 2420 -290 {lab=N3}
N 2380 -260 2380 -310 {lab=N3}
N 2380 -310 2420 -310 {lab=N3}
N 2420 -260 2480 -260 {lab=VSS}
N 2420 -230 2420 -160 {lab=VSS}
N 3020 -700 3020 -630 {lab=VDD}
N 3020 -600 3080 -600 {lab=VDD}
N 2980 -600 2940 -600 {lab=VBX}
N 3020 -570 3020 -540 {lab=VSH}
N 3020 -540 3020 -510 {lab=VSH}
N 3020 -540 3440 -540 {lab=VSH}
N 3020 -450 3020 -420 {lab=VSL}
N 3020 -420 3020 -390 {lab=VSL}
N 2980 -360 2980 -420 {lab=VSL}
N 2980 -420 3020 -420 {lab=VSL}
N 3020 -420 3360 -420 {lab=VSL}
N 3360 -420 3360 -410 {lab=VSL}
N 3360 -420 3440 -420 {lab=VSL}
N 3360 -350 3360 -160 {lab=VSS}
N 3020 -360 3080 -360 {lab=VSS}
N 3020 -330 3020 -310 {lab=N4}
N 3020 -310 3020 -290 {lab=N4}
N 2980 -260 2980 -310 {lab=N4}
N 2980 -310 3020 -310 {lab=N4}
N 3020 -260 3080 -260 {lab=VSS}
N 3020 -230 3020 -160 {lab=VSS}
C {iopin.sym} -200 -420 0 1 {name=p1 lab=IBIAS}
C {iopin.sym} 500 -310 0 0 {name=p2 lab=VBN}
C {iopin.sym} 2240 -320 0 0 {name=p3 lab=VBN2}
C {iopin.sym} 1640 -540 0 0 {name=p4 lab=VBA2}
C {iopin.sym} 1040 -540 0 0 {name=p5 lab=VBX}
C {iopin.sym} 2840 -420 0 0 {name=p6 lab=VCMI}
C {iopin.sym} 3440 -540 0 0 {name=p7 lab=VSH}
C {iopin.sym} 3440 -420 0 0 {name=p8 lab=VSL}
C {iopin.sym} -200 -700 0 1 {name=p9 lab=VDD}
C {iopin.sym} -200 -160 0 1 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -360 0 0 {name=M1 model=sg13_lv_nmos w=2u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 80 -360 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -260 0 0 {name=M2 model=sg13_lv_nmos w=2u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 80 -260 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 360 -280 0 0 {name=C1 model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -260 0 0 {name=M3 model=sg13_lv_nmos w=2u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 680 -260 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -360 0 0 {name=M4 model=sg13_lv_nmos w=2u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 680 -360 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 -360 0 0 {name=l5 sig_type=std_logic lab=IBIAS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=M5 model=sg13_lv_pmos w=2u l=2u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 680 -600 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 960 -600 0 0 {name=C2 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -600 0 0 {name=M6 model=sg13_lv_pmos w=2u l=2u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1880 -600 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1740 -600 0 0 {name=l8 sig_type=std_logic lab=VBX}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -260 0 0 {name=M7 model=sg13_lv_nmos w=10u l=1u ng=5 m=1 spiceprefix=X}
C {lab_pin.sym} 1880 -260 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2160 -280 0 0 {name=C3 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -260 0 0 {name=M8 model=sg13_lv_nmos w=2u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 -260 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -260 0 0 {name=l11 sig_type=std_logic lab=VBN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -360 0 0 {name=M9 model=sg13_lv_nmos w=2u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 -360 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -360 0 0 {name=l13 sig_type=std_logic lab=IBIAS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=M11 model=sg13_lv_pmos w=4.3u l=1u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 -600 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1560 -600 0 0 {name=C4 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -600 0 0 {name=M12 model=sg13_lv_pmos w=2u l=2u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2480 -600 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2340 -600 0 0 {name=l16 sig_type=std_logic lab=VBX}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -360 0 0 {name=M13 model=sg13_lv_nmos w=8u l=1u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 2480 -360 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -260 0 0 {name=M14 model=sg13_lv_nmos w=8u l=1u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 2480 -260 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2760 -380 0 0 {name=C5 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -600 0 0 {name=M15 model=sg13_lv_pmos w=2u l=2u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 3080 -600 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2940 -600 0 0 {name=l20 sig_type=std_logic lab=VBX}
C {sg13g2_pr/rppd.sym} 3020 -480 0 0 {name=R1 model=rppd w=0.5u l=71u m=1 b=0 spiceprefix=X body=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -360 0 0 {name=M16 model=sg13_lv_nmos w=8u l=1u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 3080 -360 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -260 0 0 {name=M17 model=sg13_lv_nmos w=8u l=1u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 3080 -260 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3360 -380 0 0 {name=C6 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_wire.sym} 620 -310 0 0 {name=l23 sig_type=std_logic lab=N1}
C {lab_wire.sym} 1220 -310 0 0 {name=l24 sig_type=std_logic lab=N2}
C {lab_wire.sym} 2420 -320 0 0 {name=l25 sig_type=std_logic lab=N3}
C {lab_wire.sym} 3020 -320 0 0 {name=l26 sig_type=std_logic lab=N4}
