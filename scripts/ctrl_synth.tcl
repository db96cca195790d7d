# yosys -c scripts/ctrl_synth.tcl, from the project root
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out_dir build/ctrl

# low-power and probe cells have extra supply pins that the standby deck does not wire
set avoid {-dont_use *__lpflow_* -dont_use *__probe_* -dont_use *__clkdlybuf* -dont_use *__dlygate* -dont_use *__dlymetal*}

read_liberty -lib $liberty
read_slang rtl/levwake_ctrl.sv
hierarchy -check -top levwake_ctrl
synth -top levwake_ctrl -flatten

dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty {*}$avoid
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert
tee -o $out_dir/levwake_ctrl_cells.stat stat -liberty $liberty

write_json $out_dir/levwake_ctrl_mapped.json
write_verilog -noattr $out_dir/levwake_ctrl_mapped.v
