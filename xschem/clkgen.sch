v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock generator with power-on hold} -40 -180 0 0 0.6 0.6 {}
C {ipin.sym} -40 480 0 1 {name=p1 lab=CLK}
C {opin.sym} 4700 100 0 0 {name=p2 lab=P1}
C {opin.sym} 4700 170 0 0 {name=p3 lab=P1B}
C {opin.sym} 4700 240 0 0 {name=p4 lab=P1D}
C {opin.sym} 4700 310 0 0 {name=p5 lab=P1DB}
C {opin.sym} 4700 720 0 0 {name=p6 lab=P2}
C {opin.sym} 4700 790 0 0 {name=p7 lab=P2B}
C {opin.sym} 4700 860 0 0 {name=p8 lab=P2D}
C {opin.sym} 4700 930 0 0 {name=p9 lab=P2DB}
C {opin.sym} 4700 1050 0 0 {name=p10 lab=R1A}
C {opin.sym} 4700 1100 0 0 {name=p11 lab=R1AB}
C {opin.sym} 4700 1200 0 0 {name=p12 lab=T1}
C {opin.sym} 4700 1270 0 0 {name=p13 lab=T1B}
C {opin.sym} 4700 1390 0 0 {name=p14 lab=RST1B}
C {opin.sym} 4700 1450 0 0 {name=p15 lab=E1}
C {opin.sym} 4700 1510 0 0 {name=p16 lab=E1B}
C {opin.sym} 4700 420 0 0 {name=p17 lab=R2}
C {opin.sym} 4700 480 0 0 {name=p18 lab=RST2B}
C {opin.sym} 4700 540 0 0 {name=p19 lab=E2}
C {opin.sym} 4700 600 0 0 {name=p20 lab=E2B}
C {opin.sym} 2460 1640 0 0 {name=p21 lab=HOLD}
C {opin.sym} 2460 1710 0 0 {name=p22 lab=HOLDB}
C {iopin.sym} -40 -80 0 1 {name=p23 lab=VDD}
C {iopin.sym} -40 -40 0 1 {name=p24 lab=VSS}
T {Buffer the input clock} -40 400 0 0 0.3 0.3 {}
N -40 480 0 480 {lab=CLK}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 40 480 0 0 {name=X1 VDD=VDD VSS=VSS prefix=sg13g2_}
N 80 480 200 480 {lab=clock_n}
C {devices/capa.sym} 120 510 0 0 {name=CWIRE1 value=2.5f m=1}
C {lab_pin.sym} 120 540 0 1 {name=l1 sig_type=std_logic lab=VSS}
T {wire estimate,
clock_n spans the cell} 40 570 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 240 480 0 0 {name=X2 VDD=VDD VSS=VSS prefix=sg13g2_}
N 280 480 380 480 {lab=clock_p}
C {devices/capa.sym} 330 510 0 0 {name=CWIRE2 value=2.5f m=1}
C {lab_pin.sym} 330 540 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {wire estimate,
clock_p spans the cell} 200 570 0 0 0.2 0.2 {}
N 160 480 160 150 {lab=clock_n}
N 160 150 400 150 {lab=clock_n}
C {lab_wire.sym} 300 150 0 0 {name=l3 sig_type=std_logic lab=clock_n}
N 380 480 380 650 {lab=clock_p}
N 380 650 400 650 {lab=clock_p}
C {lab_wire.sym} 380 560 1 0 {name=l4 sig_type=std_logic lab=clock_p}
T {Generate phase 1} 560 -20 0 0 0.3 0.3 {}
N 560 100 1800 100 {lab=VDD}
C {lab_pin.sym} 560 100 0 0 {name=l5 sig_type=std_logic lab=VDD}
N 560 360 1800 360 {lab=VSS}
C {lab_pin.sym} 560 360 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 460 170 0 0 {name=X3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 400 190 0 0 {name=l7 sig_type=std_logic lab=P2D}
N 520 170 600 170 {lab=set1}
C {lab_wire.sym} 560 170 0 0 {name=l87 sig_type=std_logic lab=set1}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=R1 model=rppd w=0.5u l=20u b=1 m=1 spiceprefix=X body=VSS}
T {with XM1 sets the gap after P2D
falls and lets E1 fall first} 560 40 0 0 0.2 0.2 {}
N 600 230 840 230 {lab=slow1}
C {lab_wire.sym} 820 230 0 0 {name=l88 sig_type=std_logic lab=slow1}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 290 0 0 {name=M1 model=sg13_lv_nmos w=1u l=1u ng=1 m=1 spiceprefix=X}
T {sized with R1 for the gap
after P2D falls} 600 375 0 0 0.2 0.2 {}
N 660 230 660 290 {lab=slow1}
N 700 260 760 260 {lab=VSS}
N 760 260 760 360 {lab=VSS}
N 700 290 760 290 {lab=VSS}
N 700 320 700 360 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 170 0 0 {name=M3 model=sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 spiceprefix=X}
T {weak, limits crowbar current
on the slow edge} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 290 0 0 {name=M2 model=sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1 spiceprefix=X}
T {weak, limits crowbar current
on the slow edge} 840 375 0 0 0.2 0.2 {}
N 840 170 840 290 {lab=slow1}
N 880 200 880 260 {lab=late1_n}
N 880 140 880 100 {lab=VDD}
N 880 170 940 170 {lab=VDD}
N 940 170 940 100 {lab=VDD}
N 880 320 880 360 {lab=VSS}
N 880 290 940 290 {lab=VSS}
N 940 290 940 360 {lab=VSS}
N 880 230 1000 230 {lab=late1_n}
C {lab_wire.sym} 980 230 0 0 {name=l89 sig_type=std_logic lab=late1_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1040 230 0 0 {name=X4 VDD=VDD VSS=VSS prefix=sg13g2_}
N 1080 230 1200 230 {lab=phase1}
C {devices/capa.sym} 1130 260 0 0 {name=CWIRE3 value=2.5f m=1}
N 1130 290 1130 360 {lab=VSS}
T {wire estimate, phase1
reaches the r2 timer} 1090 375 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1240 230 0 0 {name=X5 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1280 230 0 1 {name=l8 sig_type=std_logic lab=phase1_n}
T {Delay phase 1 for P1D} 1400 -20 0 0 0.3 0.3 {}
N 1160 230 1160 170 {lab=phase1}
N 1160 170 1440 170 {lab=phase1}
C {lab_wire.sym} 1360 170 0 0 {name=l9 sig_type=std_logic lab=phase1}
C {sg13g2_pr/rppd.sym} 1440 200 0 0 {name=R2 model=rppd w=0.5u l=25u b=5 m=1 spiceprefix=X body=VSS}
T {with XM4 delays P1D
by about 2 ns} 1400 40 0 0 0.2 0.2 {}
N 1440 230 1680 230 {lab=ramp1d}
C {lab_wire.sym} 1660 230 0 0 {name=l90 sig_type=std_logic lab=ramp1d}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 290 0 0 {name=M4 model=sg13_lv_nmos w=1u l=1u ng=1 m=1 spiceprefix=X}
T {sized with R2 for the
2 ns P1D delay} 1440 375 0 0 0.2 0.2 {}
N 1500 230 1500 290 {lab=ramp1d}
N 1540 260 1600 260 {lab=VSS}
N 1600 260 1600 360 {lab=VSS}
N 1540 290 1600 290 {lab=VSS}
N 1540 320 1540 360 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 170 0 0 {name=M6 model=sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 spiceprefix=X}
T {weak, limits crowbar current
on the slow edge} 1660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 290 0 0 {name=M5 model=sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1 spiceprefix=X}
T {weak, limits crowbar current
on the slow edge} 1660 375 0 0 0.2 0.2 {}
N 1680 170 1680 290 {lab=ramp1d}
N 1720 200 1720 260 {lab=delayed1_n}
N 1720 140 1720 100 {lab=VDD}
N 1720 170 1780 170 {lab=VDD}
N 1780 170 1780 100 {lab=VDD}
N 1720 320 1720 360 {lab=VSS}
N 1720 290 1780 290 {lab=VSS}
N 1780 290 1780 360 {lab=VSS}
N 1720 230 1840 230 {lab=delayed1_n}
C {lab_wire.sym} 1820 230 0 0 {name=l10 sig_type=std_logic lab=delayed1_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1880 230 0 0 {name=X8 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1920 230 0 1 {name=l11 sig_type=std_logic lab=delayed1}
T {Generate phase 2} 560 480 0 0 0.3 0.3 {}
N 560 600 1800 600 {lab=VDD}
C {lab_pin.sym} 560 600 0 0 {name=l12 sig_type=std_logic lab=VDD}
N 560 860 1800 860 {lab=VSS}
C {lab_pin.sym} 560 860 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 460 670 0 0 {name=X11 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 400 690 0 0 {name=l14 sig_type=std_logic lab=P1D}
N 520 670 600 670 {lab=set2}
C {lab_wire.sym} 560 670 0 0 {name=l91 sig_type=std_logic lab=set2}
C {sg13g2_pr/rppd.sym} 600 700 0 0 {name=R3 model=rppd w=0.5u l=20u b=1 m=1 spiceprefix=X body=VSS}
T {with XM7 sets the gap after P1D
falls and lets E2 fall first} 560 540 0 0 0.2 0.2 {}
N 600 730 840 730 {lab=slow2}
C {lab_wire.sym} 820 730 0 0 {name=l92 sig_type=std_logic lab=slow2}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 790 0 0 {name=M7 model=sg13_lv_nmos w=1u l=1u ng=1 m=1 spiceprefix=X}
T {sized with R3 for the gap
after P1D falls} 600 875 0 0 0.2 0.2 {}
N 660 730 660 790 {lab=slow2}
N 700 760 760 760 {lab=VSS}
N 760 760 760 860 {lab=VSS}
N 700 790 760 790 {lab=VSS}
N 700 820 700 860 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 670 0 0 {name=M9 model=sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 spiceprefix=X}
T {weak, limits crowbar current
on the slow edge} 840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 790 0 0 {name=M8 model=sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1 spiceprefix=X}
T {weak, limits crowbar current
on the slow edge} 840 875 0 0 0.2 0.2 {}
N 840 670 840 790 {lab=slow2}
N 880 700 880 760 {lab=late2_n}
N 880 640 880 600 {lab=VDD}
N 880 670 940 670 {lab=VDD}
N 940 670 940 600 {lab=VDD}
N 880 820 880 860 {lab=VSS}
N 880 790 940 790 {lab=VSS}
N 940 790 940 860 {lab=VSS}
N 880 730 1000 730 {lab=late2_n}
C {lab_wire.sym} 980 730 0 0 {name=l93 sig_type=std_logic lab=late2_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1040 730 0 0 {name=X12 VDD=VDD VSS=VSS prefix=sg13g2_}
N 1080 730 1200 730 {lab=phase2}
C {devices/capa.sym} 1130 760 0 0 {name=CWIRE4 value=2.5f m=1}
N 1130 790 1130 860 {lab=VSS}
T {wire estimate, phase2
reaches the r1 timers} 1090 875 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1240 730 0 0 {name=X13 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1280 730 0 1 {name=l15 sig_type=std_logic lab=phase2_n}
T {Delay phase 2 for P2D} 1400 480 0 0 0.3 0.3 {}
N 1160 730 1160 670 {lab=phase2}
N 1160 670 1440 670 {lab=phase2}
C {lab_wire.sym} 1360 670 0 0 {name=l16 sig_type=std_logic lab=phase2}
C {sg13g2_pr/rppd.sym} 1440 700 0 0 {name=R4 model=rppd w=0.5u l=25u b=5 m=1 spiceprefix=X body=VSS}
T {with XM10 delays P2D
by about 2 ns} 1400 540 0 0 0.2 0.2 {}
N 1440 730 1680 730 {lab=ramp2d}
C {lab_wire.sym} 1660 730 0 0 {name=l94 sig_type=std_logic lab=ramp2d}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 790 0 0 {name=M10 model=sg13_lv_nmos w=1u l=1u ng=1 m=1 spiceprefix=X}
T {sized with R4 for the
2 ns P2D delay} 1440 875 0 0 0.2 0.2 {}
N 1500 730 1500 790 {lab=ramp2d}
N 1540 760 1600 760 {lab=VSS}
N 1600 760 1600 860 {lab=VSS}
N 1540 790 1600 790 {lab=VSS}
N 1540 820 1540 860 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 670 0 0 {name=M12 model=sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 spiceprefix=X}
T {weak, limits crowbar current
on the slow edge} 1660 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 790 0 0 {name=M11 model=sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1 spiceprefix=X}
T {weak, limits crowbar current
on the slow edge} 1660 875 0 0 0.2 0.2 {}
N 1680 670 1680 790 {lab=ramp2d}
N 1720 700 1720 760 {lab=delayed2_n}
N 1720 640 1720 600 {lab=VDD}
N 1720 670 1780 670 {lab=VDD}
N 1780 670 1780 600 {lab=VDD}
N 1720 820 1720 860 {lab=VSS}
N 1720 790 1780 790 {lab=VSS}
N 1780 790 1780 860 {lab=VSS}
N 1720 730 1840 730 {lab=delayed2_n}
C {lab_wire.sym} 1820 730 0 0 {name=l17 sig_type=std_logic lab=delayed2_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1880 730 0 0 {name=X16 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1920 730 0 1 {name=l18 sig_type=std_logic lab=delayed2}
T {Time r2, 20 ns from the start of P1} 2160 -20 0 0 0.3 0.3 {}
N 2160 100 2840 100 {lab=VDD}
C {lab_pin.sym} 2160 100 0 0 {name=l19 sig_type=std_logic lab=VDD}
N 2160 360 2840 360 {lab=VSS}
C {lab_pin.sym} 2160 360 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2200 170 0 0 {name=l21 sig_type=std_logic lab=phase1_n}
N 2200 170 2280 170 {lab=phase1_n}
C {sg13g2_pr/rppd.sym} 2280 200 0 0 {name=R8 model=rppd w=0.5u l=32u b=15 m=1 spiceprefix=X body=VSS}
T {with XM24 sets r2} 2240 60 0 0 0.2 0.2 {}
N 2280 230 2700 230 {lab=ramp20}
C {lab_wire.sym} 2680 230 0 0 {name=l95 sig_type=std_logic lab=ramp20}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 290 0 0 {name=M24 model=sg13_lv_nmos w=2u l=2u ng=1 m=1 spiceprefix=X}
T {ramp capacitor} 2320 375 0 0 0.2 0.2 {}
N 2340 230 2340 290 {lab=ramp20}
N 2380 260 2440 260 {lab=VSS}
N 2440 260 2440 360 {lab=VSS}
N 2380 290 2440 290 {lab=VSS}
N 2380 320 2380 360 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 170 0 0 {name=M25 model=sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
T {resets the ramp at once} 2500 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 170 0 0 {name=l22 sig_type=std_logic lab=phase1}
N 2560 140 2560 100 {lab=VDD}
N 2560 200 2560 230 {lab=ramp20}
N 2560 170 2600 170 {lab=VDD}
N 2600 170 2600 100 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 170 0 0 {name=M27 model=sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 spiceprefix=X}
T {weak, limits crowbar current
on the slow ramp} 2680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 290 0 0 {name=M26 model=sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1 spiceprefix=X}
T {weak, limits crowbar current
on the slow ramp} 2680 375 0 0 0.2 0.2 {}
N 2700 170 2700 290 {lab=ramp20}
N 2740 200 2740 260 {lab=sense20}
N 2740 140 2740 100 {lab=VDD}
N 2740 170 2800 170 {lab=VDD}
N 2800 170 2800 100 {lab=VDD}
N 2740 320 2740 360 {lab=VSS}
N 2740 290 2800 290 {lab=VSS}
N 2800 290 2800 360 {lab=VSS}
N 2740 230 2840 230 {lab=sense20}
C {lab_wire.sym} 2830 230 0 0 {name=l96 sig_type=std_logic lab=sense20}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2880 230 0 0 {name=X35 VDD=VDD VSS=VSS prefix=sg13g2_}
N 2920 230 3000 230 {lab=late20_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3040 230 0 0 {name=X36 VDD=VDD VSS=VSS prefix=sg13g2_}
N 3080 230 3240 230 {lab=late20}
C {lab_wire.sym} 3180 230 0 0 {name=l23 sig_type=std_logic lab=late20}
N 2960 230 2960 110 {lab=late20_n}
N 2960 110 3240 110 {lab=late20_n}
C {lab_wire.sym} 3100 110 0 0 {name=l24 sig_type=std_logic lab=late20_n}
T {Gate the second integrator reset and enable} 3160 -20 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 3300 90 0 0 {name=X37 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 3240 70 0 0 {name=l25 sig_type=std_logic lab=phase1}
C {lab_pin.sym} 3360 90 0 1 {name=l26 sig_type=std_logic lab=reset2_n}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 3320 230 0 0 {name=X39 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 3240 190 0 0 {name=l27 sig_type=std_logic lab=phase1_n}
C {lab_pin.sym} 3240 270 0 0 {name=l28 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} 3400 230 0 1 {name=l29 sig_type=std_logic lab=reset2}
N 3120 230 3120 390 {lab=late20}
N 3120 390 3240 390 {lab=late20}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 3300 390 0 0 {name=X41 VDD=VDD VSS=VSS prefix=sg13g2_}
T {RST2B input makes E2 rise after RST2B} 3240 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 3240 350 0 0 {name=l30 sig_type=std_logic lab=clock_p}
C {lab_pin.sym} 3240 430 0 0 {name=l31 sig_type=std_logic lab=RST2B}
N 3360 390 3500 390 {lab=enable2_n}
C {lab_wire.sym} 3490 390 0 0 {name=l32 sig_type=std_logic lab=enable2_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3540 390 0 0 {name=X43 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 3580 390 0 1 {name=l33 sig_type=std_logic lab=enable2}
T {Time r1a, 10 ns from the start of P2} 2160 480 0 0 0.3 0.3 {}
N 2160 600 3700 600 {lab=VDD}
C {lab_pin.sym} 2160 600 0 0 {name=l34 sig_type=std_logic lab=VDD}
N 2160 860 3700 860 {lab=VSS}
C {lab_pin.sym} 2160 860 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2200 670 0 0 {name=l36 sig_type=std_logic lab=phase2_n}
N 2200 670 2280 670 {lab=phase2_n}
C {sg13g2_pr/rppd.sym} 2280 700 0 0 {name=R5 model=rppd w=0.5u l=32u b=8 m=1 spiceprefix=X body=VSS}
T {with XM13 sets r1a} 2240 560 0 0 0.2 0.2 {}
N 2280 730 2700 730 {lab=ramp10}
C {lab_wire.sym} 2680 730 0 0 {name=l97 sig_type=std_logic lab=ramp10}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 790 0 0 {name=M13 model=sg13_lv_nmos w=2u l=2u ng=1 m=1 spiceprefix=X}
T {ramp capacitor} 2320 875 0 0 0.2 0.2 {}
N 2340 730 2340 790 {lab=ramp10}
N 2380 760 2440 760 {lab=VSS}
N 2440 760 2440 860 {lab=VSS}
N 2380 790 2440 790 {lab=VSS}
N 2380 820 2380 860 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 670 0 0 {name=M14 model=sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
T {resets the ramp at once,
so no slow rising edge
reaches the sense inverter} 2500 536 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 670 0 0 {name=l37 sig_type=std_logic lab=phase2}
N 2560 640 2560 600 {lab=VDD}
N 2560 700 2560 730 {lab=ramp10}
N 2560 670 2600 670 {lab=VDD}
N 2600 670 2600 600 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 670 0 0 {name=M16 model=sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 spiceprefix=X}
T {weak, limits crowbar current
on the slow ramp} 2700 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 790 0 0 {name=M15 model=sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1 spiceprefix=X}
T {weak, limits crowbar current
on the slow ramp} 2680 875 0 0 0.2 0.2 {}
N 2700 670 2700 790 {lab=ramp10}
N 2740 700 2740 760 {lab=sense10}
N 2740 640 2740 600 {lab=VDD}
N 2740 670 2800 670 {lab=VDD}
N 2800 670 2800 600 {lab=VDD}
N 2740 820 2740 860 {lab=VSS}
N 2740 790 2800 790 {lab=VSS}
N 2800 790 2800 860 {lab=VSS}
N 2740 730 2840 730 {lab=sense10}
C {lab_wire.sym} 2830 730 0 0 {name=l98 sig_type=std_logic lab=sense10}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2880 730 0 0 {name=X19 VDD=VDD VSS=VSS prefix=sg13g2_}
N 2920 730 3000 730 {lab=late10_n}
N 3000 730 3000 670 {lab=late10_n}
N 3000 670 3140 670 {lab=late10_n}
C {lab_wire.sym} 3080 670 0 0 {name=l38 sig_type=std_logic lab=late10_n}
N 2960 730 2960 800 {lab=late10_n}
N 2960 800 3000 800 {lab=late10_n}
T {Time r1b, 15 ns after r1a} 3100 480 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 3140 700 0 0 {name=R6 model=rppd w=0.5u l=32u b=12 m=1 spiceprefix=X body=VSS}
T {with XM17 sets r1a plus r1b} 3100 560 0 0 0.2 0.2 {}
N 3140 730 3560 730 {lab=ramp25}
C {lab_wire.sym} 3540 730 0 0 {name=l99 sig_type=std_logic lab=ramp25}
C {sg13g2_pr/sg13_lv_nmos.sym} 3220 790 0 0 {name=M17 model=sg13_lv_nmos w=2u l=2u ng=1 m=1 spiceprefix=X}
T {ramp capacitor} 3180 875 0 0 0.2 0.2 {}
N 3200 730 3200 790 {lab=ramp25}
N 3240 760 3300 760 {lab=VSS}
N 3300 760 3300 860 {lab=VSS}
N 3240 790 3300 790 {lab=VSS}
N 3240 820 3240 860 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 670 0 0 {name=M18 model=sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
T {resets the ramp at once} 3360 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 3380 670 0 0 {name=l40 sig_type=std_logic lab=phase2}
N 3420 640 3420 600 {lab=VDD}
N 3420 700 3420 730 {lab=ramp25}
N 3420 670 3460 670 {lab=VDD}
N 3460 670 3460 600 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3580 670 0 0 {name=M20 model=sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 spiceprefix=X}
T {weak, limits crowbar current
on the slow ramp} 3560 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3580 790 0 0 {name=M19 model=sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1 spiceprefix=X}
T {weak, limits crowbar current
on the slow ramp} 3540 875 0 0 0.2 0.2 {}
N 3560 670 3560 790 {lab=ramp25}
N 3600 700 3600 760 {lab=sense25}
N 3600 640 3600 600 {lab=VDD}
N 3600 670 3660 670 {lab=VDD}
N 3660 670 3660 600 {lab=VDD}
N 3600 820 3600 860 {lab=VSS}
N 3600 790 3660 790 {lab=VSS}
N 3660 790 3660 860 {lab=VSS}
N 3600 730 3700 730 {lab=sense25}
C {lab_wire.sym} 3690 730 0 0 {name=l100 sig_type=std_logic lab=sense25}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3740 730 0 0 {name=X21 VDD=VDD VSS=VSS prefix=sg13g2_}
N 3780 730 3860 730 {lab=late25_n}
C {lab_wire.sym} 3850 730 0 0 {name=l101 sig_type=std_logic lab=late25_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3900 730 0 0 {name=X22 VDD=VDD VSS=VSS prefix=sg13g2_}
N 3940 730 4020 730 {lab=late25}
C {lab_wire.sym} 4010 730 0 0 {name=l102 sig_type=std_logic lab=late25}
T {Gate the first integrator reset and enable} 3740 620 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 4100 730 0 0 {name=X29 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 4020 690 0 0 {name=l41 sig_type=std_logic lab=phase2_n}
C {lab_pin.sym} 4020 770 0 0 {name=l42 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} 4180 730 0 1 {name=l43 sig_type=std_logic lab=reset1}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 4080 870 0 0 {name=X31 VDD=VDD VSS=VSS prefix=sg13g2_}
T {RST1B input makes E1 rise after RST1B} 4020 930 0 0 0.2 0.2 {}
C {lab_pin.sym} 4020 830 0 0 {name=l44 sig_type=std_logic lab=clock_n}
C {lab_pin.sym} 4020 870 0 0 {name=l45 sig_type=std_logic lab=late25}
C {lab_pin.sym} 4020 910 0 0 {name=l46 sig_type=std_logic lab=RST1B}
N 4140 870 4260 870 {lab=enable1_n}
C {lab_wire.sym} 4250 870 0 0 {name=l47 sig_type=std_logic lab=enable1_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 4300 870 0 0 {name=X33 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 4340 870 0 1 {name=l48 sig_type=std_logic lab=enable1}
T {Open the DAC window} 2160 980 0 0 0.3 0.3 {}
N 2160 1100 2640 1100 {lab=VDD}
C {lab_pin.sym} 2160 1100 0 0 {name=l49 sig_type=std_logic lab=VDD}
N 2160 1360 2640 1360 {lab=VSS}
C {lab_pin.sym} 2160 1360 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2200 1170 0 0 {name=l51 sig_type=std_logic lab=late10_n}
N 2200 1170 2280 1170 {lab=late10_n}
C {sg13g2_pr/rppd.sym} 2280 1200 0 0 {name=R7 model=rppd w=0.5u l=20u b=3 m=1 spiceprefix=X body=VSS}
T {with XM21 keeps T1 off
until R1A has fallen} 2240 1040 0 0 0.2 0.2 {}
N 2280 1230 2500 1230 {lab=ramp11}
C {lab_wire.sym} 2480 1230 0 0 {name=l103 sig_type=std_logic lab=ramp11}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 1290 0 0 {name=M21 model=sg13_lv_nmos w=1u l=1u ng=1 m=1 spiceprefix=X}
T {sized with R7 to keep T1
off until R1A falls} 2240 1375 0 0 0.2 0.2 {}
N 2340 1230 2340 1290 {lab=ramp11}
N 2380 1260 2440 1260 {lab=VSS}
N 2440 1260 2440 1360 {lab=VSS}
N 2380 1290 2440 1290 {lab=VSS}
N 2380 1320 2380 1360 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1170 0 0 {name=M23 model=sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 spiceprefix=X}
T {weak, limits crowbar current
on the slow edge} 2480 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1290 0 0 {name=M22 model=sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1 spiceprefix=X}
T {weak, limits crowbar current
on the slow edge} 2480 1375 0 0 0.2 0.2 {}
N 2500 1170 2500 1290 {lab=ramp11}
N 2540 1200 2540 1260 {lab=late11}
N 2540 1140 2540 1100 {lab=VDD}
N 2540 1170 2600 1170 {lab=VDD}
N 2600 1170 2600 1100 {lab=VDD}
N 2540 1320 2540 1360 {lab=VSS}
N 2540 1290 2600 1290 {lab=VSS}
N 2600 1290 2600 1360 {lab=VSS}
N 2540 1230 2700 1230 {lab=late11}
C {lab_wire.sym} 2660 1230 0 0 {name=l52 sig_type=std_logic lab=late11}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2760 1210 0 0 {name=X25 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2700 1190 0 0 {name=l53 sig_type=std_logic lab=phase2}
N 2820 1210 2940 1210 {lab=window_n}
C {lab_wire.sym} 2930 1210 0 0 {name=l54 sig_type=std_logic lab=window_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2980 1210 0 0 {name=X26 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 3020 1210 0 1 {name=l55 sig_type=std_logic lab=window}
T {Drive the phase 1 outputs} 4440 20 0 0 0.3 0.3 {}
C {lab_pin.sym} 4560 100 0 0 {name=l56 sig_type=std_logic lab=phase1_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 4600 100 0 0 {name=X6 VDD=VDD VSS=VSS prefix=sg13g2_}
N 4640 100 4700 100 {lab=P1}
T {200 fF within 2 ns} 4790 94 0 0 0.2 0.2 {}
C {lab_pin.sym} 4560 170 0 0 {name=l57 sig_type=std_logic lab=phase1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 4600 170 0 0 {name=X7 VDD=VDD VSS=VSS prefix=sg13g2_}
N 4640 170 4700 170 {lab=P1B}
T {200 fF within 2 ns} 4790 164 0 0 0.2 0.2 {}
C {lab_pin.sym} 4560 240 0 0 {name=l58 sig_type=std_logic lab=delayed1_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 4600 240 0 0 {name=X9 VDD=VDD VSS=VSS prefix=sg13g2_}
N 4640 240 4700 240 {lab=P1D}
T {150 fF within 2 ns} 4790 234 0 0 0.2 0.2 {}
C {lab_pin.sym} 4560 310 0 0 {name=l59 sig_type=std_logic lab=delayed1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 4600 310 0 0 {name=X10 VDD=VDD VSS=VSS prefix=sg13g2_}
N 4640 310 4700 310 {lab=P1DB}
T {150 fF within 2 ns} 4790 304 0 0 0.2 0.2 {}
T {Drive the second integrator reset and enable} 4440 360 0 0 0.3 0.3 {}
C {lab_pin.sym} 4560 420 0 0 {name=l60 sig_type=std_logic lab=reset2_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 4600 420 0 0 {name=X38 VDD=VDD VSS=VSS prefix=sg13g2_}
N 4640 420 4700 420 {lab=R2}
T {unit inverter, no block
in the modulator loads R2} 4790 414 0 0 0.2 0.2 {}
C {lab_pin.sym} 4560 480 0 0 {name=l61 sig_type=std_logic lab=reset2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 4600 480 0 0 {name=X40 VDD=VDD VSS=VSS prefix=sg13g2_}
N 4640 480 4700 480 {lab=RST2B}
T {as X30, the same dynamp
reset load as RST1B} 4790 474 0 0 0.2 0.2 {}
C {lab_pin.sym} 4560 540 0 0 {name=l62 sig_type=std_logic lab=enable2_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 4600 540 0 0 {name=X42 VDD=VDD VSS=VSS prefix=sg13g2_}
N 4640 540 4700 540 {lab=E2}
T {as X32, the same load on E2} 4790 534 0 0 0.2 0.2 {}
C {lab_pin.sym} 4560 600 0 0 {name=l63 sig_type=std_logic lab=enable2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 4600 600 0 0 {name=X44 VDD=VDD VSS=VSS prefix=sg13g2_}
N 4640 600 4700 600 {lab=E2B}
T {as X34, the same load on E2B} 4790 594 0 0 0.2 0.2 {}
T {Drive the phase 2 outputs} 4440 650 0 0 0.3 0.3 {}
C {lab_pin.sym} 4560 720 0 0 {name=l64 sig_type=std_logic lab=phase2_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 4600 720 0 0 {name=X14 VDD=VDD VSS=VSS prefix=sg13g2_}
N 4640 720 4700 720 {lab=P2}
T {200 fF within 2 ns} 4790 714 0 0 0.2 0.2 {}
C {lab_pin.sym} 4560 790 0 0 {name=l65 sig_type=std_logic lab=phase2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 4600 790 0 0 {name=X15 VDD=VDD VSS=VSS prefix=sg13g2_}
N 4640 790 4700 790 {lab=P2B}
T {200 fF within 2 ns} 4790 784 0 0 0.2 0.2 {}
C {lab_pin.sym} 4560 860 0 0 {name=l66 sig_type=std_logic lab=delayed2_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 4600 860 0 0 {name=X17 VDD=VDD VSS=VSS prefix=sg13g2_}
N 4640 860 4700 860 {lab=P2D}
T {150 fF within 2 ns} 4790 854 0 0 0.2 0.2 {}
C {lab_pin.sym} 4560 930 0 0 {name=l67 sig_type=std_logic lab=delayed2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 4600 930 0 0 {name=X18 VDD=VDD VSS=VSS prefix=sg13g2_}
N 4640 930 4700 930 {lab=P2DB}
T {150 fF within 2 ns} 4790 924 0 0 0.2 0.2 {}
T {Gate the comparator clock} 4440 980 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 4480 1050 0 0 {name=X23 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 4420 1030 0 0 {name=l68 sig_type=std_logic lab=phase2}
C {lab_pin.sym} 4420 1070 0 0 {name=l69 sig_type=std_logic lab=late10_n}
N 4540 1050 4560 1050 {lab=R1AB}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 4600 1050 0 0 {name=X24 VDD=VDD VSS=VSS prefix=sg13g2_}
N 4640 1050 4700 1050 {lab=R1A}
T {unit inverter for 11 um of switch
gate and the comparator clock} 4790 1044 0 0 0.2 0.2 {}
N 4550 1050 4550 1100 {lab=R1AB}
N 4550 1100 4700 1100 {lab=R1AB}
T {X23 is a unit gate for 11 um
of switch gate and X24} 4790 1094 0 0 0.2 0.2 {}
T {Drive the DAC window} 4440 1140 0 0 0.3 0.3 {}
C {lab_pin.sym} 4560 1200 0 0 {name=l70 sig_type=std_logic lab=window_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 4600 1200 0 0 {name=X27 VDD=VDD VSS=VSS prefix=sg13g2_}
N 4640 1200 4700 1200 {lab=T1}
T {150 fF within 2 ns} 4790 1194 0 0 0.2 0.2 {}
C {lab_pin.sym} 4560 1270 0 0 {name=l71 sig_type=std_logic lab=window}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 4600 1270 0 0 {name=X28 VDD=VDD VSS=VSS prefix=sg13g2_}
N 4640 1270 4700 1270 {lab=T1B}
T {150 fF within 2 ns} 4790 1264 0 0 0.2 0.2 {}
T {Drive the first integrator reset and enable} 4440 1320 0 0 0.3 0.3 {}
C {lab_pin.sym} 4560 1390 0 0 {name=l72 sig_type=std_logic lab=reset1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 4600 1390 0 0 {name=X30 VDD=VDD VSS=VSS prefix=sg13g2_}
N 4640 1390 4700 1390 {lab=RST1B}
T {100 fF within 2 ns} 4790 1384 0 0 0.2 0.2 {}
C {lab_pin.sym} 4560 1450 0 0 {name=l73 sig_type=std_logic lab=enable1_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 4600 1450 0 0 {name=X32 VDD=VDD VSS=VSS prefix=sg13g2_}
N 4640 1450 4700 1450 {lab=E1}
T {unit inverter for one 10 um switch
gate and the 20 fF kick capacitor} 4790 1444 0 0 0.2 0.2 {}
C {lab_pin.sym} 4560 1510 0 0 {name=l74 sig_type=std_logic lab=enable1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 4600 1510 0 0 {name=X34 VDD=VDD VSS=VSS prefix=sg13g2_}
N 4640 1510 4700 1510 {lab=E1B}
T {unit inverter for 8.5 um
of switch gate} 4790 1504 0 0 0.2 0.2 {}
T {Detect power-on} 400 1480 0 0 0.3 0.3 {}
N 400 1600 1000 1600 {lab=VDD}
C {lab_pin.sym} 400 1600 0 0 {name=l75 sig_type=std_logic lab=VDD}
N 400 1860 1000 1860 {lab=VSS}
C {lab_pin.sym} 400 1860 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 460 1700 0 0 {name=R9 model=rppd w=0.5u l=50u b=43 m=1 spiceprefix=X body=VSS}
T {with XC5 releases the count
near 90 % of VDD on a 2 us ramp} 400 1530 0 0 0.2 0.2 {}
N 460 1670 460 1600 {lab=VDD}
N 460 1730 880 1730 {lab=por}
C {lab_wire.sym} 860 1730 0 0 {name=l104 sig_type=std_logic lab=por}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1670 0 0 {name=M30 model=sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
T {ties the detector to VDD once
the hold ends, so it draws no
tail current} 640 1530 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 1670 0 0 {name=l77 sig_type=std_logic lab=HOLD}
N 720 1640 720 1600 {lab=VDD}
N 720 1700 720 1730 {lab=por}
N 720 1670 760 1670 {lab=VDD}
N 760 1670 760 1600 {lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 560 1790 0 0 {name=C5 model=cap_cmim w=20.6u l=20.6u m=1 spiceprefix=X}
T {linear, so the release
tracks the ramp} 500 1875 0 0 0.2 0.2 {}
N 560 1730 560 1760 {lab=por}
N 560 1820 560 1860 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1670 0 0 {name=M29 model=sg13_lv_pmos w=2u l=0.5u ng=1 m=1 spiceprefix=X}
T {strong, so the release moves
against the RC corner and stays
within one cycle} 860 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1790 0 0 {name=M28 model=sg13_lv_nmos w=0.15u l=2u ng=1 m=1 spiceprefix=X}
T {weak, puts the threshold near
VDD less the PMOS threshold} 860 1875 0 0 0.2 0.2 {}
N 880 1670 880 1790 {lab=por}
N 920 1700 920 1760 {lab=por_n}
N 920 1640 920 1600 {lab=VDD}
N 920 1670 980 1670 {lab=VDD}
N 980 1670 980 1600 {lab=VDD}
N 920 1820 920 1860 {lab=VSS}
N 920 1790 980 1790 {lab=VSS}
N 980 1790 980 1860 {lab=VSS}
N 920 1730 1040 1730 {lab=por_n}
C {lab_wire.sym} 1030 1730 0 0 {name=l105 sig_type=std_logic lab=por_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1080 1730 0 0 {name=X45 VDD=VDD VSS=VSS prefix=sg13g2_}
T {Count two rising CLK edges for the hold} 1160 1480 0 0 0.3 0.3 {}
N 1120 1730 1140 1730 {lab=reset_slow}
N 1140 1730 1140 1880 {lab=reset_slow}
N 1140 1880 1160 1880 {lab=reset_slow}
C {lab_wire.sym} 1150 1880 0 0 {name=l120 sig_type=std_logic lab=reset_slow}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 1880 0 0 {name=X51 VDD=VDD VSS=VSS prefix=sg13g2_}
N 1240 1880 1260 1880 {lab=reset_sharp}
C {lab_wire.sym} 1250 1880 0 0 {name=l121 sig_type=std_logic lab=reset_sharp}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1300 1880 0 0 {name=X52 VDD=VDD VSS=VSS prefix=sg13g2_}
T {square the reset edge, so the
counter flops never release on
the slow detector ramp} 1160 1920 0 0 0.2 0.2 {}
N 1340 1880 1380 1880 {lab=count_reset_n}
N 1380 1880 1380 1800 {lab=count_reset_n}
N 1380 1800 1770 1800 {lab=count_reset_n}
C {lab_wire.sym} 1560 1800 0 0 {name=l78 sig_type=std_logic lab=count_reset_n}
N 1380 1800 1380 1750 {lab=count_reset_n}
N 1380 1750 1410 1750 {lab=count_reset_n}
N 1770 1800 1770 1750 {lab=count_reset_n}
N 1770 1750 1790 1750 {lab=count_reset_n}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1240 1650 0 0 {name=X46 VDD=VDD VSS=VSS prefix=sg13g2_}
T {stops the counter clock
once the hold ends} 1310 1590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 1630 0 0 {name=l79 sig_type=std_logic lab=clock_n}
C {lab_pin.sym} 1180 1670 0 0 {name=l80 sig_type=std_logic lab=HOLD}
N 1300 1650 1760 1650 {lab=count_clock}
C {lab_wire.sym} 1560 1650 0 0 {name=l81 sig_type=std_logic lab=count_clock}
N 1360 1650 1360 1710 {lab=count_clock}
N 1360 1710 1410 1710 {lab=count_clock}
N 1760 1650 1760 1710 {lab=count_clock}
N 1760 1710 1790 1710 {lab=count_clock}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1500 1730 0 0 {name=X47 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1410 1730 0 0 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1590 1730 0 1 {name=l83 sig_type=std_logic lab=count1_n}
N 1590 1710 1740 1710 {lab=count1}
N 1740 1710 1740 1730 {lab=count1}
N 1740 1730 1790 1730 {lab=count1}
C {lab_wire.sym} 1680 1710 0 0 {name=l84 sig_type=std_logic lab=count1}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1880 1730 0 0 {name=X48 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1970 1730 0 1 {name=l85 sig_type=std_logic lab=count2_n}
N 1970 1710 2080 1710 {lab=count2}
C {lab_wire.sym} 2070 1710 0 0 {name=l106 sig_type=std_logic lab=count2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2120 1710 0 0 {name=X49 VDD=VDD VSS=VSS prefix=sg13g2_}
N 2160 1710 2240 1710 {lab=HOLD}
N 2200 1710 2200 1640 {lab=HOLD}
N 2200 1640 2460 1640 {lab=HOLD}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2280 1710 0 0 {name=X50 VDD=VDD VSS=VSS prefix=sg13g2_}
N 2320 1710 2460 1710 {lab=HOLDB}
C {devices/capa.sym} 2400 1740 0 0 {name=CWIRE6 value=2.5f m=1}
C {lab_pin.sym} 2400 1770 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {wire estimate, HOLDB
reaches both reset gates} 2360 1800 0 0 0.2 0.2 {}
