v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 60 {}
T {@symname} -60 65 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.3 0.3 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=VCTRL dir=inout}
T {VCTRL} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout}
T {VSS} 75 14 0 1 0.2 0.2 {}
