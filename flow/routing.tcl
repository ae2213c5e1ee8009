foreach library $::env(FLOW_LIBERTY) {
  read_liberty $library
}
read_db $::env(FLOW_RESULTS)/6_final.odb
read_spef $::env(FLOW_RESULTS)/6_final.spef

# ANTENNAS
puts "antenna_nets = [check_antennas -verbose]"

# UNROUTED NETS
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$terminals > 1 && [$net getWire] eq "NULL"} {
    puts "unrouted: [$net getName]"
    incr unrouted
  }
}
puts "unrouted_nets = $unrouted"

# OPEN NETS
# A driver that the extracted network misses counts as open, unless its pin has no net at all.
foreach pin [get_pins -hierarchical *] {
  if {[get_property $pin direction] eq "output" && [get_nets -quiet -of_objects $pin] in {"" NULL}} {
    puts "no net: [get_full_name $pin]"
  }
}
report_parasitic_annotation -report_unannotated
