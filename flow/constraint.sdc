current_design sarild_ctrl

# CLOCKS
# div_clk is the divider's output, a clock of its own with no phase relation
# to ref_clk.
set period 10.0

create_clock -name ref_clk -period $period [get_ports ref_clk]
create_clock -name div_clk -period $period [get_ports div_clk]
set_clock_uncertainty 0.1 [all_clocks]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# REGISTER PORTS AND RESET
# The host drives reg_* and rst_n from ref_clk, and the analog blocks sample
# the outputs on ref_clk.
set inputs [get_ports {reg_we reg_addr* reg_wdata* rst_n}]
set_input_delay -max 2.0 -clock ref_clk $inputs
set_input_delay -min 0.5 -clock ref_clk $inputs
set_output_delay -max 2.0 -clock ref_clk [all_outputs]
set_output_delay -min 0.0 -clock ref_clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]

# CLOCK CROSSINGS
# Only the crossings in div_count are relaxed, and each of them has a
# two-stage synchroniser behind it: the request into request_meta, the answer
# into answer_meta, and rst_n into the div_clk reset synchroniser div_reset.
# The registers are named counter/NAME in a hierarchical netlist and
# counter.NAME in a flat one.
proc counter_registers {name} {
  set cells [get_cells -quiet "counter/$name\[*"]
  if {[llength $cells] == 0} {
    set cells [get_cells -quiet "counter.$name\[*"]
  }
  if {[llength $cells] == 0} {
    error "no register counter.$name in the netlist"
  }
  return $cells
}

set_false_path -from [counter_registers request] -to [counter_registers request_meta]
set_false_path -from [counter_registers answer] -to [counter_registers answer_meta]
set_false_path -from [get_ports rst_n] -to [counter_registers div_reset]

# The snapshot bus is not synchronised. It is copied into value only after
# the answer has crossed, so it has been still for two ref_clk cycles. It is
# held to one ref_clk period without clock latency to keep the bits together.
set_max_delay -ignore_clock_latency $period -from [counter_registers snapshot] -to [counter_registers value]
