rect_leakage: current into the rectifier output held at 1.0 V with the rf removed

xrect rfp rfn vout vstore 0 rectifier

* legs returned to ground as by the off-chip match, storage rail and held output
rrfp rfp 0 50
rrfn rfn 0 50
vsup sup 0 {vdd}
rsup sup vstore 10
vhold vout 0 1.0

* the kit poly resistor models need many more newton steps at the default gmin
.option gmin=1e-15

.control
save i(vhold) v(vstore) v(sup)
tran 20n 40u
meas tran late avg i(vhold) from=36u to=40u
meas tran early avg i(vhold) from=28u to=32u
meas tran vstore_end avg v(vstore) from=36u to=40u
meas tran vdd_level avg v(sup) from=36u to=40u
let drift = abs(late - early)
let limit = 0.01 * abs(late)
let supply_error = abs(vstore_end - vdd_level) / vdd_level
if supply_error > 0.01
  echo "storage rail at $&vstore_end V, not at vdd"
else
  if drift > limit
    echo "leakage not settled: $&late A at 40 us, $&early A 8 us before"
  else
    let ileak_na = abs(late) * 1e9
    print ileak_na
  end
end
.endc

.end
