# ======================================================================
# unrouted.tcl  count of signal nets without wires
# ======================================================================
read_db $::env(FLOW_RESULTS)/6_final.odb

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins > 1 && [$net getWire] eq "NULL"} {
    puts "unrouted: [$net getName]"
    incr unrouted
  }
}
puts "unrouted_nets = $unrouted"
