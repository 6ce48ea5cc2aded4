decide: both samplers and the comparator at four vout levels, 9 mV steps

.param l0=0.2 l1=0.5 l2=0.8 l3=1.2
.param s0=9m s1=9m s2=9m s3=9m

* supply and clocks
vsup sup 0 {vdd}
rsup sup vstore 10
vclk clk_src 0 pulse(0 {vdd} 0 5n 5n 495n 1u)
rclk clk_src clk 100
vnow now_src 0 pulse({vdd} 0 1000n 5n 5n 495n 1u)
rnow now_src trk_now 100

* hold_best tracks from the decision to the falling edge, as sample_best does after a rise
xbest_and done ready 0 0 vstore vstore best_src sky130_fd_sc_hd__and2_1
rbest best_src trk_best 100

* vout through the rectifier's output resistance onto 2 pF and the 100 kohm load.
* rout is the load line of build/netlist/rectifier.spice at tt, -15 dBm, code 8: 0.622 V
* into 100 kohm and 1.356 V into 10 Mohm after 12 us, still rising, so 118 kohm or more.
.param rout=120k rload=100k gain={(rout+rload)/rload}

* each level takes two clocks: hold_now holds it at 1 us, hold_best at 1.5 us, the step
* comes at 1.6 us and the comparison at 2 us after the level's start
vsrc src 0 pwl(0 {gain*l0} 1600n {gain*l0} 1605n {gain*(l0+s0)}
+ 2100n {gain*(l0+s0)} 2105n {gain*l1} 3600n {gain*l1} 3605n {gain*(l1+s1)}
+ 4100n {gain*(l1+s1)} 4105n {gain*l2} 5600n {gain*l2} 5605n {gain*(l2+s2)}
+ 6100n {gain*(l2+s2)} 6105n {gain*l3} 7600n {gain*l3} 7605n {gain*(l3+s3)})
rsrc src vout {rout}
cout vout 0 2p
rload vout 0 {rload}

* the jumps between levels are forced through a bench switch right after each comparison,
* because through rout alone they would still be settling a clock later. Every sampler dip
* that the next comparison sees comes after the switch opens and is left to rout.
vpreset preset 0 pwl(0 {l0} 2090n {l0} 2095n {l1} 4090n {l1} 4095n {l2} 6090n {l2} 6095n {l3})
vforce force 0 pwl(0 0 2100n 0 2101n 1 2180n 1 2181n 0 4100n 0 4101n 1 4180n 1 4181n 0
+ 6100n 0 6101n 1 6180n 1 6181n 0)
sforce preset vout force 0 force_switch
.model force_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12

xbest vout trk_best inn vstore 0 sample_hold
xnow vout trk_now inp vstore 0 sample_hold
xcmp inp inn clk up done ready vstore 0 comparator

* logic inputs as in the search logic
xload1 up done 0 0 vstore vstore load1 sky130_fd_sc_hd__nand2_1
xload2 0 ready 0 0 vstore vstore load2 sky130_fd_sc_hd__nand2b_1

* tick forces steps of tens of ps from the firing until done, because the latch
* regenerates in tens of ps and longer steps leave it ringing at its balance point
btick 0 tick i = u(0.9 - v(xcmp.fb)) * u(0.9 - v(done)) * sin(12.566e9*time) * 1m
ctick tick 0 1p
rtick tick 0 1k

* tick2 keeps steps near 0.2 ns for 22 ns after each clock edge and 11 ns after done rises,
* where the samplers hold, switch their halves and reconnect; at a 1 ns step the charge on
* the floating halves moved the offset at ff_hot by up to 3.6 mV referred to vout
bclk_copy clk_copy 0 v = v(clk)
rclk_lag clk_copy clk_lag 10k
cclk_lag clk_lag 0 1p
bdone_copy done_copy 0 v = v(done)
rdone_lag done_copy done_lag 5k
cdone_lag done_lag 0 1p
btick2 0 tick2 i = (u(0.9 - v(clk)) * u(v(clk_lag) - 0.2) + u(v(clk) - 0.9) * u(v(clk) - v(clk_lag) - 0.2)
+ + u(v(done) - 0.9) * u(v(done) - v(done_lag) - 0.2)) * sin(1.5708e9*time) * 1m
ctick2 tick2 0 1p
rtick2 tick2 0 1k

* sharing errors of a few tenths of a mV matter here
.option reltol=1e-4

.control
save v(up) v(done) v(xcmp.fb) v(vstore) v(inp) v(inn)
* results are kept in variables, because every tran starts a new plot
set worst = 0
set wrong = 0
set levels = ( 0.2 0.5 0.8 1.2 )

* decision time at +9 mV and -9 mV
foreach sign 1 -1
  let step = $sign * 9m
  alterparam s0 = $&step
  alterparam s1 = $&step
  alterparam s2 = $&step
  alterparam s3 = $&step
  reset
  tran 0.1n 8.7u 0 1n
  meas tran rail find v(vstore) at=100n
  let half = rail / 2
  set half = $&half
  let expect = 0
  if $sign > 0
    let expect = 1
  end
  let worst_ns = $worst
  let wrong = $wrong
  let k = 0
  foreach level $levels
    let tfrom = k * 2u + 2000n
    let tread = tfrom + 480n
    let tlate = tfrom + 600n
    let tfire = 0
    let tdone = 0
    meas tran tfire when v(xcmp.fb)=$&half fall=1 td=$&tfrom
    meas tran tdone when v(done)=$&half rise=1 td=$&tfire
    let tbefore = tfire - 0.5n
    meas tran vneg find v(inn) at=$&tbefore
    meas tran vpos find v(inp) at=$&tbefore
    meas tran upread find v(up) at=$&tread
    meas tran doneread find v(done) at=$&tread
    meas tran uplate find v(up) at=$&tlate
    meas tran donelate find v(done) at=$&tlate
    let ns = (tdone - tfire) * 1e9
    let diff = (vpos - vneg) * 1e3
    echo "level $level step $&step: decide $&ns ns, input $&diff mV, up $&upread, done $&doneread"
    if tfire < tfrom
      echo "no firing at level $level"
      let wrong = wrong + 1
    end
    if tdone < tfire
      echo "no done at level $level"
      let wrong = wrong + 1
    end
    if doneread < half
      echo "done lost before the falling edge at level $level"
      let wrong = wrong + 1
    end
    if donelate < half
      echo "done lost within 100 ns of the falling edge at level $level"
      let wrong = wrong + 1
    end
    if (upread > half) ne expect
      echo "wrong decision at level $level step $&step"
      let wrong = wrong + 1
    end
    if (uplate > half) ne expect
      echo "up lost within 100 ns of the falling edge at level $level"
      let wrong = wrong + 1
    end
    if ns > worst_ns
      let worst_ns = ns
    end
    let k = k + 1
  end
  set worst = $&worst_ns
  set wrong = $&wrong
end
let decide_ns = $worst
if $wrong > 0
  let decide_ns = 1000
end
print decide_ns

* trip step at each level by bisection between -9 mV and +9 mV
set lo0 = -9m
set lo1 = -9m
set lo2 = -9m
set lo3 = -9m
set hi0 = 9m
set hi1 = 9m
set hi2 = 9m
set hi3 = 9m
repeat 4
  let m0 = ($lo0 + $hi0) / 2
  let m1 = ($lo1 + $hi1) / 2
  let m2 = ($lo2 + $hi2) / 2
  let m3 = ($lo3 + $hi3) / 2
  set m0 = $&m0
  set m1 = $&m1
  set m2 = $&m2
  set m3 = $&m3
  alterparam s0 = $m0
  alterparam s1 = $m1
  alterparam s2 = $m2
  alterparam s3 = $m3
  reset
  tran 0.1n 8.7u 0 1n
  meas tran up0 find v(up) at=2480n
  meas tran up1 find v(up) at=4480n
  meas tran up2 find v(up) at=6480n
  meas tran up3 find v(up) at=8480n
  if up0 > $half
    set hi0 = $m0
  else
    set lo0 = $m0
  end
  if up1 > $half
    set hi1 = $m1
  else
    set lo1 = $m1
  end
  if up2 > $half
    set hi2 = $m2
  else
    set lo2 = $m2
  end
  if up3 > $half
    set hi3 = $m3
  else
    set lo3 = $m3
  end
end
let trip = vector(4)
let trip[0] = ($lo0 + $hi0) / 2 * 1e3
let trip[1] = ($lo1 + $hi1) / 2 * 1e3
let trip[2] = ($lo2 + $hi2) / 2 * 1e3
let trip[3] = ($lo3 + $hi3) / 2 * 1e3
echo "trip steps at vout in mV: $&trip"
let offset_mean_mv = vecmax(abs(trip))
if $wrong > 0
  let offset_mean_mv = 1000
end
print offset_mean_mv
.endc
.end
