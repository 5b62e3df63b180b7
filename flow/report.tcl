# Routed divsar_cal: worst slack at the slow and fast corners, and power at typical from a gate-level VCD

set results $::env(RESULTS)
set platform $::env(PLATFORM_DIR)

define_corners slow fast typ
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_liberty -corner typ $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]
foreach corner {slow fast typ} {
  read_spef -corner $corner $results/6_final.spef
}

foreach corner {slow fast} {
  puts "corner $corner setup [format %.3f [sta::worst_slack -max -corner $corner]]"
  puts "corner $corner hold [format %.3f [sta::worst_slack -min -corner $corner]]"
}

# Recovery and removal of the synchronized reset. Every other flip-flop is one of its
# destinations, many of them behind clock gates, and each is checked against its own clock.
set resets [llength [get_pins -hierarchical */RESET_B]]
foreach corner {slow fast} {
  foreach {check delay} {recovery max removal min} {
    set ends [find_timing_paths -path_group asynchronous -path_delay $delay -corner $corner \
                -group_path_count 100000 -endpoint_path_count 1]
    set worst [lindex $ends 0]
    puts "corner $corner $check [format %.3f [get_property $worst slack]] [llength $ends] of $resets\
          at [get_full_name [get_property $worst endpoint]]"
  }
}

# power at typical with the activity of normal operation
read_vcd -scope flow_tb/dut $::env(VCD)
report_power -corner typ
