# Controller synthesis to sky130_fd_sc_hd
yosys -import

set liberty $::env(LIBERTY)

# Read kit cells and the design
read_liberty -lib $liberty
read_slang rtl/dldo_logic.sv --top dldo_logic

# Map to kit cells, for area because every transistor costs simulation time
synth -top dldo_logic -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty -script "+strash;ifraig;dc2;strash;dch,-f;map,-a;topo" -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*
opt_clean -purge
setundef -zero
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# Report and write
tee -o build/synth/stat.txt stat -liberty $liberty
write_verilog -noattr build/synth/dldo_logic.v
