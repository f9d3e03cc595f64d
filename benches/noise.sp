* In-band thermal noise estimate at the transfer operating point
.param vcm={vdd/2}
.param osr=64

* supply and bias
vdd VDD 0 {vdd}
vss VSS 0 0
ibias VDD IBIAS 1u
XBIAS IBIAS VBN VBN2 VBA2 VBX VCMI VSH VSL VDD VSS bias

* Each amplifier is frozen at mid-enable: enabled, reset released and inputs on VCMI. One copy
* drives 10 ohm loads for its transconductance, the other 1 Mohm loads for its noise, both held
* 30 mV below VDD (the noise copy through 1 H, so its loads add no noise current).
* The first integrator's speed-branch reference gets 1.25 uA, close to where its servo settles.
iref1 VBA1 0 1.25u
XREF1 VBA1 VBA1 VDD VDD sg13_lv_pmos w=1u l=1u
vin1 IN1 VCMI dc 0 ac 1
XG1 IN1 VCMI G1P G1N XG1 VDD VSS VDD VBN VBA1 VBX VDD VSS dynamp
rg1p G1P OH 10
rg1n G1N OH 10
XN1 IN1 VCMI N1P N1N XN1 VDD VSS VDD VBN VBA1 VBX VDD VSS dynamp
rn1p N1P OH 1meg
rn1n N1N OH 1meg
ln1p N1P OH 1
ln1n N1N OH 1
vin2 IN2 VCMI dc 0 ac 1
XG2 IN2 VCMI G2P G2N XG2 VDD VSS VDD VBN2 VBA2 VBX VDD VSS dynamp
rg2p G2P OH 10
rg2n G2N OH 10
XN2 IN2 VCMI N2P N2N XN2 VDD VSS VDD VBN2 VBA2 VBX VDD VSS dynamp
rn2p N2P OH 1meg
rn2n N2N OH 1meg
ln2p N2P OH 1
ln2n N2N OH 1
voh OH 0 {vdd-0.03}

* absolute temperature as a node
btk TK 0 v=temper+273.15

.control
set num_threads=1
op

* transconductance and input-referred white noise of each amplifier at 10 MHz
ac lin 1 10k 10k
noise v(n1p,n1n) vin1 dec 10 1k 100meg
noise v(n2p,n2n) vin2 dec 10 1k 100meg
let kt = 1.380649e-23*op1.v(tk)
let gm1 = mag(ac1.v(g1p)-ac1.v(g1n))/10
let gm2 = mag(ac1.v(g2p)-ac1.v(g2n))/10
let s1 = noise1.inoise_spectrum[40]
let s2 = noise3.inoise_spectrum[40]
let f1 = noise1.frequency[40]

* sampled noise in the band, referred to the modulator input
* first integrator: CS1 1.5 pF, 3.0 pF effective load, beta 0.94
* second integrator: CS2 1.0 pF, 1.3 pF effective load, beta 0.66, shaped by 0.205 in band
let tau1 = 3.0e-12/(0.94*gm1)
let tau2 = 1.3e-12/(0.66*gm2)
let ktc1_uv = 1e6*sqrt(4*kt/(1.5e-12*64))
let ktc2_uv = 1e6*sqrt(0.205*4*kt/(1.0e-12*64))
let amp1_uv = 1e6*sqrt(s1^2/(4*tau1)/64)
let amp2_uv = 1e6*sqrt(0.205*s2^2/(4*tau2)/64)
let inband_uv = sqrt(ktc1_uv^2 + ktc2_uv^2 + amp1_uv^2 + amp2_uv^2)
let gm1_us = 1e6*gm1
let gm2_us = 1e6*gm2
let temp_k = op1.v(tk)
echo "temp_k = $&temp_k"
echo "white_hz = $&f1"
echo "gm1_us = $&gm1_us"
echo "gm2_us = $&gm2_us"
echo "ktc1_uv = $&ktc1_uv"
echo "amp1_uv = $&amp1_uv"
echo "ktc2_uv = $&ktc2_uv"
echo "amp2_uv = $&amp2_uv"
echo "inband_uv = $&inband_uv"
* print the CPU time of this run
shell python3 -c "import os;p=os.getppid();c=open('/proc/%d/comm'%p).read().strip();q=p if c=='ngspice' else int(open('/proc/%d/stat'%p).read().split()[3]);s=open('/proc/%d/stat'%q).read().split();print(chr(10)+'cpu_s'+chr(32)+chr(61)+chr(32)+'%.1f'%((int(s[13])+int(s[14]))/os.sysconf('SC_CLK_TCK')))"
.endc
.end
