# sky130 kit descriptor
# Tree sinks take their pin capacitances from the committed Liberty of
# sink_corner, because a corner outside the sign-off has none.
dict create \
    name sky130 \
    signoff_kit sky130hd \
    library sky130_fd_sc_hd \
    liberty_prefix sky130_fd_sc_hd__ \
    liberty_glob {$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__*.lib} \
    lef {$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef} \
    netlist {$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice} \
    model_header {.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice {section}} \
    model_tree {$PDK_ROOT/sky130A/libs.tech/combined} \
    spiceinit {} \
    env {} \
    power_pins {VPWR VPB} \
    ground_pins {VGND VNB} \
    pg_pins {VPWR primary_power VGND primary_ground VPB nwell VNB pwell} \
    driver sky130_fd_sc_hd__buf_8 \
    routing {sky130hd met1} \
    sink_corner tt_025C_1v80 \
    corners {
        ss_n40C_1v28 {section ss}
        tt_025C_1v80 {section tt}
    } \
    cells {
        sky130_fd_sc_hd__a2111oi_1
        sky130_fd_sc_hd__mux2i_2
        sky130_fd_sc_hd__fa_1
        sky130_fd_sc_hd__buf_8
        sky130_fd_sc_hd__sdfxtp_1
        sky130_fd_sc_hd__inv_1
        sky130_fd_sc_hd__nand2_1
        sky130_fd_sc_hd__dfxtp_1
    }
