read_db $::env(FINAL_ODB)

# ANTENNAS
check_antennas

# OPEN NETS
set open_nets 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  if {[$net getITermCount] + [$net getBTermCount] < 2} {
    continue
  }
  if {[$net getWire] eq "NULL"} {
    puts "open net [$net getName]"
    incr open_nets
  }
}
puts "unrouted nets: $open_nets"
