# ----------------------------------------------------------------------------
# flow.tcl   place and route of the reference block
# ----------------------------------------------------------------------------
# Run from the project's root:  openroad -no_init -exit block/flow.tcl
# Paths come from the environment (BLOCK_LEF, BLOCK_NETLIST, BLOCK_OUT), and
# BLOCK_TAPS names the command that judges the taps of the placed block.

proc fail {message} {
    puts stderr "block: $message"
    exit 1
}

proc env_or {name default} {
    if {[info exists ::env($name)]} { return $::env($name) }
    return $default
}

proc um {value} {
    return [expr {round($value * 1000.0)}]
}

set lef_dir  [env_or BLOCK_LEF     lef]
set netlist  [env_or BLOCK_NETLIST block/safesize_block.v]
set out_dir  [env_or BLOCK_OUT     build/block]
set top      safesize_block
set seed     15

# ----------------------------------------------------------------------------
# Template and floorplan figures
# ----------------------------------------------------------------------------

set site_width    0.46
set row_height    4.08
set tap_pitch     60                ;# sites from one tap to the next
set tap_sites     2
set slots         2                 ;# shifter slots between taps in a row
set shifter_rows  3
set logic_rows    2
set row_sites     [expr {$slots * $tap_pitch + $tap_sites}]

# Margins hold the supply straps and the pins. The core sits on the site
# grid and on a whole row height, where the floorplan would snap it.
set core_x0       [expr {13 * $site_width}]
set core_y0       $row_height
set core_x1       [expr {$core_x0 + $row_sites * $site_width}]
set core_y1       [expr {$core_y0 + ($shifter_rows + $logic_rows) * $row_height}]
set die_x1        [expr {$core_x1 + 9 * $site_width}]
set die_y1        [expr {$core_y1 + $row_height}]

# Supply straps: VPWR west and VGND east on met2, VDDL west of VPWR on met3
set strap_width   1.00
set vpwr_x        [expr {$core_x0 - 2.00}]
set vgnd_x        [expr {$core_x1 + 2.00}]
set vddl_x        [expr {$core_x0 - 4.30}]
set vddl_stripe   0.48
set vddl_y        2.04
set vddl_via_step 4.60              ;# via2 pairs along each shifter

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

set lef_files [list $lef_dir/safesize_tech.lef $lef_dir/safesize_site.lef]
foreach cell {tap_1 fill_1 tie_1 inv_1 buf_2 lsup_dcvs_1 lsup_scc_1} {
    lappend lef_files $lef_dir/$cell.lef
}
foreach path [concat $lef_files [list $netlist]] {
    if {![file isfile $path]} { fail "missing input $path" }
}
file mkdir $out_dir

set start [clock milliseconds]
foreach path $lef_files { read_lef $path }
read_verilog $netlist
if {[catch {link_design $top} message]} { fail "link_design $top failed: $message" }

set db    [ord::get_db]
set block [ord::get_db_block]
set insts [$block getInsts]
if {[llength $insts] == 0} { fail "netlist $netlist has no cell instances" }
foreach inst $insts {
    if {[[$inst getMaster] getLib] eq "NULL"} {
        fail "instance [$inst getName] has no LEF master"
    }
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

initialize_floorplan -site safesize_site \
    -die_area  [list 0 0 $die_x1 $die_y1] \
    -core_area [list $core_x0 $core_y0 $core_x1 $core_y1]
make_tracks

set rows [lsort -command {apply {{a b} {
    expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}
}}} [$block getRows]]
if {[llength $rows] != $shifter_rows + $logic_rows} {
    fail "floorplan has [llength $rows] rows, expected [expr {$shifter_rows + $logic_rows}]"
}

proc place_fixed {inst x y orient} {
    $inst setOrient $orient
    $inst setLocation [um $x] [um $y]
    $inst setPlacementStatus FIRM
}

# ----------------------------------------------------------------------------
# Taps every 60 sites, in the same columns in every row
# ----------------------------------------------------------------------------

set tap_master [$db findMaster tap_1]
set row_index 0
foreach row $rows {
    set y [expr {[lindex [$row getOrigin] 1] / 1000.0}]
    set orient [$row getOrient]
    for {set column 0} {$column <= $slots} {incr column} {
        set inst [odb::dbInst_create $block $tap_master "tap_${row_index}_${column}"]
        place_fixed $inst [expr {$core_x0 + $column * $tap_pitch * $site_width}] $y $orient
    }
    incr row_index
}

# ----------------------------------------------------------------------------
# Shifters in the rows along the input edge, centred between taps
# ----------------------------------------------------------------------------

set shifters {}
foreach inst $insts {
    if {[string match lsup_* [[$inst getMaster] getName]]} { lappend shifters $inst }
}
set shifters [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} $shifters]
if {[llength $shifters] > $shifter_rows * $slots} {
    fail "[llength $shifters] shifters do not fit in $shifter_rows rows of $slots slots"
}

set index 0
foreach inst $shifters {
    set row_index [expr {$index / $slots}]
    set slot      [expr {$index % $slots}]
    set row       [lindex $rows $row_index]
    set sites     [expr {round([[$inst getMaster] getWidth] / ($site_width * 1000))}]
    set free      [expr {$tap_pitch - $tap_sites}]
    if {$sites > $free} { fail "[$inst getName] takes $sites sites, over the $free free between taps" }
    set site      [expr {$slot * $tap_pitch + $tap_sites + ($free - $sites) / 2}]
    set y         [expr {[lindex [$row getOrigin] 1] / 1000.0}]
    place_fixed $inst [expr {$core_x0 + $site * $site_width}] $y [$row getOrient]
    incr index
}

# The logic cells stay out of the shifter rows
set shifter_blockage [odb::dbBlockage_create $block [um $core_x0] [um $core_y0] [um $core_x1] \
    [um [expr {$core_y0 + $shifter_rows * $row_height}]]]

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------

proc supply_net {block name type} {
    set net [$block findNet $name]
    if {$net eq "NULL"} { set net [odb::dbNet_create $block $name] }
    $net setSpecial
    $net setSigType $type
    return $net
}

set vpwr [supply_net $block VPWR POWER]
set vgnd [supply_net $block VGND GROUND]
set vddl [supply_net $block VDDL POWER]
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VDDL -pin_pattern {^VDDL$} -power
global_connect

set tech  [$db getTech]
set met1  [$tech findLayer met1]
set met2  [$tech findLayer met2]
set met3  [$tech findLayer met3]
set m1m2  [$tech findVia M1M2_2H]
set m2m3  [$tech findVia M2M3_2H]
foreach via {M1M2_2H M2M3_2H} {
    if {[$tech findVia $via] eq "NULL"} { fail "technology LEF has no via $via" }
}

proc box {wire layer x0 y0 x1 y1} {
    odb::dbSBox_create $wire $layer [um $x0] [um $y0] [um $x1] [um $y1] STRIPE
}

proc block_pin {net layer x0 y0 x1 y1} {
    set term [odb::dbBTerm_create $net [$net getName]]
    $term setIoType INOUT
    $term setSigType [$net getSigType]
    set pin [odb::dbBPin_create $term]
    odb::dbBox_create $pin $layer [um $x0] [um $y0] [um $x1] [um $y1]
    $pin setPlacementStatus FIRM
}

# VPWR and VGND: the cells' met1 rails are carried out of the core to a met2
# strap on each side, VPWR to the west and VGND to the east.
set vpwr_wire [odb::dbSWire_create $vpwr ROUTED]
set vgnd_wire [odb::dbSWire_create $vgnd ROUTED]
set rail_half 0.24
set strap_y0  [expr {$core_y0 - $rail_half}]
box $vpwr_wire $met2 [expr {$vpwr_x - $strap_width / 2}] $strap_y0 [expr {$vpwr_x + $strap_width / 2}] $die_y1
box $vgnd_wire $met2 [expr {$vgnd_x - $strap_width / 2}] $strap_y0 [expr {$vgnd_x + $strap_width / 2}] $die_y1
for {set edge 0} {$edge <= $shifter_rows + $logic_rows} {incr edge} {
    set y [expr {$core_y0 + $edge * $row_height}]
    # Row 0 is upright, so VGND lies on even row edges and VPWR on odd ones
    set orient [[lindex $rows 0] getOrient]
    set is_vgnd [expr {($edge % 2 == 0) == ($orient eq "R0")}]
    if {$is_vgnd} {
        box $vgnd_wire $met1 $core_x1 [expr {$y - $rail_half}] [expr {$vgnd_x + $strap_width / 2}] [expr {$y + $rail_half}]
        odb::dbSBox_create $vgnd_wire $m1m2 [um $vgnd_x] [um $y] STRIPE
    } else {
        box $vpwr_wire $met1 [expr {$vpwr_x - $strap_width / 2}] [expr {$y - $rail_half}] $core_x0 [expr {$y + $rail_half}]
        odb::dbSBox_create $vpwr_wire $m1m2 [um $vpwr_x] [um $y] STRIPE
    }
}
block_pin $vpwr $met2 [expr {$vpwr_x - $strap_width / 2}] [expr {$die_y1 - 1.0}] [expr {$vpwr_x + $strap_width / 2}] $die_y1
block_pin $vgnd $met2 [expr {$vgnd_x - $strap_width / 2}] [expr {$die_y1 - 1.0}] [expr {$vgnd_x + $strap_width / 2}] $die_y1

# VDDL: a met3 stripe over each shifter row's met2 track, joined by via2
# pairs at every shifter, and a met3 strap west of the core to the block pin
set vddl_wire [odb::dbSWire_create $vddl ROUTED]
set stripe_half [expr {$vddl_stripe / 2}]
set lowest  {}
set highest {}
for {set row_index 0} {$row_index < $shifter_rows} {incr row_index} {
    set y [expr {$core_y0 + $row_index * $row_height + $vddl_y}]
    box $vddl_wire $met3 [expr {$vddl_x - $strap_width / 2}] [expr {$y - $stripe_half}] $core_x1 [expr {$y + $stripe_half}]
    if {$lowest eq ""} { set lowest $y }
    set highest $y
}
foreach inst $shifters {
    set x0 [expr {[lindex [$inst getLocation] 0] / 1000.0}]
    set x1 [expr {$x0 + [[$inst getMaster] getWidth] / 1000.0}]
    set y  [expr {[lindex [$inst getLocation] 1] / 1000.0 + $vddl_y}]
    for {set x [expr {$x0 + 1.15}]} {$x < $x1 - 0.6} {set x [expr {$x + $vddl_via_step}]} {
        odb::dbSBox_create $vddl_wire $m2m3 [um $x] [um $y] STRIPE
    }
}
box $vddl_wire $met3 [expr {$vddl_x - $strap_width / 2}] [expr {$lowest - $stripe_half}] \
    [expr {$vddl_x + $strap_width / 2}] [expr {$highest + $stripe_half}]
box $vddl_wire $met3 0 [expr {$lowest - $stripe_half}] $vddl_x [expr {$lowest + $stripe_half}]
block_pin $vddl $met3 0 [expr {$lowest - $stripe_half}] 1.0 [expr {$lowest + $stripe_half}]

# ----------------------------------------------------------------------------
# Signal pins: inputs on the south edge under the shifters, outputs north
# ----------------------------------------------------------------------------

set inputs  {}
set outputs {}
foreach term [$block getBTerms] {
    set name [$term getName]
    if {[string match in_l* $name]} { lappend inputs $name }
    if {[string match out_h* $name] || [string match const_* $name]} { lappend outputs $name }
}
# The VPWR and VGND straps reach the north edge, so no pin is placed over them
set_io_pin_constraint -pin_names $inputs  -region bottom:*
set_io_pin_constraint -pin_names $outputs -region top:*
set keep_out [expr {$strap_width / 2 + 1.0}]
place_pins -hor_layers met3 -ver_layers met2 -min_distance 0.92 -corner_avoidance 2.0 \
    -exclude top:[expr {$vpwr_x - $keep_out}]-[expr {$vpwr_x + $keep_out}] \
    -exclude top:[expr {$vgnd_x - $keep_out}]-[expr {$vgnd_x + $keep_out}]

# ----------------------------------------------------------------------------
# Placement of the logic cells
# ----------------------------------------------------------------------------

global_placement -skip_io -density 0.6
detailed_placement
odb::dbBlockage_destroy $shifter_blockage
if {[catch {check_placement -verbose} message]} { fail "check_placement: $message" }
write_db  $out_dir/placed.odb
write_def $out_dir/placed.def

# The taps of the placed block are judged before anything is routed
if {![info exists ::env(BLOCK_TAPS)]} { fail "BLOCK_TAPS names no tap check command" }
if {[catch {exec {*}$::env(BLOCK_TAPS) $out_dir/placed.def} result]} {
    fail "tap check of the placed block failed:\n$result"
}
puts $result

filler_placement fill_1
if {[catch {check_placement -verbose} message]} { fail "check_placement after fill: $message" }

# ----------------------------------------------------------------------------
# Routing on the project's technology LEF
# ----------------------------------------------------------------------------

# The router starts only with a single-cut via on each cut layer, so the
# two-cut vias are made its default vias. Pin vias stay single; the next
# step of make block doubles them.
set_routing_layers -signal met1-met3
global_route -verbose
foreach via {M1M2_2V M2M3_2H} { drt::detailed_route_set_default_via $via }
detailed_route -output_drc $out_dir/route_drc.rpt \
    -disable_via_gen \
    -or_seed $seed -droute_end_iter 64 -verbose 1

set violations 0
if {[file exists $out_dir/route_drc.rpt]} {
    set handle [open $out_dir/route_drc.rpt]
    foreach line [split [read $handle] "\n"] {
        if {[string match "violation type*" [string trim $line]]} { incr violations }
    }
    close $handle
}
if {$violations > 0} { fail "detailed routing left $violations violations ($out_dir/route_drc.rpt)" }

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

write_db  $out_dir/routed.odb
write_def $out_dir/routed.def
puts [format "block: placed and routed in %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
