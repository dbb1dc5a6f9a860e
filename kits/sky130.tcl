# sky130 kit descriptor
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
