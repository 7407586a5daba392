# The controller instantiates a kit clock gate, so Icarus reads the kit's functional models.
# A file given with -l lends only the modules that the design uses.
proc kit_models {} {
    set dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
    foreach file {primitives.v sky130_fd_sc_hd.v} {
        if {![file readable $dir/$file]} {
            error "no kit model $dir/$file"
        }
    }
    return [list -DFUNCTIONAL -DUNIT_DELAY= -l $dir/primitives.v -l $dir/sky130_fd_sc_hd.v]
}
