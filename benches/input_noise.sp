input_stage noise figure at the differential output, referred to a 290 K source, 22 to 26 GHz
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

* RF source: ideal amplifiers make a differential EMF of 2 v(s), 50 ohm per side, DC-blocked
VS s 0 dc 0 ac 1
ESP sp 0 s 0 1
ESN sn 0 s 0 -1
RSP sp spb 50
RSN sn snb 50
CBP spb ep 1e-6
CBN snb en 1e-6

* circuit temperature in C as a node voltage
BTK tk 0 V = temper

.control
set num_threads=1
op
let tk = v(tk) + 273.15
set kelvin = $&tk
noise v(op, on) vs lin 41 22e9 26e9
setplot noise1

* ngspice holds the source resistors at the circuit temperature T, so F_sim is referred to a
* 290 K source afterwards: F = 1 + (F_sim - 1) T / 290. inoise is referred to v(s); the EMF is
* twice that, behind the two 50 ohm resistors in series.
let emf_noise = 2 * inoise_spectrum
let f_sim = emf_noise^2 / (4 * 1.380649e-23 * $kelvin * 100)
let f_290 = 1 + (f_sim - 1) * $kelvin / 290
let nf = 10 * log10(f_290)
let nf_max = vecmax(nf)

* the 24 GHz point; a sweep without it prints an error and no figure
let k24 = -1
let k = 0
while k < length(frequency)
  if abs(real(frequency[k]) - 24e9) < 1e6
    let k24 = k
  end
  let k = k + 1
end
if k24 < 0
  echo "Error: the sweep has no point at 24 GHz"
  quit 1
end
let nf_24 = nf[k24]

echo "nf_db = $&nf_24"
echo "nf_max_db = $&nf_max"
.endc
.end
