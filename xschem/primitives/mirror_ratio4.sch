v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------
* mirror_ratio4.sch   PMOS mirror 1:4 with four dummies
* ---------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 120 -50 120 -30 {lab=S}
N 60 0 80 0 {lab=REF}
N 120 30 120 50 {lab=REF}
N 120 0 130 0 {lab=BODY}
N 130 -30 130 0 {lab=BODY}
N 360 -50 360 -30 {lab=S}
N 300 0 320 0 {lab=REF}
N 360 30 360 50 {lab=OUT}
N 360 0 370 0 {lab=BODY}
N 370 -30 370 0 {lab=BODY}
N 600 -50 600 -30 {lab=DUMMY}
N 540 0 560 0 {lab=DUMMY}
N 600 30 600 50 {lab=DUMMY}
N 600 0 610 0 {lab=BODY}
N 610 -30 610 0 {lab=BODY}
C {iopin.sym} -160 -80 0 1 {name=p1 lab=REF}
C {iopin.sym} -160 -40 0 1 {name=p2 lab=OUT}
C {iopin.sym} -160 0 0 1 {name=p3 lab=S}
C {iopin.sym} -160 40 0 1 {name=p4 lab=DUMMY}
C {iopin.sym} -160 80 0 1 {name=p5 lab=BODY}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 0 0 0 {name=XREF
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 120 -50 0 0 {name=l1 sig_type=std_logic lab=S}
C {lab_pin.sym} 60 0 0 0 {name=l2 sig_type=std_logic lab=REF}
C {lab_pin.sym} 120 50 0 0 {name=l3 sig_type=std_logic lab=REF}
C {lab_pin.sym} 130 -30 0 1 {name=l4 sig_type=std_logic lab=BODY}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 0 0 0 {name=XOUT[3:0]
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 360 -50 0 0 {name=l5 sig_type=std_logic lab=S}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=REF}
C {lab_pin.sym} 360 50 0 0 {name=l7 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 370 -30 0 1 {name=l8 sig_type=std_logic lab=BODY}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 0 0 0 {name=XDUMMY[3:0]
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 600 -50 0 0 {name=l9 sig_type=std_logic lab=DUMMY}
C {lab_pin.sym} 540 0 0 0 {name=l10 sig_type=std_logic lab=DUMMY}
C {lab_pin.sym} 600 50 0 0 {name=l11 sig_type=std_logic lab=DUMMY}
C {lab_pin.sym} 610 -30 0 1 {name=l12 sig_type=std_logic lab=BODY}
