* Passive summing network
.subckt sumnet INP INN X1P X1N X2P X2N SUMP SUMN VCM P1 P1B P1D P1DB T1 T1B R1A R1AB VDD VSS

* weight the three signals
* The P-side capacitors land on SUMN and the N-side ones on SUMP, so shorting the bottom plates gives a positive sum.
XCUP SUMN BUP cap_cmim w=4.03u l=4.03u ; 25.0 fF, the unit weight
XCUN SUMP BUN cap_cmim w=4.03u l=4.03u ; 25.0 fF, the unit weight
XC1P SUMN B1P cap_cmim w=14.555u l=14.555u ; 320.1 fF with edge capacitance, 12.80 units
XC1N SUMP B1N cap_cmim w=14.555u l=14.555u ; 320.1 fF with edge capacitance, 12.80 units
XC2P SUMN B2P cap_cmim w=19.27u l=19.27u ; 560.1 fF with edge capacitance, 22.40 units
XC2N SUMP B2N cap_cmim w=19.27u l=19.27u ; 560.1 fF with edge capacitance, 22.40 units

* track the modulator input
XMUPN BUP P1D INP VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; 25 fF settles well within P1
XMUPP BUP P1DB INP VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; covers the upper half of the input range
XMUNN BUN P1D INN VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMUNP BUN P1DB INN VDD sg13_lv_pmos w=1u l=0.13u ng=1

* track the first integrator through P2 and P1
XM1PT B1P T1B X1P VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; a few kohm near VDD, tau about 1.3 ns with the 1 kohm source
XM1NT B1N T1B X1N VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM1PS B1P P1DB X1P VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM1NS B1N P1DB X1N VDD sg13_lv_pmos w=1u l=0.13u ng=1

* track the second integrator
XM2P B2P P1DB X2P VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; tau about 2 ns on 560 fF with the 1 kohm source
XM2N B2N P1DB X2N VDD sg13_lv_pmos w=1u l=0.13u ng=1

* hold the top plates on VCM
XMTPN SUMP P1 VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; passes VCM near 0.5 V at ss
XMTPP SUMP P1B VCM VDD sg13_lv_pmos w=2u l=0.13u ng=1 ; passes VCM near 0.7 V at ss
XMTNN SUMN P1 VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMTNP SUMN P1B VCM VDD sg13_lv_pmos w=2u l=0.13u ng=1

* short each bottom plate pair
XMSUN BUP R1A BUN VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; near threshold at mid-rail in ss, wide so the sum settles within 1 ns
XMSUP BUP R1AB BUN VDD sg13_lv_pmos w=4u l=0.13u ng=1 ; near threshold at mid-rail in ss, wide so the sum settles within 1 ns
XMS1 B1P R1AB B1N VDD sg13_lv_pmos w=2u l=0.13u ng=1 ; estimated tau 0.5 ns on the pair
XMS2 B2P R1AB B2N VDD sg13_lv_pmos w=3u l=0.13u ng=1 ; estimated tau 0.5 ns on the pair

* cancel the shorting switch charge with half-size dummies
* The floating plates have only a few tens of fF to ground, so uncancelled switch charge moves the comparator input common mode by hundreds of mV.
XMDUPN BUP R1AB BUP VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; half of XMSUN
XMDUNN BUN R1AB BUN VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; half of XMSUN
XMDUPP BUP R1A BUP VDD sg13_lv_pmos w=2u l=0.13u ng=1 ; half of XMSUP
XMDUNP BUN R1A BUN VDD sg13_lv_pmos w=2u l=0.13u ng=1 ; half of XMSUP
XMD1P B1P R1A B1P VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; half of XMS1
XMD1N B1N R1A B1N VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; half of XMS1
XMD2P B2P R1A B2P VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ; half of XMS2
XMD2N B2N R1A B2N VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ; half of XMS2

* load the top plates with their routing
XCWP SUMP VSS cap_cmim w=1.58u l=1.58u ; 4 fF wire estimate across the array
XCWN SUMN VSS cap_cmim w=1.58u l=1.58u ; 4 fF wire estimate across the array
.ends
