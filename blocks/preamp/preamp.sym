v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -120 -50 -100 -50 {}
L 4 -120 -30 -100 -30 {}
L 4 100 0 120 0 {}
L 4 -120 -10 -100 -10 {}
L 4 -120 10 -100 10 {}
L 4 -120 30 -100 30 {}
L 4 -120 50 -100 50 {}
L 4 -60 -100 -60 -80 {}
L 4 0 -100 0 -80 {}
L 4 60 -100 60 -80 {}
L 4 0 80 0 100 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=ant dir=in}
B 5 -122.5 -32.5 -117.5 -27.5 {name=gate dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=out dir=out}
B 5 -122.5 -12.5 -117.5 -7.5 {name=trim0 dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=trim1 dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=trim2 dir=in}
B 5 -122.5 47.5 -117.5 52.5 {name=trim3 dir=in}
B 5 -62.5 -102.5 -57.5 -97.5 {name=vdd_in dir=inout}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 57.5 -102.5 62.5 -97.5 {name=vdd_out dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {ant} -95 -56 0 0 0.2 0.2 {}
T {gate} -95 -36 0 0 0.2 0.2 {}
T {out} 95 -6 0 1 0.2 0.2 {}
T {trim0} -95 -16 0 0 0.2 0.2 {}
T {trim1} -95 4 0 0 0.2 0.2 {}
T {trim2} -95 24 0 0 0.2 0.2 {}
T {trim3} -95 44 0 0 0.2 0.2 {}
T {vdd_in} -60 -75 0 0 0.2 0.2 {hcenter=true}
T {vdd} 0 -75 0 0 0.2 0.2 {hcenter=true}
T {vdd_out} 60 -75 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 63 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -25 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -100 0 0 0.2 0.2 {}
