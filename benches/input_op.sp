input_stage operating point: HBT headroom, cascode VGS and VDS margin, each device's current
* The bias is ideal until the reference cell exists: a delta-VBE voltage across the kit's
* rppd sets the reference current, and ideal current-controlled sources copy it into the diode
* npn13G2 that gives VB and the diode-connected sg13_lv_nmos that gives VG. signoff prepends the
* models, .temp, .param vdd and the cell's sizes, bias and stand-in load
* (input_stage_params.spice).

Xdut ep en op on vb vg vdd 0 input_stage

* supply
VDD vdd 0 {vdd}

* reference current VT ln 8 / R(corner, T); 2.0794415 is ln 8
.param iref_tt = {8.617333e-5 * 300.15 * 2.0794415 / input_stage_ref_res_tt_ohm}
.param gain_vb = {input_stage_ref_ma * 1e-3 / iref_tt}
.param gain_vg = {input_stage_casc_ma * 1e-3 * input_stage_rep_w_um / input_stage_casc_w_um / iref_tt}
BDV dv 0 V = 8.617333e-5 * (temper + 273.15) * 2.0794415
XRREF dv dvs 0 rppd w={input_stage_ref_res_w_um * 1e-6} l={input_stage_ref_res_l_um * 1e-6} b=0
VREF dvs 0 0

* mirrored into the diodes that set VB and VG
FVB 0 vb VREF {gain_vb}
XQB vb vb 0 0 npn13G2 Nx={input_stage_ref_nx}
FVG 0 vg VREF {gain_vg}
XMR vg vg 0 0 sg13_lv_nmos w={input_stage_rep_w_um * 1e-6} l={input_stage_casc_l_um * 1e-6} ng={input_stage_rep_ng} rfmode=1

* stand-in for the second stage's input, noiseless
GLP op 0 op 0 {1 / input_stage_standin_r_ohm}
GLN on 0 on 0 {1 / input_stage_standin_r_ohm}
CLP op 0 {input_stage_standin_c_ff * 1e-15}
CLN on 0 {input_stage_standin_c_ff * 1e-15}

* Copies of the cascodes, held by ideal sources at each cascode's own terminal voltages, give
* its drain current and gm. Probes of the cell's own MOS would not survive the renumbering of an
* extracted netlist, while the HBTs keep their names there.
ECGP cgp 0 vg 0 1
ECSP csp 0 xdut.sp 0 1
ECDP cdp 0 op 0 1
XMCP cdp cgp csp 0 sg13_lv_nmos w={input_stage_casc_w_um * 1e-6} l={input_stage_casc_l_um * 1e-6} ng={input_stage_casc_ng} rfmode=1
ECGN cgn 0 vg 0 1
ECSN csn 0 xdut.sn 0 1
ECDN cdn 0 on 0 1
XMCN cdn cgn csn 0 sg13_lv_nmos w={input_stage_casc_w_um * 1e-6} l={input_stage_casc_l_um * 1e-6} ng={input_stage_casc_ng} rfmode=1

.control
set num_threads=1
op

* HBT headroom; above 0 V the collector junction is forward-biased (saturation)
let vce_p = v(xdut.cp) - v(ep)
let vce_n = v(xdut.cn) - v(en)
let vce_min = min(vce_p, vce_n)
let vbc_p = v(xdut.bp) - v(xdut.cp)
let vbc_n = v(xdut.bn) - v(xdut.cn)
let vbc_max = max(vbc_p, vbc_n)

* HBT collector currents, from the VBIC device inside the kit's npn13G2
let ic_p = 1000 * @q.xdut.xq1.qnpn13g2[ic]
let ic_n = 1000 * @q.xdut.xq2.qnpn13g2[ic]

* cascodes
let vgs_p = v(vg) - v(xdut.sp)
let vgs_n = v(vg) - v(xdut.sn)
let vgs_min = min(vgs_p, vgs_n)
let vds_p = v(op) - v(xdut.sp)
let vds_n = v(on) - v(xdut.sn)
let id_p = 1000 * @n.xmcp.nsg13_lv_nmos[ids]
let id_n = 1000 * @n.xmcn.nsg13_lv_nmos[ids]
let id_casc = (id_p + id_n) / 2

* VDSsat is taken as 2 / (gm/ID) at each cascode's own operating point, the relation that the
* device tables give by gm/ID. It equals VGS - VT for a square-law device and reads higher
* under velocity saturation at L 0.13 um, so the margin errs low.
let vdsat_p = 2 * @n.xmcp.nsg13_lv_nmos[ids] / @n.xmcp.nsg13_lv_nmos[gm]
let vdsat_n = 2 * @n.xmcn.nsg13_lv_nmos[ids] / @n.xmcn.nsg13_lv_nmos[gm]
let margin_p = vds_p - vdsat_p
let margin_n = vds_n - vdsat_n
let margin_min = min(margin_p, margin_n)

echo "vce_min_v = $&vce_min"
echo "vbc_max_v = $&vbc_max"
echo "vgs_min_v = $&vgs_min"
echo "vds_margin_min_v = $&margin_min"
echo "ic_p_ma = $&ic_p"
echo "ic_n_ma = $&ic_n"
echo "id_casc_ma = $&id_casc"
echo "id_casc_p_ma = $&id_p"
echo "id_casc_n_ma = $&id_n"
.endc
.end
