input_stage S11 and gain: differential-mode S11 against 50 ohm per side, 22 to 26 GHz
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

.control
set num_threads=1
ac lin 41 22e9 26e9

* With the EMF split evenly, Sdd11 = 2 (v(ep) - v(en)) / EMF - 1 even for unequal sides.
let emf = 2
let s11 = 2 * (v(ep) - v(en)) / emf - 1
let s11_db = db(s11)
let s11_max = vecmax(s11_db)
let gain = db((v(op) - v(on)) / emf)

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
let s11_24 = s11_db[k24]
let gain_24 = gain[k24]

echo "s11_max_db = $&s11_max"
echo "s11_24_db = $&s11_24"
echo "gain_db = $&gain_24"
.endc
.end
