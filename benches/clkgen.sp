* Clock generator testbench

* ramp the supply and drive the clock
* The clock starts 10 ns late, so 90 % of VDD (1.8 us) falls midway between two rising edges.
.param period=325.52n
Vsupply VDD 0 PWL(0 0 2u {vdd})
Vclock clock_source 0 PULSE(0 {vdd} 10n 1n 1n {period/2-1n} {period})
Rclock clock_source CLK 100

X1 CLK P1 P1B P1D P1DB P2 P2B P2D P2DB R1A R1AB T1 T1B RST1B E1 E1B R2 RST2B E2 E2B HOLD HOLDB VDD 0 clkgen

* load every output with its switch drivers
CP1 P1 0 200f
CP1B P1B 0 200f
CP1D P1D 0 150f
CP1DB P1DB 0 150f
CP2 P2 0 200f
CP2B P2B 0 200f
CP2D P2D 0 150f
CP2DB P2DB 0 150f
CR1A R1A 0 60f
CR1AB R1AB 0 30f
CT1 T1 0 150f
CT1B T1B 0 150f
CRST1B RST1B 0 100f
CE1 E1 0 40f
CE1B E1B 0 60f
CR2 R2 0 40f
CRST2B RST2B 0 40f
CE2 E2 0 20f
CE2B E2B 0 30f
CHOLD HOLD 0 60f
CHOLDB HOLDB 0 60f

.options num_threads=1

.control
save v(vdd) v(clk) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(r1a) v(r1ab) v(t1) v(t1b)
+ v(rst1b) v(e1) v(e1b) v(r2) v(rst2b) v(e2) v(e2b) v(hold) v(holdb) v(x1.count_reset_n) i(vsupply)
echo "clkgen: running twelve cycles"
tran 0.1n 3.90624u 0 0.2n
echo "clkgen: measuring"

* take thresholds from the settled supply
let period = 325.52e-9
meas tran vfinal find v(vdd) at=3.5u
let vh = vfinal/2
let v10 = 0.1*vfinal
let v90 = 0.9*vfinal
let failed = 0

* count CLK rising edges from 90 % VDD to the end of the hold
let t90 = -1
let thold = -1
meas tran t90 when v(vdd)=$&v90 rise=1
meas tran thold when v(hold)=$&vh fall=1
let hold_cycles = 0
let k = 1
while k le 12
  let edge = -1
  meas tran edge when v(clk)=$&vh rise=$&k
  if edge gt t90 and edge le thold + 5e-9
    let hold_cycles = hold_cycles + 1
  end
  let k = k + 1
end
if t90 lt 0 or thold lt 0
  let failed = failed + 1
end

* find where the power-on detector lets the counter go
let t_release = -1
meas tran t_release when v(x1.count_reset_n)=$&vh rise=1
if t_release lt 0
  echo "error: power-on release not found"
  let failed = failed + 1
end
let por_release_us = t_release*1e6
let por_release_pct = 100*t_release/2e-6

* check that both resets stay asserted and both enables stay off during the hold (sum of the four)
let t_hold_end = thold - 1e-9
let hold_leak = v(rst1b) + v(rst2b) + v(e1) + v(e2)
meas tran hold_outputs_max_v max hold_leak from=1u to=$&t_hold_end

* check that HOLD follows the supply during the ramp
let hold_lag = v(vdd) - v(hold)
meas tran hold_lag_max max hold_lag from=1u to=1.8u

* find edge times in the tenth cycle, after the hold
let ta = 9*period
let t_p2_fall = -1
let t_p1_rise = -1
let t_p1_fall = -1
let t_p2_rise = -1
let t_p2_fall2 = -1
let t_p1d_rise = -1
let t_p1d_fall = -1
let t_p2d_fall = -1
let t_p2d_rise = -1
let t_r2_rise = -1
let t_r2_fall = -1
let t_rst2_fall = -1
let t_rst2_rise = -1
let t_e2_rise = -1
let t_e2_fall = -1
let t_r1a_rise = -1
let t_r1a_fall = -1
let t_rst1_fall = -1
let t_rst1_rise = -1
let t_e1_fall0 = -1
let t_e1_rise = -1
let t_e1_fall = -1
let t_t1_rise = -1
let t_t1_fall = -1
meas tran t_p2_fall when v(p2)=$&vh fall=1 td=$&ta
meas tran t_p1_rise when v(p1)=$&vh rise=1 td=$&ta
meas tran t_p1_fall when v(p1)=$&vh fall=1 td=$&ta
meas tran t_p2_rise when v(p2)=$&vh rise=1 td=$&ta
meas tran t_p2_fall2 when v(p2)=$&vh fall=2 td=$&ta
meas tran t_p1d_rise when v(p1d)=$&vh rise=1 td=$&ta
meas tran t_p1d_fall when v(p1d)=$&vh fall=1 td=$&ta
meas tran t_p2d_fall when v(p2d)=$&vh fall=1 td=$&ta
meas tran t_p2d_rise when v(p2d)=$&vh rise=1 td=$&ta
meas tran t_r2_rise when v(r2)=$&vh rise=1 td=$&ta
meas tran t_r2_fall when v(r2)=$&vh fall=1 td=$&ta
meas tran t_rst2_fall when v(rst2b)=$&vh fall=1 td=$&ta
meas tran t_rst2_rise when v(rst2b)=$&vh rise=1 td=$&ta
meas tran t_e2_rise when v(e2)=$&vh rise=1 td=$&ta
meas tran t_e2_fall when v(e2)=$&vh fall=1 td=$&ta
meas tran t_r1a_rise when v(r1a)=$&vh rise=1 td=$&ta
meas tran t_r1a_fall when v(r1a)=$&vh fall=1 td=$&ta
meas tran t_rst1_fall when v(rst1b)=$&vh fall=1 td=$&ta
meas tran t_rst1_rise when v(rst1b)=$&vh rise=1 td=$&ta
meas tran t_e1_fall0 when v(e1)=$&vh fall=1 td=$&ta
meas tran t_e1_rise when v(e1)=$&vh rise=1 td=$&ta
meas tran t_e1_fall when v(e1)=$&vh fall=2 td=$&ta
meas tran t_t1_rise when v(t1)=$&vh rise=1 td=$&ta
meas tran t_t1_fall when v(t1)=$&vh fall=2 td=$&ta
foreach event t_p2_fall t_p1_rise t_p1_fall t_p2_rise t_p2_fall2 t_p1d_rise t_p1d_fall t_p2d_fall t_p2d_rise t_r2_rise t_r2_fall t_rst2_fall t_rst2_rise t_e2_rise t_e2_fall t_r1a_rise t_r1a_fall t_rst1_fall t_rst1_rise t_e1_fall0 t_e1_rise t_e1_fall t_t1_rise t_t1_fall
  if $event lt 0
    echo "error: $event not found"
    let failed = failed + 1
  end
end

* compute widths and gaps in ns
let p1_ns = (t_p1_fall - t_p1_rise)*1e9
let p2_ns = (t_p2_fall2 - t_p2_rise)*1e9
let gap12_ns = (t_p2_rise - t_p1_fall)*1e9
let gap21_ns = (t_p1_rise - t_p2_fall)*1e9
let gap_d12_ns = (t_p2d_rise - t_p1d_fall)*1e9
let gap_d21_ns = (t_p1d_rise - t_p2d_fall)*1e9
let gap_d_ns = gap_d12_ns
if gap_d21_ns lt gap_d_ns
  let gap_d_ns = gap_d21_ns
end
let p1d_lag_ns = (t_p1d_fall - t_p1_fall)*1e9
let p2d_lag_ns = (t_p2d_fall - t_p2_fall)*1e9
let r2_ns = (t_r2_fall - t_r2_rise)*1e9
let rst2_ns = (t_rst2_rise - t_rst2_fall)*1e9
let e2_ns = (t_e2_fall - t_e2_rise)*1e9
let e2_after_rst2b_ns = (t_e2_rise - t_rst2_rise)*1e9
let e2_lead_ns = (t_p1_fall - t_e2_fall)*1e9
let r1a_ns = (t_r1a_fall - t_r1a_rise)*1e9
let r1_ns = (t_rst1_rise - t_rst1_fall)*1e9
let e1_ns = (t_e1_fall - t_e1_rise)*1e9
let e1_after_rst1b_ns = (t_e1_rise - t_rst1_rise)*1e9
let e1_lead_ns = (t_p2_fall - t_e1_fall0)*1e9
let t1_after_r1a_ns = (t_t1_rise - t_r1a_fall)*1e9
let t1_lag_ns = (t_t1_fall - t_p2_fall2)*1e9
let r1a_start_ns = (t_r1a_rise - t_p2_rise)*1e9
let rst1_start_ns = (t_rst1_fall - t_p2_rise)*1e9
let r2_start_ns = (t_r2_rise - t_p1_rise)*1e9

* find the slowest 10 to 90 % edge over every output
let edge_max_ns = 0
foreach node p1 p1b p1d p1db p2 p2b p2d p2db r1a r1ab t1 t1b rst1b e1 e1b r2 rst2b e2 e2b
  let t_low = -1
  let t_high = -1
  meas tran t_low when v($node)=$&v10 rise=1 td=$&ta
  meas tran t_high when v($node)=$&v90 rise=1 td=$&ta
  let rise_ns = (t_high - t_low)*1e9
  let t_low = -1
  let t_high = -1
  meas tran t_high when v($node)=$&v90 fall=1 td=$&ta
  meas tran t_low when v($node)=$&v10 fall=1 td=$&ta
  let fall_ns = (t_low - t_high)*1e9
  if rise_ns le 0 or fall_ns le 0
    echo "error: edges of $node not found"
    let failed = failed + 1
  end
  if rise_ns gt edge_max_ns
    let edge_max_ns = rise_ns
    set edge_max_node = $node
  end
  if fall_ns gt edge_max_ns
    let edge_max_ns = fall_ns
    set edge_max_node = $node
  end
end

* average the supply power over the last four cycles
let power = -v(vdd)*i(vsupply)
let t_end = 12*period
let t_start = 8*period
meas tran power_avg avg power from=$&t_start to=$&t_end
let power_uw = power_avg*1e6

* report the figures
echo "hold_cycles = $&hold_cycles"
echo "hold_lag_max_v = $&hold_lag_max"
echo "hold_outputs_max_v = $&hold_outputs_max_v"
echo "por_release_us = $&por_release_us"
echo "por_release_pct = $&por_release_pct"
echo "p1_ns = $&p1_ns"
echo "p2_ns = $&p2_ns"
echo "gap12_ns = $&gap12_ns"
echo "gap21_ns = $&gap21_ns"
echo "gap_d12_ns = $&gap_d12_ns"
echo "gap_d21_ns = $&gap_d21_ns"
echo "gap_d_ns = $&gap_d_ns"
echo "p1d_lag_ns = $&p1d_lag_ns"
echo "p2d_lag_ns = $&p2d_lag_ns"
echo "r1a_ns = $&r1a_ns"
echo "r1_ns = $&r1_ns"
echo "r2_ns = $&r2_ns"
echo "rst2_ns = $&rst2_ns"
echo "e1_ns = $&e1_ns"
echo "e2_ns = $&e2_ns"
echo "e1_after_rst1b_ns = $&e1_after_rst1b_ns"
echo "e2_after_rst2b_ns = $&e2_after_rst2b_ns"
echo "e1_lead_ns = $&e1_lead_ns"
echo "e2_lead_ns = $&e2_lead_ns"
echo "t1_after_r1a_ns = $&t1_after_r1a_ns"
echo "t1_lag_ns = $&t1_lag_ns"
echo "r1a_start_ns = $&r1a_start_ns"
echo "rst1_start_ns = $&rst1_start_ns"
echo "r2_start_ns = $&r2_start_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "edge_max_node: $edge_max_node"
echo "power_uw = $&power_uw"
echo "failed_measurements = $&failed"

* read the analysis time back through a scratch file, because rusage only prints it
rusage time > clkgen_cpu.tmp
shell 'sed -i -e "s/.* //" -e "s/^/let cpu_s=/" -e "1i *" -e "1i .control" -e "a .endc" clkgen_cpu.tmp'
source clkgen_cpu.tmp
echo "cpu_s = $&cpu_s"
.endc

* Measured results, xschem netlist, twelve cycles
* figure                      tt   ss_cold    ff_hot
* hold_cycles                  2         2         2
* por_release_us            1.72      1.86      1.70
* p1_ns                   158.84    157.75    159.44
* p2_ns                   158.87    157.91    159.42
* gap12_ns                  3.85      4.88      3.31
* gap21_ns                  3.96      4.99      3.36
* gap_d_ns                  2.94      4.04      2.38
* p1d_lag_ns                2.31      2.53      2.17
* p2d_lag_ns                2.37      2.59      2.20
* r1a_ns                   10.09     10.89      9.54
* r1_ns                    24.83     26.45     23.69
* r2_ns                    19.36     20.48     18.52
* e1_ns                   132.53    129.27    134.54
* e2_ns                   138.25    135.76    139.96
* e1_after_rst1b_ns         0.39      0.68      0.28
* e2_after_rst2b_ns         0.28      0.44      0.17
* e1_lead_ns                1.34      1.85      1.04
* e2_lead_ns                1.40      1.80      1.14
* t1_after_r1a_ns           1.22      1.38      1.10
* edge_max_ns               1.23      1.82      0.89
* power_uw                 12.93     10.00     17.46
* cpu_s                    114.6     112.7     130.4

* The two-cycle hold holds at these three corners only. Mixed corners (for example tt with
* wcs passives, or tt at 1.08 V) move the power-on release between 1.1 and 2.2 us.
.end
