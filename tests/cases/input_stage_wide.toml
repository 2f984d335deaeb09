# input_stage at a second size, to show that a size moves the layout (doc/input_stage.md,
# "Second size"): the cascode twice as wide and Nx 8 on both sides; the rest as in
# sizing/input_stage.toml. Built into build/wide/ only, never into cells/ or build/gds/.
nx_p = 8          # Q1, the RFP side input HBT
nx_n = 8          # Q2, the RFN side input HBT
cap_w_um = 20.0   # C1, C2 cross-coupling cap_cmim
cap_l_um = 20.0
res_w_um = 0.5    # R1, R2 rppd base bias
res_l_um = 10.0
nmos_w_um = 4.0   # M1, M2 sg13_lv_nmos cascodes
nmos_l_um = 0.13
nmos_ng = 2

# Which instance of xschem/input_stage.sch takes which size: INSTANCE = {attribute = key}.
[instances]
Q1 = { device = "npn13G2", Nx = "nx_p" }
Q2 = { device = "npn13G2", Nx = "nx_n" }
C1 = { device = "cap_cmim", w = "cap_w_um", l = "cap_l_um" }
C2 = { device = "cap_cmim", w = "cap_w_um", l = "cap_l_um" }
R1 = { device = "rppd", w = "res_w_um", l = "res_l_um" }
R2 = { device = "rppd", w = "res_w_um", l = "res_l_um" }
M1 = { device = "sg13_lv_nmos", w = "nmos_w_um", l = "nmos_l_um", ng = "nmos_ng" }
M2 = { device = "sg13_lv_nmos", w = "nmos_w_um", l = "nmos_l_um", ng = "nmos_ng" }

# The bench's diode follows the pair's Nx, so each side still carries the reference current.
[bias]
ref_nx = 8
ref_ma = 0.26
cascode_gate_v = 1.05
