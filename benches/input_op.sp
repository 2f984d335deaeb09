input_stage operating point: VCE and VBC headroom, cascode VGS and each side's current
* The diode-connected npn13G2 is a kit device that stands in for the bias reference, which is
* not built; the other parts are ideal bench elements. signoff prepends the models, .temp,
* .param vdd and the cell's sizes and bias (input_stage_params.spice).

Xdut ep en op on vb vg 0 input_stage

* supply
VDD vdd 0 {vdd}

* emitter chokes
LEP ep 0 1n
LEN en 0 1n

* output chokes and current probes
VIP vdd opl 0
VIN vdd onl 0
LOP opl op 1n
LON onl on 1n

* PTAT reference into the diode
BREF 0 vb I = input_stage_ref_ma * 1e-3 * (temper + 273.15) / 300
XQB vb vb 0 0 npn13G2 Nx={input_stage_ref_nx}

* The gate source must stay below the lowest supply (1.08 V), so VCE = VG - VGS is all the
* HBT gets. With VGS near 0.9 V at slow_cold that leaves about 0.15 V (vce_min_v).
VVG vg 0 {input_stage_cascode_gate_v}

.op

.control
set num_threads=1
run

* HBT headroom
let vce_p = v(xdut.cp) - v(ep)
let vce_n = v(xdut.cn) - v(en)
let vce = min(vce_p, vce_n)
* above 0 V the collector junction is forward-biased (saturation)
let vbc_p = v(xdut.bp) - v(xdut.cp)
let vbc_n = v(xdut.bn) - v(xdut.cn)
let vbc = max(vbc_p, vbc_n)

* cascode
let vgs_p = v(vg) - v(xdut.cp)
let vgs_n = v(vg) - v(xdut.cn)
let vgs = min(vgs_p, vgs_n)
let vds_p = v(op) - v(xdut.cp)
let vds_n = v(on) - v(xdut.cn)
let vds = min(vds_p, vds_n)

* side currents
let ic_p = 1000 * i(vip)
let ic_n = 1000 * i(vin)

echo "vce_min_v = $&vce"
echo "vbc_max_v = $&vbc"
echo "vgs_min_v = $&vgs"
echo "vds_min_v = $&vds"
echo "ic_p_ma = $&ic_p"
echo "ic_n_ma = $&ic_n"
.endc
.end
