v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------
* guardring.sch       Tap ring, a single net in LVS
* ---------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Tap ring, no devices} -160 60 0 0 0.3 0.3 {layer=4}
C {iopin.sym} -160 0 0 1 {name=p1 lab=TAP}
