* Cascoded NMOS dynamic amplifier
.subckt dynamp INP INN OUTP OUTN X EN ENB RSTB VBN VBA VBX VDD VSS

* input pair
XM1 D1 INP CS VSS sg13_lv_nmos w=32u l=0.5u ng=8 ; weak inversion at 14 uA, gm near 330 uS
XM2 D2 INN CS VSS sg13_lv_nmos w=32u l=0.5u ng=8 ; matched to XM1

* lower cascodes under the speed-branch nodes
XM16 CN1 X D1 VSS sg13_lv_nmos w=2u l=0.3u ; the bare pair's 15 uS of gds would take half the signal current from the 14 uS cascode, narrow so its Vgs leaves Vds for both
XM17 CN2 X D2 VSS sg13_lv_nmos w=2u l=0.3u ; matched to XM16

* cascodes on the dynamic bias node
XM3 OUTN X CN1 VSS sg13_lv_nmos w=4u l=0.3u ; carries only ISS/2 when settled, sized for the slewing current
XM4 OUTP X CN2 VSS sg13_lv_nmos w=4u l=0.3u ; matched to XM3

* switched tail
XM5 TS VBN VSS VSS sg13_lv_nmos w=56u l=1u ng=28 ; 28 fingers of the 2u/1u reference diode, 28 uA
XM6 CS EN TS VSS sg13_lv_nmos w=10u l=0.13u ng=2 ; series switch, under 5 mV at 28 uA

* speed branches into the cascode sources
XM7 SA1 VBA VDD VDD sg13_lv_pmos w=10u l=1u ng=10 ; 10x the 1u/1u speed-branch reference, 13.5 uA, short so its Cgd kicks VBA less
XM8 SA2 VBA VDD VDD sg13_lv_pmos w=10u l=1u ng=10 ; matched to XM7
XM9 CN1 ENB SA1 VDD sg13_lv_pmos w=4u l=0.13u ; switch on the drain side so that enabling does not kick VBA through Cgs
XM10 CN2 ENB SA2 VDD sg13_lv_pmos w=4u l=0.13u ; matched to XM9

* cascode bias X
XM11 X X CS VSS sg13_lv_nmos w=0.3u l=40u ; long diode, X sits near 0.7 V above the common source so the pair keeps 0.2 V of Vds
XM12 SX VBX VDD VDD sg13_lv_pmos w=2u l=5u ; 2.5x the length of the 2u/2u reference, 0.4 uA into X
XM13 X ENB SX VDD sg13_lv_pmos w=0.5u l=0.13u ; X current only while enabled
XC1 OUTP X cap_cmim w=5.8u l=5.8u ; Cb 50 fF
XC2 OUTN X cap_cmim w=5.8u l=5.8u ; Cb 50 fF

* output reset to VDD
XM14 OUTP RSTB VDD VDD sg13_lv_pmos w=6u l=0.13u ; returns the DAC charge within r1b so the outputs start e1 within a few mV of VDD
XM15 OUTN RSTB VDD VDD sg13_lv_pmos w=6u l=0.13u ; matched to XM14
.ends
