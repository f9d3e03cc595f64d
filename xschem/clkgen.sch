v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock generator with power-on hold} -120 -200 0 0 0.6 0.6 {}
C {ipin.sym} -120 340 0 0 {name=p1 lab=CLK}
C {opin.sym} 640 160 0 0 {name=p2 lab=P1}
C {opin.sym} 640 260 0 0 {name=p3 lab=P1B}
C {opin.sym} 1160 260 0 0 {name=p4 lab=P1D}
C {opin.sym} 1160 160 0 0 {name=p5 lab=P1DB}
C {opin.sym} 640 760 0 0 {name=p6 lab=P2}
C {opin.sym} 640 660 0 0 {name=p7 lab=P2B}
C {opin.sym} 1160 760 0 0 {name=p8 lab=P2D}
C {opin.sym} 1160 660 0 0 {name=p9 lab=P2DB}
C {opin.sym} 800 1880 0 0 {name=p10 lab=R1A}
C {opin.sym} 880 1980 0 0 {name=p11 lab=R1AB}
C {opin.sym} 1600 1840 0 0 {name=p12 lab=T1}
C {opin.sym} 1680 1940 0 0 {name=p13 lab=T1B}
C {opin.sym} 820 2120 0 0 {name=p14 lab=RST1B}
C {opin.sym} 1240 2220 0 0 {name=p15 lab=E1}
C {opin.sym} 1180 2120 0 0 {name=p16 lab=E1B}
C {opin.sym} 760 1280 0 0 {name=p17 lab=R2}
C {opin.sym} 1060 1320 0 0 {name=p18 lab=RST2B}
C {opin.sym} 1440 1400 0 0 {name=p19 lab=E2}
C {opin.sym} 1380 1300 0 0 {name=p20 lab=E2B}
C {opin.sym} 1900 2660 0 0 {name=p21 lab=HOLD}
C {opin.sym} 2040 2760 0 0 {name=p22 lab=HOLDB}
C {opin.sym} 1540 2120 0 0 {name=p23 lab=DMP1B}
C {opin.sym} 1740 1300 0 0 {name=p24 lab=DMP2B}
C {iopin.sym} -120 -40 0 1 {name=p25 lab=VDD}
C {iopin.sym} -120 0 0 1 {name=p26 lab=VSS}

T {Generate phase 1} 0 -100 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 100 100 0 0 {name=X1 VDD=VDD VSS=VSS prefix=sg13g2_}
T {unit gate, drives the
RC_P1 node only} 40 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 40 80 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 40 120 0 0 {name=l2 sig_type=std_logic lab=gate2_n}
N 160 100 240 100 {lab=start1_n}
C {sg13g2_pr/rppd.sym} 240 130 0 0 {name=R1 model=rppd w=0.5u l=30u b=3 m=1 spiceprefix=X body=VSS}
T {with C1 holds P1 off 1 ns
after E1 and E1B fall} 250 40 0 0 0.2 0.2 {}
N 240 160 320 160 {lab=slow1_n}
N 320 160 400 160 {lab=slow1_n}
C {sg13g2_pr/cap_cmim.sym} 320 190 0 0 {name=C1 model=cap_cmim w=2.8u l=2.8u m=1 spiceprefix=X}
T {sized with R1} 280 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 220 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 440 160 0 0 {name=X2 VDD=VDD VSS=VSS prefix=sg13g2_}
T {200 fF within 2.5 ns} 420 110 0 0 0.2 0.2 {}
N 480 160 520 160 {lab=P1}
N 520 160 640 160 {lab=P1}
N 520 160 520 260 {lab=P1}
N 520 260 560 260 {lab=P1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 260 0 0 {name=X3 VDD=VDD VSS=VSS prefix=sg13g2_}
T {200 fF within 2 ns} 560 300 0 0 0.2 0.2 {}

T {Delay phase 1 for P1D} 700 -100 0 0 0.3 0.3 {}
C {lab_pin.sym} 760 100 0 0 {name=l4 sig_type=std_logic lab=P1}
C {sg13g2_pr/rppd.sym} 760 130 0 0 {name=R2 model=rppd w=0.5u l=15u b=3 m=1 spiceprefix=X body=VSS}
T {with C2 delays P1D by 2.5 ns} 770 40 0 0 0.2 0.2 {}
N 760 160 840 160 {lab=ramp1d}
N 840 160 920 160 {lab=ramp1d}
C {sg13g2_pr/cap_cmim.sym} 840 190 0 0 {name=C2 model=cap_cmim w=2.4u l=2.4u m=1 spiceprefix=X}
T {sized with R2} 800 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 220 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 960 160 0 0 {name=X4 VDD=VDD VSS=VSS prefix=sg13g2_}
T {150 fF within 2 ns} 940 110 0 0 0.2 0.2 {}
N 1000 160 1040 160 {lab=P1DB}
N 1040 160 1160 160 {lab=P1DB}
N 1040 160 1040 260 {lab=P1DB}
N 1040 260 1080 260 {lab=P1DB}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1120 260 0 0 {name=X5 VDD=VDD VSS=VSS prefix=sg13g2_}
T {150 fF within 2 ns} 1080 300 0 0 0.2 0.2 {}

T {Hold phase 2 off until E2 has fallen} 1300 -100 0 0 0.3 0.3 {}
C {lab_pin.sym} 1400 100 0 0 {name=l6 sig_type=std_logic lab=P1D}
C {sg13g2_pr/rppd.sym} 1400 130 0 0 {name=R3 model=rppd w=0.5u l=18u b=3 m=1 spiceprefix=X body=VSS}
T {with C3 ends E2 1 ns
after P1D falls} 1410 40 0 0 0.2 0.2 {}
N 1400 160 1480 160 {lab=gate1}
N 1480 160 1560 160 {lab=gate1}
C {sg13g2_pr/cap_cmim.sym} 1480 190 0 0 {name=C3 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
T {sized with R3} 1440 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 220 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 160 0 1 {name=l8 sig_type=std_logic lab=gate1}

T {Generate phase 2} 0 420 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 100 600 0 0 {name=X6 VDD=VDD VSS=VSS prefix=sg13g2_}
T {unit gate, drives the
RC_P2 node only} 40 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 40 580 0 0 {name=l9 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 40 620 0 0 {name=l10 sig_type=std_logic lab=gate1}
N 160 600 240 600 {lab=start2}
C {sg13g2_pr/rppd.sym} 240 630 0 0 {name=R4 model=rppd w=0.5u l=9u b=3 m=1 spiceprefix=X body=VSS}
T {with C4 holds P2 off 1 ns after
E2 falls, shorter than R1 because
P2 comes two stages later} 250 520 0 0 0.2 0.2 {}
N 240 660 320 660 {lab=slow2}
N 320 660 400 660 {lab=slow2}
C {sg13g2_pr/cap_cmim.sym} 320 690 0 0 {name=C4 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
T {sized with R4} 280 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 720 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 440 660 0 0 {name=X7 VDD=VDD VSS=VSS prefix=sg13g2_}
T {200 fF within 2.5 ns} 420 610 0 0 0.2 0.2 {}
N 480 660 520 660 {lab=P2B}
N 520 660 640 660 {lab=P2B}
N 520 660 520 760 {lab=P2B}
N 520 760 560 760 {lab=P2B}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 760 0 0 {name=X8 VDD=VDD VSS=VSS prefix=sg13g2_}
T {200 fF within 2 ns} 560 800 0 0 0.2 0.2 {}

T {Delay phase 2 for P2D} 700 420 0 0 0.3 0.3 {}
C {lab_pin.sym} 760 600 0 0 {name=l12 sig_type=std_logic lab=P2}
C {sg13g2_pr/rppd.sym} 760 630 0 0 {name=R5 model=rppd w=0.5u l=15u b=3 m=1 spiceprefix=X body=VSS}
T {with C5 delays P2D by 2.5 ns} 770 540 0 0 0.2 0.2 {}
N 760 660 840 660 {lab=ramp2d}
N 840 660 920 660 {lab=ramp2d}
C {sg13g2_pr/cap_cmim.sym} 840 690 0 0 {name=C5 model=cap_cmim w=2.4u l=2.4u m=1 spiceprefix=X}
T {sized with R5} 800 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 720 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 960 660 0 0 {name=X9 VDD=VDD VSS=VSS prefix=sg13g2_}
T {150 fF within 2 ns} 940 610 0 0 0.2 0.2 {}
N 1000 660 1040 660 {lab=P2DB}
N 1040 660 1160 660 {lab=P2DB}
N 1040 660 1040 760 {lab=P2DB}
N 1040 760 1080 760 {lab=P2DB}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1120 760 0 0 {name=X10 VDD=VDD VSS=VSS prefix=sg13g2_}
T {150 fF within 2 ns} 1080 800 0 0 0.2 0.2 {}

T {Hold phase 1 off until E1 has fallen} 1300 420 0 0 0.3 0.3 {}
C {lab_pin.sym} 1400 600 0 0 {name=l14 sig_type=std_logic lab=P2D}
C {sg13g2_pr/rppd.sym} 1400 630 0 0 {name=R6 model=rppd w=0.5u l=18u b=3 m=1 spiceprefix=X body=VSS}
T {with C6 ends E1 1 ns
after P2D falls} 1410 540 0 0 0.2 0.2 {}
N 1400 660 1480 660 {lab=gate2}
N 1480 660 1560 660 {lab=gate2}
C {sg13g2_pr/cap_cmim.sym} 1480 690 0 0 {name=C6 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
T {sized with R6} 1440 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 720 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 660 0 1 {name=l16 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 1400 800 0 0 {name=l17 sig_type=std_logic lab=P2DB}
C {sg13g2_pr/rppd.sym} 1400 830 0 0 {name=R7 model=rppd w=0.5u l=18u b=3 m=1 spiceprefix=X body=VSS}
T {as R6, the same delay
for the P1 start} 1410 770 0 0 0.2 0.2 {}
N 1400 860 1480 860 {lab=gate2_n}
N 1480 860 1560 860 {lab=gate2_n}
C {sg13g2_pr/cap_cmim.sym} 1480 890 0 0 {name=C7 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
T {as C6} 1440 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 920 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 860 0 1 {name=l19 sig_type=std_logic lab=gate2_n}

T {Time r2, 20 ns from the start of P1D} 0 1100 0 0 0.3 0.3 {}
C {lab_pin.sym} 100 1200 0 0 {name=l20 sig_type=std_logic lab=P1DB}
C {sg13g2_pr/rppd.sym} 100 1230 0 0 {name=R8 model=rppd w=0.5u l=52u b=9 m=1 spiceprefix=X body=VSS}
T {with C8 sets r2} 0 1150 0 0 0.2 0.2 {}
N 100 1260 180 1260 {lab=ramp20}
N 180 1260 260 1260 {lab=ramp20}
N 260 1260 360 1260 {lab=ramp20}
C {sg13g2_pr/cap_cmim.sym} 180 1290 0 0 {name=C8 model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
T {ramp capacitor, small
against the R8 parasitic} 60 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 1320 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1200 0 0 {name=M1 model=sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
T {resets the ramp at once
when P1D falls, late
enough that R2 cannot glitch} 180 1010 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1200 0 0 {name=l22 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 260 1170 0 0 {name=l23 sig_type=std_logic lab=VDD}
N 260 1200 300 1200 {lab=VDD}
C {lab_pin.sym} 300 1200 0 1 {name=l24 sig_type=std_logic lab=VDD}
N 260 1230 260 1260 {lab=ramp20}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 1200 0 0 {name=M2 model=sg13_lv_pmos w=0.6u l=0.26u ng=1 m=1 spiceprefix=X}
T {narrow, limits crowbar current on
the slow ramp, long for low mismatch} 420 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1320 0 0 {name=M3 model=sg13_lv_nmos w=0.3u l=0.26u ng=1 m=1 spiceprefix=X}
T {half of M2, trip near VDD/2} 420 1360 0 0 0.2 0.2 {}
N 360 1200 360 1260 {lab=ramp20}
N 360 1260 360 1320 {lab=ramp20}
C {lab_pin.sym} 400 1170 0 0 {name=l25 sig_type=std_logic lab=VDD}
N 400 1200 440 1200 {lab=VDD}
C {lab_pin.sym} 440 1200 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 1350 0 0 {name=l27 sig_type=std_logic lab=VSS}
N 400 1320 440 1320 {lab=VSS}
C {lab_pin.sym} 440 1320 0 1 {name=l28 sig_type=std_logic lab=VSS}
N 400 1230 400 1260 {lab=done20}
N 400 1260 400 1290 {lab=done20}
N 400 1260 480 1260 {lab=done20}
N 480 1260 480 1300 {lab=done20}
N 480 1300 540 1300 {lab=done20}

T {Gate the second integrator reset and enable} 540 1100 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 600 1280 0 0 {name=X11 VDD=VDD VSS=VSS prefix=sg13g2_}
T {unit gate, no block loads R2} 560 1180 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 1260 0 0 {name=l29 sig_type=std_logic lab=P1B}
N 660 1280 720 1280 {lab=R2}
N 720 1280 760 1280 {lab=R2}
N 720 1280 720 1340 {lab=R2}
N 720 1340 840 1340 {lab=R2}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 900 1320 0 0 {name=X12 VDD=VDD VSS=VSS prefix=sg13g2_}
T {unit gate for 40 fF of
dynamp reset, feeds E2} 860 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 1300 0 0 {name=l30 sig_type=std_logic lab=HOLD}
N 960 1320 1060 1320 {lab=RST2B}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1200 1300 0 0 {name=X13 VDD=VDD VSS=VSS prefix=sg13g2_}
T {unit gate drives E2B and X14} 1160 1220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1140 1280 0 0 {name=l31 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 1140 1320 0 0 {name=l32 sig_type=std_logic lab=RST2B}
N 1260 1300 1300 1300 {lab=E2B}
N 1300 1300 1380 1300 {lab=E2B}
N 1300 1300 1300 1400 {lab=E2B}
N 1300 1400 1320 1400 {lab=E2B}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1360 1400 0 0 {name=X14 VDD=VDD VSS=VSS prefix=sg13g2_}
T {unit inverter for 20 fF} 1320 1440 0 0 0.2 0.2 {}
N 1400 1400 1440 1400 {lab=E2}

T {Steer the second amplifier current until E2} 1500 1100 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1600 1300 0 0 {name=X15 VDD=VDD VSS=VSS prefix=sg13g2_}
T {unit gate for 20 fF of dump
switch, rises after E2B falls} 1560 1200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1540 1280 0 0 {name=l33 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1540 1320 0 0 {name=l34 sig_type=std_logic lab=E2B}
N 1660 1300 1740 1300 {lab=DMP2B}

T {Time r1a, 10 ns from the start of P2} 0 1700 0 0 0.3 0.3 {}
C {lab_pin.sym} 100 1800 0 0 {name=l35 sig_type=std_logic lab=P2B}
C {sg13g2_pr/rppd.sym} 100 1830 0 0 {name=R9 model=rppd w=0.5u l=36u b=7 m=1 spiceprefix=X body=VSS}
T {with C9 sets r1a} 0 1750 0 0 0.2 0.2 {}
N 100 1860 180 1860 {lab=ramp10}
N 180 1860 260 1860 {lab=ramp10}
N 260 1860 360 1860 {lab=ramp10}
C {sg13g2_pr/cap_cmim.sym} 180 1890 0 0 {name=C9 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X}
T {ramp capacitor} 100 1940 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 1920 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1800 0 0 {name=M4 model=sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
T {resets the ramp at once} 200 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1800 0 0 {name=l37 sig_type=std_logic lab=P2}
C {lab_pin.sym} 260 1770 0 0 {name=l38 sig_type=std_logic lab=VDD}
N 260 1800 300 1800 {lab=VDD}
C {lab_pin.sym} 300 1800 0 1 {name=l39 sig_type=std_logic lab=VDD}
N 260 1830 260 1860 {lab=ramp10}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 1800 0 0 {name=M5 model=sg13_lv_pmos w=0.6u l=0.26u ng=1 m=1 spiceprefix=X}
T {as M2} 420 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1920 0 0 {name=M6 model=sg13_lv_nmos w=0.3u l=0.26u ng=1 m=1 spiceprefix=X}
T {as M3} 420 1960 0 0 0.2 0.2 {}
N 360 1800 360 1860 {lab=ramp10}
N 360 1860 360 1920 {lab=ramp10}
C {lab_pin.sym} 400 1770 0 0 {name=l40 sig_type=std_logic lab=VDD}
N 400 1800 440 1800 {lab=VDD}
C {lab_pin.sym} 440 1800 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 1950 0 0 {name=l42 sig_type=std_logic lab=VSS}
N 400 1920 440 1920 {lab=VSS}
C {lab_pin.sym} 440 1920 0 1 {name=l43 sig_type=std_logic lab=VSS}
N 400 1830 400 1860 {lab=done10}
N 400 1860 400 1890 {lab=done10}
N 400 1860 440 1860 {lab=done10}
N 440 1860 480 1860 {lab=done10}
N 480 1860 480 1900 {lab=done10}
N 480 1900 540 1900 {lab=done10}
C {devices/capa.sym} 440 1890 0 0 {name=CWIRE1 value=2.5f m=1}
T {wire estimate, done10 reaches
R1A, DMP1B and the DAC window} 470 1990 0 0 0.2 0.2 {}

T {Drive the comparator clock} 540 1700 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 600 1880 0 0 {name=X16 VDD=VDD VSS=VSS prefix=sg13g2_}
T {unit gate for 11 um of
switch gate and X17} 560 1780 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 1860 0 0 {name=l44 sig_type=std_logic lab=P2B}
N 660 1880 720 1880 {lab=R1A}
N 720 1880 800 1880 {lab=R1A}
N 720 1880 720 1980 {lab=R1A}
N 720 1980 760 1980 {lab=R1A}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 1980 0 0 {name=X17 VDD=VDD VSS=VSS prefix=sg13g2_}
T {unit inverter for 30 fF} 760 2020 0 0 0.2 0.2 {}
N 840 1980 880 1980 {lab=R1AB}

T {Open the DAC window} 960 1700 0 0 0.3 0.3 {}
C {lab_pin.sym} 1000 1800 0 0 {name=l45 sig_type=std_logic lab=done10}
C {sg13g2_pr/rppd.sym} 1000 1830 0 0 {name=R10 model=rppd w=0.5u l=30u b=3 m=1 spiceprefix=X body=VSS}
T {with C10 keeps T1 off
1 ns after R1A falls} 1010 1740 0 0 0.2 0.2 {}
N 1000 1860 1080 1860 {lab=window}
N 1080 1860 1180 1860 {lab=window}
C {sg13g2_pr/cap_cmim.sym} 1080 1890 0 0 {name=C10 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
T {sized with R10} 1040 1940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 1920 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=M7 model=sg13_lv_pmos w=0.6u l=0.26u ng=1 m=1 spiceprefix=X}
T {as M2, keeps the slow
edge off X18} 1140 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1920 0 0 {name=M8 model=sg13_lv_nmos w=0.3u l=0.26u ng=1 m=1 spiceprefix=X}
T {as M3} 1240 1960 0 0 0.2 0.2 {}
N 1180 1800 1180 1860 {lab=window}
N 1180 1860 1180 1920 {lab=window}
C {lab_pin.sym} 1220 1770 0 0 {name=l47 sig_type=std_logic lab=VDD}
N 1220 1800 1260 1800 {lab=VDD}
C {lab_pin.sym} 1260 1800 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1950 0 0 {name=l49 sig_type=std_logic lab=VSS}
N 1220 1920 1260 1920 {lab=VSS}
C {lab_pin.sym} 1260 1920 0 1 {name=l50 sig_type=std_logic lab=VSS}
N 1220 1830 1220 1860 {lab=window_n}
N 1220 1860 1220 1890 {lab=window_n}
N 1220 1860 1360 1860 {lab=window_n}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 1420 1840 0 0 {name=X18 VDD=VDD VSS=VSS prefix=sg13g2_}
T {double gate for 150 fF,
falls with P2B} 1380 1760 0 0 0.2 0.2 {}
C {lab_pin.sym} 1360 1820 0 0 {name=l51 sig_type=std_logic lab=P2B}
N 1480 1840 1520 1840 {lab=T1}
N 1520 1840 1600 1840 {lab=T1}
N 1520 1840 1520 1940 {lab=T1}
N 1520 1940 1560 1940 {lab=T1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 1940 0 0 {name=X19 VDD=VDD VSS=VSS prefix=sg13g2_}
T {150 fF within 2 ns} 1560 1980 0 0 0.2 0.2 {}
N 1640 1940 1680 1940 {lab=T1B}

T {Time r1, 25 ns from the start of P2} 0 2000 0 0 0.3 0.3 {}
C {lab_pin.sym} 100 2100 0 0 {name=l52 sig_type=std_logic lab=P2D}
C {sg13g2_pr/rppd.sym} 100 2130 0 0 {name=R11 model=rppd w=0.5u l=41.5u b=15 m=1 spiceprefix=X body=VSS}
T {with C11 sets r1} 0 2050 0 0 0.2 0.2 {}
N 100 2160 180 2160 {lab=ramp25}
N 180 2160 260 2160 {lab=ramp25}
N 260 2160 360 2160 {lab=ramp25}
C {sg13g2_pr/cap_cmim.sym} 180 2190 0 0 {name=C11 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
T {ramp capacitor} 100 2240 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 2220 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 2190 0 0 {name=M9 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
T {resets the ramp when P2DB
rises, after P2 has fallen,
so RST1B cannot glitch} 180 2270 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 2190 0 0 {name=l54 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 260 2220 0 0 {name=l55 sig_type=std_logic lab=VSS}
N 260 2190 300 2190 {lab=VSS}
C {lab_pin.sym} 300 2190 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 2100 0 0 {name=M10 model=sg13_lv_pmos w=0.6u l=0.26u ng=1 m=1 spiceprefix=X}
T {as M2} 420 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 2220 0 0 {name=M11 model=sg13_lv_nmos w=0.3u l=0.26u ng=1 m=1 spiceprefix=X}
T {as M3} 420 2260 0 0 0.2 0.2 {}
N 360 2100 360 2160 {lab=ramp25}
N 360 2160 360 2220 {lab=ramp25}
C {lab_pin.sym} 400 2070 0 0 {name=l57 sig_type=std_logic lab=VDD}
N 400 2100 440 2100 {lab=VDD}
C {lab_pin.sym} 440 2100 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 2250 0 0 {name=l59 sig_type=std_logic lab=VSS}
N 400 2220 440 2220 {lab=VSS}
C {lab_pin.sym} 440 2220 0 1 {name=l60 sig_type=std_logic lab=VSS}
N 400 2130 400 2160 {lab=early25}
N 400 2160 400 2190 {lab=early25}
N 400 2160 520 2160 {lab=early25}
N 520 2160 520 2120 {lab=early25}
N 520 2120 560 2120 {lab=early25}

T {Gate the first integrator reset and enable} 560 2000 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 640 2120 0 0 {name=X20 VDD=VDD VSS=VSS prefix=sg13g2_}
T {unit gate, 100 fF within 2 ns} 600 2180 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 2080 0 0 {name=l61 sig_type=std_logic lab=P2}
C {lab_pin.sym} 560 2160 0 0 {name=l62 sig_type=std_logic lab=HOLD}
N 720 2120 820 2120 {lab=RST1B}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1000 2120 0 0 {name=X21 VDD=VDD VSS=VSS prefix=sg13g2_}
T {unit gate for 8.5 um of
switch gate and X22} 960 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 940 2100 0 0 {name=l63 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 940 2140 0 0 {name=l64 sig_type=std_logic lab=RST1B}
N 1060 2120 1100 2120 {lab=E1B}
N 1100 2120 1180 2120 {lab=E1B}
N 1100 2120 1100 2220 {lab=E1B}
N 1100 2220 1120 2220 {lab=E1B}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1160 2220 0 0 {name=X22 VDD=VDD VSS=VSS prefix=sg13g2_}
T {unit inverter for one 10 um switch
gate and the 20 fF kick capacitor} 1120 2260 0 0 0.2 0.2 {}
N 1200 2220 1240 2220 {lab=E1}

T {Steer the first amplifier current from r1a to E1} 1300 2000 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1400 2120 0 0 {name=X23 VDD=VDD VSS=VSS prefix=sg13g2_}
T {unit gate for 20 fF of dump
switch, rises after E1B falls} 1360 2180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1340 2100 0 0 {name=l65 sig_type=std_logic lab=done10}
C {lab_pin.sym} 1340 2140 0 0 {name=l66 sig_type=std_logic lab=E1B}
N 1460 2120 1540 2120 {lab=DMP1B}

T {Detect power-on} 0 2500 0 0 0.3 0.3 {}
C {lab_pin.sym} 100 2600 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 100 2630 0 0 {name=R12 model=rppd w=0.5u l=46u b=43 m=1 spiceprefix=X body=VSS}
T {with C12 lets the hold count
start near 90 % of VDD
on a 2 us ramp} -120 2540 0 0 0.2 0.2 {}
N 100 2660 180 2660 {lab=por}
N 180 2660 260 2660 {lab=por}
N 260 2660 360 2660 {lab=por}
C {sg13g2_pr/cap_cmim.sym} 180 2690 0 0 {name=C12 model=cap_cmim w=20.6u l=20.6u m=1 spiceprefix=X}
T {linear, so the release
tracks the ramp} 100 2740 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 2720 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 2600 0 0 {name=M12 model=sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
T {ties the detector to VDD
once the hold ends} 180 2520 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 2600 0 0 {name=l69 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 260 2570 0 0 {name=l70 sig_type=std_logic lab=VDD}
N 260 2600 300 2600 {lab=VDD}
C {lab_pin.sym} 300 2600 0 1 {name=l71 sig_type=std_logic lab=VDD}
N 260 2630 260 2660 {lab=por}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 2600 0 0 {name=M13 model=sg13_lv_pmos w=3.5u l=0.5u ng=1 m=1 spiceprefix=X}
T {strong, so the release sits
near the ramp end and moves
little with the RC corner} 420 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 2720 0 0 {name=M14 model=sg13_lv_nmos w=0.15u l=2u ng=1 m=1 spiceprefix=X}
T {weak, puts the threshold near
VDD less the PMOS threshold} 420 2740 0 0 0.2 0.2 {}
N 360 2600 360 2660 {lab=por}
N 360 2660 360 2720 {lab=por}
C {lab_pin.sym} 400 2570 0 0 {name=l72 sig_type=std_logic lab=VDD}
N 400 2600 440 2600 {lab=VDD}
C {lab_pin.sym} 440 2600 0 1 {name=l73 sig_type=std_logic lab=VDD}
N 400 2720 440 2720 {lab=VSS}
C {lab_pin.sym} 440 2720 0 1 {name=l74 sig_type=std_logic lab=VSS}
N 400 2630 400 2660 {lab=por_n}
N 400 2660 400 2690 {lab=por_n}
N 400 2660 480 2660 {lab=por_n}
C {lab_pin.sym} 480 2660 0 1 {name=l75 sig_type=std_logic lab=por_n}
N 400 2750 400 2800 {lab=level_on}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 2830 0 0 {name=M15 model=sg13_lv_nmos w=2u l=0.5u ng=1 m=1 spiceprefix=X}
T {wide, so it switches M14 at
one NMOS threshold above level} 420 2860 0 0 0.2 0.2 {}
N 400 2830 440 2830 {lab=VSS}
C {lab_pin.sym} 440 2830 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 2860 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 2800 0 0 {name=M16 model=sg13_lv_pmos w=0.5u l=1u ng=1 m=1 spiceprefix=X}
T {diode, holds the release until VDD
is a PMOS and an NMOS threshold up,
which sets it at ss and 1.08 V} -120 2950 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 2770 0 0 {name=l78 sig_type=std_logic lab=VDD}
N 260 2800 300 2800 {lab=VDD}
C {lab_pin.sym} 300 2800 0 1 {name=l79 sig_type=std_logic lab=VDD}
N 220 2800 220 2830 {lab=level}
N 220 2830 260 2830 {lab=level}
N 260 2830 360 2830 {lab=level}
N 260 2830 260 2860 {lab=level}
C {sg13g2_pr/rppd.sym} 260 2890 0 0 {name=R13 model=rppd w=0.5u l=24u b=15 m=1 spiceprefix=X body=VSS}
T {biases M16, returns to HOLDB so it
draws no current after the hold} 60 3000 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 2920 0 0 {name=l80 sig_type=std_logic lab=HOLDB}

T {Count two P1 starts for the hold} 600 2500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2690 0 0 {name=M17 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
T {samples the reset in p2,
a 0 passes in full} 540 2580 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 2690 0 0 {name=l81 sig_type=std_logic lab=P2}
C {lab_pin.sym} 640 2720 0 0 {name=l82 sig_type=std_logic lab=reset_sharp}
N 640 2690 680 2690 {lab=VSS}
C {lab_pin.sym} 680 2690 0 1 {name=l83 sig_type=std_logic lab=VSS}
N 640 2660 700 2660 {lab=stage1}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2600 0 0 {name=M18 model=sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
T {minimum inverter,
drives one gate} 760 2520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2720 0 0 {name=M19 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
T {as M18} 700 2770 0 0 0.2 0.2 {}
N 700 2600 700 2660 {lab=stage1}
N 700 2660 700 2720 {lab=stage1}
C {lab_pin.sym} 740 2570 0 0 {name=l84 sig_type=std_logic lab=VDD}
N 740 2600 780 2600 {lab=VDD}
C {lab_pin.sym} 780 2600 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 2750 0 0 {name=l86 sig_type=std_logic lab=VSS}
N 740 2720 780 2720 {lab=VSS}
C {lab_pin.sym} 780 2720 0 1 {name=l87 sig_type=std_logic lab=VSS}
N 740 2630 740 2660 {lab=out1}
N 740 2660 740 2690 {lab=out1}
N 740 2660 880 2660 {lab=out1}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 2690 0 0 {name=M20 model=sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
T {samples in p1,
a 1 passes in full} 820 2580 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 2690 0 0 {name=l88 sig_type=std_logic lab=P1B}
N 880 2690 920 2690 {lab=VDD}
C {lab_pin.sym} 920 2690 0 1 {name=l89 sig_type=std_logic lab=VDD}
N 880 2720 960 2720 {lab=stage2}
N 960 2720 1040 2720 {lab=stage2}
N 960 2720 960 2780 {lab=stage2}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 2810 0 0 {name=M21 model=sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1 spiceprefix=X}
T {clears the stage during the hold,
strong enough to overturn the keeper
while the supply ramps} 860 2870 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2810 0 0 {name=l90 sig_type=std_logic lab=reset_sharp}
C {lab_pin.sym} 960 2840 0 0 {name=l91 sig_type=std_logic lab=VSS}
N 960 2810 1000 2810 {lab=VSS}
C {lab_pin.sym} 1000 2810 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 2600 0 0 {name=M22 model=sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
T {as M18} 1040 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 2720 0 0 {name=M23 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
T {as M18} 1040 2770 0 0 0.2 0.2 {}
N 1040 2600 1040 2660 {lab=stage2}
N 1040 2660 1040 2720 {lab=stage2}
C {lab_pin.sym} 1080 2570 0 0 {name=l93 sig_type=std_logic lab=VDD}
N 1080 2600 1120 2600 {lab=VDD}
C {lab_pin.sym} 1120 2600 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 2750 0 0 {name=l95 sig_type=std_logic lab=VSS}
N 1080 2720 1120 2720 {lab=VSS}
C {lab_pin.sym} 1120 2720 0 1 {name=l96 sig_type=std_logic lab=VSS}
N 1080 2630 1080 2660 {lab=out2}
N 1080 2660 1080 2690 {lab=out2}
N 1080 2660 1220 2660 {lab=out2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2690 0 0 {name=M24 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
T {as M17} 1160 2600 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 2690 0 0 {name=l97 sig_type=std_logic lab=P2}
N 1220 2690 1260 2690 {lab=VSS}
C {lab_pin.sym} 1260 2690 0 1 {name=l98 sig_type=std_logic lab=VSS}
N 1220 2720 1380 2720 {lab=stage3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2600 0 0 {name=M25 model=sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
T {as M18} 1380 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2720 0 0 {name=M26 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
T {as M18} 1380 2770 0 0 0.2 0.2 {}
N 1380 2600 1380 2660 {lab=stage3}
N 1380 2660 1380 2720 {lab=stage3}
C {lab_pin.sym} 1420 2570 0 0 {name=l99 sig_type=std_logic lab=VDD}
N 1420 2600 1460 2600 {lab=VDD}
C {lab_pin.sym} 1460 2600 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 2750 0 0 {name=l101 sig_type=std_logic lab=VSS}
N 1420 2720 1460 2720 {lab=VSS}
C {lab_pin.sym} 1460 2720 0 1 {name=l102 sig_type=std_logic lab=VSS}
N 1420 2630 1420 2660 {lab=out3}
N 1420 2660 1420 2690 {lab=out3}
N 1420 2660 1560 2660 {lab=out3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 2690 0 0 {name=M27 model=sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
T {as M20} 1500 2600 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 2690 0 0 {name=l103 sig_type=std_logic lab=P1B}
N 1560 2690 1600 2690 {lab=VDD}
C {lab_pin.sym} 1600 2690 0 1 {name=l104 sig_type=std_logic lab=VDD}
N 1560 2720 1640 2720 {lab=stage4}
N 1640 2720 1720 2720 {lab=stage4}
N 1640 2720 1640 2780 {lab=stage4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 2810 0 0 {name=M28 model=sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1 spiceprefix=X}
T {as M21, holds HOLD high
from the start of the ramp} 1540 2870 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 2810 0 0 {name=l105 sig_type=std_logic lab=reset_sharp}
C {lab_pin.sym} 1640 2840 0 0 {name=l106 sig_type=std_logic lab=VSS}
N 1640 2810 1680 2810 {lab=VSS}
C {lab_pin.sym} 1680 2810 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 2600 0 0 {name=M29 model=sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 spiceprefix=X}
T {unit inverter for 60 fF
and both reset gates} 1780 2520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 2720 0 0 {name=M30 model=sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 spiceprefix=X}
T {as M29} 1780 2760 0 0 0.2 0.2 {}
N 1720 2600 1720 2660 {lab=stage4}
N 1720 2660 1720 2720 {lab=stage4}
C {lab_pin.sym} 1760 2570 0 0 {name=l108 sig_type=std_logic lab=VDD}
N 1760 2600 1800 2600 {lab=VDD}
C {lab_pin.sym} 1800 2600 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 2750 0 0 {name=l110 sig_type=std_logic lab=VSS}
N 1760 2720 1800 2720 {lab=VSS}
C {lab_pin.sym} 1800 2720 0 1 {name=l111 sig_type=std_logic lab=VSS}
N 1760 2630 1760 2660 {lab=HOLD}
N 1760 2660 1760 2690 {lab=HOLD}
N 1760 2660 1860 2660 {lab=HOLD}
N 1860 2660 1880 2660 {lab=HOLD}
N 1880 2660 1900 2660 {lab=HOLD}
C {devices/capa.sym} 1880 2690 0 0 {name=CWIRE2 value=2.5f m=1}
C {lab_pin.sym} 1880 2720 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {wire estimate, HOLD reaches
both reset gates and M12} 1900 2580 0 0 0.2 0.2 {}
N 1860 2660 1860 2760 {lab=HOLD}
N 1860 2760 1920 2760 {lab=HOLD}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1960 2760 0 0 {name=X24 VDD=VDD VSS=VSS prefix=sg13g2_}
T {unit inverter for 60 fF} 1920 2800 0 0 0.2 0.2 {}
N 2000 2760 2040 2760 {lab=HOLDB}
C {lab_wire.sym} 200 100 0 0 {name=l113 sig_type=std_logic lab=start1_n}
C {lab_wire.sym} 380 160 0 0 {name=l114 sig_type=std_logic lab=slow1_n}
C {lab_wire.sym} 900 160 0 0 {name=l115 sig_type=std_logic lab=ramp1d}
C {lab_wire.sym} 200 600 0 0 {name=l116 sig_type=std_logic lab=start2}
C {lab_wire.sym} 380 660 0 0 {name=l117 sig_type=std_logic lab=slow2}
C {lab_wire.sym} 900 660 0 0 {name=l118 sig_type=std_logic lab=ramp2d}
C {lab_wire.sym} 340 1260 0 0 {name=l119 sig_type=std_logic lab=ramp20}
C {lab_wire.sym} 460 1260 0 0 {name=l120 sig_type=std_logic lab=done20}
C {lab_wire.sym} 340 1860 0 0 {name=l121 sig_type=std_logic lab=ramp10}
C {lab_wire.sym} 470 1860 0 0 {name=l122 sig_type=std_logic lab=done10}
C {lab_wire.sym} 1140 1860 0 0 {name=l123 sig_type=std_logic lab=window}
C {lab_wire.sym} 1320 1860 0 0 {name=l124 sig_type=std_logic lab=window_n}
C {lab_wire.sym} 340 2160 0 0 {name=l125 sig_type=std_logic lab=ramp25}
C {lab_wire.sym} 470 2160 0 0 {name=l126 sig_type=std_logic lab=early25}
C {lab_wire.sym} 340 2660 0 0 {name=l127 sig_type=std_logic lab=por}
C {lab_wire.sym} 400 2780 0 0 {name=l128 sig_type=std_logic lab=level_on}
C {lab_wire.sym} 320 2830 0 0 {name=l129 sig_type=std_logic lab=level}
C {lab_wire.sym} 680 2660 0 0 {name=l130 sig_type=std_logic lab=stage1}
C {lab_wire.sym} 820 2660 0 0 {name=l131 sig_type=std_logic lab=out1}
C {lab_wire.sym} 1010 2720 0 0 {name=l132 sig_type=std_logic lab=stage2}
C {lab_wire.sym} 1160 2660 0 0 {name=l133 sig_type=std_logic lab=out2}
C {lab_wire.sym} 1300 2720 0 0 {name=l134 sig_type=std_logic lab=stage3}
C {lab_wire.sym} 1500 2660 0 0 {name=l135 sig_type=std_logic lab=out3}
C {lab_wire.sym} 1690 2720 0 0 {name=l136 sig_type=std_logic lab=stage4}
C {lab_pin.sym} 520 3000 0 0 {name=l137 sig_type=std_logic lab=por_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 560 3000 0 0 {name=X25 VDD=VDD VSS=VSS prefix=sg13g2_}
T {squares the slow detector edge, so
no stage is drained by its tail} 480 3040 0 0 0.2 0.2 {}
N 600 3000 640 3000 {lab=reset_slow}
C {lab_wire.sym} 620 3000 0 0 {name=l138 sig_type=std_logic lab=reset_slow}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 680 3000 0 0 {name=X26 VDD=VDD VSS=VSS prefix=sg13g2_}
T {unit inverter for three gates} 640 2950 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 3000 0 1 {name=l139 sig_type=std_logic lab=reset_sharp}
T {Keep the count through a stopped clock} 860 3080 0 0 0.3 0.3 {}
T {weak 0.15u/4u keepers, the pass switches overpower them, so the
count stands still while CLK does, and HOLD stays high until the clock runs} 860 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 3150 0 0 {name=M31 model=sg13_lv_pmos w=0.15u l=4u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 3240 0 0 {name=M32 model=sg13_lv_nmos w=0.15u l=4u ng=1 m=1 spiceprefix=X}
N 900 3180 900 3195 {lab=stage1}
N 900 3195 900 3210 {lab=stage1}
N 860 3150 860 3195 {lab=out1}
N 860 3195 860 3240 {lab=out1}
C {lab_pin.sym} 900 3195 0 1 {name=l140 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 860 3195 0 0 {name=l141 sig_type=std_logic lab=out1}
C {lab_pin.sym} 900 3120 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 3150 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 3240 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 3270 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 3150 0 0 {name=M33 model=sg13_lv_pmos w=0.15u l=4u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 3240 0 0 {name=M34 model=sg13_lv_nmos w=0.15u l=4u ng=1 m=1 spiceprefix=X}
N 1200 3180 1200 3195 {lab=stage2}
N 1200 3195 1200 3210 {lab=stage2}
N 1160 3150 1160 3195 {lab=out2}
N 1160 3195 1160 3240 {lab=out2}
C {lab_pin.sym} 1200 3195 0 1 {name=l146 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 1160 3195 0 0 {name=l147 sig_type=std_logic lab=out2}
C {lab_pin.sym} 1200 3120 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 3150 0 1 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 3240 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 3270 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 3150 0 0 {name=M35 model=sg13_lv_pmos w=0.15u l=4u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 3240 0 0 {name=M36 model=sg13_lv_nmos w=0.15u l=4u ng=1 m=1 spiceprefix=X}
N 1500 3180 1500 3195 {lab=stage3}
N 1500 3195 1500 3210 {lab=stage3}
N 1460 3150 1460 3195 {lab=out3}
N 1460 3195 1460 3240 {lab=out3}
C {lab_pin.sym} 1500 3195 0 1 {name=l152 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 1460 3195 0 0 {name=l153 sig_type=std_logic lab=out3}
C {lab_pin.sym} 1500 3120 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 3150 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 3240 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 3270 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 3150 0 0 {name=M37 model=sg13_lv_pmos w=0.15u l=4u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 3240 0 0 {name=M38 model=sg13_lv_nmos w=0.15u l=4u ng=1 m=1 spiceprefix=X}
N 1800 3180 1800 3195 {lab=stage4}
N 1800 3195 1800 3210 {lab=stage4}
N 1760 3150 1760 3195 {lab=out4}
N 1760 3195 1760 3240 {lab=out4}
C {lab_pin.sym} 1800 3195 0 1 {name=l158 sig_type=std_logic lab=stage4}
C {lab_pin.sym} 1760 3195 0 0 {name=l159 sig_type=std_logic lab=out4}
C {lab_pin.sym} 1800 3120 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 3150 0 1 {name=l161 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 3240 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 3270 0 1 {name=l163 sig_type=std_logic lab=VSS}
T {Complete the pass switches} 860 3380 0 0 0.3 0.3 {}
T {each single pass switch gets its complement, because an NMOS alone passes
only about 0.4 V to the next stage at ss_cold and the count then skips a cycle} 860 3600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 3480 0 0 {name=M39 model=sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 900 3450 0 1 {name=l170 sig_type=std_logic lab=reset_sharp}
C {lab_pin.sym} 900 3510 0 1 {name=l171 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 860 3480 0 0 {name=l172 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 900 3480 0 1 {name=l173 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 3480 0 0 {name=M40 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 3450 0 1 {name=l174 sig_type=std_logic lab=out1}
C {lab_pin.sym} 1200 3510 0 1 {name=l175 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 1160 3480 0 0 {name=l176 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1200 3480 0 1 {name=l177 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 3480 0 0 {name=M41 model=sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 3450 0 1 {name=l178 sig_type=std_logic lab=out2}
C {lab_pin.sym} 1500 3510 0 1 {name=l179 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 1460 3480 0 0 {name=l180 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 1500 3480 0 1 {name=l181 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 3480 0 0 {name=M42 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 3450 0 1 {name=l182 sig_type=std_logic lab=out3}
C {lab_pin.sym} 1800 3510 0 1 {name=l183 sig_type=std_logic lab=stage4}
C {lab_pin.sym} 1760 3480 0 0 {name=l184 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1800 3480 0 1 {name=l185 sig_type=std_logic lab=VSS}
T {internal copy of HOLD for the keeper, so a kick
on the loaded HOLD line cannot flip the count} 2080 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 3150 0 0 {name=M43 model=sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 3240 0 0 {name=M44 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
N 2100 3180 2100 3195 {lab=out4}
N 2100 3195 2100 3210 {lab=out4}
N 2060 3150 2060 3195 {lab=stage4}
N 2060 3195 2060 3240 {lab=stage4}
C {lab_pin.sym} 2100 3195 0 1 {name=l190 sig_type=std_logic lab=out4}
C {lab_pin.sym} 2060 3195 0 0 {name=l191 sig_type=std_logic lab=stage4}
C {lab_pin.sym} 2100 3120 0 1 {name=l192 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 3150 0 1 {name=l193 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 3240 0 1 {name=l194 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 3270 0 1 {name=l195 sig_type=std_logic lab=VSS}
