set figures [open $::env(REPORTS_DIR)/figures.txt w]

# worst slack, setup at the slow corner and hold at the fast one
foreach {name scene check} {setup_slack_ns slow max hold_slack_ns fast min} {
    set slack [sta::worst_slack_scene [sta::find_scene $scene] $check]
    puts $figures [format "%s = %.4f" $name [sta::time_sta_ui $slack]]
}

# total power at the flow's default activity
foreach scene {slow fast} {
    set total [lindex [sta::design_power [sta::find_scene $scene]] 3]
    puts $figures [format "power_%s_uw = %.4f" $scene [expr {$total * 1e6}]]
}

close $figures
