# PD's register loads behind one buffer, after global placement
# The clock gate must see PD through its enable gate alone to meet the pin's 0.5 ns setup, and
# the registers, which see CLK later through the gate, may need delay on their own branch for
# the pin's 0.3 ns hold. The resizer does neither while both share the pin's net.
set enable_gate [get_full_name [get_cells -of_objects \
  [get_pins -of_objects [get_nets clock_enable] -filter "direction == output"]]]
set register_loads {}
foreach pin [get_pins -of_objects [get_nets PD] -filter "direction == input"] {
  if { [get_full_name [get_cells -of_objects $pin]] != $enable_gate } {
    lappend register_loads $pin
  }
}
if { [llength $register_loads] == 0 } {
  error "pd_fanout.tcl: PD reaches nothing beside the clock gate's enable"
}
insert_buffer -buffer_cell sky130_fd_sc_hd__buf_1 -net PD -load_pins $register_loads \
  -buffer_name pd_registers -net_name pd_registers
estimate_parasitics -placement
