pocket junction: current balance of the kit's pw2dn and ps2dn and of the capacitor that stands in for them

.include models.spice

* kit pw2dn of the largest pocket, 30 um2 and 23 um, at a constant 0.8 V reverse bias
va_kit a_kit 0 1.0
vc_kit c_kit 0 1.8
xd_kit a_kit c_kit sky130_fd_pr__model__parasitic__diode_pw2dn area=30 perim=23

* kit ps2dn of 80 um2 at the same bias; with its anode at 0 V it balances,
* with both terminals off ground it does not
vs_kit s_kit 0 1.0
vn_kit n_kit 0 1.8
xs_kit s_kit n_kit sky130_fd_pr__model__parasitic__diode_ps2dn area=80 perim=36

* stand-in: the pw2dn's capacitance at 0.8 V, driven with an rf swing on the anode
va_cap a_cap 0 dc 1.0 sin(1.0 0.2 800meg)
vc_cap c_cap 0 1.8
cstand a_cap c_cap 16f

.control
set num_threads=1
tran 10p 20n
meas tran kit_anode avg i(va_kit) from=10n to=20n
meas tran kit_cathode avg i(vc_kit) from=10n to=20n
meas tran sub_anode avg i(vs_kit) from=10n to=20n
meas tran sub_cathode avg i(vn_kit) from=10n to=20n
meas tran cap_anode avg i(va_cap) from=10n to=20n
meas tran cap_cathode avg i(vc_cap) from=10n to=20n
let pw2dn_imbalance = abs(kit_anode + kit_cathode)
let ps2dn_imbalance = abs(sub_anode + sub_cathode)
let standin_imbalance = abs(cap_anode + cap_cathode)
meas tran cap_rms rms i(va_cap) from=10n to=20n
echo "pw2dn_imbalance_a = $&pw2dn_imbalance"
echo "ps2dn_imbalance_a = $&ps2dn_imbalance"
echo "standin_imbalance_a = $&standin_imbalance"
echo "standin_rms_a = $&cap_rms"
.endc
.end
