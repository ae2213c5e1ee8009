set build [expr {$argc > 0 ? [lindex $argv 0] : "build/logic"}]
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir $build

# SYNTHESIS
yosys read_liberty -lib $liberty
yosys read_slang rtl/bl_clkdiv.sv
yosys hierarchy -check -top bl_clkdiv
yosys synth -top bl_clkdiv -flatten

# MAP TO SKY130_FD_SC_HD
yosys dfflibmap -liberty $liberty
# Run with TMPDIR=/tmp, because abc hangs on a long TMPDIR when TERM is dumb.
yosys abc -liberty $liberty
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys setundef -zero
yosys opt_clean -purge
yosys check -assert

# REPORTS AND NETLIST
yosys tee -q -o $build/stat.txt stat -liberty $liberty
yosys write_verilog -noattr -noexpr $build/bl_clkdiv_synth.v
