v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------
* prim_mirror_ratio4.sym  PMOS mirror 1:4 inside its well ring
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
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
L 4 0 40 0 60 {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=REF dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=OUT dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=S dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=WELL dir=inout}
T {REF} -75 -26 0 0 0.2 0.2 {}
T {OUT} 75 -26 0 1 0.2 0.2 {}
T {S} -75 14 0 0 0.2 0.2 {}
T {WELL} 0 24 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -8 0 0 0.3 0.3 {hcenter=true}
T {@name} -80 -64 0 0 0.2 0.2 {}
