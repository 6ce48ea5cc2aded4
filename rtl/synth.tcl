yosys -import

set pdk /opt/pdk
if {[info exists ::env(PDK_ROOT)]} {
    set pdk $::env(PDK_ROOT)
}
set liberty $pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# cells kept out of the logic: low-power, probe and delay cells
# clkinv has three transistors against two in inv, and clkbufmap still places its buffer
set dont_use {
    -dont_use *lpflow* -dont_use *probe* -dont_use *clkdly* -dont_use *dlygate*
    -dont_use *dlymetal* -dont_use *tap* -dont_use *fill* -dont_use *decap*
    -dont_use *diode* -dont_use *macro_sparecell* -dont_use *clkinv*
}

read_liberty -lib $liberty
read_slang rtl/search_logic.sv
hierarchy -check -top search_logic
synth -top search_logic -flatten

dfflibmap -liberty $liberty {*}$dont_use
# area mapping: every transistor of the logic costs time in the whole-circuit runs
abc -liberty $liberty {*}$dont_use -script {+strash;ifraig;scorr;dc2;strash;dch,-f;amap;topo}
opt_clean -purge

# one clock buffer drives the flip-flops, so clk with its 5 ns edges sees one input
setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__dfrtn_1/CLK_N
clkbufmap -buf sky130_fd_sc_hd__clkbuf_1 X:A
opt_clean -purge

# constants stay as literals and go to the rails in the transistor netlist
setundef -zero
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge

stat -liberty $liberty
check -assert
file mkdir build/synth
write_verilog -noattr -noexpr -nohex -nodec build/synth/search_logic.v
