v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 80 -60 100 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=X dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=OUT dir=out}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VBF dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=VBP dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=VCP dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=VCN dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=VBN dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@symname} -80 -115 0 0 0.25 0.25 {}
T {@name} 80 -115 0 1 0.25 0.25 {}
T {X} -75 -67 0 0 0.2 0.2 {}
T {OUT} 75 -67 0 1 0.2 0.2 {}
T {VBF} -75 -27 0 0 0.2 0.2 {}
T {VBP} -75 -7 0 0 0.2 0.2 {}
T {VCP} -75 13 0 0 0.2 0.2 {}
T {VCN} -75 33 0 0 0.2 0.2 {}
T {VBN} -75 53 0 0 0.2 0.2 {}
T {VDD} 0 -75 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 60 0 0 0.2 0.2 {hcenter=true}
