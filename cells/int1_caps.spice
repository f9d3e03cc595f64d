* int1 capacitor arrays
.subckt int1_caps AP AN OUTP OUTN TP TN BP BN GTP GTN GP GN VSS
XC10 AP OUTN cap_cmim w=31.6u l=31.6u
XC11 AP OUTN cap_cmim w=31.6u l=31.6u
XC12 AP OUTN cap_cmim w=31.6u l=31.6u
XC13 AP OUTN cap_cmim w=31.6u l=31.6u
XC14 AP OUTN cap_cmim w=31.6u l=31.6u
XC15 AP OUTN cap_cmim w=31.6u l=31.6u
XC16 AP OUTN cap_cmim w=31.6u l=31.6u
XC17 AP OUTN cap_cmim w=31.6u l=31.6u
XC18 AP OUTN cap_cmim w=31.6u l=31.6u
XC19 AP OUTN cap_cmim w=31.6u l=31.6u
XC20 AP OUTN cap_cmim w=31.6u l=31.6u
XC21 AP OUTN cap_cmim w=31.6u l=31.6u
XC22 AP OUTN cap_cmim w=31.6u l=31.6u
XC23 AP OUTN cap_cmim w=31.6u l=31.6u
XC24 AP OUTN cap_cmim w=31.6u l=31.6u
XC25 AP OUTN cap_cmim w=31.6u l=31.6u
XC30 AN OUTP cap_cmim w=31.6u l=31.6u
XC31 AN OUTP cap_cmim w=31.6u l=31.6u
XC32 AN OUTP cap_cmim w=31.6u l=31.6u
XC33 AN OUTP cap_cmim w=31.6u l=31.6u
XC34 AN OUTP cap_cmim w=31.6u l=31.6u
XC35 AN OUTP cap_cmim w=31.6u l=31.6u
XC36 AN OUTP cap_cmim w=31.6u l=31.6u
XC37 AN OUTP cap_cmim w=31.6u l=31.6u
XC38 AN OUTP cap_cmim w=31.6u l=31.6u
XC39 AN OUTP cap_cmim w=31.6u l=31.6u
XC40 AN OUTP cap_cmim w=31.6u l=31.6u
XC41 AN OUTP cap_cmim w=31.6u l=31.6u
XC42 AN OUTP cap_cmim w=31.6u l=31.6u
XC43 AN OUTP cap_cmim w=31.6u l=31.6u
XC44 AN OUTP cap_cmim w=31.6u l=31.6u
XC45 AN OUTP cap_cmim w=31.6u l=31.6u
XC1 TP BP cap_cmim w=31.6u l=31.6u
XC2 TN BN cap_cmim w=31.6u l=31.6u
XC3 GTP GP cap_cmim w=5u l=5u
XC4 GTN GN cap_cmim w=5u l=5u
.ends
