# make core sets SENSLICE_TECH_LEF, SENSLICE_NETLIST and SENSLICE_OUT, and
# SENSLICE_CELLS and SENSLICE_FILLS from the library's list of cells.

set site_width 0.48
set row_height 5.04
set gap_sites 7
set margin_x 4.80
set margin_y 5.04
set ring_row_cells 8

read_lef $::env(SENSLICE_TECH_LEF)
read_lef lef/senslice_hv_site.lef
foreach cell $::env(SENSLICE_CELLS) {
  read_lef lef/$cell.lef
}
read_verilog $::env(SENSLICE_NETLIST)
link_design senslice_core

proc master_width {name} {
  return [ord::dbu_to_microns [[[ord::get_db] findMaster $name] getWidth]]
}

proc instance_dbu {name} {
  set inst [[ord::get_db_block] findInst $name]
  if {$inst eq "NULL"} {
    error "the netlist has no instance $name"
  }
  return [[$inst getMaster] getWidth]
}

proc count_instances {pattern} {
  set count 0
  foreach inst [[ord::get_db_block] getInsts] {
    if {[regexp $pattern [$inst getName]]} {
      incr count
    }
  }
  return $count
}

# the column and ring sizes, as the netlist has them
set slices [count_instances {^csff_[0-9]+$}]
if {$slices < 1 || [count_instances {^tgff_[0-9]+$}] != $slices} {
  error "the netlist's columns hold $slices CSFF and [count_instances {^tgff_[0-9]+$}] TGFF slices"
}
set ring [list ro_nand]
for {set i 0} {$i < [count_instances {^ro_inv_[0-9]+$}]} {incr i} {
  lappend ring ro_inv_$i
}

# the ring's snake, ring_row_cells to a row, the NAND2 first
set ring_rows {}
for {set index 0} {$index < [llength $ring]} {incr index $ring_row_cells} {
  lappend ring_rows [lrange $ring $index [expr {$index + $ring_row_cells - 1}]]
}
set ring_dbu 0
foreach names $ring_rows {
  set width 0
  foreach name $names {
    incr width [instance_dbu $name]
  }
  set ring_dbu [expr {max($ring_dbu, $width)}]
}
set ring_width [ord::dbu_to_microns $ring_dbu]

# floorplan: two columns of stacked slices, then the ring, with a gap of
# seven sites between them so that every fill width is used
set ff_width [ord::dbu_to_microns [expr {max([instance_dbu csff_0], [instance_dbu tgff_0])}]]
set gap [expr {$gap_sites * $site_width}]
set tgff_x [expr {$ff_width + $gap}]
set ring_x [expr {2 * ($ff_width + $gap)}]
set core_w [expr {$ring_x + $ring_width}]
set core_h [expr {max($slices, [llength $ring_rows]) * $row_height}]
initialize_floorplan -site senslice_hv \
  -die_area [list 0 0 [expr {$core_w + 2 * $margin_x}] [expr {$core_h + 2 * $margin_y}]] \
  -core_area [list $margin_x $margin_y [expr {$margin_x + $core_w}] [expr {$margin_y + $core_h}]]

# the slice template's tracks: Metal2 on x = 0.24 + 0.48 j, Metal1 on y = 0.42 k
foreach layer {Metal1 Metal3 Metal5} {
  make_tracks $layer -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
foreach layer {Metal2 Metal4} {
  make_tracks $layer -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.64 -x_pitch 3.28 -y_offset 1.64 -y_pitch 3.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0

# rows alternate R0 and MX from the bottom, and every cell takes its row's
proc row_orient {row} {
  return [expr {$row % 2 ? "MX" : "R0"}]
}

# each column: slice i in row i, so that Q reaches the next D one row up
foreach {kind x} [list csff 0 tgff $tgff_x] {
  for {set i 0} {$i < $slices} {incr i} {
    place_inst -name ${kind}_$i -location [list [expr {$margin_x + $x}] [expr {$margin_y + $i * $row_height}]] \
      -orientation [row_orient $i] -status FIRM
  }
}

# the ring as a snake over the lowest rows
set row 0
foreach names $ring_rows {
  if {$row % 2} {
    set names [lreverse $names]
  }
  set x [expr {$margin_x + $ring_x}]
  foreach name $names {
    place_inst -name $name -location [list $x [expr {$margin_y + $row * $row_height}]] \
      -orientation [row_orient $row] -status FIRM
    set master [[[ord::get_db_block] findInst $name] getMaster]
    set x [expr {$x + [ord::dbu_to_microns [$master getWidth]]}]
  }
  incr row
}

detailed_placement
check_placement -verbose
# fill cells, the widest first
set fills [lsort -real -decreasing -index 1 [lmap fill $::env(SENSLICE_FILLS) {list $fill [master_width $fill]}]]
filler_placement [lmap entry $fills {lindex $entry 0}]
check_placement -verbose

# power: the Metal1 rails of the rows, and TopMetal1 straps joined to them
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE -pins TopMetal1
add_pdn_stripe -grid core -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid core -layer TopMetal1 -width 1.64 -pitch 19.68 -offset 6.56
add_pdn_connect -grid core -layers {Metal1 TopMetal1}
pdngen

# signal pins on the die's edges, then routing on Metal2 to Metal4
place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 2
set_routing_layers -signal Metal1-Metal4
global_route -verbose
detailed_route -or_seed 1 -droute_end_iter 64 \
  -output_drc $::env(SENSLICE_OUT)/route_drc.rpt -verbose 1
check_placement

write_db $::env(SENSLICE_OUT)/core.odb
write_def $::env(SENSLICE_OUT)/core.def
write_verilog $::env(SENSLICE_OUT)/core_final.v
report_design_area
