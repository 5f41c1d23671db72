# Placement blockages under the PDN's via stacks, for blocks with pivot-rail cells.
#
# A via stack from a strap down to the Metal1 rails puts a Metal2 pad on the rail, and our
# double-height cells run Metal2 across their rails. ORFS draws the PDN before any cell is placed,
# so no cell may stand where a stack's Metal2 is. Run this after the PDN (POST_PDN_TCL): it blocks
# placement over the Metal2 of every special via, grown by the Metal2 space and widened to whole
# sites, so that kit and pvr cells alike are placed beside the stacks.

set block [ord::get_db_block]
set metal2 [[ord::get_db_tech] findLayer Metal2]
set space [$metal2 getSpacing]

# the site grid of the rows
set rows [$block getRows]
if {[llength $rows] == 0} {
  error "strap_blockages.tcl needs the rows of the floorplan"
}
set row [lindex $rows 0]
set site_width [[$row getSite] getWidth]
set grid_x [lindex [$row getOrigin] 0]

set count 0
foreach net [$block getNets] {
  if {![$net isSpecial]} {
    continue
  }
  foreach swire [$net getSWires] {
    foreach sbox [$swire getWires] {
      if {![$sbox isVia]} {
        continue
      }
      set via [$sbox getTechVia]
      if {$via == "NULL"} {
        set via [$sbox getBlockVia]
      }
      lassign [$sbox getViaXY] x y
      foreach box [$via getBoxes] {
        if {[$box getTechLayer] != $metal2} {
          continue
        }
        set x0 [expr {$x + [$box xMin] - $space}]
        set x1 [expr {$x + [$box xMax] + $space}]
        set x0 [expr {$grid_x + (($x0 - $grid_x) / $site_width) * $site_width}]
        set x1 [expr {$grid_x - ((($grid_x - $x1) / $site_width) * $site_width)}]
        odb::dbBlockage_create $block $x0 [expr {$y + [$box yMin] - $space}] $x1 [expr {$y + [$box yMax] + $space}]
        incr count
      }
    }
  }
}
puts "strap_blockages.tcl: $count placement blockages over the Metal2 of the supply vias"
