# ms_ctrl timing

current_design ms_ctrl

# Clock
set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports CLK]
set_input_transition 2.0 [get_ports CLK]

# Margin on every path
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Asynchronous inputs
# RST_N, STIM and CAL_EN each enter through a two-flop synchronizer, so their first stage is not timed.
set_false_path -from [get_ports {RST_N STIM CAL_EN}]

# Settings held between pulses
set settings [get_ports {CATH_CODE[*] ANOD_CODE[*] PW[*] IPG[*] BAL_CODE[*] BURST[*]}]
set_input_delay [expr {0.2 * $clk_period}] -clock clk $settings

# Comparator decisions
# The comparators decide on STROBE's rise at the falling clock edge. Allow 100 ns from that edge for the
# decision, its SR latch and the output stage, against the few ns that the latch takes.
set decisions [get_ports {UP SP SN UN}]
set_input_delay -max 100.0 -clock clk -clock_fall $decisions
set_input_delay -min 0.0 -clock clk -clock_fall $decisions

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [concat $settings $decisions [get_ports {RST_N STIM CAL_EN}]]

# Outputs into the kit buffers ahead of the level shifters
# Each shifter takes under 50 ns, so 20 % of the period is left for them. STROBE is the low phase of the
# clock through the kit's clock gate, whose own setup and hold checks time its enable, so it has no
# output delay.
set registered [get_ports {D[*] EN_C EN_A B[*] PUSH PULL TRIM[*] COUNT[*] SAFE CAL_DONE BUSY FAULT}]
set_output_delay [expr {0.2 * $clk_period}] -clock clk $registered
set_load 0.01 [all_outputs]
