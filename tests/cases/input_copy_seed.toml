# input_copy: the input stage's schematic under another name, at other sizes than the seed in
# sizing/input_stage.toml (Nx 8 on the EP side and 2 on the EN side, the cascode 4 um wide and
# La 80 um across), netlisted beside input_stage in one make run by tests/test_cells_flow.py.
nx_p = 8            # Q1, the EP side input HBT
nx_n = 2            # Q2, the EN side input HBT
c1_w_um = 20.0      # C1, C2 cross-coupling
ce_w_um = 6.0       # C9, emitter tuning across EP and EN
ce_l_um = 6.0
c1_l_um = 20.0
res_w_um = 0.5      # R1, R2 base bias from VB
res_l_um = 10.0
ld_w_um = 6.0       # L1 (Ld), emitter coil, tap to VSS
ld_s_um = 2.5
ld_d_um = 60.0
ld_turns = 2
lfc_w_um = 6.0      # L2 (Lfc), collector feed, tap to VDD
lfc_s_um = 2.5
lfc_d_um = 100.0
lfc_turns = 2
cc_w_um = 26.0      # C3, C4 coupling from collector to cascode source
cc_l_um = 26.0
cf_w_um = 6.0       # C5, fold tuning across CP and CN
cf_l_um = 6.0
lfs_w_um = 6.0      # L3 (Lfs), cascode source return, tap to VSS
lfs_s_um = 2.5
lfs_d_um = 100.0
lfs_turns = 2
casc_w_um = 4.0     # M1, M2 common-gate cascodes
casc_l_um = 0.13
casc_ng = 2
cg_w_um = 20.0      # C7, C8 gate bypass
cg_l_um = 20.0
la_w_um = 6.0       # L4 (La), load coil, tap to VDD
la_s_um = 2.5
la_d_um = 80.0
la_turns = 2
ct_w_um = 2.0       # C6, load tuning across OP and ON
ct_l_um = 2.0

# Which instance of xschem/input_stage.sch takes which size:
# INSTANCE = {device = the kit's symbol, attribute = key}.
[instances]
Q1 = { device = "npn13G2", Nx = "nx_p" }
Q2 = { device = "npn13G2", Nx = "nx_n" }
C1 = { device = "cap_cmim", w = "c1_w_um", l = "c1_l_um" }
C2 = { device = "cap_cmim", w = "c1_w_um", l = "c1_l_um" }
C9 = { device = "cap_cmim", w = "ce_w_um", l = "ce_l_um" }
R1 = { device = "rppd", w = "res_w_um", l = "res_l_um" }
R2 = { device = "rppd", w = "res_w_um", l = "res_l_um" }
L1 = { device = "inductor3", w = "ld_w_um", s = "ld_s_um", d = "ld_d_um", nr_r = "ld_turns" }
L2 = { device = "inductor3", w = "lfc_w_um", s = "lfc_s_um", d = "lfc_d_um", nr_r = "lfc_turns" }
C3 = { device = "cap_cmim", w = "cc_w_um", l = "cc_l_um" }
C4 = { device = "cap_cmim", w = "cc_w_um", l = "cc_l_um" }
C5 = { device = "cap_cmim", w = "cf_w_um", l = "cf_l_um" }
L3 = { device = "inductor3", w = "lfs_w_um", s = "lfs_s_um", d = "lfs_d_um", nr_r = "lfs_turns" }
M1 = { device = "sg13_lv_nmos", w = "casc_w_um", l = "casc_l_um", ng = "casc_ng" }
M2 = { device = "sg13_lv_nmos", w = "casc_w_um", l = "casc_l_um", ng = "casc_ng" }
C7 = { device = "cap_cmim", w = "cg_w_um", l = "cg_l_um" }
C8 = { device = "cap_cmim", w = "cg_w_um", l = "cg_l_um" }
L4 = { device = "inductor3", w = "la_w_um", s = "la_s_um", d = "la_d_um", nr_r = "la_turns" }
C6 = { device = "cap_cmim", w = "ct_w_um", l = "ct_l_um" }

# Ideal bias of the benches until the reference cell exists. Every mirrored current follows
# the reference, delta-VBE over rppd, so it scales with T / R(corner, T) from its value at
# tt and 27 C. Currents in mA, each per device.
[bias]
ref_ma = 0.26           # each input HBT's collector current
ref_nx = 4              # the diode npn13G2 that sets VB
casc_ma = 0.5           # each cascode's drain current
rep_w_um = 1.0          # the diode-connected sg13_lv_nmos replica that sets VG (l 0.13 um)
rep_ng = 1
ref_res_w_um = 0.5      # the reference's rppd
ref_res_l_um = 10.0
ref_res_tt_ohm = 5300   # that rppd at tt and 27 C (tables/passives)

# The stand-in for the second stage's input, one per side from OP and ON to VSS, noiseless.
[load]
standin_r_ohm = 1000
standin_c_ff = 40
