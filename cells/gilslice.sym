v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname scale=@scale"
template="name=x1 scale=1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -140 {}
L 4 -120 -120 -100 -120 {}
L 4 -120 -100 -100 -100 {}
L 4 120 -60 100 -60 {}
L 4 120 -40 100 -40 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
L 4 -120 100 -100 100 {}
L 4 -120 120 -100 120 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=INP dir=inout sim_pinnumber=1}
B 5 -122.5 -102.5 -117.5 -97.5 {name=INN dir=inout sim_pinnumber=2}
B 5 117.5 -62.5 122.5 -57.5 {name=OUTP dir=inout sim_pinnumber=3}
B 5 117.5 -42.5 122.5 -37.5 {name=OUTN dir=inout sim_pinnumber=4}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VCP dir=inout sim_pinnumber=5}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VCN dir=inout sim_pinnumber=6}
B 5 -122.5 -2.5 -117.5 2.5 {name=VBN dir=inout sim_pinnumber=7}
B 5 -122.5 17.5 -117.5 22.5 {name=VBPL dir=inout sim_pinnumber=8}
B 5 -122.5 57.5 -117.5 62.5 {name=EA dir=inout sim_pinnumber=9}
B 5 -122.5 77.5 -117.5 82.5 {name=EAB dir=inout sim_pinnumber=10}
B 5 -122.5 97.5 -117.5 102.5 {name=EB dir=inout sim_pinnumber=11}
B 5 -122.5 117.5 -117.5 122.5 {name=EBB dir=inout sim_pinnumber=12}
B 5 -2.5 -162.5 2.5 -157.5 {name=AVDD dir=inout sim_pinnumber=13}
B 5 -2.5 157.5 2.5 162.5 {name=AVSS dir=inout sim_pinnumber=14}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 0 -185 0 0 0.2 0.2 {}
T {scale=@scale} 30 115 0 0 0.2 0.2 {}
T {INP} -95 -127 0 0 0.15 0.15 {}
T {INN} -95 -107 0 0 0.15 0.15 {}
T {VCP} -95 -67 0 0 0.15 0.15 {}
T {VCN} -95 -47 0 0 0.15 0.15 {}
T {VBN} -95 -7 0 0 0.15 0.15 {}
T {VBPL} -95 13 0 0 0.15 0.15 {}
T {EA} -95 53 0 0 0.15 0.15 {}
T {EAB} -95 73 0 0 0.15 0.15 {}
T {EB} -95 93 0 0 0.15 0.15 {}
T {EBB} -95 113 0 0 0.15 0.15 {}
T {OUTP} 95 -67 0 1 0.15 0.15 {}
T {OUTN} 95 -47 0 1 0.15 0.15 {}
T {AVDD} 5 -137 0 0 0.15 0.15 {}
T {AVSS} 5 122 0 0 0.15 0.15 {}
