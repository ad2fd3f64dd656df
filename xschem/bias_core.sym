v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist bias_core"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -100 0 -60 0 {}
L 4 60 -20 100 -20 {}
L 4 60 20 100 20 {}
L 4 60 40 100 40 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=pd dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=isrc dir=out}
B 5 97.5 17.5 102.5 22.5 {name=isnk dir=in}
B 5 97.5 37.5 102.5 42.5 {name=isnk2 dir=in}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
T {vdd} 5 -56 0 0 0.15 0.15 {}
T {vss} 5 44 0 0 0.15 0.15 {}
T {pd} -55 -6 0 0 0.15 0.15 {}
T {isrc} 55 -26 0 1 0.15 0.15 {}
T {isnk} 55 14 0 1 0.15 0.15 {}
T {isnk2} 55 34 0 1 0.15 0.15 {}
