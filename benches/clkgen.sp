* Clock generator testbench

* ramp the supply and drive the clock
* The clock starts once the 2 us supply ramp is over, as in the modulator benches.
.param period=325.52n
.param cycles=10
Vsupply VDD 0 PWL(0 0 2u {vdd})
Vclock clock_source 0 PULSE(0 {vdd} 2.05u 1n 1n {period/2-1n} {period})
Rclock clock_source CLK 100
CCLK CLK 0 0.2p

X1 CLK P1 P1B P1D P1DB P2 P2B P2D P2DB R1A R1AB T1 T1B RST1B E1 E1B R2 RST2B E2 E2B HOLD HOLDB DMP1B
+ DMP2B VDD 0 clkgen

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
CDMP1B DMP1B 0 20f
CDMP2B DMP2B 0 20f

.options num_threads=1

.control
save v(vdd) v(clk) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(r1a) v(r1ab) v(t1) v(t1b)
+ v(rst1b) v(e1) v(e1b) v(r2) v(rst2b) v(e2) v(e2b) v(hold) v(holdb) v(dmp1b) v(dmp2b) i(vsupply)
let period = 325.52e-9
let cycles = 10
let t_stop = 2.05e-6 + cycles*period
echo "clkgen: running $&cycles cycles"
tran 0.1n $&t_stop 0 0.2n
echo "clkgen: measuring"

* take thresholds from the settled supply
let t_settled = t_stop - period
meas tran vfinal find v(vdd) at=$&t_settled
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
let first_cycle = 0
let k = 1
while k le cycles
  let edge = -1
  meas tran edge when v(clk)=$&vh rise=$&k
  if edge gt t90 and edge le thold + 5e-9
    let hold_cycles = hold_cycles + 1
  end
  if edge le thold + 5e-9
    let first_cycle = k
  end
  let k = k + 1
end
if t90 lt 0 or thold lt 0
  echo "error: supply or hold edge not found"
  let failed = failed + 1
end
let hold_end_ns = thold*1e9

* check that HOLD follows the supply from half a volt and stays low after the hold
let t_awake = -1
meas tran t_awake when v(vdd)=0.5 rise=1
let t_hold_end = thold - 1e-9
let t_after = thold + 5e-9
let hold_lag = v(vdd) - v(hold)
meas tran hold_lag_max max hold_lag from=$&t_awake to=$&t_hold_end
meas tran holdb_max max v(holdb) from=$&t_awake to=$&t_hold_end
meas tran hold_after_max max v(hold) from=$&t_after to=$&t_stop
if hold_after_max gt v10
  echo "error: HOLD rises again after the hold"
  let failed = failed + 1
end

* check that both resets stay asserted and both enables stay off during the hold (sum of the four)
let hold_leak = v(rst1b) + v(rst2b) + v(e1) + v(e2)
meas tran hold_outputs_max_v max hold_leak from=1u to=$&t_hold_end

* find the edge order at both phase ends in every cycle after the hold
let order_p2_ns = 1e3
let order_p1_ns = 1e3
let p1d_lag_ns = 0
let p2d_lag_ns = 0
let e1_after_p2d_ns = 1e3
let p1_after_e1_ns = 1e3
let e2_after_p1d_ns = 1e3
let p2_after_e2_ns = 1e3
let gap21_ns = 1e3
let gap12_ns = 1e3
let dmp1_overlap_min_ns = 1e3
let dmp1_overlap_max_ns = -1e3
let dmp2_overlap_min_ns = 1e3
let dmp2_overlap_max_ns = -1e3
let checked_cycles = 0
let k = first_cycle
while k le cycles - 1
  let t_p1_start = 2.05e-6 + (k - 1)*period - 2e-9
  let t_fall = t_p1_start + period/2
  let t_rise = t_p1_start + period

  * measure the end of p2 and the start of p1
  foreach event a_p2 a_p2d a_p2db a_e1 a_e1b a_p1 a_p1d
    let $event = -1
  end
  meas tran a_p2 when v(p2)=$&vh fall=1 td=$&t_rise
  meas tran a_p2d when v(p2d)=$&vh fall=1 td=$&t_rise
  meas tran a_p2db when v(p2db)=$&vh rise=1 td=$&t_rise
  meas tran a_e1 when v(e1)=$&vh fall=1 td=$&t_rise
  meas tran a_e1b when v(e1b)=$&vh rise=1 td=$&t_rise
  meas tran a_p1 when v(p1)=$&vh rise=1 td=$&t_rise
  meas tran a_p1d when v(p1d)=$&vh rise=1 td=$&t_rise

  * measure the end of p1 and the start of p2
  foreach event b_p1 b_p1d b_p1db b_e2 b_e2b b_p2 b_p2d
    let $event = -1
  end
  meas tran b_p1 when v(p1)=$&vh fall=1 td=$&t_fall
  meas tran b_p1d when v(p1d)=$&vh fall=1 td=$&t_fall
  meas tran b_p1db when v(p1db)=$&vh rise=1 td=$&t_fall
  meas tran b_e2 when v(e2)=$&vh fall=1 td=$&t_fall
  meas tran b_e2b when v(e2b)=$&vh rise=1 td=$&t_fall
  meas tran b_p2 when v(p2)=$&vh rise=1 td=$&t_fall
  meas tran b_p2d when v(p2d)=$&vh rise=1 td=$&t_fall

  * measure the hand-over from dump to enable
  foreach event c_e1b c_dmp1 c_e2b c_dmp2
    let $event = -1
  end
  meas tran c_e1b when v(e1b)=$&vh fall=1 td=$&t_fall
  meas tran c_dmp1 when v(dmp1b)=$&vh rise=1 td=$&t_fall
  meas tran c_e2b when v(e2b)=$&vh fall=1 td=$&t_p1_start
  meas tran c_dmp2 when v(dmp2b)=$&vh rise=1 td=$&t_p1_start

  foreach event a_p2 a_p2d a_p2db a_e1 a_e1b a_p1 a_p1d b_p1 b_p1d b_p1db b_e2 b_e2b b_p2 b_p2d c_e1b c_dmp1 c_e2b c_dmp2
    if $event lt 0
      echo "error: $event not found in cycle $&k"
      let failed = failed + 1
    end
  end

  * keep the worst case of every margin
  let late = a_p2d
  if a_p2db gt late
    let late = a_p2db
  end
  let early = a_e1
  if a_e1b lt early
    let early = a_e1b
  end
  let margin = (early - late)*1e9
  if margin lt e1_after_p2d_ns
    let e1_after_p2d_ns = margin
  end
  let late = a_e1
  if a_e1b gt late
    let late = a_e1b
  end
  let early = a_p1
  if a_p1d lt early
    let early = a_p1d
  end
  let margin = (early - late)*1e9
  if margin lt p1_after_e1_ns
    let p1_after_e1_ns = margin
  end
  let late = b_p1d
  if b_p1db gt late
    let late = b_p1db
  end
  let early = b_e2
  if b_e2b lt early
    let early = b_e2b
  end
  let margin = (early - late)*1e9
  if margin lt e2_after_p1d_ns
    let e2_after_p1d_ns = margin
  end
  let late = b_e2
  if b_e2b gt late
    let late = b_e2b
  end
  let early = b_p2
  if b_p2d lt early
    let early = b_p2d
  end
  let margin = (early - late)*1e9
  if margin lt p2_after_e2_ns
    let p2_after_e2_ns = margin
  end
  let margin = (a_p2d - a_p2)*1e9
  if margin lt order_p2_ns
    let order_p2_ns = margin
  end
  let margin = (b_p1d - b_p1)*1e9
  if margin lt order_p1_ns
    let order_p1_ns = margin
  end
  let margin = (b_p1d - b_p1)*1e9
  if margin gt p1d_lag_ns
    let p1d_lag_ns = margin
  end
  let margin = (a_p2d - a_p2)*1e9
  if margin gt p2d_lag_ns
    let p2d_lag_ns = margin
  end
  let margin = (a_p1 - a_p2)*1e9
  if margin lt gap21_ns
    let gap21_ns = margin
  end
  let margin = (b_p2 - b_p1)*1e9
  if margin lt gap12_ns
    let gap12_ns = margin
  end
  let margin = (c_dmp1 - c_e1b)*1e9
  if margin lt dmp1_overlap_min_ns
    let dmp1_overlap_min_ns = margin
  end
  if margin gt dmp1_overlap_max_ns
    let dmp1_overlap_max_ns = margin
  end
  let margin = (c_dmp2 - c_e2b)*1e9
  if margin lt dmp2_overlap_min_ns
    let dmp2_overlap_min_ns = margin
  end
  if margin gt dmp2_overlap_max_ns
    let dmp2_overlap_max_ns = margin
  end
  let checked_cycles = checked_cycles + 1
  let k = k + 1
end
if checked_cycles lt 3
  echo "error: fewer than three cycles after the hold"
  let failed = failed + 1
end

* find widths in the last full cycle
let ta = (cycles - 3)*period
foreach event t_p1_rise t_p1_fall t_p2_rise t_p2_fall t_r1a_rise t_r1a_fall t_rst1_fall t_rst1_rise t_e1_rise t_e1_fall t_r2_rise t_r2_fall t_rst2_fall t_rst2_rise t_e2_rise t_e2_fall t_t1_rise t_t1_fall t_dmp1_fall t_dmp2_fall
  let $event = -1
end
meas tran t_p1_rise when v(p1)=$&vh rise=1 td=$&ta
meas tran t_p1_fall when v(p1)=$&vh fall=1 td=$&t_p1_rise
meas tran t_p2_rise when v(p2)=$&vh rise=1 td=$&t_p1_rise
meas tran t_p2_fall when v(p2)=$&vh fall=1 td=$&t_p2_rise
meas tran t_r2_rise when v(r2)=$&vh rise=1 td=$&ta
meas tran t_r2_fall when v(r2)=$&vh fall=1 td=$&t_r2_rise
meas tran t_rst2_fall when v(rst2b)=$&vh fall=1 td=$&ta
meas tran t_rst2_rise when v(rst2b)=$&vh rise=1 td=$&t_rst2_fall
meas tran t_e2_rise when v(e2)=$&vh rise=1 td=$&t_p1_rise
meas tran t_e2_fall when v(e2)=$&vh fall=1 td=$&t_e2_rise
meas tran t_dmp2_fall when v(dmp2b)=$&vh fall=1 td=$&ta
meas tran t_r1a_rise when v(r1a)=$&vh rise=1 td=$&t_p1_rise
meas tran t_r1a_fall when v(r1a)=$&vh fall=1 td=$&t_r1a_rise
meas tran t_rst1_fall when v(rst1b)=$&vh fall=1 td=$&t_p1_rise
meas tran t_rst1_rise when v(rst1b)=$&vh rise=1 td=$&t_rst1_fall
meas tran t_e1_rise when v(e1)=$&vh rise=1 td=$&t_p2_rise
meas tran t_e1_fall when v(e1)=$&vh fall=1 td=$&t_e1_rise
meas tran t_dmp1_fall when v(dmp1b)=$&vh fall=1 td=$&t_p2_rise
meas tran t_t1_rise when v(t1)=$&vh rise=1 td=$&t_p2_rise
meas tran t_t1_fall when v(t1)=$&vh fall=1 td=$&t_t1_rise
foreach event t_p1_rise t_p1_fall t_p2_rise t_p2_fall t_r1a_rise t_r1a_fall t_rst1_fall t_rst1_rise t_e1_rise t_e1_fall t_r2_rise t_r2_fall t_rst2_fall t_rst2_rise t_e2_rise t_e2_fall t_t1_rise t_t1_fall t_dmp1_fall t_dmp2_fall
  if $event lt 0
    echo "error: $event not found"
    let failed = failed + 1
  end
end

* compute widths and offsets in ns
let p1_ns = (t_p1_fall - t_p1_rise)*1e9
let p2_ns = (t_p2_fall - t_p2_rise)*1e9
let r1a_ns = (t_r1a_fall - t_r1a_rise)*1e9
let r1b_ns = (t_rst1_rise - t_r1a_fall)*1e9
let r1_ns = (t_rst1_rise - t_rst1_fall)*1e9
let e1_ns = (t_e1_fall - t_e1_rise)*1e9
let r2_ns = (t_r2_fall - t_r2_rise)*1e9
let rst2_ns = (t_rst2_rise - t_rst2_fall)*1e9
let e2_ns = (t_e2_fall - t_e2_rise)*1e9
let e1_after_rst1b_ns = (t_e1_rise - t_rst1_rise)*1e9
let e2_after_rst2b_ns = (t_e2_rise - t_rst2_rise)*1e9
let dmp1_after_r1a_ns = (t_dmp1_fall - t_r1a_fall)*1e9
let dmp2_before_e2_ns = (t_e2_rise - t_dmp2_fall)*1e9
let t1_after_r1a_ns = (t_t1_rise - t_r1a_fall)*1e9
let t1_lag_ns = (t_t1_fall - t_p2_fall)*1e9

* find the slowest 10 to 90 % edge over every output
let edge_max_ns = 0
foreach node p1 p1b p1d p1db p2 p2b p2d p2db r1a r1ab t1 t1b rst1b e1 e1b r2 rst2b e2 e2b dmp1b dmp2b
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
let t_end = cycles*period
let t_start = (cycles - 4)*period
meas tran power_avg avg power from=$&t_start to=$&t_end
let power_uw = power_avg*1e6

* flag every limit that is missed
if order_p2_ns le 0 or order_p1_ns le 0
  echo "error: a delayed phase falls before its phase"
  let failed = failed + 1
end
if e1_after_p2d_ns lt 0.5 or p1_after_e1_ns lt 0.5 or e2_after_p1d_ns lt 0.5 or p2_after_e2_ns lt 0.5
  echo "error: an enable edge margin is below 0.5 ns"
  let failed = failed + 1
end
if gap21_ns lt 2 or gap12_ns lt 2
  echo "error: a phase gap is below 2 ns"
  let failed = failed + 1
end
if dmp1_overlap_min_ns lt 0 or dmp2_overlap_min_ns lt 0
  echo "error: a dump switch opens before its enable closes"
  let failed = failed + 1
end

* report the figures
echo "hold_cycles = $&hold_cycles"
echo "hold_end_ns = $&hold_end_ns"
echo "hold_lag_max_v = $&hold_lag_max"
echo "holdb_max_v = $&holdb_max"
echo "hold_after_max_v = $&hold_after_max"
echo "hold_outputs_max_v = $&hold_outputs_max_v"
echo "checked_cycles = $&checked_cycles"
echo "order_p2_ns = $&order_p2_ns"
echo "order_p1_ns = $&order_p1_ns"
echo "p1d_lag_ns = $&p1d_lag_ns"
echo "p2d_lag_ns = $&p2d_lag_ns"
echo "e1_after_p2d_ns = $&e1_after_p2d_ns"
echo "p1_after_e1_ns = $&p1_after_e1_ns"
echo "e2_after_p1d_ns = $&e2_after_p1d_ns"
echo "p2_after_e2_ns = $&p2_after_e2_ns"
echo "gap21_ns = $&gap21_ns"
echo "gap12_ns = $&gap12_ns"
echo "dmp1_overlap_min_ns = $&dmp1_overlap_min_ns"
echo "dmp1_overlap_max_ns = $&dmp1_overlap_max_ns"
echo "dmp2_overlap_min_ns = $&dmp2_overlap_min_ns"
echo "dmp2_overlap_max_ns = $&dmp2_overlap_max_ns"
echo "p1_ns = $&p1_ns"
echo "p2_ns = $&p2_ns"
echo "r1a_ns = $&r1a_ns"
echo "r1b_ns = $&r1b_ns"
echo "r1_ns = $&r1_ns"
echo "e1_ns = $&e1_ns"
echo "r2_ns = $&r2_ns"
echo "rst2_ns = $&rst2_ns"
echo "e2_ns = $&e2_ns"
echo "e1_after_rst1b_ns = $&e1_after_rst1b_ns"
echo "e2_after_rst2b_ns = $&e2_after_rst2b_ns"
echo "dmp1_after_r1a_ns = $&dmp1_after_r1a_ns"
echo "dmp2_before_e2_ns = $&dmp2_before_e2_ns"
echo "t1_after_r1a_ns = $&t1_after_r1a_ns"
echo "t1_lag_ns = $&t1_lag_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "edge_max_node: $edge_max_node"
echo "power_uw = $&power_uw"
echo "failed_measurements = $&failed"

* read the analysis time back through a scratch file, because rusage only prints it
rusage time > clkgen_cpu.tmp
shell 'sed -i -e "s/.* //" -e "s/^/let cpu_s=/" -e "1i *" -e "1i .control" -e "a .endc" clkgen_cpu.tmp'
source clkgen_cpu.tmp
echo "cpu_s = $&cpu_s"
if failed gt 0
  echo "clkgen: FAILED"
else
  echo "clkgen: passed"
end
.endc

* Figures of this deck on the drawn clkgen, run once at each corner with the kit's mismatch
* libraries (seed 1) and a plain header (hold in cycles, edges in ns, power in uW):
*   corner    hold  E1-P2D  P1-E1  E2-P1D  P2-E2  gap21  gap12  r1a   r1b   e1     r2    power
*   tt        2     1.21    0.97   1.12    1.63   4.88   5.38   10.5  14.8  135.1  20.4  14.8
*   ss_cold   2     1.77    1.10   1.61    2.53   7.09   8.28   13.5  19.5  126.1  23.3  11.2
*   ff_hot    2     0.90    0.83   0.86    1.22   3.61   3.92   8.7   11.5  140.8  17.7  21.0

.end
