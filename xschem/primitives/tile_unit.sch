v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------
* tile_unit.sch       One NMOS tile inside its substrate ring
* ---------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 120 -50 120 -30 {lab=D}
N 60 0 80 0 {lab=G}
N 120 30 120 50 {lab=S}
N 120 0 130 0 {lab=SUB}
N 130 -30 130 0 {lab=SUB}
N 320 0 340 0 {lab=SUB}
C {iopin.sym} -160 -60 0 1 {name=p1 lab=D}
C {ipin.sym} -160 -20 0 0 {name=p2 lab=G}
C {iopin.sym} -160 20 0 1 {name=p3 lab=S}
C {iopin.sym} -160 60 0 1 {name=p4 lab=SUB}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 -50 0 0 {name=l1 sig_type=std_logic lab=D}
C {lab_pin.sym} 60 0 0 0 {name=l2 sig_type=std_logic lab=G}
C {lab_pin.sym} 120 50 0 0 {name=l3 sig_type=std_logic lab=S}
C {lab_pin.sym} 130 -30 0 1 {name=l4 sig_type=std_logic lab=SUB}
C {primitives/guardring.sym} 420 0 0 0 {name=XRING}
C {lab_pin.sym} 320 0 0 0 {name=l5 sig_type=std_logic lab=SUB}
