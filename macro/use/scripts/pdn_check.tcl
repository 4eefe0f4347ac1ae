# Checks in the routed database that the hard macro is really powered: each of its
# power pins is on the right supply net, and each met4 pin shape (strap) of the macro
# is reached by via4 cuts of the block's PDN (met5 stripes) of the same net.
#   openroad -no_init -exit pdn_check.tcl   (env: PC_ODB, PC_INST, PC_OUT)
read_db $::env(PC_ODB)
set block [ord::get_db_block]
set inst [$block findInst $::env(PC_INST)]
set out [open $::env(PC_OUT) w]
set fails 0
# the macro is placed R0 (macro_place.tcl); other orientations are not handled here
if {[$inst getOrient] ne "R0"} { puts $out "FAIL [$inst getName] orientation [$inst getOrient], only R0 handled"; incr fails }
lassign [$inst getOrigin] ox oy
foreach it [$inst getITerms] {
  set mt [$it getMTerm]
  set sig [$mt getSigType]
  if {$sig ne "POWER" && $sig ne "GROUND"} continue
  set net [$it getNet]
  set netname [expr {$net eq "NULL" ? "NONE" : [$net getName]}]
  set want [expr {$sig eq "POWER" ? "VDD" : "VSS"}]
  if {$netname ne $want} {
    puts $out "FAIL pin [$mt getName] ($sig) on net $netname, expected $want"; incr fails
    continue
  }
  set nstrap 0
  foreach mp [$mt getMPins] {
    foreach box [$mp getGeometry] {
      set lname [[$box getTechLayer] getName]
      if {$lname ne "met4"} continue
      incr nstrap
      set r [odb::Rect]
      $r init [expr {[$box xMin]+$ox}] [expr {[$box yMin]+$oy}] [expr {[$box xMax]+$ox}] [expr {[$box yMax]+$oy}]
      set ncut 0; set nvia 0
      foreach sw [$net getSWires] {
        foreach sb [$sw getWires] {
          if {![$sb isVia]} continue
          # vias whose bottom layer is met4 (via4 stacks between met4 and met5)
          set bl [$sb getBlockVia]
          set tv [$sb getTechVia]
          set bot ""
          if {$tv ne "NULL"} { set bot [[$tv getBottomLayer] getName] }
          if {$bl ne "NULL"} { set bot [[$bl getBottomLayer] getName] }
          if {$bot ne "met4"} continue
          set b $sb
          if {[$b xMin] >= [$r xMin] && [$b xMax] <= [$r xMax] && [$b yMin] >= [$r yMin] && [$b yMax] <= [$r yMax]} {
            incr nvia
          }
        }
      }
      set um [list [expr {[$r xMin]/1000.0}] [expr {[$r yMin]/1000.0}] [expr {[$r xMax]/1000.0}] [expr {[$r yMax]/1000.0}]]
      if {$nvia == 0} {
        puts $out "FAIL pin [$mt getName] met4 strap $um: no met4-met5 via of net $netname on it"; incr fails
      } else {
        puts $out "PASS pin [$mt getName] met4 strap $um: $nvia met4-met5 via(s) of net $netname"
      }
    }
  }
  # rotlay_dp8 is specified with one met4 strap per supply: a pin without one is a defect
  if {$nstrap == 0} {
    puts $out "FAIL pin [$mt getName] ($sig): no met4 shape in the abstract, so the block's grid cannot reach it"; incr fails
  }
}
puts $out "TOTAL_FAILS $fails"
close $out
