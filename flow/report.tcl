read_liberty $::env(CATSY_LIB)
read_db $::env(CATSY_ODB)
read_sdc $::env(CATSY_SDC)
read_spef $::env(CATSY_SPEF)

# SLACK
set corner $::env(CATSY_CORNER)
puts "$corner setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "$corner hold_slack_ns = [format %.4f [sta::worst_slack -min]]"

# UNROUTED NETS
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins > 1 && [$net getWire] eq "NULL"} {
    incr unrouted
  }
}
puts "$corner unrouted_nets = $unrouted"
