input_stage operating point: VCE and VBC headroom, cascode VGS and bias current
* signoff prepends models, .temp and .param vdd; this deck holds ideal bench elements only.

Xdut ep en op on vb vg 0 input_stage

* supply
VDD vdd 0 {vdd}

* emitters to ground through ideal inductors: DC short, RF choke
LEP ep 0 1n
LEN en 0 1n

* outputs to vdd through ideal inductors; 0 V sources read the cascode drain currents
VIP vdd opl 0
VIN vdd onl 0
LOP opl op 1n
LON onl on 1n

* base bias: PTAT 0.26 mA (at 300 K) into a diode-connected copy of the input device
BPTAT 0 vb I = 0.26m*(temper+273.15)/300
XQB vb vb 0 0 npn13G2 Nx=4

* cascode gate: VCE = VG - VGS; 1.05 V is the highest gate that stays below the 1.08 V
* minimum supply. Planned on VGS ~0.75 V (VCE >= 0.3 V); simulated VGS is ~0.9 V at
* slow_cold, so VCE is only ~0.15 V there (see vce_min_v).
VVG vg 0 1.05

.op

.control
set num_threads=1
run
let vce_p = v(xdut.cp) - v(ep)
let vce_n = v(xdut.cn) - v(en)
let vce = min(vce_p, vce_n)
* base-collector voltage: above 0 V the collector junction is forward-biased (saturation)
let vbc_p = v(xdut.bp) - v(xdut.cp)
let vbc_n = v(xdut.bn) - v(xdut.cn)
let vbc = max(vbc_p, vbc_n)
let vgs = min(v(vg) - v(xdut.cp), v(vg) - v(xdut.cn))
let vds = min(v(op) - v(xdut.cp), v(on) - v(xdut.cn))
let ic = 1000 * (i(vip) + i(vin)) / 2
echo "vce_min_v = $&vce"
echo "vbc_max_v = $&vbc"
echo "vgs_min_v = $&vgs"
echo "vds_min_v = $&vds"
echo "ic_ma = $&ic"
.endc
.end
