# Supplies and pins of the block instances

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

# instances with a signal terminal
# Write names with the escapes of the database (launch\[0\]), which etlay/block.py removes.
set instances 0
set pins 0
set cells 0
foreach inst [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} [$block getInsts]] {
  set name [$inst getName]
  set master [[$inst getMaster] getName]

  # signal terminals
  set signals {}
  foreach iterm [$inst getITerms] {
    set type [[$iterm getMTerm] getSigType]
    if { $type != "POWER" && $type != "GROUND" } {
      lappend signals $iterm
    }
  }

  # Leave out fill and other cells with supply pins only.
  if { ![string match etl_* $master] } {
    if { [llength $signals] > 0 } {
      puts $out "cell $name $master"
      incr cells
    }
    continue
  }

  # Etlay supplies
  set nets {}
  foreach pin {VDD VSS} {
    set iterm [$inst findITerm $pin]
    if { $iterm == "NULL" || [$iterm getNet] == "NULL" } {
      lappend nets -
    } else {
      lappend nets [[$iterm getNet] getName]
    }
  }
  puts $out "instance $name $master [join $nets]"
  incr instances

  # Count the other instance terminals and block ports of each signal net.
  foreach iterm [lsort -command {apply {{a b} {string compare [[$a getMTerm] getName] [[$b getMTerm] getName]}}} $signals] {
    set pin [[$iterm getMTerm] getName]
    set net [$iterm getNet]
    if { $net == "NULL" } {
      puts $out "pin $name $pin - 0"
    } else {
      set others [expr {[llength [$net getITerms]] - 1 + [llength [$net getBTerms]]}]
      puts $out "pin $name $pin [$net getName] $others"
    }
    incr pins
  }
}

puts $out "end $instances $pins $cells"
close $out
puts "block_supplies: wrote $instances Etlay instances, $pins of their signal pins and $cells other cells of $odb to $listing"
