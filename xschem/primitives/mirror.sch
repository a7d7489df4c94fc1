v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------
* mirror.sch          Smallest NMOS mirror, one reference and one output
* ---------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 120 -50 120 -30 {lab=REF}
N 60 0 80 0 {lab=REF}
N 120 30 120 50 {lab=S}
N 120 0 130 0 {lab=BODY}
N 130 -30 130 0 {lab=BODY}
N 360 -50 360 -30 {lab=OUT}
N 300 0 320 0 {lab=REF}
N 360 30 360 50 {lab=S}
N 360 0 370 0 {lab=BODY}
N 370 -30 370 0 {lab=BODY}
C {iopin.sym} -160 -60 0 1 {name=p1 lab=REF}
C {iopin.sym} -160 -20 0 1 {name=p2 lab=OUT}
C {iopin.sym} -160 20 0 1 {name=p3 lab=S}
C {iopin.sym} -160 60 0 1 {name=p4 lab=BODY}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=XREF
W=0.42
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
C {lab_pin.sym} 120 -50 0 0 {name=l1 sig_type=std_logic lab=REF}
C {lab_pin.sym} 60 0 0 0 {name=l2 sig_type=std_logic lab=REF}
C {lab_pin.sym} 120 50 0 0 {name=l3 sig_type=std_logic lab=S}
C {lab_pin.sym} 130 -30 0 1 {name=l4 sig_type=std_logic lab=BODY}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 0 {name=XOUT
W=0.42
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
C {lab_pin.sym} 360 -50 0 0 {name=l5 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=REF}
C {lab_pin.sym} 360 50 0 0 {name=l7 sig_type=std_logic lab=S}
C {lab_pin.sym} 370 -30 0 1 {name=l8 sig_type=std_logic lab=BODY}
