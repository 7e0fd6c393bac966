# volbiq_trim timing constraints (flow/config.mk; timed by flow/sta.tcl).
#
# Clock: the filter runs from 50 kHz to 1 MHz (period 1000 ns at the fastest).
# The flow is constrained at 100 ns, ten times the fastest clock, as margin for
# the tools' estimates; both clock edges are used (the synchroniser on rising
# edges, trim on falling edges), so the half-period paths get 50 ns here
# against 500 ns in use.
create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]
set_input_transition 0.5 [all_inputs]

# trim_we is asynchronous to clk by its definition (the trim register's
# description): its only destination is the first synchroniser stage, whose
# timing a constraint cannot make; it is not timed.
set_false_path -from [get_ports trim_we]
# trim_in is quasi-static: the host holds it steady while trim_we is high, and
# trim samples it at least 1.5 clk periods after trim_we rose (rtl/volbiq_trim.sv);
# no clock relation to time.
set_false_path -from [get_ports trim_in*]
# rst_n is asynchronous; its release is benign by construction (every
# flip-flop's D equals its reset value then: rtl/volbiq_trim.sv), so recovery
# and removal are not timed.
set_false_path -from [get_ports rst_n]

# trim[3:0] drives the damping array's trim switches (sccore: 2 inverters and
# 2 transmission gates a bit, and the drawn wire): it leaves on a falling edge
# and must settle before the next rising edge, the start of p1 in which the
# damping branch transfers. The output delay of 20 ns leaves 30 ns of the
# 50 ns half period here (470 ns of 500 ns at 1 MHz).
set_output_delay 20.0 -clock clk [get_ports trim*]
set_load 0.05 [get_ports trim*]
