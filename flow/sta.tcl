#-------------------------------------------------------------------------------
# sta.tcl  Routed timing of the calibration logic at one corner
#-------------------------------------------------------------------------------

foreach name {FLOW_RESULTS FLOW_SDC TIMING_CORNER TIMING_LIBERTY} {
    if {![info exists ::env($name)]} { error "sta.tcl: $name is not set" }
}
set results $::env(FLOW_RESULTS)
set corner  $::env(TIMING_CORNER)

# Routed design
# One Liberty view only, so that corners never mix in one session.
read_db      $results/6_final.odb
read_liberty $::env(TIMING_LIBERTY)
read_spef    $results/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)

# Parasitics
# CTS dummy loads and unused adder outputs drive no net, so they have no
# SPEF entry. Any other unannotated driver stops the run.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set block [ord::get_db_block]
foreach line [split $annotation "\n"] {
    set pin_name [string trim $line]
    if {$pin_name eq "" || [string match "Found *" $pin_name]} continue
    if {[set term [$block findITerm $pin_name]] eq "NULL" && [set term [$block findBTerm $pin_name]] eq "NULL"} {
        error "sta.tcl: unknown pin $pin_name in the annotation report"
    }
    set net [$term getNet]
    if {$net ne "NULL" && [llength [$net getITerms]] + [llength [$net getBTerms]] > 1} {
        error "sta.tcl: driver $pin_name has loads but no parasitics"
    }
}

# Checks and derates
set ::sta_recovery_removal_checks_enabled 1
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late  -cell_delay -net_delay 1.05

# Constraint check
if {![check_setup -verbose]} { error "sta.tcl: check_setup found unconstrained or unclocked paths" }

# Reports
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3

# Figures
# Setup covers recovery and output paths, hold covers removal.
set setup [worst_slack -max]
set hold  [worst_slack -min]
foreach {figure value} [list setup_slack_ns $setup hold_slack_ns $hold] {
    if {![string is double -strict $value] || abs($value) > 1e6} {
        error "sta.tcl: no constrained path gives $figure at $corner ($value)"
    }
    puts [format "figure %s %s = %.3f" $corner $figure $value]
}

# Cells, area and power at the typical corner
# Power is vectorless, at the timer's default input activity.
if {$corner eq "typical"} {
    set cells 0
    set area  0.0
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        if {[$master getType] ne "CORE"} continue
        incr cells
        set area [expr {$area + [$master getWidth] * [$master getHeight]}]
    }
    set microns [[ord::get_db_tech] getDbUnitsPerMicron]
    puts [format "figure %s cells = %d" $corner $cells]
    puts [format "figure %s area_um2 = %.1f" $corner [expr {$area / $microns / $microns}]]

    with_output_to_variable power { report_power }
    puts $power
    if {![regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $power -> watts]
        || ![string is double -strict $watts]} {
        error "sta.tcl: no total in the power report"
    }
    puts [format "figure %s power_mw = %.4f" $corner [expr {$watts * 1e3}]]
}
