# The stock tree taken out again, so the clock gate drives its registers alone
# Every clock pin sits within a few rows of the gate. Driven straight from it, the registers see
# about half the tree's latency, which keeps PD's setup and hold both inside the pin's window,
# and the tree's three buffers and its balancing load no longer switch every cycle.
set tree_buffers {}
set tree_loads {}
foreach inst [[ord::get_db_block] getInsts] {
  set name [$inst getName]
  if { [string match clkbuf_* $name] } {
    lappend tree_buffers $name
  } elseif { [string match clkload* $name] } {
    lappend tree_loads $inst
  }
}
if { [llength $tree_buffers] == 0 } {
  error "post_cts.tcl: the tree has no buffers to take out"
}
# Each name must be its own argument: given none that match, remove_buffers takes out every
# buffer in the design, the output buffers too.
remove_buffers {*}$tree_buffers
foreach inst $tree_loads {
  odb::dbInst_destroy $inst
}

# repair on the gate's own net
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
