v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 220 {}
T {@symname} -60 225 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.3 0.3 {}
L 4 -80 0 -100 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IPTAT dir=in}
T {IPTAT} -75 -6 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=VSENSE dir=out}
T {VSENSE} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=VTH1 dir=out}
T {VTH1} 75 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=VTH2 dir=out}
T {VTH2} 75 34 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=VTH3 dir=out}
T {VTH3} 75 54 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=VTH4 dir=out}
T {VTH4} 75 74 0 1 0.2 0.2 {}
L 4 80 100 100 100 {}
B 5 97.5 97.5 102.5 102.5 {name=VTH5 dir=out}
T {VTH5} 75 94 0 1 0.2 0.2 {}
L 4 80 120 100 120 {}
B 5 97.5 117.5 102.5 122.5 {name=VTH6 dir=out}
T {VTH6} 75 114 0 1 0.2 0.2 {}
L 4 80 140 100 140 {}
B 5 97.5 137.5 102.5 142.5 {name=VTH7 dir=out}
T {VTH7} 75 134 0 1 0.2 0.2 {}
L 4 80 160 100 160 {}
B 5 97.5 157.5 102.5 162.5 {name=VDDA dir=inout}
T {VDDA} 75 154 0 1 0.2 0.2 {}
L 4 80 180 100 180 {}
B 5 97.5 177.5 102.5 182.5 {name=VSS dir=inout}
T {VSS} 75 174 0 1 0.2 0.2 {}
