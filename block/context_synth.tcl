# Yosys script: the counter RTL mapped onto one Liberty, for the context table of the block
# Usage: ZEOX_LIBERTY=LIB ZEOX_TIEHI="CELL PORT" ZEOX_TIELO="CELL PORT" ZEOX_DONT_USE="CELL..."
#        ZEOX_RUN=FOLDER yosys -c block/context_synth.tcl

yosys -import

proc setting {name} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        error "block/context_synth.tcl: $name is not set"
    }
    return $::env($name)
}

set liberty [setting ZEOX_LIBERTY]
set run [setting ZEOX_RUN]
set tiehi [setting ZEOX_TIEHI]
set tielo [setting ZEOX_TIELO]
set dont_use {}
if {[info exists ::env(ZEOX_DONT_USE)]} {
    foreach cell $::env(ZEOX_DONT_USE) {
        lappend dont_use -dont_use $cell
    }
}

# RTL and cells
read_liberty -overwrite -setattr liberty_cell -lib $liberty
read_verilog -sv [file join [file dirname [file normalize [info script]]] rtl aon_counter.v]
synth -flatten -top aon_counter
opt -purge

# Mapping, in the flow's order
dfflibmap -liberty $liberty {*}$dont_use
opt
setundef -zero
abc -liberty $liberty {*}$dont_use
splitnets
opt_clean -purge
hilomap -singleton -hicell {*}$tiehi -locell {*}$tielo

# Results
tee -o [file join $run stat.txt] stat -liberty $liberty
check -assert -mapped
write_verilog -noattr [file join $run mapped.v]
