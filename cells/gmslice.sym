v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname scale=@scale"
template="name=X1 scale=1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 80 -100 100 -100 {}
L 4 80 -60 100 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 -100 100 -80 100 {}
L 4 80 20 100 20 {}
L 4 80 60 100 60 {}
L 4 80 100 100 100 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=INP dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=INN dir=inout}
B 5 97.5 -102.5 102.5 -97.5 {name=OUTP dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=OUTN dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VBP dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=CTN dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=EN dir=inout}
B 5 -102.5 97.5 -97.5 102.5 {name=ENB dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=EX dir=inout}
B 5 97.5 97.5 102.5 102.5 {name=EXB dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=HOLD dir=inout}
B 5 -2.5 -142.5 2.5 -137.5 {name=AVDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=AVSS dir=inout}
T {INP} -75 -107 0 0 0.15 0.15 {}
T {INN} -75 -67 0 0 0.15 0.15 {}
T {VBP} -75 -27 0 0 0.15 0.15 {}
T {CTN} -75 13 0 0 0.15 0.15 {}
T {EN} -75 53 0 0 0.15 0.15 {}
T {ENB} -75 93 0 0 0.15 0.15 {}
T {OUTP} 75 -107 0 1 0.15 0.15 {}
T {OUTN} 75 -67 0 1 0.15 0.15 {}
T {HOLD} 75 13 0 1 0.15 0.15 {}
T {EX} 75 53 0 1 0.15 0.15 {}
T {EXB} 75 93 0 1 0.15 0.15 {}
T {AVDD} 5 -117 0 0 0.15 0.15 {}
T {AVSS} 5 103 0 0 0.15 0.15 {}
T {@symname} -35 -15 0 0 0.25 0.25 {}
T {@name} -80 -140 0 0 0.2 0.2 {}
T {scale=@scale} -35 15 0 0 0.2 0.2 {}
