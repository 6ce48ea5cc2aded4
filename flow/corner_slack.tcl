# one corner's Liberty and the routed design
set corner $::env(CORNER)
foreach liberty $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $liberty
}
read_db $::env(RESULTS_DIR)/6_final.odb

# the SDC sets loads, so the parasitics are read after it
set ::clock_tree_built 1
source $::env(SEARCH_LOGIC_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef
check_setup -verbose

foreach {kind side} {setup max hold min} {
    set slack [worst_slack -$side]
    if {abs($slack) > 1e6} {
        error "no constrained path for $kind at $corner"
    }
    puts [format "corner %s %s_slack_ns %.4f" $corner $kind $slack]
}

if {$::env(ROUTED_NETLIST) ne ""} {
    write_verilog $::env(ROUTED_NETLIST)
}
