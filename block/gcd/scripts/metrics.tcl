# The measurements of a routed gcd, the same for both sides (block/gcd/run):
#   openroad -no_init -exit metrics.tcl      Environment: GM_ODB (6_final.odb), GM_LIB (the
#   library's cell prefix, e.g. rotlay_sd__ or sky130_fd_sc_hd__)
# Lines on stdout: "GM <key> <value>"
#   core_area_um2   the core box (the rows' area)
#   cell_area_um2   every instance but fillers (LEF class CORE SPACER, or placed by ORFS's
#                   filler placement, FILLER_*), well taps (CORE WELLTAP) and end caps: the
#                   cells the design needs, clock tree and repair buffers included
#   tap_area_um2    well taps and end caps;  fill_area_um2  fillers
#   cells           instances counted in cell_area;  foreign  instances not of GM_LIB
#   master <name> <count>   per master of the counted instances
read_db $::env(GM_ODB)
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set um2 [expr {double($dbu) * $dbu}]
puts [format "GM core_area_um2 %.3f" [expr {double([$core dx]) * [$core dy] / $um2}]]
set cell 0.0; set tap 0.0; set fill 0.0; set n 0; set foreign 0
array set per {}
foreach inst [$block getInsts] {
    set m [$inst getMaster]
    set a [expr {double([$m getWidth]) * [$m getHeight] / $um2}]
    set type [$m getType]
    if {![string match "$::env(GM_LIB)*" [$m getName]]} { incr foreign }
    if {$type eq "CORE_SPACER" || [string match FILLER_* [$inst getName]]} {
        set fill [expr {$fill + $a}]
    } elseif {$type eq "CORE_WELLTAP" || [string match ENDCAP* $type]} {
        set tap [expr {$tap + $a}]
    } else {
        set cell [expr {$cell + $a}]
        incr n
        incr per([$m getName])
    }
}
puts [format "GM cell_area_um2 %.3f" $cell]
puts [format "GM tap_area_um2 %.3f" $tap]
puts [format "GM fill_area_um2 %.3f" $fill]
puts "GM cells $n"
puts "GM foreign $foreign"
foreach k [lsort [array names per]] { puts "GM master $k $per($k)" }
