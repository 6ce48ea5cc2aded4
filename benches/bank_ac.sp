bank_ac: capacitance and parallel resistance across the legs of cap_bank at 800 MHz for every code

.param code=0

xbank rfp rfn b0 b1 b2 b3 vstore 0 cap_bank

* storage rail and static bits
vsup sup 0 {vdd}
rsup sup vstore 10
vbit0 bit0 0 {vdd*(code%2)}
vbit1 bit1 0 {vdd*(floor(code/2)%2)}
vbit2 bit2 0 {vdd*(floor(code/4)%2)}
vbit3 bit3 0 {vdd*(floor(code/8)%2)}
rbit0 bit0 b0 1k
rbit1 bit1 b1 1k
rbit2 bit2 b2 1k
rbit3 bit3 b3 1k

* differential drive through 50 ohm a leg
vdrive_p drive_p 0 dc 0 ac 0.5
vdrive_n drive_n 0 dc 0 ac -0.5
rdrive_p drive_p rfp 50
rdrive_n drive_n rfn 50

.control
save rfp rfn drive_p drive_n
let cap = vector(16)
let rpar = vector(16)
let k = 0
while k < 16
  alterparam code = $&k
  reset
  ac lin 1 800meg 800meg
  let current = (v(drive_p) - v(rfp)) / 50
  let admittance = current / (v(rfp) - v(rfn))
  let cap[$&k] = imag(admittance) / (2 * pi * 800e6)
  let rpar[$&k] = 1 / real(admittance)
  let cap_ff = cap[$&k] * 1e15
  let rpar_kohm = rpar[$&k] / 1e3
  echo "code $&k c $&cap_ff fF rpar $&rpar_kohm kohm"
  destroy
  let k = k + 1
end

let c_range_ff = (cap[15] - cap[0]) * 1e15
let lsb_ff = c_range_ff / 15
let worst = 0
let min_step_ff = 1e6
let k = 1
while k < 16
  let previous = k - 1
  let step = (cap[$&k] - cap[$&previous]) * 1e15
  let error = abs(step - lsb_ff) / lsb_ff
  if error > worst
    let worst = error
  end
  if step < min_step_ff
    let min_step_ff = step
  end
  let k = k + 1
end
let step_error_lsb = worst
let rpar_min_kohm = vecmin(rpar) / 1e3
print c_range_ff lsb_ff step_error_lsb min_step_ff rpar_min_kohm
.endc
.end
