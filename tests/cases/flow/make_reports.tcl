# Generates the check_setup reports beside this script with OpenSTA's check_setup -verbose:
# check_setup_clean.rpt and check_setup_unclocked.rpt on two_clocks.v through Yosys onto sky130_fd_sc_hd
# with clean.sdc and unclocked.sdc, and check_setup_loop.rpt on the gate netlist loop.v with loop.sdc
# Usage: tclsh tests/cases/flow/make_reports.tcl

set here [file normalize [file dirname [info script]]]
set work [file join $here .. .. .. build tests check_setup]
file mkdir $work
set ::env(TMPDIR) /tmp
set liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set netlist [file join $work two_clocks_netlist.v]

# synthesis
exec yosys -q -p "read_verilog [file join $here two_clocks.v]; synth -top two_clocks; dfflibmap -liberty $liberty;\
    abc -liberty $liberty; opt_clean; write_verilog -noattr $netlist" >@ stdout 2>@ stderr

# one report for each netlist and set of constraints
foreach {name design verilog} [list clean two_clocks $netlist unclocked two_clocks $netlist \
        loop loop [file join $here loop.v]] {
    set script [file join $work $name.tcl]
    set handle [open $script w]
    puts $handle "read_liberty $liberty
read_verilog $verilog
link_design $design
read_sdc [file join $here $name.sdc]
check_setup -verbose > [file join $here check_setup_$name.rpt]"
    close $handle
    exec sta -no_init -no_splash -exit $script >@ stdout 2>@ stderr
}
