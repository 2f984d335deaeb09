# input_stage with the RFN side's HBT at a quarter of the emitter area (nx_n = 1 against
# nx_p = 4), the asymmetric size of the quarter-area faults: the layout must draw and pass
# drc and lvs with sides that differ (doc/input_stage.md, "Second size"). The rest as in
# sizing/input_stage.toml. Built into build/quarter/ only.
nx_p = 4          # Q1, the RFP side input HBT
nx_n = 1          # Q2, the RFN side input HBT, a quarter of Q1
cap_w_um = 20.0   # C1, C2 cross-coupling cap_cmim
cap_l_um = 20.0
res_w_um = 0.5    # R1, R2 rppd base bias
res_l_um = 10.0
nmos_w_um = 2.0   # M1, M2 sg13_lv_nmos cascodes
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

# The bench's diode keeps the design's Nx: the fault is in the pair, not in the reference.
[bias]
ref_nx = 4
ref_ma = 0.26
cascode_gate_v = 1.05
