# Place and route of one block on JuSite rows. Settings come from the environment:
# DESIGN, NETLIST, LEFS, LIB, OUT, CORE_W, CORE_H, TAPLESS (the masters without guard
# strips) and the template's values, which jutrack.template.flow_settings() gives.

proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

proc setting {name {default ""}} {
  if {[info exists ::env($name)] && $::env($name) ne ""} {
    return $::env($name)
  }
  if {$default eq ""} {
    fail "$name is not set"
  }
  return $default
}

proc multiple {value pitch} {
  expr {[ord::microns_to_dbu $value] % [ord::microns_to_dbu $pitch] == 0}
}

set design [setting DESIGN]
set netlist [setting NETLIST]
set lefs [setting LEFS]
set lib [setting LIB]
set out [setting OUT]
set core_w [setting CORE_W]
set core_h [setting CORE_H]
set tapless [setting TAPLESS none]
set tech_lef [setting TECH_LEF $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef]

# TEMPLATE
set site [setting SITE_NAME]
set row_h [setting SITE_HEIGHT]
set m1_pitch [setting M1_TRACK_PITCH]
set m2_pitch [setting M2_TRACK_PITCH]
set m2_offset [setting M2_TRACK_OFFSET]
set rail_w [setting RAIL_WIDTH]
set tap_distance [setting TAP_MAX_SPACING]
set margin_x [setting MARGIN_X]
set margin_y [setting MARGIN_Y]

# READ
foreach file [concat [list $tech_lef] $lefs [list $lib $netlist]] {
  if {![file readable $file]} {
    fail "missing input $file"
  }
}
read_lef $tech_lef
foreach lef $lefs {
  read_lef $lef
}
read_liberty $lib
read_verilog $netlist
if {[catch {link_design $design} message]} {
  fail "cannot link $design: $message"
}
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getSite] eq "NULL"} {
    fail "[$inst getName] is a [[$inst getMaster] getName], which has no site"
  }
}

# SITE AND MARGINS AGAINST THE TEMPLATE
set db [ord::get_db]
set site_obj NULL
foreach library [$db getLibs] {
  if {[$library findSite $site] ne "NULL"} {
    set site_obj [$library findSite $site]
  }
}
if {$site_obj eq "NULL"} {
  fail "no site $site in the LEFs"
}
if {[$site_obj getHeight] != [ord::microns_to_dbu $row_h]} {
  fail "$site is [ord::dbu_to_microns [$site_obj getHeight]] um high in the LEFs, SITE_HEIGHT is $row_h"
}
if {![multiple $margin_x $m2_pitch]} {
  fail "MARGIN_X $margin_x is not a multiple of the Metal2 pitch $m2_pitch"
}
if {![multiple $margin_y $row_h] || ![multiple $margin_y $m1_pitch]} {
  fail "MARGIN_Y $margin_y is not a multiple of the row height $row_h and the Metal1 pitch $m1_pitch"
}

# FLOORPLAN AND TRACKS
set die_w [expr {$core_w + 2 * $margin_x}]
set die_h [expr {$core_h + 2 * $margin_y}]
if {[catch {initialize_floorplan -site $site -die_area "0 0 $die_w $die_h" \
  -core_area "$margin_x $margin_y [expr {$margin_x + $core_w}] [expr {$margin_y + $core_h}]"} message]} {
  fail "floorplan: $message"
}
foreach layer {Metal1 Metal3 Metal5} {
  make_tracks $layer -x_offset $m2_offset -x_pitch $m2_pitch -y_offset 0 -y_pitch $m1_pitch
}
foreach layer {Metal2 Metal4} {
  make_tracks $layer -x_offset $m2_offset -x_pitch $m2_pitch -y_offset 0 -y_pitch $m1_pitch
}

# ENDCAPS AND TAPS
# Cells with guard strips tap themselves, so JU_TAP goes inside a row only when a
# tapless cell is in the design.
set needs_taps 0
foreach inst [$block getInsts] {
  if {[lsearch -exact $tapless [[$inst getMaster] getName]] >= 0} {
    set needs_taps 1
  }
}
place_endcaps -left_edge JU_TAP -right_edge JU_TAP
if {$needs_taps} {
  place_tapcells -master JU_TAP -distance $tap_distance
}
set taps 0
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getName] eq "JU_TAP"} {
    incr taps
  }
}
puts "flow: $taps JU_TAP placed, tapless cells [expr {$needs_taps ? "present" : "absent"}]"

# POWER: Metal1 rails, Metal4 straps
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
if {[catch {
  set_voltage_domain -name CORE -power VDD -ground VSS
  define_pdn_grid -name grid -voltage_domains CORE
  add_pdn_stripe -grid grid -layer Metal1 -width $rail_w -followpins
  add_pdn_stripe -grid grid -layer Metal4 -width 1.2 -pitch 12.0 -offset 3.0
  add_pdn_connect -grid grid -layers {Metal1 Metal4}
  pdngen
} message]} {
  fail "power grid: $message"
}

# PLACE
place_pins -hor_layers Metal3 -ver_layers Metal2
if {[catch {global_placement -density 0.6} message]} {
  fail "global placement failed: $message"
}

# DETAILED PLACEMENT
# detailed_placement refuses a gap of one site unless some master is one site wide, and
# the library has none until JU_FILL1 is built, so a row with exactly one spare site would
# fail. Such a gap is legal in our rows (the NWells of both neighbours meet across it), so
# an empty spacer of one site is declared for the placer and destroyed before writing.
set spacer_lib [odb::dbLib_create $db flow_spacer [$db getTech]]
set spacer [odb::dbMaster_create $spacer_lib FLOW_SPACER1]
$spacer setType CORE_SPACER
$spacer setWidth [$site_obj getWidth]
$spacer setHeight [$site_obj getHeight]
$spacer setSite $site_obj
$spacer setFrozen
if {[catch {detailed_placement} message]} {
  fail "cells left unplaced: $message"
}
if {[catch {check_placement -verbose} message]} {
  fail "illegal placement: $message"
}
odb::dbLib_destroy $spacer_lib
foreach inst [$block getInsts] {
  if {![$inst isPlaced]} {
    fail "[$inst getName] is left unplaced"
  }
}

# FILL GAPS
# A gap of two sites leaves 0.48 um between the NWells of its neighbours, under NW.b.
# Until JU_FILL1 and JU_FILL4 exist, JU_TAP (two sites) fills every gap of two sites or
# more, and an odd gap keeps one free site, across which both NWells already meet.
set tap_master [$db findMaster JU_TAP]
set tap_w [$tap_master getWidth]
set fills 0
foreach row [$block getRows] {
  set box [$row getBBox]
  set site_w [[$row getSite] getWidth]
  set spans {}
  foreach inst [$block getInsts] {
    set ibox [$inst getBBox]
    if {[$ibox yMin] == [$box yMin]} {
      lappend spans [list [$ibox xMin] [$ibox xMax]]
    }
  }
  set x [$box xMin]
  foreach span [lsort -integer -index 0 $spans] {
    set gap [expr {([lindex $span 0] - $x) / $site_w}]
    for {set k 0} {$k < $gap / 2} {incr k} {
      set fill [odb::dbInst_create $block $tap_master "FILL_$fills"]
      $fill setOrient [$row getOrient]
      $fill setLocation [expr {$x + $k * $tap_w}] [$box yMin]
      $fill setPlacementStatus PLACED
      incr fills
    }
    set x [expr {max($x, [lindex $span 1])}]
  }
}
puts "flow: $fills JU_TAP placed as fill"

# ROUTE, a fixed seed and a bounded number of iterations
global_route
detailed_route -or_seed 42 -droute_end_iter 64 -output_drc $out/route_drc.rpt -verbose 0
set violations [detailed_route_num_drvs]
if {$violations > 0} {
  fail "$violations routing violations, see $out/route_drc.rpt"
}

# WRITE
write_def $out/$design.def
write_db $out/$design.odb
puts "flow: $design: [llength [$block getInsts]] instances, die [format %.2f $die_w] x [format %.2f $die_h] um"
