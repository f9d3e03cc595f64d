* Second integrator steps with the clock generator
.param period=325.52n
.param vcm={vdd/2}
.include int2_stimulus.inc

* supply, clock and bias
vdd VDD 0 pwl(0 0 2u {vdd})
vss VSS 0 0
rclk CLKS CLK 100
ibias VDD IBIAS 1u
cclk CLK 0 0.2p
cibias IBIAS 0 1p
XCLK CLK P1 P1B P1D P1DB P2 P2B P2D P2DB R1A R1AB T1 T1B RST1B E1 E1B R2 RST2B E2 E2B HOLD HOLDB DMP1B DMP2B VDD VSS clkgen
XBIAS IBIAS VBN2 VBA2 VBX VCMI VSH VSL VBA1 VDD VSS bias

* first integrator output, reference and a zero input through their source impedance
rx1p X1PS X1P 1k
rx1n X1NS X1N 1k
vrefp REFPS 0 {vcm+vref/2}
vrefn REFNS 0 {vcm-vref/2}
rrefp REFPS VREFP 100
rrefn REFNS VREFN 100
crefp VREFP 0 0.2p
crefn VREFN 0 0.2p
vinp INPS 0 {vcm}
vinn INNS 0 {vcm}
rinp INPS INP 1k
rinn INNS INN 1k
cinp INP 0 0.2p
cinn INN 0 0.2p
vd DS 0 pulse(0 {vdd} {period/2+3n} 1n 1n {period-2n} {2*period})
vdb DBS 0 pulse({vdd} 0 {period/2+3n} 1n 1n {period-2n} {2*period})
rd DS D 100
rdb DBS DB 100

* integrator under test
XINT2 X1P X1N X2P X2N XB2 VCMI VBN2 VBA2 VBX P1 P1B P1DB P2 P2B P2DB RST2B E2 E2B DMP2B HOLD HOLDB VDD VSS int2

* next stages as its load
XINT1 INP INN VREFP VREFN D DB X2P X2N Y1P Y1N XB1 VCMI VSH VSL IBIAS VBA1 VBX P1 P1B P1D P1DB P2 P2B T1 T1B R1A RST1B E1 E1B DMP1B HOLD HOLDB TRIM1 VDD VSS int1
XSUM INP INN X1P X1N X2P X2N SUMP SUMN VREFP P1 P1B P1D P1DB T1 T1B R1A R1AB VDD VSS sumnet
XCMP SUMP SUMN R1A DQ DQB DOUT VDD VSS comparator
cdout DOUT 0 100f

* Gear integration with reltol 1e-4, as in the dc and startup decks, and 0.1 fF on every node.
* With the default reltol, three sign-off runs stopped with 'timestep too small' on edges of
* the clock generator's outputs, and a higher iteration limit left the two saved stops in place.
.options rshunt=1e9 method=gear reltol=1e-4 cshunt=1e-16

.control
set num_threads=1
set wr_vecnames
set numdgt=12
save v(e2) v(x2p) v(x2n) v(x1p) v(x1n) v(xb2)
tran 0.5n 10.595u uic

* net tail current from the common-mode slope of the last enable, 1.3 pF per output
let cm = (v(x2p) + v(x2n))/2
meas tran cm_a find cm at=10.32u
meas tran cm_b find cm at=10.39u
let iss_ua = 2*1.3e-12*(cm_a - cm_b)/70e-9*1e6
echo "iss_ua = $&iss_ua"

wrdata int2.txt v(e2) v(x2p) v(x2n) v(x1p) v(x1n)
* print the CPU time of this run
shell python3 -c "import os;p=os.getppid();c=open('/proc/%d/comm'%p).read().strip();q=p if c=='ngspice' else int(open('/proc/%d/stat'%p).read().split()[3]);s=open('/proc/%d/stat'%q).read().split();print(chr(10)+'cpu_s'+chr(32)+chr(61)+chr(32)+'%.1f'%((int(s[13])+int(s[14]))/os.sysconf('SC_CLK_TCK')))"
.endc
.end
