v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------
* prim_diffpair_rows2.sch  Two-row diffpair inside its well ring
* ---------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 80 -60 100 -60 {lab=DA}
N 80 -20 100 -20 {lab=GA}
N 80 20 100 20 {lab=SA}
N 80 60 100 60 {lab=WELL}
N 300 -60 320 -60 {lab=DB}
N 300 -20 320 -20 {lab=GB}
N 300 20 320 20 {lab=SB}
N 300 60 320 60 {lab=WELL}
N 460 0 480 0 {lab=WELL}
C {iopin.sym} -160 -120 0 1 {name=p1 lab=DA}
C {ipin.sym} -160 -80 0 0 {name=p2 lab=GA}
C {iopin.sym} -160 -40 0 1 {name=p3 lab=SA}
C {iopin.sym} -160 0 0 1 {name=p4 lab=DB}
C {ipin.sym} -160 40 0 0 {name=p5 lab=GB}
C {iopin.sym} -160 80 0 1 {name=p6 lab=SB}
C {iopin.sym} -160 120 0 1 {name=p7 lab=WELL}
C {primitives/diffpair_rows2.sym} 200 0 0 0 {name=XPAIR}
C {lab_pin.sym} 80 -60 0 0 {name=l1 sig_type=std_logic lab=DA}
C {lab_pin.sym} 80 -20 0 0 {name=l2 sig_type=std_logic lab=GA}
C {lab_pin.sym} 80 20 0 0 {name=l3 sig_type=std_logic lab=SA}
C {lab_pin.sym} 80 60 0 0 {name=l4 sig_type=std_logic lab=WELL}
C {lab_pin.sym} 320 -60 0 1 {name=l5 sig_type=std_logic lab=DB}
C {lab_pin.sym} 320 -20 0 1 {name=l6 sig_type=std_logic lab=GB}
C {lab_pin.sym} 320 20 0 1 {name=l7 sig_type=std_logic lab=SB}
C {lab_pin.sym} 320 60 0 1 {name=l8 sig_type=std_logic lab=WELL}
C {primitives/guardring.sym} 560 0 0 0 {name=XRING}
C {lab_pin.sym} 460 0 0 0 {name=l9 sig_type=std_logic lab=WELL}
