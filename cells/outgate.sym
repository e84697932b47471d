v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 140 {}
T {@symname} -60 145 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.3 0.3 {}
L 4 -80 0 -100 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=CKV dir=in}
T {CKV} -75 -6 0 0 0.2 0.2 {}
L 4 -80 20 -100 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=CKR dir=in}
T {CKR} -75 14 0 0 0.2 0.2 {}
L 4 -80 40 -100 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=EN dir=in}
T {EN} -75 34 0 0 0.2 0.2 {}
L 4 -80 60 -100 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=BYP dir=in}
T {BYP} -75 54 0 0 0.2 0.2 {}
L 4 -80 80 -100 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=RSTN dir=in}
T {RSTN} -75 74 0 0 0.2 0.2 {}
L 4 -80 100 -100 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=LOR dir=in}
T {LOR} -75 94 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=CLKOUT dir=out}
T {CLKOUT} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=VDDD dir=inout}
T {VDDD} 75 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=VSS dir=inout}
T {VSS} 75 34 0 1 0.2 0.2 {}
