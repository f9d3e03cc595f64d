* Clock generator with power-on hold
.subckt clkgen CLK P1 P1B P1D P1DB P2 P2B P2D P2DB R1A R1AB T1 T1B RST1B E1 E1B R2 RST2B E2 E2B HOLD HOLDB VDD VSS

* buffer the input clock
X1 clock_n CLK VDD VSS sg13g2_inv_1
X2 clock_p clock_n VDD VSS sg13g2_inv_1
XC1 clock_n VSS cap_cmim w=1.2u l=1.2u ; wire estimate, clock_n spans the cell
XC2 clock_p VSS cap_cmim w=1.2u l=1.2u ; wire estimate, clock_p spans the cell

* generate phase 1 and its drivers
X3 set1 clock_n P2D VDD VSS sg13g2_nor2_1
XR1 set1 slow1 rppd w=0.5u l=20u b=1 ; with XM1 sets the gap after P2D falls and lets E1 fall first
XM1 VSS slow1 VSS VSS sg13_lv_nmos w=1u l=1u
XM2 late1_n slow1 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ; weak, limits crowbar current on the slow edge
XM3 late1_n slow1 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ; weak, limits crowbar current on the slow edge
X4 phase1 late1_n VDD VSS sg13g2_inv_1
X5 phase1_n phase1 VDD VSS sg13g2_inv_1
XC3 phase1 VSS cap_cmim w=1.2u l=1.2u ; wire estimate, phase1 reaches the r2 timer
X6 P1 phase1_n VDD VSS sg13g2_inv_1 ; 200 fF within 2 ns
X7 P1B phase1 VDD VSS sg13g2_inv_1 ; 200 fF within 2 ns
XR2 phase1 ramp1d rppd w=0.5u l=25u b=5 ; with XM4 delays P1D by about 2 ns
XM4 VSS ramp1d VSS VSS sg13_lv_nmos w=1u l=1u
XM5 delayed1_n ramp1d VSS VSS sg13_lv_nmos w=0.15u l=0.5u ; weak, limits crowbar current on the slow edge
XM6 delayed1_n ramp1d VDD VDD sg13_lv_pmos w=0.3u l=0.5u ; weak, limits crowbar current on the slow edge
X8 delayed1 delayed1_n VDD VSS sg13g2_inv_1
X9 P1D delayed1_n VDD VSS sg13g2_inv_1 ; 150 fF within 2 ns
X10 P1DB delayed1 VDD VSS sg13g2_inv_1 ; 150 fF within 2 ns

* generate phase 2 and its drivers
X11 set2 clock_p P1D VDD VSS sg13g2_nor2_1
XR3 set2 slow2 rppd w=0.5u l=20u b=1 ; with XM7 sets the gap after P1D falls and lets E2 fall first
XM7 VSS slow2 VSS VSS sg13_lv_nmos w=1u l=1u
XM8 late2_n slow2 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ; weak, limits crowbar current on the slow edge
XM9 late2_n slow2 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ; weak, limits crowbar current on the slow edge
X12 phase2 late2_n VDD VSS sg13g2_inv_1
X13 phase2_n phase2 VDD VSS sg13g2_inv_1
XC4 phase2 VSS cap_cmim w=1.2u l=1.2u ; wire estimate, phase2 reaches the r1 timers
X14 P2 phase2_n VDD VSS sg13g2_inv_1 ; 200 fF within 2 ns
X15 P2B phase2 VDD VSS sg13g2_inv_1 ; 200 fF within 2 ns
XR4 phase2 ramp2d rppd w=0.5u l=25u b=5 ; with XM10 delays P2D by about 2 ns
XM10 VSS ramp2d VSS VSS sg13_lv_nmos w=1u l=1u
XM11 delayed2_n ramp2d VSS VSS sg13_lv_nmos w=0.15u l=0.5u ; weak, limits crowbar current on the slow edge
XM12 delayed2_n ramp2d VDD VDD sg13_lv_pmos w=0.3u l=0.5u ; weak, limits crowbar current on the slow edge
X16 delayed2 delayed2_n VDD VSS sg13g2_inv_1
X17 P2D delayed2_n VDD VSS sg13g2_inv_1 ; 150 fF within 2 ns
X18 P2DB delayed2 VDD VSS sg13g2_inv_1 ; 150 fF within 2 ns

* time r1a, 10 ns from the start of P2
XR5 phase2_n ramp10 rppd w=0.5u l=32u b=8 ; with XM13 sets r1a
XM13 VSS ramp10 VSS VSS sg13_lv_nmos w=2u l=2u ; ramp capacitor
XM14 ramp10 phase2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; resets the ramp at once, so no slow rising edge reaches the sense inverter
XM15 sense10 ramp10 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ; weak, limits crowbar current on the slow ramp
XM16 sense10 ramp10 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ; weak, limits crowbar current on the slow ramp
X19 late10_n sense10 VDD VSS sg13g2_inv_1
X20 late10 late10_n VDD VSS sg13g2_inv_1

* time r1b, 15 ns after r1a
XR6 late10_n ramp25 rppd w=0.5u l=32u b=12 ; with XM17 sets r1a plus r1b
XM17 VSS ramp25 VSS VSS sg13_lv_nmos w=2u l=2u ; ramp capacitor
XM18 ramp25 phase2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; resets the ramp at once
XM19 sense25 ramp25 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ; weak, limits crowbar current on the slow ramp
XM20 sense25 ramp25 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ; weak, limits crowbar current on the slow ramp
X21 late25_n sense25 VDD VSS sg13g2_inv_1
X22 late25 late25_n VDD VSS sg13g2_inv_1

* gate the comparator clock
X23 R1AB phase2 late10_n VDD VSS sg13g2_nand2_1
X24 R1A R1AB VDD VSS sg13g2_inv_1

* open the DAC window
XR7 late10_n ramp11 rppd w=0.5u l=20u b=3 ; with XM21 keeps T1 off until R1A has fallen
XM21 VSS ramp11 VSS VSS sg13_lv_nmos w=1u l=1u
XM22 late11 ramp11 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ; weak, limits crowbar current on the slow edge
XM23 late11 ramp11 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ; weak, limits crowbar current on the slow edge
X25 window_n phase2 late11 VDD VSS sg13g2_nand2_1
X26 window window_n VDD VSS sg13g2_inv_1
X27 T1 window_n VDD VSS sg13g2_inv_1 ; 150 fF within 2 ns
X28 T1B window VDD VSS sg13g2_inv_1 ; 150 fF within 2 ns

* drive the first integrator reset and enable
X29 reset1 phase2_n late25 HOLDB VDD VSS sg13g2_o21ai_1
X30 RST1B reset1 VDD VSS sg13g2_inv_1 ; 100 fF within 2 ns
X31 enable1_n clock_n late25 RST1B VDD VSS sg13g2_nand3_1 ; RST1B input makes E1 rise after RST1B
X32 E1 enable1_n VDD VSS sg13g2_inv_1
X33 enable1 enable1_n VDD VSS sg13g2_inv_1
X34 E1B enable1 VDD VSS sg13g2_inv_1

* time r2, 20 ns from the start of P1
XR8 phase1_n ramp20 rppd w=0.5u l=32u b=15 ; with XM24 sets r2
XM24 VSS ramp20 VSS VSS sg13_lv_nmos w=2u l=2u ; ramp capacitor
XM25 ramp20 phase1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; resets the ramp at once
XM26 sense20 ramp20 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ; weak, limits crowbar current on the slow ramp
XM27 sense20 ramp20 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ; weak, limits crowbar current on the slow ramp
X35 late20_n sense20 VDD VSS sg13g2_inv_1
X36 late20 late20_n VDD VSS sg13g2_inv_1

* drive the second integrator reset and enable
X37 reset2_n phase1 late20_n VDD VSS sg13g2_nand2_1
X38 R2 reset2_n VDD VSS sg13g2_inv_1
X39 reset2 phase1_n late20 HOLDB VDD VSS sg13g2_o21ai_1
X40 RST2B reset2 VDD VSS sg13g2_inv_1
X41 enable2_n clock_p late20 RST2B VDD VSS sg13g2_nand3_1 ; RST2B input makes E2 rise after RST2B
X42 E2 enable2_n VDD VSS sg13g2_inv_1
X43 enable2 enable2_n VDD VSS sg13g2_inv_1
X44 E2B enable2 VDD VSS sg13g2_inv_1

* detect power-on
XR9 VDD por rppd w=0.5u l=50u b=43 ; with XC5 releases the count near 90 % of VDD on a 2 us ramp
XC5 por VSS cap_cmim w=20.6u l=20.6u ; linear, so the release tracks the ramp
XM28 por_n por VSS VSS sg13_lv_nmos w=0.15u l=2u ; weak, puts the threshold near VDD less the PMOS threshold
XM29 por_n por VDD VDD sg13_lv_pmos w=2u l=0.5u ; strong, so the release moves against the RC corner and stays within one cycle
XM30 por HOLD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; ties the detector to VDD once the hold ends, so it draws no tail current
X45 count_reset_n por_n VDD VSS sg13g2_inv_1

* count two rising CLK edges for the hold
X46 count_clock clock_n HOLD VDD VSS sg13g2_nand2_1 ; stops the counter clock once the hold ends
X47 count1 count1_n count_clock VDD count_reset_n VDD VSS sg13g2_dfrbp_1
X48 count2 count2_n count_clock count1 count_reset_n VDD VSS sg13g2_dfrbp_1
X49 HOLD count2 VDD VSS sg13g2_inv_1
X50 HOLDB HOLD VDD VSS sg13g2_inv_1
XC6 HOLDB VSS cap_cmim w=1.2u l=1.2u ; wire estimate, HOLDB reaches both reset gates
.ends
