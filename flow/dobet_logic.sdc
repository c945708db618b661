# Timing constraints of the divider logic (rtl/dobet_logic.sv)
# Read by the flow (flow/config.mk) and again by flow/run.py for the final
# timing at the slow and the fast corner.

current_design dobet_logic

# fp from the prescaler, through the root clkbuf_4, at 350 MHz
set period 2.857
create_clock -name clk -period $period [get_ports clk]

# clk comes from the root clkbuf_4 in dobet (spice/dobet.spice), which drives
# the counters' 13 clock pins, the two clock gates and their net. Its rising
# edge, as OpenSTA gives it on the routed net for a clkbuf_4 driving it, is
# 0.38 ns at ss_n40C_1v60 and 0.15 ns at ff_n40C_1v95 (clk_slew_slow_ns and
# clk_slew_fast_ns of `python3 flow/run.py`, 59 fF on the net). It is set as a
# transition, not a driving cell: the modulus window counts from clkbuf_4's
# output, and a driving cell adds its delay to the clock. One value, the slow
# one, serves both corners (the flow times them in one session), so launch
# and capture see the same edge.
set_input_transition 0.38 [get_ports clk]

# On-chip variation: 5 % on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Modulus-control window
# The 2/3 stage takes mc in a window after the rising clk edge: measured at
# ss_cold, 2.7 GHz with the routed clock net's load (doc/mc_window.md),
# division holds with the clk-to-mc delay from 0.1 to 1.3 ns and breaks at
# 1.45 ns. So mc must settle no later than 1.3 ns after the edge
# (-max = 2.857 - 1.3 = 1.557 ns) and change no earlier than 0.1 ns after it
# (-min = -0.1 ns).
set_output_delay -clock clk -max 1.557 [get_ports mc]
set_output_delay -clock clk -min -0.1 [get_ports {mc tc}]

# tc drives the two clock gates too, and only dobet_retime outside, which
# samples it through the interface buf_2 at the next fp edge. It must settle
# within 1.857 ns, which leaves 1 ns for that buffer and the flip-flop's
# setup.
set_output_delay -clock clk -max 1.0 [get_ports tc]

# Each output drives the interface buf_2 in dobet: its A pin (1.6 fF) and
# 10 fF of wire, as rtl/liberty_delays.py takes them
set_load 0.012 [get_ports {mc tc}]

# Gated copies of fp
# Each clock gate passes one fp edge a period (the reload edge, P >= 8 fp
# cycles apart), so its output is a clock of eight fp cycles: paths inside
# the modulator and from it to the N register have eight cycles.
create_generated_clock -name clk_sdm -source [get_ports clk] -edges {1 2 17} \
    [get_pins gate_sdm/GCLK]
create_generated_clock -name clk_n -source [get_ports clk] -edges {1 2 17} \
    [get_pins gate_n/GCLK]

# N register into the counters
# n_frac and use_frac launch at the gated edge, the gate's delay included,
# and the counters take them one fp cycle later. This is the default relation
# from clk_n to clk, so it needs no exception.

# Configuration inputs
# n, frac, order, dither_en, frac_en and rst_n come from the synthesizer's
# controller, asynchronous to fp and held steady while the loop runs: n is
# taken only when the period reloads, and the reset's release passes the
# two-flop synchroniser. A one-period bound from the clk edge keeps their
# paths into the counters short; their changes are tied to no fp edge, so
# they have no hold or removal check.
set config_ports [get_ports {n[*] frac[*] order[*] dither_en frac_en rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $config_ports
set_input_delay -clock clk 0 $config_ports
set_false_path -hold -from $config_ports

# The gated flops sample the configuration only at a reload edge, at least
# eight fp cycles after any clk edge it could be tied to, so eight cycles
# bound it there.
set_multicycle_path -setup -start 8 -from [get_ports {n[*] frac[*] order[*] dither_en frac_en}] \
    -to [get_clocks {clk_sdm clk_n}]

# The gates stay shut from reset until P + 2 >= 10 fp edges after rst_n
# rises, so its release has eight fp cycles to reach the gated flops'
# recovery check.
set_multicycle_path -setup -start 8 -from [get_ports rst_n] -to [get_clocks {clk_sdm clk_n}]

# frac_err is a status bit that the controller reads asynchronously, long
# after a reload, so its path is only bounded to one gated period.
set_load 0.012 [get_ports frac_err]
set_max_delay [expr {8 * $period}] -to [get_ports frac_err]
