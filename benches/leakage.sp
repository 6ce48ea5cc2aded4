leakage: reverse current into vout held at 1.0 V once the RF has stopped

.include $ROOT/benches/match.spice

.param tstop=2u prf=-15
xsource rfp rfn 0 rf_burst prf_dbm={prf} tstop={tstop}

xrect rfp rfn vout vstore 0 rectifier
xbank rfp rfn b0 b1 b2 b3 vstore 0 cap_bank

* everything else on vout: both samplers tracking, comparator idle
xhold_best vout trk vbest vstore 0 sample_hold
xhold_now vout trk vnow vstore 0 sample_hold
xcmp vnow vbest clk up done ready vstore 0 comparator
rtrk vstore trk 1k
rclk clk 0 100

* bank at code 8
rbit0 b0 0 1k
rbit1 b1 0 1k
rbit2 b2 0 1k
rbit3 vstore b3 1k

vsup sup 0 {vdd}
rsup sup vstore 10
vhold vout 0 1.0

* the kit poly resistor models need many more newton steps at the default gmin.
* the figure is a settled dc current, so the truncation error may be loose: the
* rf burst only sets the state that the stages latch into
.option gmin=1e-15 trtol=30

.control
save i(vhold)

* each tran makes a new plot, so the readings are kept in variables
* rf stopped at 2 us, then half a period later
alterparam tstop = 2u
reset
tran 0.1n 62u 0 10n
meas tran late find i(vhold) at=62u
meas tran early find i(vhold) at=52u
let reading = -late * 1e9
let change = abs(late - early) / abs(late)
set stop_na = "$&reading"
set stop_change = "$&change"

alterparam tstop = 2.000625u
reset
tran 0.1n 62u 0 10n
meas tran late find i(vhold) at=62u
meas tran early find i(vhold) at=52u
let reading = -late * 1e9
let change = abs(late - early) / abs(late)
set half_na = "$&reading"
set half_change = "$&change"

* every node from 0 V and no rf: the symmetric point, for information
alterparam prf = -300
reset
tran 0.1n 62u 0 10n uic
meas tran late find i(vhold) at=62u
meas tran early find i(vhold) at=52u
let sym_na = -late * 1e9
let sym_change = abs(late - early) / abs(late)

* a reading that still moves by 1% in the last 10 us is not a leakage figure
let stop_na = $stop_na
let half_na = $half_na
let stop_change = $stop_change
let half_change = $half_change
echo "leakage after the rf stopped: $&stop_na nA and, half a period later, $&half_na nA"
echo "relative change over the last 10 us: $&stop_change and $&half_change, symmetric start $&sym_change"
let worst = stop_na
if half_na > worst
  let worst = half_na
end
let change = stop_change
if half_change > change
  let change = half_change
end
if change >= 0.01
  echo "leakage still changing after the rf stopped, so no figure is read"
  let worst = 1e9
end
if sym_change >= 0.01
  echo "symmetric start still changing, so no figure is read"
  let sym_na = 1e9
end
echo "ileak_na = $&worst"
echo "ileak_sym_na = $&sym_na"
.endc
.end
