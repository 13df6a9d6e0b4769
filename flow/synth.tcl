yosys -import

set liberty $::env(LIBERTY)
set out $::env(OUT)

read_liberty -lib -ignore_miss_dir -setattr blackbox $liberty
read_verilog -lib flow/blackboxes.v
read_verilog -sv rtl/salto_ctrl.sv
synth -top salto_ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
tee -o $out/salto_ctrl.stat stat -liberty $liberty
write_json $out/salto_ctrl.json
write_verilog -noattr $out/salto_ctrl.v
