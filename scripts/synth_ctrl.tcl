yosys -import
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_liberty -lib $lib
read_verilog -sv rtl/oriel_ctrl.sv
synth -top oriel_ctrl -flatten

# every asynchronous clear shares one pd inverter only if the mapper's inverters are merged before abc
dfflibmap -liberty $lib
opt_merge
abc -liberty $lib
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

tee -o build/logic/oriel_ctrl.stat stat -liberty $lib
write_verilog -noattr -noexpr build/logic/oriel_ctrl.v
