v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascoded NMOS dynamic amplifier} -1560 -1110 0 0 0.5 0.5 {}
T {speed branches into the cascode sources} -1240 -975 0 1 0.25 0.25 {}
T {output reset to VDD} -600 -975 0 1 0.25 0.25 {}
T {cascodes on the dynamic bias node} -600 -775 0 1 0.25 0.25 {}
T {lower cascodes under the speed-branch nodes} -600 -575 0 1 0.25 0.25 {}
T {input pair} -700 -445 0 1 0.25 0.25 {}
T {cascode bias X} 120 -975 0 0 0.25 0.25 {}
T {switched tail} 120 -265 0 0 0.25 0.25 {}
T {12 fingers of the 2u/2u reference finger, 12 uA,
small so the drain swing kicks VBA little} -1240 -925 0 1 0.2 0.2 {}
T {into the cascode node during the enable} -1140 -785 0 1 0.2 0.2 {}
T {returns the DAC charge within r1b so the outputs
start e1 within a few mV of VDD} -600 -925 0 1 0.2 0.2 {}
T {carries only ISS/2 when settled,
sized for the slewing current} -600 -725 0 1 0.2 0.2 {}
T {the bare pair's 15 uS of gds would take half the signal
current from the 14 uS cascode, narrow so its Vgs
leaves Vds for both} -600 -525 0 1 0.2 0.2 {}
T {weak inversion at 14 uA,
gm near 330 uS} -700 -395 0 1 0.2 0.2 {}
T {two fingers of the four-finger
VBX diode, 0.5 uA into X} 120 -925 0 0 0.2 0.2 {}
T {X current into X while enabled,
into the dump during the reset} 160 -700 0 0 0.2 0.2 {}
T {Cb 50 fF} 375 -735 0 0 0.2 0.2 {}
T {speed-branch dump} -1560 -975 0 0 0.25 0.25 {}
T {into the dump during the reset, so the
branch runs before the enable} -1560 -925 0 0 0.2 0.2 {}
T {diode near the cascode node's 0.55 V
at 24 uA, on for the 25 ns of the reset} -1560 -505 0 0 0.2 0.2 {}
T {matched to XM18} 1340 -790 0 0 0.2 0.2 {}
T {Cb 50 fF} -375 -735 0 1 0.2 0.2 {}
T {long diode in strong inversion, X sits about
0.75 V above the common source, so the pair
keeps its Vds at ss_cold while the cascodes
carry the whole tail in r1b} 120 -425 0 0 0.2 0.2 {}
T {series switch, under 5 mV at 28 uA, on from r1b
so the tail is settled when the outputs are released} 120 -215 0 0 0.2 0.2 {}
T {28 fingers of the 4u/2u tail finger in bias, 28 uA} 120 -105 0 0 0.2 0.2 {}
T {matched to XM7} 1240 -910 0 0 0.2 0.2 {}
T {matched to XM9} 1340 -700 0 0 0.2 0.2 {}
T {matched to XM14} 600 -910 0 0 0.2 0.2 {}
T {matched to XM3} 600 -710 0 0 0.2 0.2 {}
T {matched to XM16} 600 -510 0 0 0.2 0.2 {}
T {matched to XM1} 700 -390 0 0 0.2 0.2 {}
N -1200 -1000 -1060 -1000 {lab=VDD}
N -1060 -1000 -460 -1000 {lab=VDD}
N -460 -1000 0 -1000 {lab=VDD}
N 0 -1000 460 -1000 {lab=VDD}
N 460 -1000 1060 -1000 {lab=VDD}
N 1060 -1000 1200 -1000 {lab=VDD}
N -1060 -1000 -1060 -930 {lab=VDD}
N -460 -1000 -460 -930 {lab=VDD}
N 0 -1000 0 -930 {lab=VDD}
N 460 -1000 460 -930 {lab=VDD}
N 1060 -1000 1060 -930 {lab=VDD}
N -1060 -870 -1060 -790 {lab=SA1}
N -1060 -730 -1060 -600 {lab=CN1}
N -1060 -600 -460 -600 {lab=CN1}
N -1100 -900 -1160 -900 {lab=VBA}
N -1100 -760 -1160 -760 {lab=ENB}
N -1060 -900 -1000 -900 {lab=VDD}
N -1060 -760 -1000 -760 {lab=VDD}
N 1060 -870 1060 -790 {lab=SA2}
N 1060 -730 1060 -600 {lab=CN2}
N 1060 -600 460 -600 {lab=CN2}
N 1100 -900 1160 -900 {lab=VBA}
N 1100 -760 1160 -760 {lab=ENB}
N 1060 -900 1000 -900 {lab=VDD}
N 1060 -760 1000 -760 {lab=VDD}
N -420 -900 -380 -900 {lab=RSTB}
N -460 -900 -520 -900 {lab=VDD}
N -460 -870 -460 -820 {lab=OUTN}
N -460 -820 -460 -730 {lab=OUTN}
N -460 -820 -540 -820 {lab=OUTN}
N -460 -820 -360 -820 {lab=OUTN}
N -360 -820 -360 -800 {lab=OUTN}
N -360 -740 -360 -700 {lab=X}
N -460 -700 -520 -700 {lab=VSS}
N -460 -670 -460 -600 {lab=CN1}
N -460 -600 -460 -530 {lab=CN1}
N -460 -500 -520 -500 {lab=VSS}
N -460 -470 -460 -410 {lab=D1}
N -500 -380 -620 -380 {lab=INP}
N -460 -380 -400 -380 {lab=VSS}
N -460 -350 -460 -280 {lab=CS}
N 420 -900 380 -900 {lab=RSTB}
N 460 -900 520 -900 {lab=VDD}
N 460 -870 460 -820 {lab=OUTP}
N 460 -820 460 -730 {lab=OUTP}
N 460 -820 540 -820 {lab=OUTP}
N 460 -820 360 -820 {lab=OUTP}
N 360 -820 360 -800 {lab=OUTP}
N 360 -740 360 -700 {lab=X}
N 460 -700 520 -700 {lab=VSS}
N 460 -670 460 -600 {lab=CN2}
N 460 -600 460 -530 {lab=CN2}
N 460 -500 520 -500 {lab=VSS}
N 460 -470 460 -410 {lab=D2}
N 500 -380 620 -380 {lab=INN}
N 460 -380 400 -380 {lab=VSS}
N 460 -350 460 -280 {lab=CS}
N -420 -700 -360 -700 {lab=X}
N -360 -700 0 -700 {lab=X}
N 0 -700 360 -700 {lab=X}
N 360 -700 420 -700 {lab=X}
N -420 -500 0 -500 {lab=X}
N 0 -500 420 -500 {lab=X}
N -40 -900 -100 -900 {lab=VBX}
N 0 -900 60 -900 {lab=VDD}
N 0 -870 0 -790 {lab=SX}
N -40 -760 -100 -760 {lab=ENB}
N 0 -760 60 -760 {lab=VDD}
N 0 -730 0 -700 {lab=X}
N 0 -700 0 -600 {lab=X}
N 0 -600 0 -500 {lab=X}
N 0 -600 60 -600 {lab=X}
N 0 -500 0 -450 {lab=X}
N 0 -450 0 -410 {lab=X}
N -40 -380 -40 -450 {lab=X}
N -40 -450 0 -450 {lab=X}
N 0 -380 60 -380 {lab=VSS}
N 0 -350 0 -280 {lab=CS}
N -460 -280 0 -280 {lab=CS}
N 0 -280 460 -280 {lab=CS}
N 0 -280 0 -230 {lab=CS}
N -40 -200 -100 -200 {lab=EN}
N 0 -200 60 -200 {lab=VSS}
N 0 -170 0 -120 {lab=TS}
N -40 -90 -100 -90 {lab=VBN}
N 0 -90 60 -90 {lab=VSS}
N 0 -60 0 0 {lab=VSS}
N -1200 0 0 0 {lab=VSS}
N -1060 -830 -1260 -830 {lab=SA1}
N -1260 -830 -1260 -790 {lab=SA1}
N -1260 -730 -1260 -590 {lab=DUMP}
N -1300 -560 -1300 -620 {lab=DUMP}
N -1300 -620 -1260 -620 {lab=DUMP}
N 1060 -830 1260 -830 {lab=SA2}
N 1260 -830 1260 -790 {lab=SA2}
N 0 -830 120 -830 {lab=SX}
N 120 -830 120 -790 {lab=SX}
N 0 0 1200 0 {lab=VSS}
C {iopin.sym} -620 -380 0 1 {name=p1 lab=INP}
C {iopin.sym} 620 -380 0 0 {name=p2 lab=INN}
C {iopin.sym} 540 -820 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -540 -820 0 1 {name=p4 lab=OUTN}
C {iopin.sym} 60 -600 0 0 {name=p5 lab=X}
C {iopin.sym} -100 -200 0 1 {name=p6 lab=EN}
C {iopin.sym} -1160 -760 0 1 {name=p7 lab=ENB}
C {iopin.sym} -380 -900 0 0 {name=p8 lab=RSTB}
C {iopin.sym} -100 -90 0 1 {name=p9 lab=VBN}
C {iopin.sym} -1160 -900 0 1 {name=p10 lab=VBA}
C {iopin.sym} -100 -900 0 1 {name=p11 lab=VBX}
C {iopin.sym} -1200 -1000 0 1 {name=p12 lab=VDD}
C {iopin.sym} -1200 0 0 1 {name=p13 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 -380 0 0 {name=M1 model=sg13_lv_nmos w=32u l=0.5u ng=8 m=1 spiceprefix=X}
C {lab_pin.sym} -400 -380 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -380 0 1 {name=M2 model=sg13_lv_nmos w=32u l=0.5u ng=8 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -380 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 -500 0 1 {name=M16 model=sg13_lv_nmos w=2u l=0.3u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} -520 -500 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -500 0 0 {name=M17 model=sg13_lv_nmos w=2u l=0.3u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -500 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 -700 0 1 {name=M3 model=sg13_lv_nmos w=4u l=0.3u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} -520 -700 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -700 0 0 {name=M4 model=sg13_lv_nmos w=4u l=0.3u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -700 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -90 0 0 {name=M5 model=sg13_lv_nmos w=112u l=2u ng=28 m=1 spiceprefix=X}
C {lab_pin.sym} 60 -90 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -200 0 0 {name=M6 model=sg13_lv_nmos w=10u l=0.13u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 60 -200 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1080 -900 0 0 {name=M7 model=sg13_lv_pmos w=24u l=2u ng=12 m=1 spiceprefix=X}
C {lab_pin.sym} -1000 -900 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -900 0 1 {name=M8 model=sg13_lv_pmos w=24u l=2u ng=12 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -900 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 -900 0 1 {name=l11 sig_type=std_logic lab=VBA}
C {sg13g2_pr/sg13_lv_pmos.sym} -1080 -760 0 0 {name=M9 model=sg13_lv_pmos w=4u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} -1000 -760 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -760 0 1 {name=M10 model=sg13_lv_pmos w=4u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -760 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 -760 0 1 {name=l14 sig_type=std_logic lab=ENB}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -380 0 0 {name=M11 model=sg13_lv_nmos w=0.3u l=60u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 60 -380 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -900 0 0 {name=M12 model=sg13_lv_pmos w=4u l=2u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 60 -900 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -760 0 0 {name=M13 model=sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 60 -760 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -100 -760 0 0 {name=l18 sig_type=std_logic lab=ENB}
C {sg13g2_pr/cap_cmim.sym} 360 -770 0 0 {name=C1 model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -360 -770 0 1 {name=C2 model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -900 0 0 {name=M14 model=sg13_lv_pmos w=6u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -900 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -900 0 0 {name=l20 sig_type=std_logic lab=RSTB}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 -900 0 1 {name=M15 model=sg13_lv_pmos w=6u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} -520 -900 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_wire.sym} -1060 -830 0 0 {name=l22 sig_type=std_logic lab=SA1}
C {lab_wire.sym} 1060 -830 0 1 {name=l23 sig_type=std_logic lab=SA2}
C {lab_wire.sym} -760 -600 0 0 {name=l24 sig_type=std_logic lab=CN1}
C {lab_wire.sym} 760 -600 0 1 {name=l25 sig_type=std_logic lab=CN2}
C {lab_wire.sym} -460 -440 0 0 {name=l26 sig_type=std_logic lab=D1}
C {lab_wire.sym} 460 -440 0 1 {name=l27 sig_type=std_logic lab=D2}
C {lab_wire.sym} -230 -280 0 0 {name=l28 sig_type=std_logic lab=CS}
C {lab_wire.sym} 0 -145 0 0 {name=l29 sig_type=std_logic lab=TS}
C {lab_wire.sym} 0 -830 0 0 {name=l30 sig_type=std_logic lab=SX}
C {sg13g2_pr/sg13_lv_pmos.sym} -1240 -760 0 1 {name=M18 model=sg13_lv_pmos w=4u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} -1260 -760 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1220 -760 0 1 {name=l32 sig_type=std_logic lab=DMPB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -760 0 0 {name=M19 model=sg13_lv_pmos w=4u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 -760 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -760 0 0 {name=l34 sig_type=std_logic lab=DMPB}
C {lab_pin.sym} 1260 -730 0 1 {name=l35 sig_type=std_logic lab=DUMP}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -760 0 1 {name=M20 model=sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 120 -760 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 -760 0 1 {name=l37 sig_type=std_logic lab=DMPB}
C {lab_pin.sym} 120 -730 0 1 {name=l38 sig_type=std_logic lab=DUMP}
C {sg13g2_pr/sg13_lv_nmos.sym} -1280 -560 0 0 {name=M21 model=sg13_lv_nmos w=2u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} -1260 -560 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1260 -530 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -1260 -660 0 0 {name=l41 sig_type=std_logic lab=DUMP}
C {iopin.sym} -1400 -760 0 1 {name=p14 lab=DMPB}
