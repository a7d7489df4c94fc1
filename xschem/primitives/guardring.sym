v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------
* guardring.sym       Tap ring, a single net in LVS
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
L 4 -100 0 -80 0 {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 20 {}
L 4 -80 20 80 20 {}
L 4 -80 -20 -80 20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=TAP dir=inout}
T {TAP} -75 -6 0 0 0.2 0.2 {}
T {@symname} 0 -8 0 0 0.3 0.3 {hcenter=true}
T {@name} -80 -44 0 0 0.2 0.2 {}
