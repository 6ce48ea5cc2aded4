* off-chip source, lattice balun, bond wires and pads of the harvest benches

* balun, shunt inductor, bond wires and pads, driven from a 50 ohm source at in
.subckt rf_match in rfp rfn vss cpad=1p
.param fc=800meg q=30 pi=3.141592653589793
.param lbal=85n cbal=0.4656p lshunt=37n lbond=2n

* lattice balun
l1 in l1r {lbal}
rl1 l1r p {2*pi*fc*lbal/q}
c1 in n {cbal}
c2 vss p {cbal}
l2 vss l2r {lbal}
rl2 l2r n {2*pi*fc*lbal/q}

* shunt inductor across the balanced side, resonates pads and chip
lsh p lshr {lshunt}
rlsh lshr n {2*pi*fc*lshunt/q}

* bond wires and pads
lbp p rfp {lbond}
lbn n rfn {lbond}
cpadp rfp vss {cpad}
cpadn rfn vss {cpad}
.ends rf_match

* 50 ohm source, open-circuit amplitude for the available power
.subckt rf_source rfp rfn vss prf_dbm=-15 cpad=1p
vsrc src vss sin(0 {sqrt(8*50*1e-3*pwr(10, prf_dbm/10))} 800meg)
rsrc src in 50
xmatch in rfp rfn vss rf_match cpad={cpad}
.ends rf_source

* the same source, switched off with a 5 ns ramp at tstop
.subckt rf_burst rfp rfn vss prf_dbm=-15 tstop=2u cpad=1p
bsrc src vss v={sqrt(8*50*1e-3*pwr(10, prf_dbm/10))}*sin(2*3.141592653589793*800meg*time)*(1-min(1, max(0, (time-tstop)/5n)))
rsrc src in 50
xmatch in rfp rfn vss rf_match cpad={cpad}
.ends rf_burst
