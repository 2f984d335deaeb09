# Draw the input_stage's Magic devices, one GDS each, into build/gds/devices/.
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/devices.tcl
set out build/gds/devices
proc emit {name body} {
    global out
    load $name -silent
    box 0 0 0 0
    eval $body
    select top cell
    gds write $out/$name.gds
}
# Magic's w is per finger: schematic w=2u ng=2 -> w=1 nf=2. Vias off: the assembly wires Metal1/2 itself.
emit nmos {sg13g2::sg13_lv_nmos_draw [dict merge [sg13g2::sg13_lv_nmos_defaults] \
    {w 1.0 l 0.13 nf 2 guard 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0}]}
emit cmim {sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 20.0 l 20.0}]}
# bar 0 keeps CntB.h1 clean; guard off: the body is tied by the separate ptap1.
emit rppd {sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] {w 0.5 l 10.0 guard 0 bar 0}]}
# ptap1 has no generator: paint substrate diffusion, its contact and Metal1 (1 x 1 um).
emit ptap {
    box 0um 0um 1um 1um; paint psd
    box 0.2um 0.2um 0.8um 0.8um; paint psc
    box 0um 0um 1um 1um; paint metal1
}
quit -noprompt
