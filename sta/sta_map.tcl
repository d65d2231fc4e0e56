# LIBRARIES
read_liberty {@liberty@}
read_liberty {@invbuf@}
# The kit's SIMPLE Liberty draws warning 1212 on the SN timing groups of FAx1 and HAxp5 (related
# to the output CON), so that one message is held off while this file alone is read.
suppress_msg 1212
read_liberty {@simple@}
unsuppress_msg 1212

# DESIGN
read_verilog {@netlist@}
link_design @top@

# CLOCK
set_cmd_units -time ps
create_clock -name clk -period @period_ps@ [get_ports clk]

# REPORT
report_units
report_checks -path_delay max -format full -digits 3
