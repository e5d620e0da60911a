# Hemtrip control logic, times in ns

set clk_period 1000
set io_delay [expr {0.2 * $clk_period}]

create_clock -name CLK -period $clk_period [get_ports clk]

# sense_edge is clocked on BLANK's falling edge. A tester's BLANK is taken no
# faster than CLK.
create_clock -name BLANK -period $clk_period [get_ports blank]

# BLANK reaches the CLK domain only through blank_sync, and the armed state
# meets BLANK's fall at any time (SENSING tells the tester which edge won)
set_clock_groups -asynchronous -group CLK -group BLANK

set_input_delay $io_delay -clock CLK [get_ports {code[*] trim_load trim_i[*] cmp}]
set_output_delay $io_delay -clock CLK [get_ports {iso_on cal_on bias_en dac_code[*] trim[*] cal_done}]

# RST_N and TEST clear flops through gates at any time. Each such flop keeps
# its reset value for a clock after release, except a synchroniser's first
# stage, whose second stage covers it, so these releases are not timed. The
# arming flops, cleared by the TEST synchroniser, keep their recovery and
# removal checks, since OpenSTA does not time through the clear arcs.
set_input_delay 0 -clock CLK [get_ports {rst_n test}]
set_false_path -from [get_ports {rst_n test}] -to [all_registers -async_pins]

# Raw TEST opens the clock gate at any time. A TEST edge at the latch's
# closing edge may give a short gated pulse, which only the TEST
# synchroniser's first stage takes, since every other flop's input equals its
# output while the enable is false. Raw BLANK is in an asynchronous group.
set_false_path -from [get_ports test] -to [get_pins clock_gate/GATE]

# Footer gates, opened by sense_edge with the armed state and closed by
# BLANK, TEST or RST_N through gates alone. They are bounded by a maximum delay
# only, which leaves no hold check on a path that has no capturing register.
set footer_delay 20
set_max_delay $footer_delay -from [get_clocks {BLANK CLK}] -to [get_ports {foot_on sensing}]
set_max_delay $footer_delay -from [get_ports {test rst_n}] -to [get_ports {foot_on sensing}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

if {[info exists ::clock_tree_built]} {
    set_propagated_clock [all_clocks]
}
