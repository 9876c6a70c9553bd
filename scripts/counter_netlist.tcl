# The routed counter as JSON, for the gate-level power bench
yosys -import

read_liberty -lib $::env(LIBERTY)
read_verilog $::env(NETLIST)
hierarchy -check -top window_counter
stat -liberty $::env(LIBERTY)

write_json $::env(JSON)
