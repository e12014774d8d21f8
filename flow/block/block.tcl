# Places and routes uttile_block on the ihp-sg13g2 platform of OpenROAD-flow-scripts.
# flow/block/run_block.py sets the environment, reads the log and judges the run.

set platform $::env(PLATFORM_DIR)
set out $::env(BLOCK_OUT)
set_thread_count $::env(BLOCK_THREADS)

# global_placement, detailed_placement and place_pins take no seed in this
# OpenROAD and draw no random number. The routers take this one.
set seed $::env(BLOCK_SEED)

# Libraries
read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
foreach lef $::env(BLOCK_LEFS) {
  read_lef $lef
}
read_liberty $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# Netlist
read_verilog $::env(BLOCK_NETLIST)
link_design $::env(BLOCK_TOP)
set block [ord::get_db_block]
puts "block: instances [llength [$block getInsts]]"

# Leave out the timing-driven steps of ORFS (repair_design, repair_timing and
# clock tree synthesis), since the row cells have no Liberty yet.

# Floorplan
# The core holds 10 rows of 105 sites, about a third full with eight latches.
initialize_floorplan -site CoreSite \
  -die_area {0 0 60.0 52.92} \
  -core_area {4.8 7.56 55.2 45.36}
source $platform/make_tracks.tcl

# Power grid
# The kit's pdn.tcl needs a core of 100 um for its ring and its straps on a
# 75.6 um pitch, so the block has a grid of its own. The TopMetal1 straps join
# the Metal1 rails of every row, so that VDD and VSS are one net each.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name block -voltage_domains CORE -pins TopMetal1
add_pdn_stripe -grid block -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid block -layer TopMetal1 -width 2.2 -pitch 20.0 -offset 5.0
add_pdn_connect -grid block -layers {Metal1 TopMetal1}
pdngen

# Placement
global_placement -skip_io -density 0.65
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density 0.65
detailed_placement
optimize_mirroring

# Fill
# Leave out the kit's decap cells, which break rule M1.b.
filler_placement {sg13g2_fill_1 sg13g2_fill_2}
check_placement -verbose

# Global routing
source $platform/fastroute.tcl
set_global_routing_random -seed $seed
global_route

# Detailed routing
# With -or_k at its default of 0 the seed swaps no net and the router keeps
# its own order. The seed is given so that the run stays fixed if -or_k is set.
detailed_route -output_drc $out/5_route_drc.rpt -or_seed $seed -verbose 1
puts "block: violations [detailed_route_num_drvs]"
puts "block: routed [design_is_routed -verbose]"

# Results
write_db $out/6_final.odb
write_def $out/6_final.def
puts "block: done"
