v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 0 -10 120 80 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=VDD dir=inout}
L 4 -40 0 0 0 {}
T {VDD} 5 -6 0 0 0.15 0.15 {}
B 5 -42.5 17.5 -37.5 22.5 {name=VSS dir=inout}
L 4 -40 20 0 20 {}
T {VSS} 5 14 0 0 0.15 0.15 {}
B 5 -42.5 37.5 -37.5 42.5 {name=IN dir=in}
L 4 -40 40 0 40 {}
T {IN} 5 34 0 0 0.15 0.15 {}
B 5 -42.5 57.5 -37.5 62.5 {name=OUT dir=out}
L 4 -40 60 0 60 {}
T {OUT} 5 54 0 0 0.15 0.15 {}
T {@symname} 10 -30 0 0 0.2 0.2 {}
T {@name} 10 -50 0 0 0.2 0.2 {}
