yosys -import

if {$argc < 5} {
    error "usage: yosys -p \"tcl tools/gate_spice.tcl STUBS.v NETLIST.v TOP OUTPUT.spice PORT...\""
}
lassign $argv stubs netlist top output

# PORT LIST
set ports {}
foreach item [lrange $argv 4 end] {
    if {[regexp {^(\w+)\[(\d+):(\d+)\]$} $item -> name first last]} {
        set step [expr {$last >= $first ? 1 : -1}]
        for {set bit $first} {$bit != $last + $step} {incr bit $step} {
            lappend ports $name$bit
        }
    } elseif {[regexp {^\w+$} $item]} {
        lappend ports $item
    } else {
        error "bad port name $item"
    }
}

# OPEN PINS
# write_spice ties an empty pin connection such as .Q_N() to VSS, so the netlist must leave open pins out.
set file [open $netlist]
set text [read $file]
close $file
if {[regexp {\.\w+\s*\(\s*\)} $text match]} {
    error "$netlist: empty pin connection $match"
}

# CELLS
# The stubs are read as ordinary modules so that add -global_input reaches their supply pins,
# and are turned into blackboxes afterwards.
read_verilog -noblackbox $stubs
read_verilog $netlist
hierarchy -check -top $top

# ngspice takes a dot in a node name for a hierarchy separator, so escaped names are rewritten.
yosys rename -unescape $top

# PORT ORDER
# write_spice lists ports in declaration order, so every port is dropped and exposed again in the given order.
splitnets -ports -format ""
select -assert-count [llength $ports] $top/x:*
setattr -set port_was_input 1 $top/i:*
delete -port $top/x:*
foreach port $ports {
    expose -input $top/w:$port $top/a:port_was_input %i
    expose $top/w:$port $top/a:port_was_input %d
}
select -assert-count [llength $ports] $top/x:*

# SUPPLIES
add -global_input VDD 1
add -global_input VSS 1
blackbox =$top %n

# write_spice leaves the top module flat, without a .subckt around it.
setattr -mod -unset top $top
write_spice -pos VDD -neg VSS $output
