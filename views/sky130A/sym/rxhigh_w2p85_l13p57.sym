v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 0 0 120 80 {}
T {@symname} 0 -30 0 0 0.3 0.3 {}
T {@name} 0 -15 0 0 0.2 0.2 {}
L 4 -20 20 0 20 {}
B 5 -22.5 17.5 -17.5 22.5 {name=R1 dir=inout sim_pinnumber=1}
T {R1} 5 14 0 0 0.2 0.2 {}
L 4 -20 40 0 40 {}
B 5 -22.5 37.5 -17.5 42.5 {name=R2 dir=inout sim_pinnumber=2}
T {R2} 5 34 0 0 0.2 0.2 {}
L 4 -20 60 0 60 {}
B 5 -22.5 57.5 -17.5 62.5 {name=B dir=inout sim_pinnumber=3}
T {B} 5 54 0 0 0.2 0.2 {}
