v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DIBAS input stage: common-base HBT pair, cross-coupled MIM caps, rppd base bias, LV NMOS cascodes} -400 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -200 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} -180 -30 0 0 {name=l1 sig_type=std_logic lab=CP}
C {devices/lab_pin.sym} -220 0 0 0 {name=l2 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} -180 30 0 0 {name=l3 sig_type=std_logic lab=EP}
C {devices/lab_pin.sym} -180 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=CN}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -200 200 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 170 0 0 {name=l9 sig_type=std_logic lab=EP}
C {devices/lab_pin.sym} -200 230 0 0 {name=l10 sig_type=std_logic lab=BN}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=C2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 170 0 0 {name=l11 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 200 230 0 0 {name=l12 sig_type=std_logic lab=BP}
C {sg13g2_pr/rppd.sym} -100 200 0 0 {name=R1 w=0.5u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -100 170 0 0 {name=l13 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} -100 230 0 0 {name=l14 sig_type=std_logic lab=BP}
C {sg13g2_pr/rppd.sym} 100 200 0 0 {name=R2 w=0.5u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 170 0 0 {name=l15 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 100 230 0 0 {name=l16 sig_type=std_logic lab=BN}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -200 0 0 {name=M1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -230 0 0 {name=l17 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} -220 -200 0 0 {name=l18 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} -180 -170 0 0 {name=l19 sig_type=std_logic lab=CP}
C {devices/lab_pin.sym} -180 -200 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l21 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l22 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l23 sig_type=std_logic lab=CN}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=EP}
C {devices/ipin.sym} -400 -260 0 0 {name=p2 lab=EN}
C {devices/opin.sym} -400 -220 0 0 {name=p3 lab=OP}
C {devices/opin.sym} -400 -180 0 0 {name=p4 lab=ON}
C {devices/ipin.sym} -400 -140 0 0 {name=p5 lab=VB}
C {devices/ipin.sym} -400 -100 0 0 {name=p6 lab=VG}
C {devices/iopin.sym} -400 -60 0 0 {name=p7 lab=VSS}
