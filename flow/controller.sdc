source /opt/signoff/sdc.tcl

current_design controller

set period 62.5
set switch_lines [get_ports {sample phi1 d[*]}]
set column_outputs [get_ports {dout[*] drdy}]

# clocks
create_clock -name clk -period $period [get_ports clk]

# lclk clocks the comparator's latch in the second half of each trial clock.
# the generated clock follows clk through the gate alone, not through the enable register.
create_generated_clock -name lclk -source [get_ports clk] -combinational -invert [get_ports lclk]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_load 0.05 $column_outputs

# comparator decision
# cmp holds from one rise of lclk to the next and is valid 10 ns after it
set_input_delay -clock lclk -max 10.0 [get_ports cmp]
set_input_delay -clock lclk -min 0.0 [get_ports cmp]

# switch lines settle 20 ns before the latch evaluates and phi2 samples
set_output_delay -clock lclk -max 20.0 $switch_lines
set_output_delay -clock lclk -min 0.0 $switch_lines

set outside [at_mean_arrival clk]

# phi2 settles 20 ns before the next rising edge switches phi1 and sample
set_output_delay {*}$outside -max 20.0 [get_ports phi2]
set_output_delay {*}$outside -min 0.0 [get_ports phi2]

set_output_delay {*}$outside -max 20.0 [get_ports pda]
set_output_delay {*}$outside -min 0.0 [get_ports pda]

set_output_delay {*}$outside -max 20.0 $column_outputs
set_output_delay {*}$outside -min 0.0 $column_outputs

# asynchronous inputs
set_input_delay -clock clk 0.0 [get_ports {rstn pd}]

# rstn and pd only release registers that pda holds for two more clocks, so they keep a bound and no hold check
set_max_delay -ignore_clock_latency 10.0 -from [get_ports {rstn pd}]
set_false_path -hold -from [get_ports {rstn pd}]

# latch clock gate
proc clock_gate_pins {port} {
    set inputs {}
    foreach pin [get_fanin -to [get_ports $port] -flat] {
        if {![$pin is_top_level_port] && [get_property $pin direction] eq "input"} {
            dict lappend inputs [get_full_name [$pin instance]] $pin
        }
    }
    dict for {cell pins} $inputs {
        if {[llength $pins] != 2} continue
        lassign $pins first second
        if {[llength [get_property $first clocks]] && ![llength [get_property $second clocks]]} {
            return [list $first $second]
        }
        if {[llength [get_property $second clocks]] && ![llength [get_property $first clocks]]} {
            return [list $second $first]
        }
    }
    error "no clock gate in the fanin of $port"
}

lassign [clock_gate_pins lclk] gate_clock gate_enable

# OpenSTA infers no clock gating check on a gate whose clock reaches no register, so a data check stands in:
# lclk_enable changes after clk rises at the gate and settles before clk falls there, while lclk is held low.
set_data_check -rise_from $gate_clock -to $gate_enable -hold 0.1
set_data_check -fall_from $gate_clock -to $gate_enable -setup 0.1

# data checks are zero-cycle in OpenSTA: setup moves to the next falling edge and hold to the launching rising edge
set_multicycle_path -setup 1 -through $gate_enable -to [get_clocks clk]
set_multicycle_path -hold -1 -through $gate_enable -to [get_clocks clk]
