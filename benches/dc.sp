* Whole modulator converting a DC input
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

* reference and input through their source impedance
vrefp REFPS 0 {vcm+vref/2}
vrefn REFNS 0 {vcm-vref/2}
rrefp REFPS VREFP 100
rrefn REFNS VREFN 100
crefp VREFP 0 0.2p
crefn VREFN 0 0.2p
vinp INPS 0 {vcm+dcin*vref/2}
vinn INNS 0 {vcm-dcin*vref/2}
rinp INPS INP 1k
rinn INNS INN 1k
cinp INP 0 0.2p
cinn INN 0 0.2p
cdout DOUT 0 100f

XDSM CLK IBIAS VREFP VREFN INP INN DOUT VDD VSS dsm

* Gear with reltol 1e-4 is the only setting whose 160-cycle runs have finished at tt in every
* sign-off run so far, and the tt runs gate the sign-off. Faster settings stopped at clock edges.
.options rshunt=1e9 method=gear reltol=1e-4

.control
set num_threads=1
set wr_vecnames
set numdgt=12
save v(clk) v(dout) i(vdd) v(ibias) v(vdd)
tran 1n 54.2u uic

* supply power over cycles 40 to 160, IBIAS counted at its pin
meas tran idd avg i(vdd) from=15.07u to=54.13u
meas tran vbias avg v(ibias) from=15.07u to=54.13u
let power_uw = 1e6*(-idd*v(vdd)[length(v(vdd))-1] + 1e-6*vbias)
echo "power_uw = $&power_uw"

wrdata dc.txt v(clk) v(dout)
* print the CPU time of this run
shell python3 -c "import os;p=os.getppid();c=open('/proc/%d/comm'%p).read().strip();q=p if c=='ngspice' else int(open('/proc/%d/stat'%p).read().split()[3]);s=open('/proc/%d/stat'%q).read().split();print(chr(10)+'cpu_s'+chr(32)+chr(61)+chr(32)+'%.1f'%((int(s[13])+int(s[14]))/os.sysconf('SC_CLK_TCK')))"
.endc
.end
