# Supplies of the Etlay instances

# Read the paths from the environment because openroad passes no script arguments.
set odb $::env(ETLAY_ODB)
set listing $::env(ETLAY_SUPPLIES)

read_db $odb
set block [ord::get_db_block]
set out [open $listing w]
puts $out "supplies of $odb"

# supply nets
foreach net [$block getNets] {
  set type [$net getSigType]
  if { $type == "POWER" || $type == "GROUND" } {
    puts $out "net [$net getName] $type"
  }
}

# Etlay instances
set count 0
foreach inst [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} [$block getInsts]] {
  set master [[$inst getMaster] getName]
  if { ![string match etl_* $master] } {
    continue
  }
  set nets {}
  foreach pin {VDD VSS} {
    set iterm [$inst findITerm $pin]
    if { $iterm == "NULL" || [$iterm getNet] == "NULL" } {
      lappend nets -
    } else {
      lappend nets [[$iterm getNet] getName]
    }
  }
  puts $out "instance [$inst getName] $master [join $nets]"
  incr count
}

puts $out "end $count"
close $out
puts "block_supplies: wrote $count Etlay instances of $odb to $listing"
