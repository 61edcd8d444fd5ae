# place.tcl -- placement of lna_bias for `agbench tile` (Tcl data, read by lib/tile.tcl).
# cells: one entry per layout cell; rows bottom to top; an item is an instance name or glob
# (instances in name order), or {group NAME {globs} ?ring p|none? ?rgap um?}: abutted devices in
# one p+ guard ring (GND). Abutted PMOS share one NWell: put PMOS with another body net in a
# group of their own. Instances not named here land in an extra top row (with a warning).
# wide: nets drawn with 4 um trunks/spines (DC current paths).
set place {
    cells {
        lna_bias {
            rows {
                {{group n {XMN*}} {group p {XMP1 XMP2 XMPS1 XMPT}} {group pdiff {XMPA XMPB}}}
                {XRref XRbs* XC* XRk* XRra* XRrb* XRsa* XRsb*}
            }
            wide {VDD GND}
            gap 2.0
        }
    }
}
