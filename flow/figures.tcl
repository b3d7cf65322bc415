# ---------------------------------------------------------------------------
# figures.tcl: slack, violations, area and power of the routed logic
# ---------------------------------------------------------------------------
set results  $::env(FLOW_RESULTS)
set library  $::env(PLATFORM_DIR)/lib

# ---------------------------------------------------------------- design
read_db $results/6_final.odb

define_corners slow fast typ
read_liberty -corner slow $library/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $library/sg13g2_stdcell_fast_1p32V_m40C.lib
read_liberty -corner typ  $library/sg13g2_stdcell_typ_1p20V_25C.lib
read_sdc $results/6_final.sdc
foreach corner {slow fast typ} {
    read_spef -corner $corner $results/6_final.spef
}
set_propagated_clock [all_clocks]

# ---------------------------------------------------------------- slack
foreach corner {slow fast} {
    puts "figure setup_slack $corner = [sta::worst_slack -max -corner $corner]"
    puts "figure hold_slack $corner = [sta::worst_slack -min -corner $corner]"
}

# ---------------------------------------------------------------- electrical rules
# The fanout count crashes unless its check has been primed.
sta::max_fanout_check_slack
puts "figure max_slew_violations = [sta::max_slew_violation_count]"
puts "figure max_capacitance_violations = [sta::max_capacitance_violation_count]"
puts "figure max_fanout_violations = [sta::max_fanout_violation_count]"
puts "figure antenna_violations = [check_antennas]"

# ---------------------------------------------------------------- size
set block [ord::get_db_block]
set cells 0
foreach instance [$block getInsts] {
    if {![[$instance getMaster] isFiller]} {
        incr cells
    }
}
puts "figure cells = $cells"
puts "figure area_um2 = [format %.1f [sta::format_area [rsz::design_area] 0]]"

# ---------------------------------------------------------------- power
# In lock div_main runs at the reference's own 50 MHz, not at the constraint's
# top-band rate, so power is taken with both clocks at 20 ns.
create_clock -name div_main -period 20.0 [get_ports div_main]
set_propagated_clock [all_clocks]
report_power -corner typ
