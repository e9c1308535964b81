v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 160 -100 160 -100 -20 {}
L 7 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=rfi dir=inout}
T {rfi} -95 -6 0 0 0.2 0.2 {}
L 7 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=rfo dir=inout}
T {rfo} 95 -6 0 1 0.2 0.2 {}
L 7 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=gh dir=inout}
T {gh} -95 24 0 0 0.2 0.2 {}
L 7 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=gl dir=inout}
T {gl} -95 54 0 0 0.2 0.2 {}
L 7 -120 90 -100 90 {}
B 5 -122.5 87.5 -117.5 92.5 {name=vss dir=inout}
T {vss} -95 84 0 0 0.2 0.2 {}
L 7 100 30 120 30 {}
B 5 117.5 27.5 122.5 32.5 {name=hp_a dir=inout}
T {hp_a} 95 24 0 1 0.2 0.2 {}
L 7 100 60 120 60 {}
B 5 117.5 57.5 122.5 62.5 {name=hp_b dir=inout}
T {hp_b} 95 54 0 1 0.2 0.2 {}
L 7 100 90 120 90 {}
B 5 117.5 87.5 122.5 92.5 {name=lp_a dir=inout}
T {lp_a} 95 84 0 1 0.2 0.2 {}
L 7 100 120 120 120 {}
B 5 117.5 117.5 122.5 122.5 {name=lp_b dir=inout}
T {lp_b} 95 114 0 1 0.2 0.2 {}
T {@symname} -60 170 0 0 0.25 0.25 {}
T {@name} -100 -40 0 0 0.25 0.25 {}
