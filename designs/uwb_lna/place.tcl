# place.tcl -- placement of uwb_lna for `agbench tile` (Tcl data, read by lib/tile.tcl).
# cells: layout cells built in this order; rows bottom to top; an item is an instance name or glob
# (instances in name order), or {group NAME {globs} ?ring p|none? ?rgap um?}: abutted devices in one
# p+ guard ring (GND); each MOS instance stays a device of its own with its own gate feed (rgo per
# instance). Instances not named here land in an extra top row (with a warning).
# wide: nets drawn with 4 um Metal3 trunks / Metal4 spines (RF and DC current paths).
# uses: designs whose cells are built first (lna_bias). compose/ports: the top cell's instances;
# used only while the netlist's own top subckt lacks one of them (then joined by pin name).
set place {
    uses {lna_bias}
    cells {
        uwb_lna_core {
            rows {
                {{group m1 {XM1_*}} {group m2 {XM2_*}} XR*}
                {XCin XCfb XCvg1 XCg2 XCbyp XCout XLd1}
                {XLg1 XLs1 XLg2 XLd2}
            }
            wide {IN OUT VDD GND D1 S1 S2 D2 DR}
            gap 2.0
        }
        uwb_lna {
            rows {
                {Xbias}
                {Xcore}
            }
            compose {Xcore uwb_lna_core Xbias lna_bias}
            ports {IN OUT VDD GND}
            wide {IN OUT VDD GND}
            gap 5.0
        }
    }
}
