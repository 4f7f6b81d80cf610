v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
L 4 -100 0 -80 0 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INP dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=INN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=IBIAS dir=in}
T {@symname} -60 -10 0 0 0.25 0.25 {}
T {@name} 80 -100 0 0 0.2 0.2 {}
T {VDD} 5 -78 0 0 0.15 0.15 {}
T {VSS} 5 65 0 0 0.15 0.15 {}
T {INP} -76 -48 0 0 0.15 0.15 {}
T {INN} -76 32 0 0 0.15 0.15 {}
T {IBIAS} -76 -8 0 0 0.15 0.15 {}
T {OUT} 50 -8 0 0 0.15 0.15 {}
