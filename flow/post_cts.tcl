# After clock tree synthesis (POST_CTS_TCL of flow/config.mk)
# The counters' clock tree is the clkbuf_4 in dobet (spice/dobet.spice): it
# drives the counters' clock pins, the two clock gates' CLK pins and their
# wire, as the transistor top bench simulates it. A tree that the flow builds
# below the port adds about 0.5 ns at the slow corner to the clk-to-mc delay,
# which the modulus-control window (mc settled within 1.45 ns) cannot take.
# The N register behind gate_n must stay lightly loaded too, so that its edge
# stays early for the one-cycle path into the counters. So the tree cells on
# these two nets (buffers and dummy loads, found by walking each net's
# fanout, not by name) are removed and timing is repaired here
# (SKIP_CTS_REPAIR_TIMING = 1). The modulator's net behind gate_sdm keeps the
# tree that the flow built for it.

# Liberty cell of an instance
proc library_cell { inst } {
  set name [[$inst getMaster] getName]
  set cells [get_lib_cells -quiet */$name]
  if { [llength $cells] == 0 } {
    error "no Liberty cell for [$inst getName] ($name)"
  }
  return [lindex $cells 0]
}

# Driven net of an instance's output, or an empty string
proc output_net { inst } {
  foreach iterm [$inst getITerms] {
    if { [$iterm isOutputSignal] } {
      set net [$iterm getNet]
      if { $net eq "NULL" } {
        return ""
      }
      return $net
    }
  }
  return ""
}

# Walk a clock net through buffers
# Returns {buffers dummy_loads sinks}: buffers that drive further clock net,
# buffers or inverters with nothing behind them (CTS's dummy loads), and the
# instances where the walk stops (registers, clock gates).
proc walk_clock_net { net } {
  set buffers {}
  set dummies {}
  set sinks {}
  set pending [list $net]
  while { [llength $pending] > 0 } {
    set net [lindex $pending 0]
    set pending [lrange $pending 1 end]
    foreach iterm [$net getITerms] {
      if { ![$iterm isInputSignal] } {
        continue
      }
      set inst [$iterm getInst]
      set cell [library_cell $inst]
      set repeater [expr { [get_property $cell is_buffer] || [get_property $cell is_inverter] }]
      if { !$repeater } {
        lappend sinks $inst
        continue
      }
      set next [output_net $inst]
      if { $next eq "" || [llength [$next getITerms]] <= 1 && [llength [$next getBTerms]] == 0 } {
        lappend dummies $inst
      } elseif { [get_property $cell is_inverter] } {
        error "clock net [$net getName]: inverter [$inst getName] drives a load"
      } else {
        lappend buffers $inst
        lappend pending $next
      }
    }
  }
  return [list $buffers $dummies $sinks]
}

# Count of sinks by Liberty cell, for the log
proc sink_summary { sinks } {
  set count [dict create]
  foreach inst $sinks {
    dict incr count [[$inst getMaster] getName]
  }
  return $count
}

set block [ord::get_db_block]
set clock_port [$block findBTerm clk]
if { $clock_port eq "NULL" || [$clock_port getNet] eq "NULL" } {
  error "no net on the clk port"
}
set gate [$block findInst gate_n]
if { $gate eq "NULL" } {
  error "no clock gate gate_n in the netlist"
}
set roots [list clk [$clock_port getNet] gate_n [[$gate findITerm GCLK] getNet]]

# The modulator's tree, as built (kept)
set gate_sdm [$block findInst gate_sdm]
if { $gate_sdm eq "NULL" } {
  error "no clock gate gate_sdm in the netlist"
}
lassign [walk_clock_net [[$gate_sdm findITerm GCLK] getNet]] buffers dummies sinks
puts "clock tree kept behind gate_sdm: [llength $buffers] buffers,\
  [llength $dummies] dummy loads, sinks [sink_summary $sinks]"

# Tree cells on clk and behind gate_n
set removed_buffers {}
set removed_dummies {}
foreach { name net } $roots {
  lassign [walk_clock_net $net] buffers dummies sinks
  puts "clock tree on $name: [llength $buffers] buffers, [llength $dummies] dummy loads,\
    sinks [sink_summary $sinks]"
  foreach inst [concat $buffers $dummies] {
    puts "clock tree cell removed: [$inst getName] ([[$inst getMaster] getName])"
  }
  lappend removed_buffers {*}$buffers
  lappend removed_dummies {*}$dummies
}

# Remove them, through the timer's netlist edits
if { [llength $removed_buffers] > 0 } {
  set names {}
  foreach inst $removed_buffers {
    lappend names [$inst getName]
  }
  remove_buffers {*}[get_cells $names]
}
foreach inst $removed_dummies {
  delete_instance [get_cells [$inst getName]]
}

# Nothing left on either net
set roots [list clk [[$block findBTerm clk] getNet] gate_n [[$gate findITerm GCLK] getNet]]
foreach { name net } $roots {
  lassign [walk_clock_net $net] buffers dummies sinks
  if { [llength $buffers] + [llength $dummies] > 0 } {
    error "clock tree cells left on $name: [llength $buffers] buffers, [llength $dummies] dummy loads"
  }
  puts "clock net $name after removal: [$net getName], sinks [sink_summary $sinks]"
}

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
