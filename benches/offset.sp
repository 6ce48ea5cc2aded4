offset: comparator trip point behind both samplers at 0.5 V common mode

.param level=1.0
.param step=0

* supply and clocks
vsup sup 0 {vdd}
rsup sup vstore 10
vclk clk_src 0 pulse({vdd} 0 300n 5n 5n 495n 1u)
rclk clk_src clk 100
vbest best_src 0 pulse({vdd} 0 300n 5n 5n 2u 4u)
rbest best_src trk_best 100
vnow now_src 0 pulse({vdd} 0 800n 5n 5n 495n 1u)
rnow now_src trk_now 100

* vout: 20 kohm onto 2 pF and the 100 kohm load, so vout is 5/6 of the source
vsrc src 0 pwl(0 {1.2*level} 400n {1.2*level} 405n {1.2*(level+step)})
rsrc src vout 20k
cout vout 0 2p
rload vout 0 100k

xbest vout trk_best inn vstore 0 sample_hold
xnow vout trk_now inp vstore 0 sample_hold
xcmp inp inn clk up done ready vstore 0 comparator

* logic inputs as in the search logic
xload1 up done 0 0 vstore vstore load1 sky130_fd_sc_hd__nand2_1
xload2 0 ready 0 0 vstore vstore load2 sky130_fd_sc_hd__nand2b_1

* tick forces steps of tens of ps while clk is high and done low, because the latch
* regenerates in tens of ps and longer steps leave it ringing at its balance point
btick 0 tick i = u(v(clk) - 0.9) * u(0.9 - v(done)) * sin(12.566e9*time) * 1m
ctick tick 0 1p
rtick tick 0 1k

.option reltol=1e-4

.control
save v(up) v(done) v(xcmp.fb) v(vstore) v(inp) v(inn)
* the bracket is in vout steps, and each run records the comparator's input difference;
* variables carry the results because every tran starts a new plot
set lo = -40m
set hi = 40m
set difflo = 0
set diffhi = 0
set uplo = 0
set uphi = 0
repeat 7
  let mid = ($lo + $hi) / 2
  set mid = $&mid
  alterparam step = $mid
  reset
  tran 0.1n 1.1u 0 1n
  meas tran rail find v(vstore) at=100n
  let half = rail / 2
  meas tran tfire when v(xcmp.fb)=$&half fall=1 td=800n
  let tbefore = tfire - 0.5n
  meas tran vneg find v(inn) at=$&tbefore
  meas tran vpos find v(inp) at=$&tbefore
  meas tran upread find v(up) at=1080n
  meas tran doneread find v(done) at=1080n
  let diff = vpos - vneg
  if doneread < half
    echo "no decision at step $mid"
  end
  if upread > half
    set hi = $mid
    set diffhi = $&diff
    set uphi = 1
  else
    set lo = $mid
    set difflo = $&diff
    set uplo = 1
  end
end
echo "trip between vout steps $lo and $hi"
let offset_mv = ($difflo + $diffhi) / 2 * 1e3
* a bracket end never tried means the trip lies outside +-40 mV at vout
if $uplo + $uphi < 2
  echo "trip outside the search range"
  let offset_mv = 1000
end
print offset_mv
.endc
.end
