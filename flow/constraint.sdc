current_design maywake_logic

# clocks
create_clock -name clk -period 2000 [get_ports clk]
for {set dq 0} {$dq < 8} {incr dq} {
    create_clock -name ck1g_$dq -period 1000 [get_ports "ck1g\[$dq\]"]
}

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set clk_inputs [get_ports {rst_n addr[*] wdata[*] write}]
set_input_delay 400 -clock clk $clk_inputs
set_output_delay 400 -clock clk [all_outputs]
for {set dq 0} {$dq < 8} {incr dq} {
    set bits {}
    for {set bit [expr {16 * $dq}]} {$bit < 16 * ($dq + 1)} {incr bit} {
        lappend bits "data\[$bit\]"
    }
    set_input_delay 200 -clock ck1g_$dq [get_ports $bits]
}

# fifo crossings
# Each ck1g is a domain of its own. A Gray write pointer bit is held to one ck1g period of
# data path, so that the pointer bits cannot skew by more than one write. The FIFO entries
# feed clk logic directly, and are read no earlier than two clk edges after their pointer
# reaches the first synchroniser stage, so one clk period of data path is allowed there.
# The groups keep their paths (-allow_paths) because OpenSTA drops a max delay between
# asynchronous groups, and hold is not checked across them because the two clock trees'
# latencies have no relation.
set_clock_groups -asynchronous -allow_paths -group clk \
    -group ck1g_0 -group ck1g_1 -group ck1g_2 -group ck1g_3 \
    -group ck1g_4 -group ck1g_5 -group ck1g_6 -group ck1g_7
set_max_delay 2000 -ignore_clock_latency -from [get_clocks ck1g_*] -to [get_clocks clk]
set_max_delay 1000 -ignore_clock_latency -from [get_cells *.fifo.wr_gray*] -to [get_cells *.fifo.sync_first*]
set_false_path -hold -from [get_clocks ck1g_*] -to [get_clocks clk]

# The FIFO reset is released when the gate opens, before ck1g starts.
set_false_path -from [get_clocks clk] -to [get_clocks ck1g_*]
