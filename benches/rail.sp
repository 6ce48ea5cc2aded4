rail: start-up of the rectifier's negative rail from 0 V with the bank at mid code

.include $ROOT/benches/match.spice

xsource rfp rfn 0 rf_source prf_dbm={prf_dbm}
xrect rfp rfn vout vstore 0 rectifier
xbank rfp rfn b0 b1 b2 b3 vstore 0 cap_bank
rload vout 0 {rload}

* the kit poly resistor models need many more newton steps at the default gmin
.option gmin=1e-15

* storage rail
vsup sup 0 {vdd}
rsup sup vstore 10

* bank at code 8
vbit3 bit3 0 {vdd}
rbit0 0 b0 1k
rbit1 0 b1 1k
rbit2 0 b2 1k
rbit3 bit3 b3 1k

.control
save v(xrect.vneg)
* at a 0.1 ns step the rail read -0.242 V at tt against -0.203 V at 25 ps
tran 25p 12u 0 25p uic

* level over the last 100 ns against the same window 1 us earlier
meas tran level avg v(xrect.vneg) from=11.9u to=12u
meas tran earlier avg v(xrect.vneg) from=10.9u to=11u
let drift = abs(level - earlier)
let limit = 0.01 * abs(level)
if drift > limit
  echo "rail not settled: $&level V at 12 us, $&earlier V 1 us before"
else
  let target = 0.9 * level
  meas tran t90 when v(xrect.vneg)=$&target cross=1
  let vneg = level
  let vneg_us = t90 * 1e6
  print vneg
  print vneg_us
end
.endc

.end
