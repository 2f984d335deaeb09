v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DIBAS input stage: common-base npn13G2 pair with capacitive cross-coupling, folded into LV NMOS common-gate cascodes} -290 -1200 0 0 0.3 0.3 {}
T {M1 and M2 write rfmode=1 through their own format and lvs_format attributes,
because the kit's symbol has no field for it.} -290 600 0 0 0.25 0.25 {}
N -30 -1080 -220 -1080 {lab=OP}
N 30 -1080 220 -1080 {lab=ON}
N -220 -1080 -290 -1080 {lab=OP}
N 220 -1080 290 -1080 {lab=ON}
N -220 -1080 -220 -900 {lab=OP}
N 220 -1080 220 -900 {lab=ON}
N -220 -900 -30 -900 {lab=OP}
N 220 -900 30 -900 {lab=ON}
N -220 -900 -220 -790 {lab=OP}
N 220 -900 220 -790 {lab=ON}
N -220 -760 -290 -760 {lab=VSS}
N 220 -760 290 -760 {lab=VSS}
N -180 -760 -120 -760 {lab=VG}
N 180 -760 120 -760 {lab=VG}
N -120 -760 0 -760 {lab=VG}
N 120 -760 0 -760 {lab=VG}
N -120 -760 -120 -740 {lab=VG}
N 120 -760 120 -740 {lab=VG}
N -120 -680 -120 -660 {lab=VSS}
N 120 -680 120 -660 {lab=VSS}
N -220 -730 -220 -580 {lab=SP}
N 220 -730 220 -580 {lab=SN}
N -220 -580 -30 -580 {lab=SP}
N 220 -580 30 -580 {lab=SN}
N -220 -580 -220 -500 {lab=SP}
N 220 -580 220 -500 {lab=SN}
N -220 -440 -220 -360 {lab=CP}
N 220 -440 220 -360 {lab=CN}
N -220 -360 -30 -360 {lab=CP}
N 220 -360 30 -360 {lab=CN}
N -220 -360 -220 -220 {lab=CP}
N 220 -360 220 -220 {lab=CN}
N -220 -220 -30 -220 {lab=CP}
N 220 -220 30 -220 {lab=CN}
N -220 -220 -220 30 {lab=CP}
N 220 -220 220 30 {lab=CN}
N -290 60 -220 60 {lab=VSS}
N 290 60 220 60 {lab=VSS}
N -180 60 -120 60 {lab=BP}
N 180 60 120 60 {lab=BN}
N -120 0 -120 60 {lab=BP}
N 120 0 120 60 {lab=BN}
N -120 60 -120 110 {lab=BP}
N 120 60 120 110 {lab=BN}
N -120 -80 -120 -60 {lab=VB}
N 120 -80 120 -60 {lab=VB}
N -120 -80 0 -80 {lab=VB}
N 120 -80 0 -80 {lab=VB}
N -220 90 -220 230 {lab=EP}
N 220 90 220 230 {lab=EN}
N -290 230 -220 230 {lab=EP}
N 290 230 220 230 {lab=EN}
N -220 230 -120 230 {lab=EP}
N 220 230 120 230 {lab=EN}
N -220 230 -220 330 {lab=EP}
N 220 230 220 330 {lab=EN}
N -220 330 -30 330 {lab=EP}
N 220 330 30 330 {lab=EN}
N 0 -1040 0 -1020 {lab=VDD}
N 30 -1110 60 -1110 {lab=VSS}
N 0 -760 0 -700 {lab=VG}
N 0 -540 0 -520 {lab=VSS}
N 30 -610 60 -610 {lab=VSS}
N 0 -320 0 -300 {lab=VDD}
N 30 -390 60 -390 {lab=VSS}
N 0 -80 0 -30 {lab=VB}
N -120 230 120 170 {lab=EP}
N -120 170 120 230 {lab=EN}
N 0 370 0 390 {lab=VSS}
N 30 300 60 300 {lab=VSS}
N -220 330 -220 470 {lab=EP}
N 220 330 220 470 {lab=EN}
N -220 470 -30 470 {lab=EP}
N 220 470 30 470 {lab=EN}
C {sg13g2_pr/npn13G2.sym} -200 60 0 1 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/npn13G2.sym} 200 60 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/cap_cmim.sym} 120 140 2 0 {name=C1 model=cap_cmim w=16.19u l=16.19u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -120 140 2 1 {name=C2 model=cap_cmim w=16.19u l=16.19u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 0 470 3 1 {name=C9 model=cap_cmim w=4.91u l=4.91u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -120 -30 0 1 {name=R1 w=0.5u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 120 -30 0 0 {name=R2 w=0.5u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/inductor3.sym} 0 330 3 0 {name=L1 w=6u s=3u d=65u nr_r=2 m=1 device=inductor3 spiceprefix=X}
C {sg13g2_pr/inductor3.sym} 0 -360 3 0 {name=L2 w=4u s=3u d=130u nr_r=2 m=1 device=inductor3 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -220 -470 2 1 {name=C3 model=cap_cmim w=14.82u l=14.82u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 220 -470 2 0 {name=C4 model=cap_cmim w=14.82u l=14.82u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 0 -220 3 1 {name=C5 model=cap_cmim w=3.31u l=3.31u m=1 spiceprefix=X}
C {sg13g2_pr/inductor3.sym} 0 -580 3 0 {name=L3 w=4u s=3u d=130u nr_r=2 m=1 device=inductor3 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -760 0 1 {name=M1 l=0.13u w=6.49u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=1" lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=1"}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -760 0 0 {name=M2 l=0.13u w=6.49u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=1" lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=1"}
C {sg13g2_pr/cap_cmim.sym} -120 -710 0 1 {name=C7 model=cap_cmim w=20.98u l=20.98u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 120 -710 0 0 {name=C8 model=cap_cmim w=20.98u l=20.98u m=1 spiceprefix=X}
C {sg13g2_pr/inductor3.sym} 0 -1080 3 0 {name=L4 w=8u s=3u d=100u nr_r=2 m=1 device=inductor3 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 0 -900 3 1 {name=C6 model=cap_cmim w=2.07u l=2.07u m=1 spiceprefix=X}
C {devices/lab_wire.sym} -220 -100 0 0 {name=l1 sig_type=std_logic lab=CP}
C {devices/lab_wire.sym} -150 60 0 0 {name=l2 sig_type=std_logic lab=BP}
C {devices/lab_wire.sym} 220 -100 0 1 {name=l3 sig_type=std_logic lab=CN}
C {devices/lab_wire.sym} 150 60 0 1 {name=l4 sig_type=std_logic lab=BN}
C {devices/lab_wire.sym} -220 -650 0 0 {name=l5 sig_type=std_logic lab=SP}
C {devices/lab_wire.sym} 220 -650 0 1 {name=l6 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} -290 -760 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 290 -760 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 290 60 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -120 -660 3 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -660 3 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 -1110 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 0 -520 3 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 -610 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 0 -300 3 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 -390 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 0 390 3 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 300 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -290 230 0 0 {name=p1 lab=EP}
C {devices/ipin.sym} 290 230 0 1 {name=p2 lab=EN}
C {devices/opin.sym} -290 -1080 0 1 {name=p3 lab=OP}
C {devices/opin.sym} 290 -1080 0 0 {name=p4 lab=ON}
C {devices/ipin.sym} 0 -30 3 0 {name=p5 lab=VB}
C {devices/ipin.sym} 0 -700 3 0 {name=p6 lab=VG}
C {devices/iopin.sym} 0 -1020 1 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -290 60 0 1 {name=p8 lab=VSS}
