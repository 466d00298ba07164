# ----------------------------------------------------------------------------
# judge.tcl  Slack or listening power of the routed howl_sar, one corner
# ----------------------------------------------------------------------------

# Set by flow/sar_flow.py: HOWL_ROLE (timing or power), HOWL_RESULTS,
# HOWL_LIBERTY, HOWL_RCX_RULES, HOWL_REPORTS and, for power, HOWL_VCD.
set role    $::env(HOWL_ROLE)
set results $::env(HOWL_RESULTS)
set reports $::env(HOWL_REPORTS)

# ----------------------------------------------------------------------------
# Design, one Liberty corner, parasitics
# ----------------------------------------------------------------------------

read_db      $results/6_final.odb
read_liberty $::env(HOWL_LIBERTY)
read_sdc     $results/6_1_fill.sdc
set_propagated_clock [all_clocks]

# Extraction fills the database, and the timer sees it only through SPEF.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(HOWL_RCX_RULES)
write_spef $reports/$role.spef
read_spef  $reports/$role.spef
report_parasitic_annotation

# ----------------------------------------------------------------------------
# Routing completeness
# ----------------------------------------------------------------------------

# A signal net with two or more pins and no wire is an open.
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] ne "SIGNAL"} {
        continue
    }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins > 1 && [$net getWire] eq "NULL"} {
        incr unrouted
    }
}
puts "howl unrouted_nets $unrouted"

# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

if {$role eq "timing"} {
    check_setup -verbose
    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4

    # worst paths of every group, for the reader of the log
    report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} \
        -format full_clock_expanded -digits 3 > $reports/paths_max.rpt
    report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} \
        -format full_clock_expanded -digits 3 > $reports/paths_min.rpt
    exit
}

# ----------------------------------------------------------------------------
# Listening power
# ----------------------------------------------------------------------------

# Activity from a gate-level run of this netlist after cal_done: the clock
# runs, the gate holds the flops still and cmp carries received bits.
read_vcd -scope howl_sar_listen_tb/dut $::env(HOWL_VCD)
report_activity_annotation
report_power -digits 6
report_power -instances [get_cells *] -digits 6 > $reports/power_instances.rpt
