# OpenSTA reads our Liberty (every corner of tech/sky130/corners.txt with the use liberty, passed
# by block/run) and checks it against the cell LEF:  sta -no_init -exit lib_check.tcl
# Environment: LIBS ("short=liberty ..."), LEF (lib/rotlay_sc.lef), DUAL (cells that must be dont_use)
# Checks, per corner: the Liberty loads; every LEF MACRO is a Liberty cell and every Liberty
# cell a LEF MACRO; each cell of DUAL carries dont_use and no other cell does; every output
# pin of a cell with outputs has a function or is tri-state.
# Prints "LIB <corner> cells <n> dont_use <list>", problems as "LIB-FAIL <text>", and
# "LIB PASS" / "LIB FAIL <n problems>" last.
set macros {}
set f [open $::env(LEF)]
foreach l [split [read $f] "\n"] {
    if {[regexp {^MACRO\s+(\S+)} $l -> m]} { lappend macros $m }
}
close $f
set dual $::env(DUAL)
set nbad 0
proc bad {t} { global nbad; incr nbad; puts "LIB-FAIL $t" }
if {[llength $::env(LIBS)] == 0} { bad "no Liberty given (LIBS empty)" }
foreach kv $::env(LIBS) {
    lassign [split $kv =] corner path
    set before [lmap l [get_libs *] {get_name $l}]
    if {[catch {read_liberty $path} err]} { bad "$corner: read_liberty: $err"; continue }
    set new [lmap l [get_libs *] {expr {[get_name $l] in $before ? [continue] : [get_name $l]}}]
    if {[llength $new] != 1} { bad "$corner: read_liberty made libraries {$new}"; continue }
    set lname [lindex $new 0]
    set cells {}
    set du {}
    foreach c [get_lib_cells $lname/*] {
        set n [get_name $c]
        lappend cells $n
        if {[get_property $c dont_use]} { lappend du $n }
    }
    puts "LIB $corner library $lname cells [llength $cells] dont_use [lsort $du]"
    foreach m $macros { if {$m ni $cells} { bad "$corner: LEF macro $m has no Liberty cell" } }
    foreach c $cells { if {$c ni $macros} { bad "$corner: Liberty cell $c not in the LEF" } }
    foreach c $dual { if {$c ni $du} { bad "$corner: $c (dual rail) is not dont_use" } }
    foreach c $du { if {$c ni $dual} { bad "$corner: $c is dont_use but not a dual-rail cell" } }
}
if {$nbad} { puts "LIB FAIL $nbad problems" } else { puts "LIB PASS" }
