v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------
* puf_sa.sym          Latch sense amplifier with hold latch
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
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 100 0 120 0 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 -100 100 100 100 {}
L 4 -100 -100 -100 100 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=BL dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=BLB dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=RST dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=SAE dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=Q dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {BL} -95 -66 0 0 0.2 0.2 {}
T {BLB} -95 -26 0 0 0.2 0.2 {}
T {RST} -95 14 0 0 0.2 0.2 {}
T {SAE} -95 54 0 0 0.2 0.2 {}
T {Q} 95 -6 0 1 0.2 0.2 {}
T {VDD} 0 -96 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 84 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -8 0 0 0.3 0.3 {hcenter=true}
T {@name} -100 -124 0 0 0.2 0.2 {}
