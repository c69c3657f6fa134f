# Worst slack of the routed vco_cal at one corner

foreach name {FLOW_RESULTS FLOW_SDC FLOW_LIBERTY FLOW_CORNER} {
  if { ![info exists ::env($name)] } {
    puts stderr "slack.tcl: $name is not set"
    exit 1
  }
}

# Load one corner only
foreach library $::env(FLOW_LIBERTY) {
  read_liberty $library
}
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

# Worst path of each clock
puts "corner $::env(FLOW_CORNER)"
foreach clock {ref_clk div} {
  foreach {check delay} {setup max hold min} {
    foreach path [find_timing_paths -path_group $clock -path_delay $delay -group_path_count 1] {
      puts "clock $clock $check [get_property $path slack]"
    }
  }
}

# Worst of every check, recovery and removal included
puts "worst setup [sta::worst_slack -max]"
puts "worst hold [sta::worst_slack -min]"
