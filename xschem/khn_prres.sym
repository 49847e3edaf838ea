v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 60 -40 80 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=A dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=B dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=VCP dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=VCN dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=VBN dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -60 -95 0 0 0.25 0.25 {}
T {@name} 60 -95 0 1 0.25 0.25 {}
T {A} -55 -47 0 0 0.2 0.2 {}
T {B} 55 -47 0 1 0.2 0.2 {}
T {VCP} -55 -7 0 0 0.2 0.2 {}
T {VCN} -55 13 0 0 0.2 0.2 {}
T {VBN} -55 33 0 0 0.2 0.2 {}
T {VDD} 0 -55 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 40 0 0 0.2 0.2 {hcenter=true}
