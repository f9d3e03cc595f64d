* In-band thermal noise estimate at the transfer operating point
.param vcm={vdd/2}
.param osr=64

* supply and bias
vdd VDD 0 {vdd}
vss VSS 0 0
ibias VDD IBIAS 1u
XBIAS IBIAS VBN2 VBA2 VBX VCMI VSH VSL VBA1 VDD VSS bias

* Each amplifier is frozen at mid-enable: tail on, branches in the cascode nodes, reset released
* and inputs on VCMI. One copy drives 10 ohm loads for its transconductance, the other 1 Mohm
* loads for its noise, both held 30 mV below VDD (the noise copy through 1 H, so its loads add no
* noise current).
vin1 IN1 VCMI dc 0 ac 1
XG1 IN1 VCMI G1P G1N XG1 VDD VSS VDD VDD IBIAS VBA1 VBX VDD VSS dynamp
rg1p G1P OG1 10
rg1n G1N OG1 10
vog1 OH OG1 0
XN1 IN1 VCMI N1P N1N XN1 VDD VSS VDD VDD IBIAS VBA1 VBX VDD VSS dynamp
rn1p N1P OH 1meg
rn1n N1N OH 1meg
ln1p N1P OH 1
ln1n N1N OH 1
vin2 IN2 VCMI dc 0 ac 1
XG2 IN2 VCMI G2P G2N XG2 VDD VSS VDD VDD VBN2 VBA2 VBX VDD VSS dynamp
rg2p G2P OG2 10
rg2n G2N OG2 10
vog2 OH OG2 0
XN2 IN2 VCMI N2P N2N XN2 VDD VSS VDD VDD VBN2 VBA2 VBX VDD VSS dynamp
rn2p N2P OH 1meg
rn2n N2N OH 1meg
ln2p N2P OH 1
ln2n N2N OH 1
voh OH 0 {vdd-0.03}

* First integrator's branch reference, trimmed as its servo settles
* The servo holds a 33 mV drop over a 135 ns enable on 3.0 pF per output, which is an ISS of
* 1.47 uA. A stiff ideal loop sinks the trim from VBA1 until the gm copy draws that ISS.
XREF1 VBA1 VBA1 VDD VDD sg13_lv_pmos w=8u l=2u ng=4
hiss ISSV 0 vog1 1e6
vtarget TARGET 0 1.47
gtrim VBA1 0 ISSV TARGET 10u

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
let iss1_ua = 1e6*op1.i(vog1)
let iss2_ua = 1e6*op1.i(vog2)
echo "iss1_ua = $&iss1_ua"
echo "iss2_ua = $&iss2_ua"
let temp_k = op1.v(tk)
echo "temp_k = $&temp_k"
echo "white_hz = $&f1"
echo "gm1_us = $&gm1_us"
echo "gm2_us = $&gm2_us"

* stop short of the figure when an amplifier is outside its transconductance budget
* The settling budgets (300 uS for the first amplifier, a fifth of it for the second) hold at
* 0 C. A weak-inversion gm falls as 1/T, so at this deck's temperature they scale by 273 K/T.
let gm1_min_us = 300*273.15/temp_k
let gm2_min_us = 60*273.15/temp_k
if gm1_us < gm1_min_us or gm2_us < gm2_min_us
  echo "error: gm1 $&gm1_us uS or gm2 $&gm2_us uS is under its budget of $&gm1_min_us and $&gm2_min_us uS"
else
  echo "ktc1_uv = $&ktc1_uv"
  echo "amp1_uv = $&amp1_uv"
  echo "ktc2_uv = $&ktc2_uv"
  echo "amp2_uv = $&amp2_uv"
  echo "inband_uv = $&inband_uv"
end
* print the CPU time of this run
shell python3 -c "import os;p=os.getppid();c=open('/proc/%d/comm'%p).read().strip();q=p if c=='ngspice' else int(open('/proc/%d/stat'%p).read().split()[3]);s=open('/proc/%d/stat'%q).read().split();print(chr(10)+'cpu_s'+chr(32)+chr(61)+chr(32)+'%.1f'%((int(s[13])+int(s[14]))/os.sysconf('SC_CLK_TCK')))"
.endc
.end
