# SETTINGS
# sta passes no arguments to a script, so the caller sets liberty_files and top (netlist and period are
# optional) and then sources this file.
foreach name {liberty_files top} {
    if {![info exists $name]} {
        puts stderr "clock_gating.tcl: $name is not set"
        exit 1
    }
}
if {![info exists netlist]} {
    set netlist [file join [file dirname [file dirname [file normalize [info script]]]] designs clock_gate.v]
}
if {![info exists period]} {
    set period 10
}

# DESIGN
foreach path $liberty_files {
    read_liberty $path
}
read_verilog $netlist
link_design $top

# CONSTRAINTS
create_clock -name clk -period $period [get_ports clk]
set gating_ports [get_ports -quiet {enable test}]
set_input_delay [expr {$period / 5.0}] -clock clk $gating_ports

# CHECKS
set reported 0
foreach pin {GATE SCE} {
    set found [get_pins -quiet icg/$pin]
    if {[llength $found] == 0} {
        continue
    }
    puts "checks to icg/$pin"
    report_checks -to $found -path_delay min_max -format full
    incr reported
}
if {$reported == 0} {
    puts stderr "clock_gating.tcl: $top has no icg/GATE"
    exit 1
}
