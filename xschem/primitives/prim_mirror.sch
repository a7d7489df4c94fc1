v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------
* prim_mirror.sch     Smallest mirror inside its substrate ring
* ---------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 80 -20 100 -20 {lab=REF}
N 80 20 100 20 {lab=S}
N 300 -20 320 -20 {lab=OUT}
N 200 60 200 80 {lab=SUB}
N 460 0 480 0 {lab=SUB}
C {iopin.sym} -160 -60 0 1 {name=p1 lab=REF}
C {iopin.sym} -160 -20 0 1 {name=p2 lab=OUT}
C {iopin.sym} -160 20 0 1 {name=p3 lab=S}
C {iopin.sym} -160 60 0 1 {name=p4 lab=SUB}
C {primitives/mirror.sym} 200 0 0 0 {name=XMIRROR}
C {lab_pin.sym} 80 -20 0 0 {name=l1 sig_type=std_logic lab=REF}
C {lab_pin.sym} 80 20 0 0 {name=l2 sig_type=std_logic lab=S}
C {lab_pin.sym} 320 -20 0 1 {name=l3 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 200 80 0 0 {name=l4 sig_type=std_logic lab=SUB}
C {primitives/guardring.sym} 560 0 0 0 {name=XRING}
C {lab_pin.sym} 460 0 0 0 {name=l5 sig_type=std_logic lab=SUB}
