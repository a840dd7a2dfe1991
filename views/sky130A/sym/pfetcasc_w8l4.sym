v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 0 0 120 140 {}
T {@symname} 0 -30 0 0 0.3 0.3 {}
T {@name} 0 -15 0 0 0.2 0.2 {}
L 4 -20 20 0 20 {}
B 5 -22.5 17.5 -17.5 22.5 {name=D dir=inout sim_pinnumber=1}
T {D} 5 14 0 0 0.2 0.2 {}
L 4 -20 40 0 40 {}
B 5 -22.5 37.5 -17.5 42.5 {name=GC dir=inout sim_pinnumber=2}
T {GC} 5 34 0 0 0.2 0.2 {}
L 4 -20 60 0 60 {}
B 5 -22.5 57.5 -17.5 62.5 {name=M dir=inout sim_pinnumber=3}
T {M} 5 54 0 0 0.2 0.2 {}
L 4 -20 80 0 80 {}
B 5 -22.5 77.5 -17.5 82.5 {name=G dir=inout sim_pinnumber=4}
T {G} 5 74 0 0 0.2 0.2 {}
L 4 -20 100 0 100 {}
B 5 -22.5 97.5 -17.5 102.5 {name=S dir=inout sim_pinnumber=5}
T {S} 5 94 0 0 0.2 0.2 {}
L 4 -20 120 0 120 {}
B 5 -22.5 117.5 -17.5 122.5 {name=B dir=inout sim_pinnumber=6}
T {B} 5 114 0 0 0.2 0.2 {}
