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

# power at typical with the activity of normal operation
read_vcd -scope flow_tb/dut $::env(VCD)
report_power -corner typ
