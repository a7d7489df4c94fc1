v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------
* diffpair_rows2.sch  Matched PMOS pair in two rows, four dummies
* ---------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 120 -50 120 -30 {lab=SA}
N 60 0 80 0 {lab=GA}
N 120 30 120 50 {lab=DA}
N 120 0 130 0 {lab=BODY}
N 130 -30 130 0 {lab=BODY}
N 360 -50 360 -30 {lab=SB}
N 300 0 320 0 {lab=GB}
N 360 30 360 50 {lab=DB}
N 360 0 370 0 {lab=BODY}
N 370 -30 370 0 {lab=BODY}
N 600 -50 600 -30 {lab=DUMMY}
N 540 0 560 0 {lab=DUMMY}
N 600 30 600 50 {lab=DUMMY}
N 600 0 610 0 {lab=BODY}
N 610 -30 610 0 {lab=BODY}
C {iopin.sym} -160 -160 0 1 {name=p1 lab=DA}
C {ipin.sym} -160 -120 0 0 {name=p2 lab=GA}
C {iopin.sym} -160 -80 0 1 {name=p3 lab=SA}
C {iopin.sym} -160 -40 0 1 {name=p4 lab=DB}
C {ipin.sym} -160 0 0 0 {name=p5 lab=GB}
C {iopin.sym} -160 40 0 1 {name=p6 lab=SB}
C {iopin.sym} -160 80 0 1 {name=p7 lab=DUMMY}
C {iopin.sym} -160 120 0 1 {name=p8 lab=BODY}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=XA[3:0]
W=2
L=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 -50 0 0 {name=l1 sig_type=std_logic lab=SA}
C {lab_pin.sym} 60 0 0 0 {name=l2 sig_type=std_logic lab=GA}
C {lab_pin.sym} 120 50 0 0 {name=l3 sig_type=std_logic lab=DA}
C {lab_pin.sym} 130 -30 0 1 {name=l4 sig_type=std_logic lab=BODY}
C {sky130_fd_pr/pfet_01v8.sym} 340 0 0 0 {name=XB[3:0]
W=2
L=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 360 -50 0 0 {name=l5 sig_type=std_logic lab=SB}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=GB}
C {lab_pin.sym} 360 50 0 0 {name=l7 sig_type=std_logic lab=DB}
C {lab_pin.sym} 370 -30 0 1 {name=l8 sig_type=std_logic lab=BODY}
C {sky130_fd_pr/pfet_01v8.sym} 580 0 0 0 {name=XDUMMY[3:0]
W=2
L=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 600 -50 0 0 {name=l9 sig_type=std_logic lab=DUMMY}
C {lab_pin.sym} 540 0 0 0 {name=l10 sig_type=std_logic lab=DUMMY}
C {lab_pin.sym} 600 50 0 0 {name=l11 sig_type=std_logic lab=DUMMY}
C {lab_pin.sym} 610 -30 0 1 {name=l12 sig_type=std_logic lab=BODY}
