v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------
* puf_sa.sch          Latch sense amplifier with hold latch
* ---------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {MRB MRBB
MISP MISN
MT[3:0]
M1[3:0] M2[3:0]
MDUM[3:0]
M3[1:0] M4[1:0]
M5[1:0] M6[1:0]
MR1 to MR4
MSETP1/2 MSETN1/2
MRESETP1/2 MRESETN1/2
MOUTP MOUTN
MDOUTP MDOUTN} 1300 -840 0 0 0.3 0.3 {layer=4}
T {bit-line reset
enable inverter
tail switch
input pair
input pair dummies
cross-coupled PMOS
cross-coupled NMOS
internal node reset
hold latch set gate
hold latch reset gate
output buffer
load twin of the output buffer} 1600 -840 0 0 0.3 0.3 {layer=4}
N -160 -750 -160 -730 {lab=BL}
N -220 -700 -200 -700 {lab=RST}
N -160 -670 -160 -650 {lab=VSS}
N -160 -700 -150 -700 {lab=VSS}
N -150 -730 -150 -700 {lab=VSS}
N 40 -750 40 -730 {lab=BLB}
N -20 -700 0 -700 {lab=RST}
N 40 -670 40 -650 {lab=VSS}
N 40 -700 50 -700 {lab=VSS}
N 50 -730 50 -700 {lab=VSS}
N 320 -810 320 -790 {lab=VDD}
N 320 -760 330 -760 {lab=VDD}
N 330 -790 330 -760 {lab=VDD}
N 320 -570 320 -550 {lab=VSS}
N 320 -600 330 -600 {lab=VSS}
N 330 -630 330 -600 {lab=VSS}
N 320 -730 320 -680 {lab=SAEB}
N 320 -680 320 -630 {lab=SAEB}
N 320 -680 400 -680 {lab=SAEB}
N 260 -760 280 -760 {lab=SAE}
N 260 -600 280 -600 {lab=SAE}
N 260 -760 260 -680 {lab=SAE}
N 260 -680 260 -600 {lab=SAE}
N 220 -680 260 -680 {lab=SAE}
N 760 -850 760 -830 {lab=VDD}
N 700 -800 720 -800 {lab=SAEB}
N 760 -800 770 -800 {lab=VDD}
N 770 -830 770 -800 {lab=VDD}
N 760 -770 760 -730 {lab=TAIL}
N 620 -730 760 -730 {lab=TAIL}
N 760 -730 860 -730 {lab=TAIL}
N 860 -730 920 -730 {lab=TAIL}
N 620 -730 620 -670 {lab=TAIL}
N 560 -640 580 -640 {lab=BL}
N 620 -640 630 -640 {lab=VDD}
N 630 -670 630 -640 {lab=VDD}
N 620 -610 620 -560 {lab=DA}
N 620 -560 620 -510 {lab=DA}
N 560 -480 580 -480 {lab=LB}
N 620 -480 630 -480 {lab=VDD}
N 630 -510 630 -480 {lab=VDD}
N 620 -450 620 -400 {lab=LA}
N 620 -400 620 -350 {lab=LA}
N 560 -320 580 -320 {lab=LB}
N 620 -320 630 -320 {lab=VSS}
N 630 -350 630 -320 {lab=VSS}
N 620 -290 620 -270 {lab=VSS}
N 920 -730 920 -670 {lab=TAIL}
N 860 -640 880 -640 {lab=BLB}
N 920 -640 930 -640 {lab=VDD}
N 930 -670 930 -640 {lab=VDD}
N 920 -610 920 -560 {lab=DB}
N 920 -560 920 -510 {lab=DB}
N 860 -480 880 -480 {lab=LA}
N 920 -480 930 -480 {lab=VDD}
N 930 -510 930 -480 {lab=VDD}
N 920 -450 920 -400 {lab=LB}
N 920 -400 920 -350 {lab=LB}
N 860 -320 880 -320 {lab=LA}
N 920 -320 930 -320 {lab=VSS}
N 930 -350 930 -320 {lab=VSS}
N 920 -290 920 -270 {lab=VSS}
N 1120 -690 1120 -670 {lab=VDD}
N 1060 -640 1080 -640 {lab=VDD}
N 1120 -610 1120 -590 {lab=VDD}
N 1120 -640 1130 -640 {lab=VDD}
N 1130 -670 1130 -640 {lab=VDD}
N 1320 -530 1320 -510 {lab=DA}
N 1260 -480 1280 -480 {lab=SAEB}
N 1320 -450 1320 -430 {lab=VSS}
N 1320 -480 1330 -480 {lab=VSS}
N 1330 -510 1330 -480 {lab=VSS}
N 1520 -530 1520 -510 {lab=DB}
N 1460 -480 1480 -480 {lab=SAEB}
N 1520 -450 1520 -430 {lab=VSS}
N 1520 -480 1530 -480 {lab=VSS}
N 1530 -510 1530 -480 {lab=VSS}
N 1720 -530 1720 -510 {lab=LA}
N 1660 -480 1680 -480 {lab=SAEB}
N 1720 -450 1720 -430 {lab=VSS}
N 1720 -480 1730 -480 {lab=VSS}
N 1730 -510 1730 -480 {lab=VSS}
N 1920 -530 1920 -510 {lab=LB}
N 1860 -480 1880 -480 {lab=SAEB}
N 1920 -450 1920 -430 {lab=VSS}
N 1920 -480 1930 -480 {lab=VSS}
N 1930 -510 1930 -480 {lab=VSS}
N 220 -170 220 -150 {lab=VDD}
N 160 -120 180 -120 {lab=LB}
N 220 -120 230 -120 {lab=VDD}
N 230 -150 230 -120 {lab=VDD}
N 220 -90 220 -40 {lab=NS}
N 220 -40 220 10 {lab=NS}
N 160 40 180 40 {lab=HQ}
N 220 40 230 40 {lab=VDD}
N 230 10 230 40 {lab=VDD}
N 220 70 220 120 {lab=HQB}
N 220 120 220 170 {lab=HQB}
N 220 120 420 120 {lab=HQB}
N 420 120 420 170 {lab=HQB}
N 420 120 500 120 {lab=HQB}
N 160 200 180 200 {lab=LB}
N 220 230 220 250 {lab=VSS}
N 220 200 230 200 {lab=VSS}
N 230 170 230 200 {lab=VSS}
N 360 200 380 200 {lab=HQ}
N 420 230 420 250 {lab=VSS}
N 420 200 430 200 {lab=VSS}
N 430 170 430 200 {lab=VSS}
N 780 -170 780 -150 {lab=VDD}
N 720 -120 740 -120 {lab=LA}
N 780 -120 790 -120 {lab=VDD}
N 790 -150 790 -120 {lab=VDD}
N 780 -90 780 -40 {lab=NR}
N 780 -40 780 10 {lab=NR}
N 720 40 740 40 {lab=HQB}
N 780 40 790 40 {lab=VDD}
N 790 10 790 40 {lab=VDD}
N 780 70 780 120 {lab=HQ}
N 780 120 780 170 {lab=HQ}
N 780 120 980 120 {lab=HQ}
N 980 120 980 170 {lab=HQ}
N 980 120 1060 120 {lab=HQ}
N 720 200 740 200 {lab=LA}
N 780 230 780 250 {lab=VSS}
N 780 200 790 200 {lab=VSS}
N 790 170 790 200 {lab=VSS}
N 920 200 940 200 {lab=HQB}
N 980 230 980 250 {lab=VSS}
N 980 200 990 200 {lab=VSS}
N 990 170 990 200 {lab=VSS}
N 1360 -90 1360 -70 {lab=VDD}
N 1360 -40 1370 -40 {lab=VDD}
N 1370 -70 1370 -40 {lab=VDD}
N 1360 150 1360 170 {lab=VSS}
N 1360 120 1370 120 {lab=VSS}
N 1370 90 1370 120 {lab=VSS}
N 1360 -10 1360 40 {lab=Q}
N 1360 40 1360 90 {lab=Q}
N 1360 40 1440 40 {lab=Q}
N 1300 -40 1320 -40 {lab=HQB}
N 1300 120 1320 120 {lab=HQB}
N 1300 -40 1300 40 {lab=HQB}
N 1300 40 1300 120 {lab=HQB}
N 1260 40 1300 40 {lab=HQB}
N 1760 -90 1760 -70 {lab=VDD}
N 1760 -40 1770 -40 {lab=VDD}
N 1770 -70 1770 -40 {lab=VDD}
N 1760 150 1760 170 {lab=VSS}
N 1760 120 1770 120 {lab=VSS}
N 1770 90 1770 120 {lab=VSS}
N 1760 -10 1760 40 {lab=QB}
N 1760 40 1760 90 {lab=QB}
N 1760 40 1840 40 {lab=QB}
N 1700 -40 1720 -40 {lab=HQ}
N 1700 120 1720 120 {lab=HQ}
N 1700 -40 1700 40 {lab=HQ}
N 1700 40 1700 120 {lab=HQ}
N 1660 40 1700 40 {lab=HQ}
C {ipin.sym} -400 -800 0 0 {name=p1 lab=BL}
C {ipin.sym} -400 -760 0 0 {name=p2 lab=BLB}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=RST}
C {ipin.sym} -400 -680 0 0 {name=p4 lab=SAE}
C {opin.sym} -400 -640 0 1 {name=p5 lab=Q}
C {iopin.sym} -400 -600 0 1 {name=p6 lab=VDD}
C {iopin.sym} -400 -560 0 1 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -180 -700 0 0 {name=MRB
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
C {lab_pin.sym} -160 -750 0 0 {name=l1 sig_type=std_logic lab=BL}
C {lab_pin.sym} -220 -700 0 0 {name=l2 sig_type=std_logic lab=RST}
C {lab_pin.sym} -160 -650 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -150 -730 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 20 -700 0 0 {name=MRBB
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
C {lab_pin.sym} 40 -750 0 0 {name=l5 sig_type=std_logic lab=BLB}
C {lab_pin.sym} -20 -700 0 0 {name=l6 sig_type=std_logic lab=RST}
C {lab_pin.sym} 40 -650 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 50 -730 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -760 0 0 {name=MISP
W=2
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 -600 0 0 {name=MISN
W=2
L=0.18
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
C {lab_pin.sym} 320 -810 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 330 -790 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -550 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 330 -630 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 -680 0 1 {name=l13 sig_type=std_logic lab=SAEB}
C {lab_pin.sym} 220 -680 0 0 {name=l14 sig_type=std_logic lab=SAE}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 740 -800 0 0 {name=MT[3:0]
W=3
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 760 -850 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 -800 0 0 {name=l16 sig_type=std_logic lab=SAEB}
C {lab_pin.sym} 770 -830 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 860 -730 0 0 {name=l18 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/pfet_01v8.sym} 600 -640 0 0 {name=M1[3:0]
W=3
L=0.25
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -480 0 0 {name=M3[1:0]
W=1.5
L=0.35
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
C {sky130_fd_pr/nfet_01v8.sym} 600 -320 0 0 {name=M5[1:0]
W=1
L=0.25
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
C {lab_pin.sym} 560 -640 0 0 {name=l19 sig_type=std_logic lab=BL}
C {lab_pin.sym} 630 -670 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -560 0 1 {name=l21 sig_type=std_logic lab=DA}
C {lab_pin.sym} 560 -480 0 0 {name=l22 sig_type=std_logic lab=LB}
C {lab_pin.sym} 630 -510 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -400 0 1 {name=l24 sig_type=std_logic lab=LA}
C {lab_pin.sym} 560 -320 0 0 {name=l25 sig_type=std_logic lab=LB}
C {lab_pin.sym} 630 -350 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -270 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -640 0 0 {name=M2[3:0]
W=3
L=0.25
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -480 0 0 {name=M4[1:0]
W=1.5
L=0.35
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
C {sky130_fd_pr/nfet_01v8.sym} 900 -320 0 0 {name=M6[1:0]
W=1
L=0.25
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
C {lab_pin.sym} 860 -640 0 0 {name=l28 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 930 -670 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -560 0 1 {name=l30 sig_type=std_logic lab=DB}
C {lab_pin.sym} 860 -480 0 0 {name=l31 sig_type=std_logic lab=LA}
C {lab_pin.sym} 930 -510 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -400 0 1 {name=l33 sig_type=std_logic lab=LB}
C {lab_pin.sym} 860 -320 0 0 {name=l34 sig_type=std_logic lab=LA}
C {lab_pin.sym} 930 -350 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -270 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -640 0 0 {name=MDUM[3:0]
W=3
L=0.25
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
C {lab_pin.sym} 1120 -690 0 0 {name=l37 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1060 -640 0 0 {name=l38 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1120 -590 0 0 {name=l39 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1130 -670 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -480 0 0 {name=MR1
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
C {lab_pin.sym} 1320 -530 0 0 {name=l41 sig_type=std_logic lab=DA}
C {lab_pin.sym} 1260 -480 0 0 {name=l42 sig_type=std_logic lab=SAEB}
C {lab_pin.sym} 1320 -430 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1330 -510 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -480 0 0 {name=MR2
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
C {lab_pin.sym} 1520 -530 0 0 {name=l45 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1460 -480 0 0 {name=l46 sig_type=std_logic lab=SAEB}
C {lab_pin.sym} 1520 -430 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1530 -510 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -480 0 0 {name=MR3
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
C {lab_pin.sym} 1720 -530 0 0 {name=l49 sig_type=std_logic lab=LA}
C {lab_pin.sym} 1660 -480 0 0 {name=l50 sig_type=std_logic lab=SAEB}
C {lab_pin.sym} 1720 -430 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1730 -510 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -480 0 0 {name=MR4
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
C {lab_pin.sym} 1920 -530 0 0 {name=l53 sig_type=std_logic lab=LB}
C {lab_pin.sym} 1860 -480 0 0 {name=l54 sig_type=std_logic lab=SAEB}
C {lab_pin.sym} 1920 -430 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1930 -510 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -120 0 0 {name=MSETP1
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 40 0 0 {name=MSETP2
W=2.5
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MSETN1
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
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MSETN2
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
C {lab_pin.sym} 220 -170 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 -120 0 0 {name=l58 sig_type=std_logic lab=LB}
C {lab_pin.sym} 230 -150 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -40 0 1 {name=l60 sig_type=std_logic lab=NS}
C {lab_pin.sym} 160 40 0 0 {name=l61 sig_type=std_logic lab=HQ}
C {lab_pin.sym} 230 10 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 120 0 1 {name=l63 sig_type=std_logic lab=HQB}
C {lab_pin.sym} 160 200 0 0 {name=l64 sig_type=std_logic lab=LB}
C {lab_pin.sym} 220 250 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 170 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 200 0 0 {name=l67 sig_type=std_logic lab=HQ}
C {lab_pin.sym} 420 250 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 430 170 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 760 -120 0 0 {name=MRESETP1
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 760 40 0 0 {name=MRESETP2
W=2.5
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 760 200 0 0 {name=MRESETN1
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
C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=MRESETN2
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
C {lab_pin.sym} 780 -170 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -120 0 0 {name=l71 sig_type=std_logic lab=LA}
C {lab_pin.sym} 790 -150 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -40 0 1 {name=l73 sig_type=std_logic lab=NR}
C {lab_pin.sym} 720 40 0 0 {name=l74 sig_type=std_logic lab=HQB}
C {lab_pin.sym} 790 10 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 120 0 1 {name=l76 sig_type=std_logic lab=HQ}
C {lab_pin.sym} 720 200 0 0 {name=l77 sig_type=std_logic lab=LA}
C {lab_pin.sym} 780 250 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 790 170 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 200 0 0 {name=l80 sig_type=std_logic lab=HQB}
C {lab_pin.sym} 980 250 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 990 170 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1340 -40 0 0 {name=MOUTP
W=2
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1340 120 0 0 {name=MOUTN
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
C {lab_pin.sym} 1360 -90 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1370 -70 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 170 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1370 90 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 40 0 1 {name=l87 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1260 40 0 0 {name=l88 sig_type=std_logic lab=HQB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1740 -40 0 0 {name=MDOUTP
W=2
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1740 120 0 0 {name=MDOUTN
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
C {lab_pin.sym} 1760 -90 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1770 -70 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 170 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1770 90 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 40 0 1 {name=l101 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1660 40 0 0 {name=l102 sig_type=std_logic lab=HQ}
