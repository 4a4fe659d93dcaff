# reference clock, 48 MHz
create_clock -name clk_ref -period 20.833 [get_ports clk_ref]

# divider clock at 1.2 times the fastest band at ff over N = 12. The CI run of
# the dco testbench at ff gave dco_fmax = 1644.2 MHz (schematic), so
# 1.2 * 1644.2 MHz / 12 = 164.4 MHz.
create_clock -name div -period 6.083 [get_ports div]

# The divider clock reaches the reference domain only through the Gray
# counter, whose capture flop runs on the falling edge of clk_ref. A Gray code
# tolerates any phase between the clocks, so only the path delay is bounded,
# to one divider period.
set_max_delay 6.083 -from [get_clocks div] -to [get_clocks clk_ref]
set_min_delay 0.0 -from [get_clocks div] -to [get_clocks clk_ref]
set_false_path -from [get_clocks clk_ref] -to [get_clocks div]

# bb leaves the detector's retiming flop on the falling edge of the reference.
# Its clock-to-output at ss (1.71 V, 125 C) is 0.335 ns, from
# benches/blocks/bbpd.py run with the ss corner header of signoff sim.
set_input_delay -clock clk_ref -clock_fall -max 0.335 [get_ports bb]
set_input_delay -clock clk_ref -clock_fall -min 0.0 [get_ports bb]

# rst_n and por_n are released synchronously to clk_ref by the chip's reset controller
set_input_delay -clock clk_ref -max 6.25 [get_ports {rst_n por_n}]
set_input_delay -clock clk_ref -min 0.0 [get_ports {rst_n por_n}]

# register port, 30 % of the period each way
set_input_delay -clock clk_ref -max 6.25 [get_ports {addr[*] wdata[*] we}]
set_input_delay -clock clk_ref -min 0.0 [get_ports {addr[*] wdata[*] we}]
set_output_delay -clock clk_ref -max 6.25 [get_ports {rdata[*]}]
set_output_delay -clock clk_ref -min 0.0 [get_ports {rdata[*]}]

# codes to the analog blocks settle within half a reference period
set_output_delay -clock clk_ref -max 10.416 [get_ports {en coarse[*] fine[*] prop[*] dac[*] rail_step[*] ratio[*] lock}]
set_output_delay -clock clk_ref -min 0.0 [get_ports {en coarse[*] fine[*] prop[*] dac[*] rail_step[*] ratio[*] lock}]
