# cell area and count of the routed logic; fill, decap and tap cells have no
# signal pin and are left out
read_db $::env(FLOW_RESULTS)/6_final.odb
set area 0
set count 0
foreach instance [[ord::get_db_block] getInsts] {
  set master [$instance getMaster]
  set signal 0
  foreach terminal [$master getMTerms] {
    if {[$terminal getSigType] ni {POWER GROUND}} {
      set signal 1
      break
    }
  }
  if {!$signal} continue
  set area [expr {$area + [$master getWidth] * [$master getHeight]}]
  incr count
}
set unit [[ord::get_db_tech] getDbUnitsPerMicron]
puts "cell_area_um2 = [format %.2f [expr {double($area) / $unit / $unit}]]"
puts "cell_count = $count"
