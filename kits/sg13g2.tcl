# sg13g2 kit descriptor
# Tree sinks take their pin capacitances from the committed Liberty of
# sink_corner, because a corner outside the sign-off has none.
dict create \
    name sg13g2 \
    signoff_kit ihp-sg13g2 \
    library sg13g2_stdcell \
    liberty_prefix sg13g2_stdcell_ \
    liberty_glob {$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_*.lib} \
    lef {$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef} \
    netlist {$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice} \
    model_header {.lib cornerMOSlv.lib {section}} \
    model_tree {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice} \
    spiceinit {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit} \
    env {PDK ihp-sg13g2} \
    power_pins {VDD} \
    ground_pins {VSS} \
    pg_pins {VDD primary_power VSS primary_ground} \
    driver sg13g2_buf_8 \
    routing {ihp-sg13g2 Metal2} \
    sink_corner slow_1p08V_125C \
    corners {
        slow_1p08V_125C {section mos_ss}
    } \
    cells {
        sg13g2_a221oi_1
        sg13g2_mux4_1
        sg13g2_nor3_2
        sg13g2_buf_8
        sg13g2_dfrbp_1
        sg13g2_inv_1
        sg13g2_nand2_1
    }
