# Map synth/gated_shift.v onto escarp's Liberty files of one corner
# Usage from the repository root: yosys -p "tcl synth/map.tcl <liberty dir> <output dir>"
yosys -import

if {$argc != 2} {
    error "usage: tcl synth/map.tcl <liberty dir> <output dir>"
}
# Find the Liberty files
set lib_dir [lindex $argv 0]
set out_dir [lindex $argv 1]
set src_dir [file dirname [info script]]
set top gated_shift

set dff_lib [file join $lib_dir sky130_fd_sc_hd__dfxtp_1.lib]
set icg_lib [file join $lib_dir sky130_fd_sc_hd__dlclkp_2.lib]
foreach f [list $dff_lib $icg_lib] {
    if {![file readable $f]} { error "missing Liberty file: $f (make run writes it)" }
}
file mkdir $out_dir

# Read the cells as blackboxes, so that the design can instantiate the clock gate by name
read_liberty -lib $dff_lib
read_liberty -lib $icg_lib
read_verilog -defer [file join $src_dir $top.v]

# Map the flops without abc, because there is no combinational logic to map
synth -top $top -flatten -noabc
dfflibmap -liberty $dff_lib
opt_clean -purge
check -assert -noinit -mapped

# Write the statistics and the mapped netlist
tee -o [file join $out_dir stat.txt] stat -top $top -liberty $dff_lib -liberty $icg_lib
write_verilog -noattr [file join $out_dir $top.mapped.v]
write_json [file join $out_dir $top.mapped.json]
