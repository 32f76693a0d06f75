# Synthesis of the filter control logic

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output build/ctrl/pf_ctrl.v

# Read the kit cells and the RTL
read_liberty -lib $liberty
read_slang rtl/pf_ctrl.sv
hierarchy -check -top pf_ctrl

# Reduce to simple gates
synth -top pf_ctrl -flatten -noabc
opt_clean -purge

# Place the clamp drivers before mapping
# PD and PDB switch about 0.3 pF of gates across the macro, so both get a size 4 cell that
# the mapper must not replace with a minimum one.
select -assert-count 1 w:PD %ci1 t:\$_NOT_ %i
chtype -set sky130_fd_sc_hd__clkinv_4 w:PD %ci1 t:\$_NOT_ %i
insbuf -buf sky130_fd_sc_hd__buf_4 A X w:PDB
select -assert-count 1 w:PDB %ci1 t:sky130_fd_sc_hd__buf_4 %i

# Map the rest to the kit
abc -liberty $liberty
opt_clean -purge

# Check the result
select -assert-none t:\$*
check -assert
stat -liberty $liberty

# Write the gate netlist
file mkdir [file dirname $output]
write_verilog -noattr -noexpr -nohex -nodec $output
