# ---------------------------------------------------------------------------
# yelcap_ctrl.sdc  Timing of the serial trim and range register
# ---------------------------------------------------------------------------

current_design yelcap_ctrl

# SCK at 10 MHz
create_clock -name sck -period 100 [get_ports SCK]
# Uncertainty for jitter and the host's SCK edges; hold gets the tree's
# own skew from the routed clock, and a smaller allowance
set_clock_uncertainty -setup 0.5 [get_clocks sck]
set_clock_uncertainty -hold 0.1 [get_clocks sck]
set_clock_transition 1.0 [get_clocks sck]

# SDI and LE from the host, changed on the falling edge of SCK with up to
# 10 ns of skew and wiring either way
set_input_delay -max 60 -clock sck [get_ports {SDI LE}]
set_input_delay -min 40 -clock sck [get_ports {SDI LE}]
set_input_transition 1.0 [get_ports {SDI LE RST_N POR_N SCK}]

# SDO into the next register of a chain, or the host: its setup and 10 ns
# of SCK skew before the rising edge, its hold and 10 ns of skew after it
set_output_delay -max 10 -clock sck [get_ports SDO]
set_output_delay -min -10 -clock sck [get_ports SDO]
set_load 0.02 [get_ports SDO]

# RST_N is released while SCK is idle (the register's reset rule), and
# POR_N moves only while VIN ramps or dips, with SCK idle. TRIM and RANGE
# are static controls of the analog core, which settles in microseconds
# after a latch.
set_false_path -from [get_ports {RST_N POR_N}]
set_false_path -to [get_ports {TRIM[*] RANGE}]
set_load 0.02 [get_ports {TRIM[*] RANGE}]
