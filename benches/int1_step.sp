* First integrator steps with the clock generator
.param period=325.52n
.param vcm={vdd/2}
.include int1_stimulus.inc

* supply, clock and bias
vdd VDD 0 pwl(0 0 2u {vdd})
vss VSS 0 0
rclk CLKS CLK 100
ibias VDD IBIAS 1u
cclk CLK 0 0.2p
cibias IBIAS 0 1p
XCLK CLK P1 P1B P1D P1DB P2 P2B P2D P2DB R1A R1AB T1 T1B RST1B E1 E1B R2 RST2B E2 E2B HOLD HOLDB DMP1B DMP2B VDD VSS clkgen
XBIAS IBIAS VBN2 VBA2 VBX VCMI VSH VSL VBA1 VDD VSS bias

* input, reference, decision and held second-integrator state through their source impedance
vrefp REFPS 0 {vcm+vref/2}
vrefn REFNS 0 {vcm-vref/2}
rrefp REFPS VREFP 100
rrefn REFNS VREFN 100
crefp VREFP 0 0.2p
crefn VREFN 0 0.2p
rinp INPS INP 1k
rinn INNS INN 1k
cinp INP 0 0.2p
cinn INN 0 0.2p
rd DS D 100
rdb DBS DB 100
rx2p X2PS X2P 1k
rx2n X2NS X2N 1k

* integrator under test
XINT1 INP INN VREFP VREFN D DB X2P X2N X1P X1N XB1 VCMI VSH VSL IBIAS VBA1 VBX P1 P1B P1D P1DB P2 P2B T1 T1B R1A RST1B E1 E1B DMP1B HOLD HOLDB TRIM1 VDD VSS int1

* next stages as its load
XINT2 X1P X1N Y2P Y2N XB2 VCMI VBN2 VBA2 VBX P1 P1B P1DB P2 P2B P2DB RST2B E2 E2B DMP2B HOLD HOLDB VDD VSS int2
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
save v(e1) v(rst1b) v(x1p) v(x1n) v(inp) v(inn) v(d) v(x2p) v(x2n) v(xint1.xa.d1) v(xint1.xa.cs) v(xb1) v(trim1)
tran 0.5n 11.62u uic

* input pair drain-source voltage at mid-enable of the last cycle
let vds = v(xint1.xa.d1) - v(xint1.xa.cs)
meas tran pair_vds_v find vds at=11.50u

* net tail current from the common-mode slope of the last enable, 3.0 pF per output
let cm = (v(x1p) + v(x1n))/2
meas tran cm_a find cm at=11.472u
meas tran cm_b find cm at=11.542u
let iss_ua = 2*3.0e-12*(cm_a - cm_b)/70e-9*1e6
echo "iss_ua = $&iss_ua"

* servo trim store at the same enable
meas tran trim_v find v(trim1) at=11.542u

wrdata int1.txt v(e1) v(x1p) v(x1n) v(inp) v(inn) v(d) v(x2p) v(x2n) v(rst1b)
* print the CPU time of this run
shell python3 -c "import os;p=os.getppid();c=open('/proc/%d/comm'%p).read().strip();q=p if c=='ngspice' else int(open('/proc/%d/stat'%p).read().split()[3]);s=open('/proc/%d/stat'%q).read().split();print(chr(10)+'cpu_s'+chr(32)+chr(61)+chr(32)+'%.1f'%((int(s[13])+int(s[14]))/os.sysconf('SC_CLK_TCK')))"
.endc
.end
