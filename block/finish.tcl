# ----------------------------------------------------------------------------
# finish.tcl   final database and netlist of the reference block
# ----------------------------------------------------------------------------
# Run from the project's root after the pin vias are doubled.

proc env_or {name default} {
    if {[info exists ::env($name)]} { return $::env($name) }
    return $default
}

set lef_dir [env_or BLOCK_LEF lef]
set out_dir [env_or BLOCK_OUT build/block]

read_lef $lef_dir/safesize_tech.lef
read_lef $lef_dir/safesize_site.lef
foreach cell {tap_1 fill_1 tie_1 inv_1 buf_2 lsup_dcvs_1 lsup_scc_1} {
    read_lef $lef_dir/$cell.lef
}
read_def $out_dir/doubled.def

# The router's own check on the finished block, with the flow's default vias,
# since the router finds no single-cut via of its own on via and via2
foreach via {M1M2_2V M2M3_2H} { drt::detailed_route_set_default_via $via }
drt::check_drc -output_file $out_dir/final_drc.rpt
set handle [open $out_dir/final_drc.rpt]
set violations [regexp -all {violation type} [read $handle]]
close $handle
if {$violations > 0} {
    puts stderr "block: the finished block has $violations violations ($out_dir/final_drc.rpt)"
    exit 1
}

write_db      $out_dir/final.odb
write_def     $out_dir/final.def
write_verilog $out_dir/final.v
