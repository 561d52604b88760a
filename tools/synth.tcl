yosys -import

if {$argc < 3} {
    error "usage: yosys -p \"tcl tools/synth.tcl LIBERTY OUTPUT.v SOURCE.sv...\""
}
set liberty [lindex $argv 0]
set output [lindex $argv 1]
set sources [lrange $argv 2 end]
if {![file readable $liberty]} {
    error "cannot read $liberty"
}

# Scan flops, latches, clock gates, bus holders and physical-only cells stay out of mapping.
# A kit cell instantiated in the RTL is a blackbox from the Liberty and passes through unmapped.
set excluded {sg13g2_sdf* sg13g2_dl* sg13g2_lgcp* sg13g2_slgcp* sg13g2_sighold sg13g2_fill* sg13g2_decap* sg13g2_antenna* sg13g2_ebufn* sg13g2_einvn*}
set dont_use {}
foreach pattern $excluded {
    lappend dont_use -dont_use $pattern
}

# ELABORATION
read_liberty -lib $liberty
read_slang {*}$sources --top sram_ctrl
hierarchy -check -top sram_ctrl

# GENERIC SYNTHESIS
synth -top sram_ctrl -flatten
opt_clean -purge

# TECHNOLOGY MAPPING
dfflibmap -liberty $liberty {*}$dont_use
opt_merge
abc -liberty $liberty {*}$dont_use
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

# CHECKS
check -assert -noinit
select -assert-none t:$*
select -assert-count 2 t:sg13g2_lgcp_1
stat -liberty $liberty

write_verilog -noattr -noexpr $output
