* Comparator driven by the summing network

* set the clock timing
* R1A is keyed to the supply because the clock generator stretches it to 22 ns at ss_cold, the only corner at 1.08 V.
.param tper=325.52n start=5n
.param r1a_width={vdd < 1.15 ? 22n : 10n}
.param t1_delay={start + 164.5n + r1a_width}
.param t1_width={tper - 168.5n - r1a_width}

* drive the supplies and the reference that precharges the summing node
VDD VDD 0 {vdd}
VDDC VDDC 0 {vdd}
VREFP REFPS 0 {vdd/2+0.25}
RREFP REFPS VREFP 100
CREFP VREFP 0 0.2p

* drive the phases, starting inside P1 so that every node has a DC path
VP1 P1S 0 pulse({vdd} 0 {start+158n} 1n 1n {tper-159n} {tper})
RP1 P1S P1 100
VP1B P1BS 0 pulse(0 {vdd} {start+158n} 1n 1n {tper-159n} {tper})
RP1B P1BS P1B 100
VP1D P1DS 0 pulse({vdd} 0 {start+160n} 1n 1n {tper-159n} {tper})
RP1D P1DS P1D 100
VP1DB P1DBS 0 pulse(0 {vdd} {start+160n} 1n 1n {tper-159n} {tper})
RP1DB P1DBS P1DB 100
VR1A R1AS 0 pulse(0 {vdd} {start+162.5n} 1n 1n {r1a_width-1n} {tper})
RR1A R1AS R1A 100
VR1AB R1ABS 0 pulse({vdd} 0 {start+162.5n} 1n 1n {r1a_width-1n} {tper})
RR1AB R1ABS R1AB 100
VT1 T1S 0 pulse(0 {vdd} {t1_delay} 1n 1n {t1_width} {tper})
RT1 T1S T1 100
VT1B T1BS 0 pulse({vdd} 0 {t1_delay} 1n 1n {t1_width} {tper})
RT1B T1BS T1B 100

* step the input and both integrator outputs once per cycle
VINP INPS 0 pwl(
+ 0 {vdd/2+0.2}
+ 329.02n {vdd/2+0.2} 330.02n {vdd/2-0.2}
+ 654.54n {vdd/2-0.2} 655.54n {vdd/2}
+ 1956.62n {vdd/2} 1957.62n {vdd/2+0.2}
+ 2282.14n {vdd/2+0.2} 2283.14n {vdd/2-0.2}
+ 2607.66n {vdd/2-0.2} 2608.66n {vdd/2-0.25}
+ 2933.18n {vdd/2-0.25} 2934.18n {vdd/2+0.25}
+ 3258.70n {vdd/2+0.25} 3259.70n {vdd/2+0.0184}
+ 3584.22n {vdd/2+0.0184} 3585.22n {vdd/2}
+ 3909.74n {vdd/2} 3910.74n {vdd/2+0.25}
+ 4235.26n {vdd/2+0.25} 4236.26n {vdd/2-0.25})
RINP INPS INP 1k
VINN INNS 0 pwl(
+ 0 {vdd/2-0.2}
+ 329.02n {vdd/2-0.2} 330.02n {vdd/2+0.2}
+ 654.54n {vdd/2+0.2} 655.54n {vdd/2}
+ 1956.62n {vdd/2} 1957.62n {vdd/2-0.2}
+ 2282.14n {vdd/2-0.2} 2283.14n {vdd/2+0.2}
+ 2607.66n {vdd/2+0.2} 2608.66n {vdd/2+0.25}
+ 2933.18n {vdd/2+0.25} 2934.18n {vdd/2-0.25}
+ 3258.70n {vdd/2-0.25} 3259.70n {vdd/2-0.0184}
+ 3584.22n {vdd/2-0.0184} 3585.22n {vdd/2}
+ 3909.74n {vdd/2} 3910.74n {vdd/2-0.25}
+ 4235.26n {vdd/2-0.25} 4236.26n {vdd/2+0.25})
RINN INNS INN 1k
VX1P X1PS 0 pwl(
+ 0 {vdd-0.06}
+ 654.54n {vdd-0.06} 655.54n {vdd-0.06+0.05}
+ 980.06n {vdd-0.06+0.05} 981.06n {vdd-0.06-0.05}
+ 1305.58n {vdd-0.06-0.05} 1306.58n {vdd-0.06}
+ 1956.62n {vdd-0.06} 1957.62n {vdd-0.06-0.05}
+ 2282.14n {vdd-0.06-0.05} 2283.14n {vdd-0.06+0.05}
+ 2607.66n {vdd-0.06+0.05} 2608.66n {vdd-0.06+0.06}
+ 2933.18n {vdd-0.06+0.06} 2934.18n {vdd-0.06-0.06}
+ 3258.70n {vdd-0.06-0.06} 3259.70n {vdd-0.06}
+ 3909.74n {vdd-0.06} 3910.74n {vdd-0.06+0.06}
+ 4235.26n {vdd-0.06+0.06} 4236.26n {vdd-0.06-0.06})
RX1P X1PS X1P 1k
VX1N X1NS 0 pwl(
+ 0 {vdd-0.06}
+ 654.54n {vdd-0.06} 655.54n {vdd-0.06-0.05}
+ 980.06n {vdd-0.06-0.05} 981.06n {vdd-0.06+0.05}
+ 1305.58n {vdd-0.06+0.05} 1306.58n {vdd-0.06}
+ 1956.62n {vdd-0.06} 1957.62n {vdd-0.06+0.05}
+ 2282.14n {vdd-0.06+0.05} 2283.14n {vdd-0.06-0.05}
+ 2607.66n {vdd-0.06-0.05} 2608.66n {vdd-0.06-0.06}
+ 2933.18n {vdd-0.06-0.06} 2934.18n {vdd-0.06+0.06}
+ 3258.70n {vdd-0.06+0.06} 3259.70n {vdd-0.06}
+ 3909.74n {vdd-0.06} 3910.74n {vdd-0.06-0.06}
+ 4235.26n {vdd-0.06-0.06} 4236.26n {vdd-0.06+0.06})
RX1N X1NS X1N 1k
VX2P X2PS 0 pwl(
+ 0 {vdd-0.075}
+ 1305.58n {vdd-0.075} 1306.58n {vdd-0.075+0.05}
+ 1631.10n {vdd-0.075+0.05} 1632.10n {vdd-0.075-0.05}
+ 1956.62n {vdd-0.075-0.05} 1957.62n {vdd-0.075+0.0212855}
+ 2282.14n {vdd-0.075+0.0212855} 2283.14n {vdd-0.075-0.0212855}
+ 2607.66n {vdd-0.075-0.0212855} 2608.66n {vdd-0.075-0.0223035}
+ 2933.18n {vdd-0.075-0.0223035} 2934.18n {vdd-0.075+0.0223035}
+ 3258.70n {vdd-0.075+0.0223035} 3259.70n {vdd-0.075}
+ 3584.22n {vdd-0.075} 3585.22n {vdd-0.075-0.001643}
+ 3909.74n {vdd-0.075-0.001643} 3910.74n {vdd-0.075+0.075}
+ 4235.26n {vdd-0.075+0.075} 4236.26n {vdd-0.075-0.075})
RX2P X2PS X2P 1k
VX2N X2NS 0 pwl(
+ 0 {vdd-0.075}
+ 1305.58n {vdd-0.075} 1306.58n {vdd-0.075-0.05}
+ 1631.10n {vdd-0.075-0.05} 1632.10n {vdd-0.075+0.05}
+ 1956.62n {vdd-0.075+0.05} 1957.62n {vdd-0.075-0.0212855}
+ 2282.14n {vdd-0.075-0.0212855} 2283.14n {vdd-0.075+0.0212855}
+ 2607.66n {vdd-0.075+0.0212855} 2608.66n {vdd-0.075+0.0223035}
+ 2933.18n {vdd-0.075+0.0223035} 2934.18n {vdd-0.075-0.0223035}
+ 3258.70n {vdd-0.075-0.0223035} 3259.70n {vdd-0.075}
+ 3584.22n {vdd-0.075} 3585.22n {vdd-0.075+0.001643}
+ 3909.74n {vdd-0.075+0.001643} 3910.74n {vdd-0.075-0.075}
+ 4235.26n {vdd-0.075-0.075} 4236.26n {vdd-0.075+0.075})
RX2N X2NS X2N 1k

* place the summing network and the comparator
XSUM INP INN X1P X1N X2P X2N SUMP SUMN VREFP P1 P1B P1D P1DB T1 T1B R1A R1AB VDD 0 sumnet
XCMP SUMP SUMN R1A D DB DOUT VDDC 0 comparator

* load the DAC switch gates and the bitstream pin
CD D 0 150f
CDB DB 0 150f
CDOUT DOUT 0 100f

* start the output latch in a known state
.ic v(xcmp.q)=0 v(xcmp.qb)={vdd}

* resolve a 1 mV sum on the reference's common mode, and give the floating plates a DC path
.options method=gear reltol=1e-4 rshunt=1e12 num_threads=1
.save v(sump) v(sumn) v(r1a) v(d) v(db) v(dout) v(vdd) i(vddc)

.control
tran 0.1n 4727.28n 0 0.5n

* set up the cycle table
* R1A rises at start + 163 ns in every cycle, as set by the pulse sources above.
let period = 325.52e-9
let start = 5e-9
let ncycles = 14
compose expect values 1 0 1 0 1 0 1 0 1 0 1 0 1 0
compose small values 0 0 0 0 0 0 0 0 1 1 1 0 0 0
meas tran vsup find v(vdd) at=1n
let vh = vsup/2
let vhigh = 0.9*vsup
let vlow = 0.1*vsup
let step = vector(ncycles)
let errors = 0
let failed = 0
let decide = 0

* check every decision and its hold through the next cycle
let n = 0
while n < ncycles
  let tck = start + n*period + 163e-9
  let tbefore = tck - 10e-9
  let tfall = -1
  meas tran tfall when v(r1a)=$&vh fall=1 td=$&tck
  if tfall < tck
    echo "cycle $&n: R1A fall not found"
    let failed = failed + 1
    let tfall = tck + 10e-9
  end
  let tsettled = tfall - 1e-9
  let thold = tfall + 0.5e-9
  let tnext = tck + period
  let vpbefore = -99
  let vnbefore = -99
  let vpafter = -99
  let vnafter = -99
  let dmin = -99
  let dmax = -99
  let dbmin = -99
  let dbmax = -99
  let bitlevel = -99
  meas tran vpbefore find v(sump) at=$&tbefore
  meas tran vnbefore find v(sumn) at=$&tbefore
  meas tran vpafter find v(sump) at=$&tsettled
  meas tran vnafter find v(sumn) at=$&tsettled
  meas tran dmin min v(d) from=$&thold to=$&tnext
  meas tran dmax max v(d) from=$&thold to=$&tnext
  meas tran dbmin min v(db) from=$&thold to=$&tnext
  meas tran dbmax max v(db) from=$&thold to=$&tnext
  meas tran bitlevel find v(dout) at=$&tnext
  if vpbefore < -9 | vnbefore < -9 | vpafter < -9 | vnafter < -9 | dmin < -9 | dmax < -9 | dbmin < -9 | dbmax < -9 | bitlevel < -9
    echo "cycle $&n: a measurement found no value"
    let failed = failed + 1
  end
  let stepnow = (vpafter - vnafter) - (vpbefore - vnbefore)
  let step[n] = stepnow
  let decision = -1
  if dmin > vhigh & dbmax < vlow & bitlevel > vhigh
    let decision = 1
  end
  if dmax < vlow & dbmin > vhigh & bitlevel < vlow
    let decision = 0
  end
  if decision ne expect[n]
    let errors = errors + 1
  end
  if small[n] > 0
    let tcross = -1
    meas tran tcross when v(d)=$&vh cross=1 td=$&tck
    if tcross < tck | tcross > tfall
      echo "cycle $&n: D did not settle while R1A was high"
      let failed = failed + 1
      let tcross = tfall
    end
    if tcross - tck > decide
      let decide = tcross - tck
    end
  end
  let expected = expect[n]
  let stepmv = stepnow*1e3
  echo "cycle $&n: sum $&stepmv mV, decision $&decision, expected $&expected"
  let n = n + 1
end

* check that D and DB never sit on the same side after the first decision
let tfirst = start + 163e-9 + 3e-9
let total = v(d) + v(db)
let early = time lt tfirst
let checked = total*(1 - early) + vsup*early
let lowest = vecmin(checked)
let highest = vecmax(checked)
echo "D plus DB stays between $&lowest and $&highest V"
if lowest < 0.5*vsup | highest > 1.5*vsup
  echo "D and DB overlap"
  let failed = failed + 1
end

* compare the contributions per volt of differential signal
let gain_u = (step[0] - step[1])/0.8
let gain_x1 = (step[2] - step[3])/0.2
let gain_x2 = (step[4] - step[5])/0.2
let ratio_x1 = gain_x1/gain_u
let ratio_x2 = gain_x2/gain_u

* average the comparator power after the first cycle
let tfrom = start + period
let tto = start + ncycles*period
let iavg = 99
meas tran iavg avg i(vddc) from=$&tfrom to=$&tto
if iavg > 98
  echo "supply current not measured"
  let failed = failed + 1
end
let power_uw = -iavg*vsup*1e6
let decide_ns = decide*1e9
let errors = errors + failed

echo "errors = $&errors"
echo "ratio_x1 = $&ratio_x1"
echo "ratio_x2 = $&ratio_x2"
echo "decide_ns = $&decide_ns"
echo "power_uw = $&power_uw"

* report the CPU time of this ngspice process
echo "import os" > cpu_probe.py
echo "def stat(p): return open('/proc/%d/stat' % p).read().split()" >> cpu_probe.py
echo "s = stat(os.getppid())" >> cpu_probe.py
echo "s = s if s[1] == '(ngspice)' else stat(int(s[3]))" >> cpu_probe.py
echo "print('cpu_s = %.2f' % ((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK')) if s[1] == '(ngspice)' else 'cpu_s = nan', flush=True)" >> cpu_probe.py
shell python3 cpu_probe.py
.endc

.end
