# Magic's devices of one cell, a GDS each, drawn into $DIBAS_DEVICES from its sizes.tcl
# Magic goes on after a Tcl error and exits 0, so every failure here ends in `exit 1`.
if {![info exists env(DIBAS_DEVICES)]} {
    puts stderr "devices.tcl: DIBAS_DEVICES (the devices folder) is not set; use `make gds`"
    exit 1
}
set out $env(DIBAS_DEVICES)

proc emit {name body} {
    global out
    load $name -silent
    box 0 0 0 0
    eval $body
    select top cell
    gds write $out/$name.gds
    if {![file exists $out/$name.gds]} {
        error "no $out/$name.gds written"
    }
}

proc size {key} {
    global sizes
    return [dict get $sizes $key]
}

if {[catch {
    source $out/sizes.tcl
    # Magic's w is per finger: the sizing file holds the total width over nmos_ng fingers.
    # Vias off: the assembly wires Metal1/2 itself.
    set finger [expr {double([size nmos_w_um]) / [size nmos_ng]}]
    emit nmos [list sg13g2::sg13_lv_nmos_draw [dict merge [sg13g2::sg13_lv_nmos_defaults] \
        [list w $finger l [size nmos_l_um] nf [size nmos_ng] guard 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0]]]
    emit cmim [list sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] \
        [list w [size cap_w_um] l [size cap_l_um]]]]
    # bar 0 keeps CntB.h1 clean; guard off: the body is tied by the separate ptap1.
    emit rppd [list sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] \
        [list w [size res_w_um] l [size res_l_um] guard 0 bar 0]]]
    # ptap1 has no generator: paint substrate diffusion, its contact and Metal1 (1 x 1 um,
    # the smallest square that holds the 2 x 2 contacts with their enclosures).
    emit ptap {
        box 0um 0um 1um 1um; paint psd
        box 0.2um 0.2um 0.8um 0.8um; paint psc
        box 0um 0um 1um 1um; paint metal1
    }
} err]} {
    puts stderr "devices.tcl: $err"
    exit 1
}
quit -noprompt
