# Etlay hold-fix trial hook

# Wrap the flow's timing repair, so that the buffer report and the worst hold slack are printed exactly where
# hold repair runs, after the stage has set its dont-use list. The resizer's debug level 1 is raised for the
# report alone, because only its debug lines name each cell that passes the hold buffer filter.
if { [info commands ::etlay_trial_repair_timing] eq "" } {
  rename ::repair_timing_helper ::etlay_trial_repair_timing

  proc ::repair_timing_helper { args } {
    puts "etlay trial: report_buffers before repair_timing"
    set_debug_level RSZ resizer 1
    report_buffers
    set_debug_level RSZ resizer 0
    puts "etlay trial: worst hold slack before repair_timing"
    report_worst_slack -min -digits 4

    ::etlay_trial_repair_timing {*}$args

    puts "etlay trial: worst hold slack after repair_timing"
    report_worst_slack -min -digits 4
  }
}
