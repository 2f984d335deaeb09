v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DIBAS input stage: common-base HBT pair, cross-coupled MIM caps, rppd base bias, LV NMOS cascodes} -290 -350 0 0 0.3 0.3 {}
N -220 -290 -220 -230 {lab=OP}
N -290 -290 -220 -290 {lab=OP}
N -220 -170 -220 -30 {lab=CP}
N -290 -200 -220 -200 {lab=VSS}
N -290 0 -220 0 {lab=VSS}
N -180 -200 0 -200 {lab=VG}
N -180 0 -120 0 {lab=BP}
N -120 -60 -120 0 {lab=BP}
N -120 0 -120 50 {lab=BP}
N -120 -140 -120 -120 {lab=VB}
N -120 -140 0 -140 {lab=VB}
N -220 30 -220 170 {lab=EP}
N -290 170 -220 170 {lab=EP}
N -220 170 -120 170 {lab=EP}
N -120 110 120 170 {lab=EN}
N 220 -290 220 -230 {lab=ON}
N 220 -290 290 -290 {lab=ON}
N 220 -170 220 -30 {lab=CN}
N 220 -200 290 -200 {lab=VSS}
N 220 0 290 0 {lab=VSS}
N 0 -200 180 -200 {lab=VG}
N 120 0 180 0 {lab=BN}
N 120 -60 120 0 {lab=BN}
N 120 0 120 50 {lab=BN}
N 120 -140 120 -120 {lab=VB}
N 0 -140 120 -140 {lab=VB}
N 220 30 220 170 {lab=EN}
N 220 170 290 170 {lab=EN}
N 120 170 220 170 {lab=EN}
N -120 170 120 110 {lab=EP}
N 0 -260 0 -200 {lab=VG}
N 0 -140 0 -90 {lab=VB}
C {sg13g2_pr/npn13G2.sym} -200 0 0 1 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/cap_cmim.sym} 120 80 2 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -120 80 2 1 {name=C2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -120 -90 0 1 {name=R1 w=0.5u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 120 -90 0 0 {name=R2 w=0.5u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -200 0 1 {name=M1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} -220 -100 0 0 {name=l1 sig_type=std_logic lab=CP}
C {devices/lab_wire.sym} -150 0 0 0 {name=l2 sig_type=std_logic lab=BP}
C {devices/lab_wire.sym} 220 -100 0 1 {name=l3 sig_type=std_logic lab=CN}
C {devices/lab_wire.sym} 150 0 0 1 {name=l4 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} -290 -200 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 290 -200 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 290 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -290 170 0 0 {name=p1 lab=EP}
C {devices/ipin.sym} 290 170 0 1 {name=p2 lab=EN}
C {devices/opin.sym} -290 -290 0 1 {name=p3 lab=OP}
C {devices/opin.sym} 290 -290 0 0 {name=p4 lab=ON}
C {devices/ipin.sym} 0 -90 3 0 {name=p5 lab=VB}
C {devices/ipin.sym} 0 -260 1 0 {name=p6 lab=VG}
C {devices/iopin.sym} -290 0 0 1 {name=p7 lab=VSS}
