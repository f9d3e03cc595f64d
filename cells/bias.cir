* Bias generator
.subckt bias IBIAS VBN VBN2 VBA2 VBX VCMI VSH VSL VDD VSS

* cascode reference from the bench current
XM1 IBIAS IBIAS VBN VSS sg13_lv_nmos w=2u l=1u ; cascode diode
XM2 VBN VBN VSS VSS sg13_lv_nmos w=2u l=1u ; 1 uA unit, every NMOS tail is a multiple of it
XC1 VBN VSS cap_cmim w=52u l=52u ; 4 pF against the tail switching kick

* PMOS reference, also the X current bias
XM3 N1 VBN VSS VSS sg13_lv_nmos w=2u l=1u
XM4 VBX IBIAS N1 VSS sg13_lv_nmos w=2u l=1u ; cascode
XM5 VBX VBX VDD VDD sg13_lv_pmos w=2u l=2u ; 1 uA unit for the PMOS mirrors
XC2 VDD VBX cap_cmim w=18u l=18u ; 0.5 pF against the X switch kick

* second integrator tail, a fifth of the first
XM6 VBN2 VBX VDD VDD sg13_lv_pmos w=2u l=2u
XM7 VBN2 VBN2 VSS VSS sg13_lv_nmos w=10u l=1u ng=5 ; 5x wider diode, 5.6 uA in the 56u tail
XC3 VBN2 VSS cap_cmim w=18u l=18u ; 0.5 pF

* second integrator speed branches, ISS near 1 uA
XM8 N2 VBN VSS VSS sg13_lv_nmos w=2u l=1u
XM9 VBA2 IBIAS N2 VSS sg13_lv_nmos w=2u l=1u ; cascode
XM11 VBA2 VBA2 VDD VDD sg13_lv_pmos w=4.3u l=1u ng=4 ; 10u branch gives 2.3 uA each side
XC4 VDD VBA2 cap_cmim w=26u l=26u ; 1 pF

* input common-mode replica
XM12 VCMI VBX VDD VDD sg13_lv_pmos w=2u l=2u ; 1 uA
XM13 VCMI VCMI N3 VSS sg13_lv_nmos w=8u l=1u ng=4 ; input node near 0.49 V, where the NMOS switches still conduct
XM14 N3 N3 VSS VSS sg13_lv_nmos w=8u l=1u ng=4
XC5 VCMI VSS cap_cmim w=36u l=36u ; 2 pF, top plates return their charge here

* quiet servo references, kept apart from the switched VCMI
XM15 VSH VBX VDD VDD sg13_lv_pmos w=2u l=2u ; 1 uA
XR1 VSH VSL rppd w=0.5u l=71u ; 37 mV, the drop target of the higher output plus the 25 mV the follower pair adds when one output leads
XM16 VSL VSL N4 VSS sg13_lv_nmos w=8u l=1u ng=4
XM17 N4 N4 VSS VSS sg13_lv_nmos w=8u l=1u ng=4
XC6 VSL VSS cap_cmim w=18u l=18u ; 0.5 pF
.ends
