# Window counter to kit standard cells, for the gate-level power bench
yosys -import
set liberty $::env(LIBERTY)

read_verilog -sv rtl/window_counter.sv
synth -top window_counter -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
stat -liberty $liberty

write_json build/rtl/window_counter_gates.json
write_verilog -noattr build/rtl/window_counter_gates.v
