v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {preamp} 60 -680 0 0 0.6 0.6 {}
T {Folded PMOS preamp. The pair's drains sit near 0.8 V on degenerated NMOS sinks and feed the
NMOS cascodes, whose drains carry the rppd loads. MPL feeds both loads from TOP, so its noise is
common mode, and the CM loop (MA, MB, MDA) sets its current so that the outputs sit at VCM.} 60 -630 0 0 0.2 0.2 {layer=8}
N 60 -440 220 -440 {lab=AVDD}
N 220 -440 360 -440 {lab=AVDD}
N 360 -440 500 -440 {lab=AVDD}
N 500 -440 640 -440 {lab=AVDD}
N 640 -440 1300 -440 {lab=AVDD}
N 1300 -440 1720 -440 {lab=AVDD}
N 1720 -440 1880 -440 {lab=AVDD}
N 1880 -440 2120 -440 {lab=AVDD}
N 220 -440 220 -410 {lab=AVDD}
N 360 -440 360 -410 {lab=AVDD}
N 500 -440 500 -410 {lab=AVDD}
N 640 -440 640 -410 {lab=AVDD}
N 1300 -440 1300 -410 {lab=AVDD}
N 1720 -440 1720 -410 {lab=AVDD}
N 1880 -440 1880 -410 {lab=AVDD}
N 2120 -440 2120 -410 {lab=AVDD}
N 100 -310 180 -310 {lab=IBIAS}
N 180 -310 220 -310 {lab=IBIAS}
N 220 -310 320 -310 {lab=IBIAS}
N 320 -310 460 -310 {lab=IBIAS}
N 460 -310 600 -310 {lab=IBIAS}
N 600 -310 1260 -310 {lab=IBIAS}
N 180 -380 180 -310 {lab=IBIAS}
N 320 -380 320 -310 {lab=IBIAS}
N 460 -380 460 -310 {lab=IBIAS}
N 600 -380 600 -310 {lab=IBIAS}
N 1260 -380 1260 -310 {lab=IBIAS}
N 220 -350 220 -310 {lab=IBIAS}
N 360 -350 360 40 {lab=NB}
N 360 40 360 70 {lab=NB}
N 320 100 320 40 {lab=NB}
N 320 40 360 40 {lab=NB}
N 360 130 360 170 {lab=NBS}
N 360 230 360 280 {lab=AVSS}
N 500 -350 500 40 {lab=CG}
N 500 40 500 70 {lab=CG}
N 460 100 460 40 {lab=CG}
N 460 40 500 40 {lab=CG}
N 500 130 500 170 {lab=CGS}
N 500 230 500 280 {lab=AVSS}
N 640 -350 640 40 {lab=NT}
N 640 40 640 70 {lab=NT}
N 600 100 600 40 {lab=NT}
N 600 40 640 40 {lab=NT}
N 640 130 640 280 {lab=AVSS}
N 60 280 360 280 {lab=AVSS}
N 360 280 500 280 {lab=AVSS}
N 500 280 640 280 {lab=AVSS}
N 640 280 1000 280 {lab=AVSS}
N 1000 280 1600 280 {lab=AVSS}
N 1600 280 2000 280 {lab=AVSS}
N 1300 -350 1300 -240 {lab=TAIL}
N 1180 -240 1300 -240 {lab=TAIL}
N 1300 -240 1420 -240 {lab=TAIL}
N 1180 -180 1180 -165 {lab=S1}
N 1180 -165 1180 -150 {lab=S1}
N 1180 -120 1210 -120 {lab=S1}
N 1210 -120 1210 -165 {lab=S1}
N 1210 -165 1180 -165 {lab=S1}
N 1180 -90 1180 0 {lab=F1}
N 1000 0 1180 0 {lab=F1}
N 1090 -120 1140 -120 {lab=INP}
N 1420 -180 1420 -165 {lab=S2}
N 1420 -165 1420 -150 {lab=S2}
N 1420 -120 1390 -120 {lab=S2}
N 1390 -120 1390 -165 {lab=S2}
N 1390 -165 1420 -165 {lab=S2}
N 1420 -90 1420 0 {lab=F2}
N 1420 0 1600 0 {lab=F2}
N 1460 -120 1510 -120 {lab=INN}
N 1000 -220 1000 -180 {lab=OUTN}
N 1000 -180 1000 -130 {lab=OUTN}
N 920 -180 1000 -180 {lab=OUTN}
N 1000 -70 1000 0 {lab=F1}
N 1000 0 1000 70 {lab=F1}
N 1000 130 1000 170 {lab=SN1}
N 1000 230 1000 280 {lab=AVSS}
N 1600 -220 1600 -180 {lab=OUTP}
N 1600 -180 1600 -130 {lab=OUTP}
N 1600 -180 1680 -180 {lab=OUTP}
N 1600 -70 1600 0 {lab=F2}
N 1600 0 1600 70 {lab=F2}
N 1600 130 1600 170 {lab=SN2}
N 1600 230 1600 280 {lab=AVSS}
N 1000 -280 1600 -280 {lab=TOP}
N 1600 -280 1720 -280 {lab=TOP}
N 1720 -350 1720 -280 {lab=TOP}
N 1760 -380 1800 -380 {lab=CMO}
N 1800 -380 1840 -380 {lab=CMO}
N 1800 -380 1800 -300 {lab=CMO}
N 1800 -300 1880 -300 {lab=CMO}
N 1880 -350 1880 -300 {lab=CMO}
N 1880 -300 1880 -180 {lab=CMO}
N 1800 -150 1840 -150 {lab=VCM}
N 2080 -380 2080 -320 {lab=DB}
N 2080 -320 2120 -320 {lab=DB}
N 2120 -350 2120 -320 {lab=DB}
N 2120 -320 2120 -180 {lab=DB}
N 1880 -120 1880 -80 {lab=ES}
N 1880 -80 2000 -80 {lab=ES}
N 2000 -80 2120 -80 {lab=ES}
N 2120 -80 2120 -120 {lab=ES}
N 2000 -80 2000 -50 {lab=ES}
N 2000 10 2000 280 {lab=AVSS}
N 2220 -250 2260 -250 {lab=OUTP}
N 2260 -250 2390 -250 {lab=OUTP}
N 2520 -250 2650 -250 {lab=OUTN}
N 2650 -250 2690 -250 {lab=OUTN}
N 2260 -190 2390 -190 {lab=CMS}
N 2390 -190 2520 -190 {lab=CMS}
N 2520 -190 2650 -190 {lab=CMS}
N 2260 -190 2260 -150 {lab=CMS}
N 2160 -150 2260 -150 {lab=CMS}
C {devices/iopin.sym} 1090 -120 0 1 {name=p1
lab=INP
sim_pinnumber=1}
C {devices/iopin.sym} 1510 -120 0 0 {name=p2
lab=INN
sim_pinnumber=2}
C {devices/iopin.sym} 1680 -180 0 0 {name=p3
lab=OUTP
sim_pinnumber=3}
C {devices/iopin.sym} 920 -180 0 1 {name=p4
lab=OUTN
sim_pinnumber=4}
C {devices/iopin.sym} 100 -310 0 1 {name=p5
lab=IBIAS
sim_pinnumber=5}
C {devices/iopin.sym} 1800 -150 0 1 {name=p6
lab=VCM
sim_pinnumber=6}
C {devices/iopin.sym} 60 -440 0 1 {name=p7
lab=AVDD
sim_pinnumber=7}
C {devices/iopin.sym} 60 280 0 1 {name=p8
lab=AVSS
sim_pinnumber=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -380 0 0 {name=MPD
w=10u
l=1u
ng=2
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 220 -380 0 1 {name=l1
sig_type=std_logic
lab=AVDD}
T {holds IBIAS,
20 uA at Vsg 1.0 V} 120 -480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -380 0 0 {name=MPB1
w=10u
l=1u
ng=2
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 360 -380 0 1 {name=l2
sig_type=std_logic
lab=AVDD}
T {20 uA to
the sink
reference} 370 -290 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -380 0 0 {name=MPB2
w=10u
l=1u
ng=2
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 500 -380 0 1 {name=l3
sig_type=std_logic
lab=AVDD}
T {20 uA to
the cascode
reference} 510 -290 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -380 0 0 {name=MPB3
w=5u
l=1u
ng=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 640 -380 0 1 {name=l4
sig_type=std_logic
lab=AVDD}
T {10 uA to the
error-amp
tail reference} 650 -290 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 100 0 0 {name=MNB
w=18u
l=1u
ng=2
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 360 100 0 1 {name=l5
sig_type=std_logic
lab=AVSS}
T {1/20.5 of a sink
at its density} 210 130 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 360 200 0 0 {name=RNB
w=1u
l=86u
b=0
model=rppd
body=AVSS
spiceprefix=X}
T {22.3 kohm,
20.5 x RN1} 250 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 100 0 0 {name=MCB
w=22u
l=0.5u
ng=2
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 500 100 0 1 {name=l6
sig_type=std_logic
lab=AVSS}
C {sg13g2_pr/rppd.sym} 500 200 0 0 {name=RCB
w=1u
l=144u
b=0
model=rppd
body=AVSS
spiceprefix=X}
T {replica of a cascode at its density;
37 kohm puts F1 and F2 at 0.75 V,
between the pair and sink limits} 420 300 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 100 0 0 {name=MNT
w=5u
l=1u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 640 100 0 1 {name=l7
sig_type=std_logic
lab=AVSS}
T {10 uA
reference} 720 80 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -380 0 0 {name=MPT
w=320u
l=1u
ng=32
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1300 -380 0 1 {name=l8
sig_type=std_logic
lab=AVDD}
T {32 x MPD, 640 uA tail} 1320 -340 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1180 -210 0 0 {name=RS1
w=4u
l=5.88u
b=0
model=rppd
body=AVSS
spiceprefix=X}
T {400 ohm, 3 x 1/gm} 1040 -205 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1420 -210 0 0 {name=RS2
w=4u
l=5.88u
b=0
model=rppd
body=AVSS
spiceprefix=X}
T {matches RS1} 1315 -205 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 -120 0 0 {name=M1
w=800u
l=0.4u
ng=40
model=sg13_hv_pmos
spiceprefix=X}
T {gm/I 14 at 320 uA; own well at
S1, so no body effect on the
degeneration and 0.26 V headroom
to F1 at input CM 0.55 V} 1220 20 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -120 0 1 {name=M2
w=800u
l=0.4u
ng=40
model=sg13_hv_pmos
spiceprefix=X}
T {matches M1} 1440 -70 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1000 -250 0 0 {name=RL1
w=1.2u
l=11.9u
b=0
model=rppd
body=AVSS
spiceprefix=X}
T {2.6 kohm = 4.2 x the
degeneration: 12.4 dB,
covers the filter's loss;
sets the output pole} 790 -300 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1600 -250 0 0 {name=RL2
w=1.2u
l=11.9u
b=0
model=rppd
body=AVSS
spiceprefix=X}
T {matches RL1} 1490 -265 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 -100 0 0 {name=MC1
w=100u
l=0.5u
ng=10
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 960 -100 0 0 {name=l9
sig_type=std_logic
lab=CG}
C {devices/lab_pin.sym} 1000 -100 0 1 {name=l10
sig_type=std_logic
lab=AVSS}
T {90 uA, wide so F1 moves
30 mV at full scale} 820 -60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 -100 0 1 {name=MC2
w=100u
l=0.5u
ng=10
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1640 -100 0 1 {name=l11
sig_type=std_logic
lab=CG}
C {devices/lab_pin.sym} 1600 -100 0 0 {name=l12
sig_type=std_logic
lab=AVSS}
T {matches MC1} 1660 -80 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 100 0 0 {name=MN1
w=369u
l=1u
ng=41
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 960 100 0 0 {name=l13
sig_type=std_logic
lab=NB}
C {devices/lab_pin.sym} 1000 100 0 1 {name=l14
sig_type=std_logic
lab=AVSS}
T {410 uA sink, wide
for Vdsat 0.2 V} 1070 150 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1000 200 0 0 {name=RN1
w=4u
l=16.5u
b=0
model=rppd
body=AVSS
spiceprefix=X}
T {1.09 kohm, 0.45 V:
sink noise near 4kT/R} 1120 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 100 0 1 {name=MN2
w=369u
l=1u
ng=41
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1640 100 0 1 {name=l15
sig_type=std_logic
lab=NB}
C {devices/lab_pin.sym} 1600 100 0 0 {name=l16
sig_type=std_logic
lab=AVSS}
T {matches MN1} 1660 120 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1600 200 0 0 {name=RN2
w=4u
l=16.5u
b=0
model=rppd
body=AVSS
spiceprefix=X}
T {matches RN1} 1480 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 -380 0 1 {name=MPL
w=60u
l=0.5u
ng=6
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1720 -380 0 0 {name=l17
sig_type=std_logic
lab=AVDD}
T {185 uA into both loads,
18 x MDA} 1730 -260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 -380 0 0 {name=MDA
w=3.3u
l=0.5u
ng=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1880 -380 0 1 {name=l18
sig_type=std_logic
lab=AVDD}
T {short L keeps the
CMO pole above 150 MHz} 1900 -335 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -380 0 0 {name=MDB
w=3.3u
l=0.5u
ng=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2120 -380 0 1 {name=l19
sig_type=std_logic
lab=AVDD}
T {matches MDA} 2140 -340 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 -150 0 0 {name=MA
w=10u
l=1u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1880 -150 0 1 {name=l20
sig_type=std_logic
lab=AVSS}
T {error pair,
10 uA a side} 1760 -60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 -150 0 1 {name=MB
w=10u
l=1u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
T {matches MA} 2170 -130 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 2120 -150 0 0 {name=l21
sig_type=std_logic
lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 -20 0 0 {name=MET
w=10u
l=1u
ng=2
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1960 -20 0 0 {name=l22
sig_type=std_logic
lab=NT}
C {devices/lab_pin.sym} 2000 -20 0 1 {name=l23
sig_type=std_logic
lab=AVSS}
T {20 uA, 2 x MNT;
0.12 V spare at VCM 1.2 V} 2040 30 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rhigh.sym} 2260 -220 0 0 {name=RC1
w=0.5u
l=73u
b=0
model=rhigh
body=AVSS
spiceprefix=X}
C {devices/lab_pin.sym} 2220 -250 0 0 {name=l24
sig_type=std_logic
lab=OUTP}
T {200 kohm sense,
1 % of the load} 2180 -330 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2390 -220 0 0 {name=CF1
w=5u
l=5u
model=cap_cmim
spiceprefix=X}
T {50 fF: its zero cancels the
sense pole, PM 54 deg} 2280 -130 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rhigh.sym} 2520 -220 0 0 {name=RC2
w=0.5u
l=73u
b=0
model=rhigh
body=AVSS
spiceprefix=X}
C {devices/lab_pin.sym} 2690 -250 0 1 {name=l25
sig_type=std_logic
lab=OUTN}
T {matches RC1} 2540 -300 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2650 -220 0 0 {name=CF2
w=5u
l=5u
model=cap_cmim
spiceprefix=X}
T {matches CF1} 2600 -150 0 0 0.2 0.2 {layer=8}
C {devices/lab_wire.sym} 320 40 0 0 {name=l26
sig_type=std_logic
lab=NB}
C {devices/lab_wire.sym} 360 170 0 0 {name=l27
sig_type=std_logic
lab=NBS}
C {devices/lab_wire.sym} 460 40 0 0 {name=l28
sig_type=std_logic
lab=CG}
C {devices/lab_wire.sym} 500 170 0 0 {name=l29
sig_type=std_logic
lab=CGS}
C {devices/lab_wire.sym} 600 40 0 0 {name=l30
sig_type=std_logic
lab=NT}
C {devices/lab_wire.sym} 1300 -240 0 0 {name=l31
sig_type=std_logic
lab=TAIL}
C {devices/lab_wire.sym} 1210 -165 0 0 {name=l32
sig_type=std_logic
lab=S1}
C {devices/lab_wire.sym} 1390 -165 0 1 {name=l33
sig_type=std_logic
lab=S2}
C {devices/lab_wire.sym} 1000 0 0 0 {name=l34
sig_type=std_logic
lab=F1}
C {devices/lab_wire.sym} 1600 0 0 1 {name=l35
sig_type=std_logic
lab=F2}
C {devices/lab_wire.sym} 1000 170 0 0 {name=l36
sig_type=std_logic
lab=SN1}
C {devices/lab_wire.sym} 1600 170 0 1 {name=l37
sig_type=std_logic
lab=SN2}
C {devices/lab_wire.sym} 1720 -280 0 0 {name=l38
sig_type=std_logic
lab=TOP}
C {devices/lab_wire.sym} 1800 -300 0 0 {name=l39
sig_type=std_logic
lab=CMO}
C {devices/lab_wire.sym} 2080 -320 0 0 {name=l40
sig_type=std_logic
lab=DB}
C {devices/lab_wire.sym} 2000 -80 0 0 {name=l41
sig_type=std_logic
lab=ES}
C {devices/lab_wire.sym} 2260 -150 0 0 {name=l42
sig_type=std_logic
lab=CMS}
