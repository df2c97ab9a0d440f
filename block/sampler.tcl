# sampler block on the gird site: GIRD_LEFS=... openroad -exit -no_init -threads 1 block/sampler.tcl (make sampler)

set pdk $::env(PDK_ROOT)/sky130A
set out build/sampler
file mkdir $out

# views
read_lef $pdk/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
read_lef lef/gird_site.lef
# the cells' LEF files come from the Makefile, so a stale one under build/lef is never read
if {![info exists ::env(GIRD_LEFS)] || $::env(GIRD_LEFS) eq ""} {
    error "GIRD_LEFS is not set: run make sampler"
}
foreach lef $::env(GIRD_LEFS) {
    read_lef $lef
}
read_verilog block/sampler.v
link_design gird_sampler

# floorplan in whole sites and rows
set site_width 0.46
set row_height 5.44
set core_sites 128
set core_rows 4
set margin_sites 10
set margin_rows 1

set core_x [expr {$margin_sites * $site_width}]
set core_y [expr {$margin_rows * $row_height}]
set core_w [expr {$core_sites * $site_width}]
set core_h [expr {$core_rows * $row_height}]
initialize_floorplan -site gird \
    -die_area [list 0 0 [expr {2 * $core_x + $core_w}] [expr {2 * $core_y + $core_h}]] \
    -core_area [list $core_x $core_y [expr {$core_x + $core_w}] [expr {$core_y + $core_h}]]

# cell pins sit on li1 at x = 0.23 + 0.46 j and y = 0.17 + 0.34 k, which these tracks meet
make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40

# taps
# tapcell -distance 14.72 left some rows with one tap that leans on the rows beside it and put
# no tap within 14.72 um of a row start, so every row takes taps at the template's own pitch
# here: 64 sites between tap centres and at most 32 sites from a row end to the nearest centre
set tap_pitch 64
set block [ord::get_db_block]
set tap [[ord::get_db] findMaster gird_tap_1]
set tap_sites [expr {[$tap getWidth] / [[$tap getSite] getWidth]}]
set first [expr {$tap_pitch / 2 - $tap_sites / 2}]
set row_index 0
foreach row [$block getRows] {
    lassign [$row getOrigin] row_x row_y
    set sites [$row getSiteCount]
    set starts {}
    for {set start $first} {$start + $tap_sites <= $sites} {incr start $tap_pitch} {
        lappend starts $start
    }
    if {$starts eq {} || $sites - ([lindex $starts end] + $tap_sites / 2) > $tap_pitch / 2} {
        lappend starts [expr {$sites - $tap_sites}]
    }
    foreach start $starts {
        set inst [odb::dbInst_create $block $tap TAP_${row_index}_$start]
        $inst setOrient [$row getOrient]
        $inst setLocation [expr {$row_x + $start * [$row getSpacing]}] $row_y
        $inst setPlacementStatus FIRM
    }
    incr row_index
}

# supplies
# met1 followpins of 0.62 um lie over the cells' own rails, straps and pins are on met4
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name core -pins {met4}
add_pdn_stripe -grid core -layer met1 -width 0.62 -followpins
add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch 27.6 -offset 13.8
add_pdn_connect -grid core -layers {met1 met4}
pdngen

# signal pins
place_pins -hor_layers met3 -ver_layers met2 -min_distance 2

# placement
global_placement -density 0.3
detailed_placement
filler_placement gird_fill_1
check_placement -verbose

# routing
set_routing_layers -signal met1-met4
global_route
detailed_route -droute_end_iter 64 -output_drc $out/route_drc.rpt -verbose 1
set violations [detailed_route_num_drvs]
if {$violations != 0} {
    error "detailed_route left $violations violations, listed in $out/route_drc.rpt"
}

write_db $out/final.odb
write_def $out/final.def
