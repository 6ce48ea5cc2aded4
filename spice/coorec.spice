* coorec: rectifier, bank, samplers, comparator and search logic
.subckt coorec rfp rfn vout vstore vss clk rst_n code_init0 code_init1 code_init2 code_init3
+ code0 code1 code2 code3 locked

* rf core
xrect rfp rfn vout store_rect vss rectifier
xbank rfp rfn code0 code1 code2 code3 store_bank vss cap_bank

* search
xhold_best vout sample_best best store_samplers vss sample_hold
xhold_now vout sample_now now store_samplers vss sample_hold
xcmp now best fire up done ready store_cmp vss comparator
xlogic clk rst_n code_init0 code_init1 code_init2 code_init3 up done ready
+ code0 code1 code2 code3 locked sample_best sample_now fire store_logic vss search_logic

* zero-volt probes give each block's share of the storage rail current
vshare_rect vstore store_rect 0
vshare_bank vstore store_bank 0
vshare_samplers vstore store_samplers 0
vshare_cmp vstore store_cmp 0
vshare_logic vstore store_logic 0

* storage rail decoupling, 20 pF of MIM over the logic
* the comparator's firing current and the rectifier's bias ripple would otherwise reach
* every logic gate through the rail's source resistance
xdecouple1 vstore vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
xdecouple2 vstore vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
xdecouple3 vstore vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
xdecouple4 vstore vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
xdecouple5 vstore vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
xdecouple6 vstore vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
xdecouple7 vstore vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
xdecouple8 vstore vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
xdecouple9 vstore vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
xdecouple10 vstore vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

* wire estimates between blocks
cwire_vout vout vss 10f
cwire_best best vss 2f
cwire_now now vss 2f
cwire_sample_best sample_best vss 5f
cwire_sample_now sample_now vss 5f
cwire_fire fire vss 5f
cwire_up up vss 5f
cwire_done done vss 5f
cwire_ready ready vss 5f
cwire_code0 code0 vss 10f
cwire_code1 code1 vss 10f
cwire_code2 code2 vss 10f
cwire_code3 code3 vss 10f
.ends coorec
