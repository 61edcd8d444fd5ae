# PDK adapter for IHP SG13G2: the only file that knows kit paths, corner sections, layers and tool commands.
namespace eval pdk {
    variable name ihp-sg13g2
    variable root ""
    # corner name -> {MOS section, RES section, CAP section}; slow MOS goes with high R and C (wcs), fast with bcs
    variable corners {
        tt {mos_tt res_typ cap_typ}
        ss {mos_ss res_wcs cap_wcs}
        ff {mos_ff res_bcs cap_bcs}
        sf {mos_sf res_typ cap_typ}
        fs {mos_fs res_typ cap_typ}
    }
    # Monte Carlo sections: mismatch alone, or global process alone (the kit cannot load both at once)
    variable mc_sections {
        mismatch {mos_tt_mismatch res_typ_mismatch cap_typ_mismatch}
        stat     {mos_tt_stat res_typ_stat cap_typ_stat}
    }
    variable temp_range {-40 125}
    # sheet and area figures used by hand analysis (from models/resistors_mod.lib, capacitors_mod.lib)
    variable rsh_rppd 260.0        ;# ohm/sq, res_typ
    variable rz_rppd 35e-6         ;# ohm*m per head, divided by w
    variable rsh_rsil 7.0          ;# ohm/sq, res_typ (salicided n+ poly)
    variable rz_rsil 4.5e-6        ;# ohm*m per head, divided by w
    variable c_cmim_area 1.5e-3    ;# F/m2 (1.5 fF/um2)
    variable c_cmim_perim 40e-12   ;# F/m (40 aF/um)
    variable rsh_tm2 0.011         ;# ohm/sq TopMetal2, 3.0 um (parasitics/itf/sg13g2_typ.itf)
    # GDS layers (layer datatype)
    variable layers {
        Activ {1 0} GatPoly {5 0} Cont {6 0} Metal1 {8 0} Metal2 {10 0} Metal5 {67 0}
        TopMetal1 {126 0} TopVia2 {133 0} TopMetal2 {134 0} nBuLay {32 0} NWell {31 0}
        pSD {14 0} PolyRes {128 0} ExtBlock {111 0} IND {27 0} INDpin {27 2} INDtext {27 25} TEXT {63 0}
    }
}

proc pdk::init {} {
    variable root
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        foreach guess {/opt/pdk /usr/local/share/pdk} {
            if {[file isdirectory $guess/ihp-sg13g2]} { set ::env(PDK_ROOT) $guess; break }
        }
    }
    if {![info exists ::env(PDK_ROOT)]} {
        util::fail "PDK_ROOT is not set and no ihp-sg13g2 kit was found; export PDK_ROOT=<folder holding ihp-sg13g2>"
    }
    set root [file join $::env(PDK_ROOT) ihp-sg13g2]
    if {![file isdirectory $root/libs.tech/ngspice/models]} {
        util::fail "IHP SG13G2 kit not found under PDK_ROOT=$::env(PDK_ROOT) (expected $root/libs.tech/ngspice/models)"
    }
    # a shell may carry PDK=sky130A; the kit's .spiceinit resolves $PDK, so force ours
    set ::env(PDK) ihp-sg13g2
    if {![info exists ::env(KLAYOUT_PATH)]} { set ::env(KLAYOUT_PATH) $root/libs.tech/klayout }
}
proc pdk::spiceinit {} { variable root; return $root/libs.tech/ngspice/.spiceinit }
proc pdk::models {}    { variable root; return $root/libs.tech/ngspice/models }
proc pdk::magicrc {}   { variable root; return $root/libs.tech/magic/ihp-sg13g2.magicrc }
proc pdk::drc_runner {} { variable root; return $root/libs.tech/klayout/tech/drc/run_drc.py }
proc pdk::lvs_runner {} { variable root; return $root/libs.tech/klayout/tech/lvs/run_lvs.py }
# python: the interpreter for the kit's run_drc.py/run_lvs.py and our KLayout scripts (needs klayout.db)
proc pdk::python {} {
    set cands {}
    if {[info exists ::env(PYTHON_EXE)]} { lappend cands $::env(PYTHON_EXE) }
    lappend cands /opt/eda/bin/python3 [auto_execok python3] /usr/bin/python3
    foreach p $cands {
        if {$p ne "" && ![catch {exec $p -c "import klayout.db" 2>@1}]} { set ::env(PYTHON_EXE) $p; return $p }
    }
    util::fail "no Python with the klayout module found (tried: [join $cands {, }]); set PYTHON_EXE or pip install klayout" 3
}
proc pdk::corner_names {} { variable corners; return [dict keys $corners] }
proc pdk::corner_sections {corner} {
    variable corners
    if {![dict exists $corners $corner]} {
        util::fail "unknown corner '$corner'; valid corners: [join [dict keys $corners] {, }]"
    }
    return [dict get $corners $corner]
}
proc pdk::check_temp {t} {
    variable temp_range
    lassign $temp_range lo hi
    if {![string is double -strict $t] || $t < $lo || $t > $hi} {
        util::fail "temperature '$t' out of range; valid: a number from $lo to $hi (deg C)"
    }
    return $t
}
