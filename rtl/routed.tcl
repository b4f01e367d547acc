# SETTINGS
set routed  $::env(CTRL_ROUTED)
set liberty $::env(CTRL_LIBERTY)
set out     $::env(CTRL_BUILD)

# READ
yosys read_liberty -lib $liberty
yosys read_verilog $routed
yosys hierarchy -check -top nilecho_ctrl

# CHECK AND WRITE
yosys check -assert
yosys tee -q -o $out/nilecho_ctrl.stat stat -liberty $liberty
yosys write_verilog -noattr $out/nilecho_ctrl.v
yosys write_json $out/nilecho_ctrl.json
