# The routed sram_seq as one SPICE subcircuit of the kit's cells

foreach name {CELLS_ODB CELLS_KIT_SPICE CELLS_OUT} {
  if { ![info exists ::env($name)] } {
    error "cells.tcl: $name is not set"
  }
}
set signal_ports {CLK PD RSTB RDY ISO SLEEP FOOT QCLR}
set supply_of {VPWR VDD VPB VDD VGND VSS VNB VSS}

# kit cells: port order, and whether they hold any device
set kit_ports [dict create]
set kit_devices [dict create]
set cell ""
set file [open $::env(CELLS_KIT_SPICE)]
while { [gets $file line] >= 0 } {
  if { [regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell ports] } {
    dict set kit_ports $cell [string trim $ports]
    dict set kit_devices $cell 0
  } elseif { $cell != "" && [regexp {^\+\s*(.*)$} $line -> more] && ![dict get $kit_devices $cell] } {
    dict append kit_ports $cell " [string trim $more]"
  } elseif { [regexp -nocase {^\.ends} $line] } {
    set cell ""
  } elseif { $cell != "" && [regexp -nocase {^[xmrcd]} $line] } {
    dict set kit_devices $cell 1
  }
}
close $file
if { [dict size $kit_ports] == 0 } {
  error "cells.tcl: no subcircuits in $::env(CELLS_KIT_SPICE)"
}

read_db $::env(CELLS_ODB)
set block [ord::get_db_block]

# node names: ports by name, every other net cleaned to SPICE's characters
set node_of [dict create]
set net_of_node [dict create]
proc node_name { net } {
  global node_of net_of_node
  set name [$net getName]
  if { [dict exists $node_of $name] } {
    return [dict get $node_of $name]
  }
  set node [regsub -all {[^A-Za-z0-9_]} $name _]
  if { [dict exists $net_of_node $node] } {
    error "cells.tcl: nets [dict get $net_of_node $node] and $name both become node $node"
  }
  dict set node_of $name $node
  dict set net_of_node $node $name
  return $node
}

foreach bterm [$block getBTerms] {
  set port [$bterm getName]
  set net [$bterm getNet]
  if { [lsearch -exact $signal_ports $port] >= 0 } {
    dict set node_of [$net getName] $port
    dict set net_of_node $port [$net getName]
  } elseif { [$net getSigType] ni {POWER GROUND} } {
    error "cells.tcl: port $port is not one of $signal_ports"
  }
}
foreach port $signal_ports {
  if { ![dict exists $net_of_node $port] } {
    error "cells.tcl: the routed design has no port $port"
  }
}

# one line per cell that holds devices
set lines {}
set dropped 0
foreach inst [$block getInsts] {
  set master [[$inst getMaster] getName]
  if { ![dict exists $kit_ports $master] } {
    error "cells.tcl: [$inst getName] is a $master, which the kit's netlist lacks"
  }
  if { ![dict get $kit_devices $master] } {
    incr dropped
    continue
  }
  set nodes {}
  foreach pin [dict get $kit_ports $master] {
    set iterm [$inst findITerm $pin]
    if { [dict exists $supply_of $pin] } {
      set supply [dict get $supply_of $pin]
      if { $iterm != "NULL" && [$iterm getNet] != "NULL" && [[$iterm getNet] getName] != $supply } {
        error "cells.tcl: [$inst getName]/$pin is on [[$iterm getNet] getName], not $supply"
      }
      lappend nodes $supply
    } elseif { $iterm == "NULL" } {
      error "cells.tcl: [$inst getName] has no pin $pin"
    } elseif { [$iterm getNet] == "NULL" } {
      lappend nodes "open_[regsub -all {[^A-Za-z0-9_]} [$inst getName] _]_$pin"
    } else {
      lappend nodes [node_name [$iterm getNet]]
    }
  }
  set instance X[regsub -all {[^A-Za-z0-9_]} [$inst getName] _]
  if { [info exists seen($instance)] } {
    error "cells.tcl: two cells become instance $instance"
  }
  set seen($instance) 1
  lappend lines "$instance [join $nodes] $master"
}

set out [open $::env(CELLS_OUT) w]
puts $out "* sram_seq_cells: the routed sequencer's kit cells, written by flow/cells.tcl"
puts $out "* from [file tail $::env(CELLS_ODB)]; $dropped fill and tap cells without devices left out"
puts $out ".subckt sram_seq_cells $signal_ports VDD VSS"
foreach line [lsort $lines] {
  puts $out $line
}
puts $out ".ends sram_seq_cells"
close $out
puts "cells.tcl: [llength $lines] cells written to $::env(CELLS_OUT), $dropped left out"
