* Modulator start-up from an unpowered circuit
.include ../cells/dsm.spice

.param period=325.52n
.param vcm={vdd/2}

* supply ramp, bench clock and bias
vdd VDD 0 pwl(0 0 2u {vdd})
vss VSS 0 0
* the clock starts once the supply ramp is over
vclk CLKS 0 pulse(0 {vdd} 2.05u 1n 1n {period/2-1n} {period})
rclk CLKS CLK 100
ibias VDD IBIAS 1u
cclk CLK 0 0.2p
cibias IBIAS 0 1p

* reference and a zero input through their source impedance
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
cdout DOUT 0 100f

XDSM CLK IBIAS VREFP VREFN INP INN DOUT VDD VSS dsm

* Gear with reltol 1e-4, as in the dc deck, because faster settings stopped the long runs at
* clock edges. The 0.1 fF shunt on every node, as in the step decks, lets the 160-cycle runs at
* tt and ss_cold finish, which stopped at 11.7 and 24.4 us without it.
.options rshunt=1e9 method=gear reltol=1e-4 cshunt=1e-16

.control
set num_threads=1
set wr_vecnames
set numdgt=12
save v(clk) v(vdd) v(xdsm.e1) v(xdsm.e2) v(xdsm.xb1) v(xdsm.xb2) v(xdsm.xint1.ap) v(xdsm.xint1.an) v(xdsm.xint1.xa.d1) v(xdsm.xint1.xa.cs)
* 160 cycles, as in the dc deck, so the settled value is taken after the trim and the input
* common mode have stopped moving
tran 1n 54.2u uic

* input pair drain-source voltage at mid-enable of the last cycle
let vds = v(xdsm.xint1.xa.d1) - v(xdsm.xint1.xa.cs)
meas tran pair_vds_v find vds at=54.06u

let cm_in1 = (v(xdsm.xint1.ap) + v(xdsm.xint1.an))/2
wrdata startup.txt v(clk) v(vdd) v(xdsm.e1) v(xdsm.e2) v(xdsm.xb1) v(xdsm.xb2) cm_in1
* print the CPU time of this run
shell python3 -c "import os;p=os.getppid();c=open('/proc/%d/comm'%p).read().strip();q=p if c=='ngspice' else int(open('/proc/%d/stat'%p).read().split()[3]);s=open('/proc/%d/stat'%q).read().split();print(chr(10)+'cpu_s'+chr(32)+chr(61)+chr(32)+'%.1f'%((int(s[13])+int(s[14]))/os.sysconf('SC_CLK_TCK')))"
.endc
.end
