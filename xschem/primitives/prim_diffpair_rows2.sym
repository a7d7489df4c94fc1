v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------
* prim_diffpair_rows2.sym  Two-row diffpair inside its well ring
* ---------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 0 80 0 100 {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=DA dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=GA dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=SA dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=DB dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=GB dir=in}
B 5 97.5 17.5 102.5 22.5 {name=SB dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=WELL dir=inout}
T {DA} -75 -66 0 0 0.2 0.2 {}
T {GA} -75 -26 0 0 0.2 0.2 {}
T {SA} -75 14 0 0 0.2 0.2 {}
T {DB} 75 -66 0 1 0.2 0.2 {}
T {GB} 75 -26 0 1 0.2 0.2 {}
T {SB} 75 14 0 1 0.2 0.2 {}
T {WELL} 0 64 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -8 0 0 0.3 0.3 {hcenter=true}
T {@name} -80 -104 0 0 0.2 0.2 {}
