v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist buffer"
template="name=x1"
spice_primitive=true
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
L 4 -120 -60 -80 -60 {}
L 4 -120 -40 -80 -40 {}
L 4 80 0 120 0 {}
L 4 -120 20 -80 20 {}
L 4 -120 40 -80 40 {}
L 4 -120 60 -80 60 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=inp dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=inn dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=out dir=out}
B 5 -122.5 17.5 -117.5 22.5 {name=pd dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=en dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=boost_inh dir=in}
T {@symname} -30 -10 0 0 0.3 0.3 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
T {vdd} 5 -76 0 0 0.15 0.15 {}
T {vss} 5 64 0 0 0.15 0.15 {}
T {inp} -75 -66 0 0 0.15 0.15 {}
T {inn} -75 -46 0 0 0.15 0.15 {}
T {out} 75 -6 0 1 0.15 0.15 {}
T {pd} -75 14 0 0 0.15 0.15 {}
T {en} -75 34 0 0 0.15 0.15 {}
T {boost_inh} -75 54 0 0 0.15 0.15 {}
