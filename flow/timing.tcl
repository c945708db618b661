# Final timing of the routed logic at one corner
# Run by flow/run.py: openroad -exit -no_init flow/timing.tcl, with DOBET_ODB,
# DOBET_SPEF, DOBET_LIB and DOBET_SDC set. Each report is printed under a
# line "@@ NAME"; flow/run.py reads them. Any error exits non-zero.

proc section { name } {
  puts "@@ $name"
}

proc arrival_reports { tag } {
  foreach port { mc tc } {
    foreach kind { max min } {
      section "$tag $kind $port"
      report_checks -to [get_ports $port] -path_delay $kind -format full -digits 4
    }
  }
}

if { [catch {
  read_db $::env(DOBET_ODB)
  read_liberty $::env(DOBET_LIB)
  read_sdc $::env(DOBET_SDC)
  set_propagated_clock [all_clocks]
  read_spef $::env(DOBET_SPEF)

  section "clocks"
  foreach clock [all_clocks] {
    puts "[get_name $clock] [get_property $clock period]"
  }

  # Slack and port arrivals with the SDC's derate
  section "derated worst setup"
  report_worst_slack -max -digits 4
  section "derated worst hold"
  report_worst_slack -min -digits 4
  arrival_reports derated

  # N register into the counters, one fp cycle from the gated edge
  section "nreg"
  report_checks -from [get_clocks clk_n] -to [get_clocks clk] -path_delay max \
    -format full_clock_expanded -digits 4

  section "area"
  report_design_area

  # The same arrivals without it, to measure the derate that was applied
  unset_timing_derate
  arrival_reports plain

  # Clock net from the port
  # Its capacitance (pins and the SPEF's wire), then the rising edge at its
  # pins for the kit clkbuf_4 that drives it in dobet, in place of the
  # SDC's input transition
  section "clock net"
  report_net -digits 5 clk
  section "clock slew"
  set_input_transition 0 [get_ports clk]
  set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
  foreach pin [get_pins -of_objects [get_nets clk]] {
    if { [get_property $pin direction] eq "input" } {
      puts "slew [get_full_name $pin] [get_property $pin slew_max_rise]"
    }
  }
  section "end"
} message] } {
  puts "ERROR: $message"
  exit 1
}
