# input_copy: the input stage's schematic under another name, at other sizes (Nx 8 on the RFP
# side, 2 on the RFN side, and the cascode 4 um wide), built beside input_stage in one make
# run by tests/test_cells_flow.py.
nx_p = 8
nx_n = 2
cap_w_um = 20.0
cap_l_um = 20.0
res_w_um = 0.5
res_l_um = 10.0
nmos_w_um = 4.0
nmos_l_um = 0.13
nmos_ng = 2

[instances]
Q1 = { device = "npn13G2", Nx = "nx_p" }
Q2 = { device = "npn13G2", Nx = "nx_n" }
C1 = { device = "cap_cmim", w = "cap_w_um", l = "cap_l_um" }
C2 = { device = "cap_cmim", w = "cap_w_um", l = "cap_l_um" }
R1 = { device = "rppd", w = "res_w_um", l = "res_l_um" }
R2 = { device = "rppd", w = "res_w_um", l = "res_l_um" }
M1 = { device = "sg13_lv_nmos", w = "nmos_w_um", l = "nmos_l_um", ng = "nmos_ng" }
M2 = { device = "sg13_lv_nmos", w = "nmos_w_um", l = "nmos_l_um", ng = "nmos_ng" }

[bias]
ref_nx = 8
ref_ma = 0.26
cascode_gate_v = 1.05
