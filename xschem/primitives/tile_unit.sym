v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------
* tile_unit.sym       One NMOS tile inside its substrate ring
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
L 4 80 -20 100 -20 {}
L 4 -100 0 -80 0 {}
L 4 80 20 100 20 {}
L 4 0 40 0 60 {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
B 5 97.5 -22.5 102.5 -17.5 {name=D dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=G dir=in}
B 5 97.5 17.5 102.5 22.5 {name=S dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=SUB dir=inout}
T {D} 75 -26 0 1 0.2 0.2 {}
T {G} -75 -6 0 0 0.2 0.2 {}
T {S} 75 14 0 1 0.2 0.2 {}
T {SUB} 0 24 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -8 0 0 0.3 0.3 {hcenter=true}
T {@name} -80 -64 0 0 0.2 0.2 {}
