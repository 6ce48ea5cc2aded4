harvest: rectifier and bank on the bench source, bank code staircase 0 to 15 from a cold start

.include $ROOT/benches/match.spice

* source, balun, bond wires and pads
xsource rfp rfn 0 rf_source prf_dbm={prf_dbm}

* zero-volt probes give the power into the rectifier pins
vprobe_p rfp rect_p 0
vprobe_n rfn rect_n 0

xrect rect_p rect_n vout vstore 0 rectifier
xbank rfp rfn b0 b1 b2 b3 vstore 0 cap_bank
rload vout 0 {rload}

* the kit poly resistor models need many more newton steps at the default gmin
.option gmin=1e-15

* load on vout: both samplers tracking and the comparator idle
xhold_best vout trk vbest vstore 0 sample_hold
xhold_now vout trk vnow vstore 0 sample_hold
xcmp vnow vbest clk up done ready vstore 0 comparator
rtrk vstore trk 1k
rclk clk 0 100

* storage rail
vsup sup 0 {vdd}
rsup sup vstore 10

* bank bits: code 8 through start-up, then codes 0 to 15, one every 500 ns
.param start=2u hold=0.5u window=0.1u edge=5n
vbit0 bit0 0 pulse(0 {vdd} {start+hold} {edge} {edge} {hold-edge} {2*hold})
vbit1 bit1 0 pulse(0 {vdd} {start+2*hold} {edge} {edge} {2*hold-edge} {4*hold})
vbit2 bit2 0 pulse(0 {vdd} {start+4*hold} {edge} {edge} {4*hold-edge} {8*hold})
vbit3 bit3 0 pwl(0 {vdd} {start} {vdd} {start+edge} 0 {start+8*hold} 0 {start+8*hold+edge} {vdd})
rbit0 bit0 b0 1k
rbit1 bit1 b1 1k
rbit2 bit2 b2 1k
rbit3 bit3 b3 1k

.control
save i(vprobe_p) i(vprobe_n) v(b0) v(b1) v(b2) v(b3) v(rect_n) v(rect_p) v(rfn) v(rfp) v(vout)
save v(vstore) v(xbank.bias0) v(xbank.bias1) v(xbank.bias2) v(xbank.bias3) v(xbank.bitb0)
save v(xbank.bitb1) v(xbank.bitb2) v(xbank.bitb3) v(xbank.g0) v(xbank.g1) v(xbank.g2) v(xbank.g3)
save v(xbank.pa0) v(xbank.pa1) v(xbank.pa2) v(xbank.pa3) v(xbank.pb0) v(xbank.pb1) v(xbank.pb2)
save v(xbank.pb3) v(xrect.s1) v(xrect.s2) v(xrect.vbias) v(xrect.x1.a) v(xrect.x1.b) v(xrect.x1.gn1)
save v(xrect.x1.gn2) v(xrect.x1.gp1) v(xrect.x1.gp2) v(xrect.x1.nb) v(xrect.x2.a) v(xrect.x2.b)
save v(xrect.x2.gn1) v(xrect.x2.gn2) v(xrect.x2.gp1) v(xrect.x2.gp2) v(xrect.x2.nb) v(xrect.x3.a)
save v(xrect.x3.b) v(xrect.x3.gn1) v(xrect.x3.gn2) v(xrect.x3.gp1) v(xrect.x3.gp2) v(xrect.x3.nb)
tran 50p 10u 0 50p

* settled output, drive and power into the rectifier for the post script
let vdiff = v(rfp) - v(rfn)
let prect = v(rfp) * i(vprobe_p) + v(rfn) * i(vprobe_n)
echo "start 2e-6" > timing.txt
echo "hold 0.5e-6" >> timing.txt
echo "window 0.1e-6" >> timing.txt

* largest voltage across each pair of nets that meet on a kit device,
* written by benches/write_stress.py (make stress) from the block netlists
echo "" > stress.txt
let stress = vecmax(abs(v(b0)))
echo "pair 0 b0 $&stress" >> stress.txt
let stress = vecmax(abs(v(b1)))
echo "pair 0 b1 $&stress" >> stress.txt
let stress = vecmax(abs(v(b2)))
echo "pair 0 b2 $&stress" >> stress.txt
let stress = vecmax(abs(v(b3)))
echo "pair 0 b3 $&stress" >> stress.txt
let stress = vecmax(abs(v(vout)))
echo "pair 0 vout $&stress" >> stress.txt
let stress = vecmax(abs(v(vstore)))
echo "pair 0 vstore $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.bias0)))
echo "pair 0 xbank.bias0 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.bias1)))
echo "pair 0 xbank.bias1 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.bias2)))
echo "pair 0 xbank.bias2 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.bias3)))
echo "pair 0 xbank.bias3 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.bitb0)))
echo "pair 0 xbank.bitb0 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.bitb1)))
echo "pair 0 xbank.bitb1 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.bitb2)))
echo "pair 0 xbank.bitb2 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.bitb3)))
echo "pair 0 xbank.bitb3 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.g0)))
echo "pair 0 xbank.g0 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.g1)))
echo "pair 0 xbank.g1 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.g2)))
echo "pair 0 xbank.g2 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.g3)))
echo "pair 0 xbank.g3 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.pa0)))
echo "pair 0 xbank.pa0 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.pa1)))
echo "pair 0 xbank.pa1 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.pa2)))
echo "pair 0 xbank.pa2 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.pa3)))
echo "pair 0 xbank.pa3 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.pb0)))
echo "pair 0 xbank.pb0 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.pb1)))
echo "pair 0 xbank.pb1 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.pb2)))
echo "pair 0 xbank.pb2 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.pb3)))
echo "pair 0 xbank.pb3 $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.s1)))
echo "pair 0 xrect.s1 $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.s2)))
echo "pair 0 xrect.s2 $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.vbias)))
echo "pair 0 xrect.vbias $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.x1.a)))
echo "pair 0 xrect.x1.a $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.x1.b)))
echo "pair 0 xrect.x1.b $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.x1.gn1)))
echo "pair 0 xrect.x1.gn1 $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.x1.gn2)))
echo "pair 0 xrect.x1.gn2 $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.x1.gp1)))
echo "pair 0 xrect.x1.gp1 $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.x1.gp2)))
echo "pair 0 xrect.x1.gp2 $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.x1.nb)))
echo "pair 0 xrect.x1.nb $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.x2.gn1)))
echo "pair 0 xrect.x2.gn1 $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.x2.gn2)))
echo "pair 0 xrect.x2.gn2 $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.x2.gp1)))
echo "pair 0 xrect.x2.gp1 $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.x2.gp2)))
echo "pair 0 xrect.x2.gp2 $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.x2.nb)))
echo "pair 0 xrect.x2.nb $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.x3.gn1)))
echo "pair 0 xrect.x3.gn1 $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.x3.gn2)))
echo "pair 0 xrect.x3.gn2 $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.x3.nb)))
echo "pair 0 xrect.x3.nb $&stress" >> stress.txt
let stress = vecmax(abs(v(b0)-v(vstore)))
echo "pair b0 vstore $&stress" >> stress.txt
let stress = vecmax(abs(v(b0)-v(xbank.bitb0)))
echo "pair b0 xbank.bitb0 $&stress" >> stress.txt
let stress = vecmax(abs(v(b1)-v(vstore)))
echo "pair b1 vstore $&stress" >> stress.txt
let stress = vecmax(abs(v(b1)-v(xbank.bitb1)))
echo "pair b1 xbank.bitb1 $&stress" >> stress.txt
let stress = vecmax(abs(v(b2)-v(vstore)))
echo "pair b2 vstore $&stress" >> stress.txt
let stress = vecmax(abs(v(b2)-v(xbank.bitb2)))
echo "pair b2 xbank.bitb2 $&stress" >> stress.txt
let stress = vecmax(abs(v(b3)-v(vstore)))
echo "pair b3 vstore $&stress" >> stress.txt
let stress = vecmax(abs(v(b3)-v(xbank.bitb3)))
echo "pair b3 xbank.bitb3 $&stress" >> stress.txt
let stress = vecmax(abs(v(rect_n)-v(xrect.x1.b)))
echo "pair rect_n xrect.x1.b $&stress" >> stress.txt
let stress = vecmax(abs(v(rect_n)-v(xrect.x1.gn1)))
echo "pair rect_n xrect.x1.gn1 $&stress" >> stress.txt
let stress = vecmax(abs(v(rect_n)-v(xrect.x1.gp1)))
echo "pair rect_n xrect.x1.gp1 $&stress" >> stress.txt
let stress = vecmax(abs(v(rect_n)-v(xrect.x2.b)))
echo "pair rect_n xrect.x2.b $&stress" >> stress.txt
let stress = vecmax(abs(v(rect_n)-v(xrect.x2.gn1)))
echo "pair rect_n xrect.x2.gn1 $&stress" >> stress.txt
let stress = vecmax(abs(v(rect_n)-v(xrect.x2.gp1)))
echo "pair rect_n xrect.x2.gp1 $&stress" >> stress.txt
let stress = vecmax(abs(v(rect_n)-v(xrect.x3.b)))
echo "pair rect_n xrect.x3.b $&stress" >> stress.txt
let stress = vecmax(abs(v(rect_n)-v(xrect.x3.gn1)))
echo "pair rect_n xrect.x3.gn1 $&stress" >> stress.txt
let stress = vecmax(abs(v(rect_n)-v(xrect.x3.gp1)))
echo "pair rect_n xrect.x3.gp1 $&stress" >> stress.txt
let stress = vecmax(abs(v(rect_p)-v(xrect.x1.a)))
echo "pair rect_p xrect.x1.a $&stress" >> stress.txt
let stress = vecmax(abs(v(rect_p)-v(xrect.x1.gn2)))
echo "pair rect_p xrect.x1.gn2 $&stress" >> stress.txt
let stress = vecmax(abs(v(rect_p)-v(xrect.x1.gp2)))
echo "pair rect_p xrect.x1.gp2 $&stress" >> stress.txt
let stress = vecmax(abs(v(rect_p)-v(xrect.x2.a)))
echo "pair rect_p xrect.x2.a $&stress" >> stress.txt
let stress = vecmax(abs(v(rect_p)-v(xrect.x2.gn2)))
echo "pair rect_p xrect.x2.gn2 $&stress" >> stress.txt
let stress = vecmax(abs(v(rect_p)-v(xrect.x2.gp2)))
echo "pair rect_p xrect.x2.gp2 $&stress" >> stress.txt
let stress = vecmax(abs(v(rect_p)-v(xrect.x3.a)))
echo "pair rect_p xrect.x3.a $&stress" >> stress.txt
let stress = vecmax(abs(v(rect_p)-v(xrect.x3.gn2)))
echo "pair rect_p xrect.x3.gn2 $&stress" >> stress.txt
let stress = vecmax(abs(v(rect_p)-v(xrect.x3.gp2)))
echo "pair rect_p xrect.x3.gp2 $&stress" >> stress.txt
let stress = vecmax(abs(v(rfn)-v(xbank.pb0)))
echo "pair rfn xbank.pb0 $&stress" >> stress.txt
let stress = vecmax(abs(v(rfn)-v(xbank.pb1)))
echo "pair rfn xbank.pb1 $&stress" >> stress.txt
let stress = vecmax(abs(v(rfn)-v(xbank.pb2)))
echo "pair rfn xbank.pb2 $&stress" >> stress.txt
let stress = vecmax(abs(v(rfn)-v(xbank.pb3)))
echo "pair rfn xbank.pb3 $&stress" >> stress.txt
let stress = vecmax(abs(v(rfp)-v(xbank.pa0)))
echo "pair rfp xbank.pa0 $&stress" >> stress.txt
let stress = vecmax(abs(v(rfp)-v(xbank.pa1)))
echo "pair rfp xbank.pa1 $&stress" >> stress.txt
let stress = vecmax(abs(v(rfp)-v(xbank.pa2)))
echo "pair rfp xbank.pa2 $&stress" >> stress.txt
let stress = vecmax(abs(v(rfp)-v(xbank.pa3)))
echo "pair rfp xbank.pa3 $&stress" >> stress.txt
let stress = vecmax(abs(v(vout)-v(xrect.s1)))
echo "pair vout xrect.s1 $&stress" >> stress.txt
let stress = vecmax(abs(v(vout)-v(xrect.s2)))
echo "pair vout xrect.s2 $&stress" >> stress.txt
let stress = vecmax(abs(v(vout)-v(xrect.x3.a)))
echo "pair vout xrect.x3.a $&stress" >> stress.txt
let stress = vecmax(abs(v(vout)-v(xrect.x3.b)))
echo "pair vout xrect.x3.b $&stress" >> stress.txt
let stress = vecmax(abs(v(vout)-v(xrect.x3.gp1)))
echo "pair vout xrect.x3.gp1 $&stress" >> stress.txt
let stress = vecmax(abs(v(vout)-v(xrect.x3.gp2)))
echo "pair vout xrect.x3.gp2 $&stress" >> stress.txt
let stress = vecmax(abs(v(vstore)-v(xbank.bias0)))
echo "pair vstore xbank.bias0 $&stress" >> stress.txt
let stress = vecmax(abs(v(vstore)-v(xbank.bias1)))
echo "pair vstore xbank.bias1 $&stress" >> stress.txt
let stress = vecmax(abs(v(vstore)-v(xbank.bias2)))
echo "pair vstore xbank.bias2 $&stress" >> stress.txt
let stress = vecmax(abs(v(vstore)-v(xbank.bias3)))
echo "pair vstore xbank.bias3 $&stress" >> stress.txt
let stress = vecmax(abs(v(vstore)-v(xbank.bitb0)))
echo "pair vstore xbank.bitb0 $&stress" >> stress.txt
let stress = vecmax(abs(v(vstore)-v(xbank.bitb1)))
echo "pair vstore xbank.bitb1 $&stress" >> stress.txt
let stress = vecmax(abs(v(vstore)-v(xbank.bitb2)))
echo "pair vstore xbank.bitb2 $&stress" >> stress.txt
let stress = vecmax(abs(v(vstore)-v(xbank.bitb3)))
echo "pair vstore xbank.bitb3 $&stress" >> stress.txt
let stress = vecmax(abs(v(vstore)-v(xbank.g0)))
echo "pair vstore xbank.g0 $&stress" >> stress.txt
let stress = vecmax(abs(v(vstore)-v(xbank.g1)))
echo "pair vstore xbank.g1 $&stress" >> stress.txt
let stress = vecmax(abs(v(vstore)-v(xbank.g2)))
echo "pair vstore xbank.g2 $&stress" >> stress.txt
let stress = vecmax(abs(v(vstore)-v(xbank.g3)))
echo "pair vstore xbank.g3 $&stress" >> stress.txt
let stress = vecmax(abs(v(vstore)-v(xrect.vbias)))
echo "pair vstore xrect.vbias $&stress" >> stress.txt
let stress = vecmax(abs(v(vstore)-v(xrect.x1.nb)))
echo "pair vstore xrect.x1.nb $&stress" >> stress.txt
let stress = vecmax(abs(v(vstore)-v(xrect.x2.nb)))
echo "pair vstore xrect.x2.nb $&stress" >> stress.txt
let stress = vecmax(abs(v(vstore)-v(xrect.x3.nb)))
echo "pair vstore xrect.x3.nb $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.bias0)-v(xbank.bitb0)))
echo "pair xbank.bias0 xbank.bitb0 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.bias0)-v(xbank.g0)))
echo "pair xbank.bias0 xbank.g0 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.bias0)-v(xbank.pa0)))
echo "pair xbank.bias0 xbank.pa0 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.bias0)-v(xbank.pb0)))
echo "pair xbank.bias0 xbank.pb0 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.bias1)-v(xbank.bitb1)))
echo "pair xbank.bias1 xbank.bitb1 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.bias1)-v(xbank.g1)))
echo "pair xbank.bias1 xbank.g1 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.bias1)-v(xbank.pa1)))
echo "pair xbank.bias1 xbank.pa1 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.bias1)-v(xbank.pb1)))
echo "pair xbank.bias1 xbank.pb1 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.bias2)-v(xbank.bitb2)))
echo "pair xbank.bias2 xbank.bitb2 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.bias2)-v(xbank.g2)))
echo "pair xbank.bias2 xbank.g2 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.bias2)-v(xbank.pa2)))
echo "pair xbank.bias2 xbank.pa2 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.bias2)-v(xbank.pb2)))
echo "pair xbank.bias2 xbank.pb2 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.bias3)-v(xbank.bitb3)))
echo "pair xbank.bias3 xbank.bitb3 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.bias3)-v(xbank.g3)))
echo "pair xbank.bias3 xbank.g3 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.bias3)-v(xbank.pa3)))
echo "pair xbank.bias3 xbank.pa3 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.bias3)-v(xbank.pb3)))
echo "pair xbank.bias3 xbank.pb3 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.bitb0)-v(xbank.g0)))
echo "pair xbank.bitb0 xbank.g0 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.bitb1)-v(xbank.g1)))
echo "pair xbank.bitb1 xbank.g1 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.bitb2)-v(xbank.g2)))
echo "pair xbank.bitb2 xbank.g2 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.bitb3)-v(xbank.g3)))
echo "pair xbank.bitb3 xbank.g3 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.g0)-v(xbank.pa0)))
echo "pair xbank.g0 xbank.pa0 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.g0)-v(xbank.pb0)))
echo "pair xbank.g0 xbank.pb0 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.g1)-v(xbank.pa1)))
echo "pair xbank.g1 xbank.pa1 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.g1)-v(xbank.pb1)))
echo "pair xbank.g1 xbank.pb1 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.g2)-v(xbank.pa2)))
echo "pair xbank.g2 xbank.pa2 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.g2)-v(xbank.pb2)))
echo "pair xbank.g2 xbank.pb2 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.g3)-v(xbank.pa3)))
echo "pair xbank.g3 xbank.pa3 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.g3)-v(xbank.pb3)))
echo "pair xbank.g3 xbank.pb3 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.pa0)-v(xbank.pb0)))
echo "pair xbank.pa0 xbank.pb0 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.pa1)-v(xbank.pb1)))
echo "pair xbank.pa1 xbank.pb1 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.pa2)-v(xbank.pb2)))
echo "pair xbank.pa2 xbank.pb2 $&stress" >> stress.txt
let stress = vecmax(abs(v(xbank.pa3)-v(xbank.pb3)))
echo "pair xbank.pa3 xbank.pb3 $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.s1)-v(xrect.x1.a)))
echo "pair xrect.s1 xrect.x1.a $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.s1)-v(xrect.x1.b)))
echo "pair xrect.s1 xrect.x1.b $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.s1)-v(xrect.x1.gp1)))
echo "pair xrect.s1 xrect.x1.gp1 $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.s1)-v(xrect.x1.gp2)))
echo "pair xrect.s1 xrect.x1.gp2 $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.s1)-v(xrect.x2.a)))
echo "pair xrect.s1 xrect.x2.a $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.s1)-v(xrect.x2.b)))
echo "pair xrect.s1 xrect.x2.b $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.s1)-v(xrect.x2.gn1)))
echo "pair xrect.s1 xrect.x2.gn1 $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.s1)-v(xrect.x2.gn2)))
echo "pair xrect.s1 xrect.x2.gn2 $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.s1)-v(xrect.x2.nb)))
echo "pair xrect.s1 xrect.x2.nb $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.s1)-v(xrect.x3.gp1)))
echo "pair xrect.s1 xrect.x3.gp1 $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.s1)-v(xrect.x3.gp2)))
echo "pair xrect.s1 xrect.x3.gp2 $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.s2)-v(xrect.x2.a)))
echo "pair xrect.s2 xrect.x2.a $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.s2)-v(xrect.x2.b)))
echo "pair xrect.s2 xrect.x2.b $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.s2)-v(xrect.x2.gp1)))
echo "pair xrect.s2 xrect.x2.gp1 $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.s2)-v(xrect.x2.gp2)))
echo "pair xrect.s2 xrect.x2.gp2 $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.s2)-v(xrect.x3.a)))
echo "pair xrect.s2 xrect.x3.a $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.s2)-v(xrect.x3.b)))
echo "pair xrect.s2 xrect.x3.b $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.s2)-v(xrect.x3.gn1)))
echo "pair xrect.s2 xrect.x3.gn1 $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.s2)-v(xrect.x3.gn2)))
echo "pair xrect.s2 xrect.x3.gn2 $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.s2)-v(xrect.x3.nb)))
echo "pair xrect.s2 xrect.x3.nb $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.vbias)-v(xrect.x1.nb)))
echo "pair xrect.vbias xrect.x1.nb $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.vbias)-v(xrect.x2.nb)))
echo "pair xrect.vbias xrect.x2.nb $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.vbias)-v(xrect.x3.nb)))
echo "pair xrect.vbias xrect.x3.nb $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.x1.a)-v(xrect.x1.gn1)))
echo "pair xrect.x1.a xrect.x1.gn1 $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.x1.a)-v(xrect.x1.gp1)))
echo "pair xrect.x1.a xrect.x1.gp1 $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.x1.b)-v(xrect.x1.gn2)))
echo "pair xrect.x1.b xrect.x1.gn2 $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.x1.b)-v(xrect.x1.gp2)))
echo "pair xrect.x1.b xrect.x1.gp2 $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.x1.gn1)-v(xrect.x1.nb)))
echo "pair xrect.x1.gn1 xrect.x1.nb $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.x1.gn2)-v(xrect.x1.nb)))
echo "pair xrect.x1.gn2 xrect.x1.nb $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.x1.gp1)-v(xrect.x1.gp2)))
echo "pair xrect.x1.gp1 xrect.x1.gp2 $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.x2.a)-v(xrect.x2.gn1)))
echo "pair xrect.x2.a xrect.x2.gn1 $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.x2.a)-v(xrect.x2.gp1)))
echo "pair xrect.x2.a xrect.x2.gp1 $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.x2.b)-v(xrect.x2.gn2)))
echo "pair xrect.x2.b xrect.x2.gn2 $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.x2.b)-v(xrect.x2.gp2)))
echo "pair xrect.x2.b xrect.x2.gp2 $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.x2.gn1)-v(xrect.x2.nb)))
echo "pair xrect.x2.gn1 xrect.x2.nb $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.x2.gn2)-v(xrect.x2.nb)))
echo "pair xrect.x2.gn2 xrect.x2.nb $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.x2.gp1)-v(xrect.x2.gp2)))
echo "pair xrect.x2.gp1 xrect.x2.gp2 $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.x3.a)-v(xrect.x3.gn1)))
echo "pair xrect.x3.a xrect.x3.gn1 $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.x3.a)-v(xrect.x3.gp1)))
echo "pair xrect.x3.a xrect.x3.gp1 $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.x3.b)-v(xrect.x3.gn2)))
echo "pair xrect.x3.b xrect.x3.gn2 $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.x3.b)-v(xrect.x3.gp2)))
echo "pair xrect.x3.b xrect.x3.gp2 $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.x3.gn1)-v(xrect.x3.nb)))
echo "pair xrect.x3.gn1 xrect.x3.nb $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.x3.gn2)-v(xrect.x3.nb)))
echo "pair xrect.x3.gn2 xrect.x3.nb $&stress" >> stress.txt
let stress = vecmax(abs(v(xrect.x3.gp1)-v(xrect.x3.gp2)))
echo "pair xrect.x3.gp1 xrect.x3.gp2 $&stress" >> stress.txt
linearize vout vdiff prect
wrdata harvest.txt vout vdiff prect
.endc
.end
