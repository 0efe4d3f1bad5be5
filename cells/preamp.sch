v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {preamp} 60 -680 0 0 0.6 0.6 {}
T {Folded PMOS preamp. The pair's drains sit near 0.8 V on degenerated NMOS sinks and feed the
NMOS cascodes, whose drains carry the rppd loads. MPL feeds both loads from TOP, so its noise is
common mode, and the CM loop (MA, MB, MDA) sets its current so that the outputs sit at VCM.
Every current is mirrored from a constant-gm cell (MGA, MGK, RB), so gm x RS holds over
temperature and the rppd corner, and so does the gain.} 60 -630 0 0 0.2 0.2 {layer=8}
N -1120 -440 -980 -440 {lab=AVDD}
N -980 -440 -800 -440 {lab=AVDD}
N -800 -440 -620 -440 {lab=AVDD}
N -620 -440 60 -440 {lab=AVDD}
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
N -1120 -440 -1120 -410 {lab=AVDD}
N -980 -440 -980 -410 {lab=AVDD}
N -800 -440 -800 -410 {lab=AVDD}
N -620 -440 -620 -410 {lab=AVDD}
N -1120 -350 -1120 -290 {lab=IBIAS}
N -1120 -290 -1120 -240 {lab=IBIAS}
N -1020 -380 -1060 -380 {lab=IBIAS}
N -1060 -380 -1060 -290 {lab=IBIAS}
N -1060 -290 -1120 -290 {lab=IBIAS}
N -980 -350 -980 -320 {lab=GD}
N -840 -380 -840 -320 {lab=PG}
N -840 -320 -800 -320 {lab=PG}
N -800 -350 -800 -320 {lab=PG}
N -800 -320 -800 -300 {lab=PG}
N -800 -300 -800 70 {lab=PG}
N -800 -300 -660 -300 {lab=PG}
N -620 -350 -620 -340 {lab=GS}
N -620 -340 -620 -330 {lab=GS}
N -620 -300 -590 -300 {lab=GS}
N -590 -300 -590 -340 {lab=GS}
N -590 -340 -620 -340 {lab=GS}
N -620 -270 -620 40 {lab=GD}
N -620 40 -620 70 {lab=GD}
N -660 100 -660 40 {lab=GD}
N -660 40 -620 40 {lab=GD}
N -760 100 -660 100 {lab=GD}
N -620 40 -540 40 {lab=GD}
N -540 40 -540 100 {lab=GD}
N -540 100 -520 100 {lab=GD}
N -480 70 -480 -310 {lab=PB}
N -480 -310 100 -310 {lab=PB}
N -800 130 -800 280 {lab=AVSS}
N -620 130 -620 280 {lab=AVSS}
N -480 130 -480 280 {lab=AVSS}
N 500 -440 500 -410 {lab=AVDD}
N 640 -440 640 -410 {lab=AVDD}
N 1300 -440 1300 -410 {lab=AVDD}
N 1720 -440 1720 -410 {lab=AVDD}
N 1880 -440 1880 -410 {lab=AVDD}
N 2120 -440 2120 -410 {lab=AVDD}
N 100 -310 180 -310 {lab=PB}
N 180 -310 220 -310 {lab=PB}
N 220 -310 320 -310 {lab=PB}
N 320 -310 460 -310 {lab=PB}
N 460 -310 600 -310 {lab=PB}
N 600 -310 1260 -310 {lab=PB}
N 180 -380 180 -310 {lab=PB}
N 320 -380 320 -310 {lab=PB}
N 460 -380 460 -310 {lab=PB}
N 600 -380 600 -310 {lab=PB}
N 1260 -380 1260 -310 {lab=PB}
N 220 -350 220 -310 {lab=PB}
N 360 -350 360 40 {lab=NB}
N 360 40 360 70 {lab=NB}
N 320 100 320 40 {lab=NB}
N 320 40 360 40 {lab=NB}
N 360 130 360 170 {lab=NBS}
N 360 230 360 280 {lab=AVSS}
N 500 -350 500 -20 {lab=CG}
N 500 -20 500 10 {lab=CG}
N 460 40 460 -20 {lab=CG}
N 460 -20 500 -20 {lab=CG}
N 500 70 500 75 {lab=CGS}
N 500 75 500 80 {lab=CGS}
N 500 110 530 110 {lab=CGS}
N 530 110 530 75 {lab=CGS}
N 530 75 500 75 {lab=CGS}
N 460 110 460 150 {lab=CGL}
N 460 150 500 150 {lab=CGL}
N 500 140 500 150 {lab=CGL}
N 500 150 500 170 {lab=CGL}
N 500 230 500 280 {lab=AVSS}
N 640 -350 640 40 {lab=NT}
N 640 40 640 70 {lab=NT}
N 600 100 600 40 {lab=NT}
N 600 40 640 40 {lab=NT}
N 640 130 640 280 {lab=AVSS}
N -800 280 -620 280 {lab=AVSS}
N -620 280 -480 280 {lab=AVSS}
N -480 280 60 280 {lab=AVSS}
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
C {devices/iopin.sym} -1120 -240 0 1 {name=p5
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
T {takes 2 x the cell's
current, 16 uA at tt} 120 -480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -380 0 0 {name=MPB1
w=10u
l=1u
ng=2
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 360 -380 0 1 {name=l2
sig_type=std_logic
lab=AVDD}
T {1 x MPD to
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
T {1 x MPD to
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
T {1/2 x MPD to
the error-amp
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
T {1/24 of a sink
at its density} 210 130 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 360 200 0 0 {name=RNB
w=1u
l=69.3u
b=0
model=rppd
body=AVSS
spiceprefix=X}
T {24 x RN1} 270 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 40 0 0 {name=MCB
w=20u
l=0.5u
ng=2
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 500 40 0 1 {name=l6
sig_type=std_logic
lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 110 0 0 {name=MFP
w=40u
l=0.4u
ng=2
model=sg13_hv_pmos
spiceprefix=X}
T {MFP: 2 fingers of
the pair at its
density, so its Vsg
tracks the pair's} 380 -170 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 500 200 0 0 {name=RCB
w=1u
l=38u
b=0
model=rppd
body=AVSS
spiceprefix=X}
T {F1 = Vsg of the pair + 0.15 V:
0.71-0.91 V, inside the pair and
sink limits at every corner} 420 300 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 100 0 0 {name=MNT
w=5u
l=1u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 640 100 0 1 {name=l7
sig_type=std_logic
lab=AVSS}
T {8 uA
reference} 720 80 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -380 0 0 {name=MPT
w=400u
l=1u
ng=40
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1300 -380 0 1 {name=l8
sig_type=std_logic
lab=AVDD}
T {40 x MPD: the pair at
the density of MGA} 1320 -340 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1180 -210 0 0 {name=RS1
w=4u
l=4.37u
b=0
model=rppd
body=AVSS
spiceprefix=X}
T {300 ohm, 1.4 x 1/gm} 1020 -205 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1420 -210 0 0 {name=RS2
w=4u
l=4.37u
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
degeneration, and the same
density as MGA} 1220 20 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -120 0 1 {name=M2
w=800u
l=0.4u
ng=40
model=sg13_hv_pmos
spiceprefix=X}
T {matches M1} 1440 -70 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1000 -250 0 0 {name=RL1
w=1.2u
l=9.9u
b=0
model=rppd
body=AVSS
spiceprefix=X}
T {2.15 kohm = 4.0 x (RS + 1/gm):
12.1 dB at tt, covers the
filter's loss; sets the output pole} 760 -300 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1600 -250 0 0 {name=RL2
w=1.2u
l=9.9u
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
T {58 uA, wide so F1 moves
40 mV at full scale} 820 -60 0 0 0.2 0.2 {layer=8}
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
w=432u
l=1u
ng=48
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 960 100 0 0 {name=l13
sig_type=std_logic
lab=NB}
C {devices/lab_pin.sym} 1000 100 0 1 {name=l14
sig_type=std_logic
lab=AVSS}
T {375 uA sink, wide
for Vdsat 0.2 V} 1070 150 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1000 200 0 0 {name=RN1
w=4u
l=11.55u
b=0
model=rppd
body=AVSS
spiceprefix=X}
T {760 ohm, 0.29 V at tt and
0.36 V hot: sink noise
near 4kT/R} 1120 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 100 0 1 {name=MN2
w=432u
l=1u
ng=48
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
l=11.55u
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
T {115 uA into both loads,
14.3 x MDA} 1730 -260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 -380 0 0 {name=MDA
w=4.2u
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
w=4.2u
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
8 uA a side} 1760 -60 0 0 0.2 0.2 {layer=8}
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
T {16 uA, 2 x MNT;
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
C {devices/lab_wire.sym} 460 -20 0 0 {name=l28
sig_type=std_logic
lab=CG}
C {devices/lab_wire.sym} 530 75 0 0 {name=l29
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
C {devices/lab_wire.sym} 500 160 0 0 {name=l43
sig_type=std_logic
lab=CGL}
T {constant-gm cell} -1180 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -820 -380 0 0 {name=MGA
w=20u
l=0.4u
ng=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} -800 -380 0 1 {name=l44
sig_type=std_logic
lab=AVDD}
T {one finger of the pair
at its density, 8 uA} -960 -500 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} -620 -380 0 0 {name=RB
w=4u
l=245u
b=0
model=rppd
body=AVSS
spiceprefix=X}
T {16 kohm, RS's width:
gm(MGA) = 1.8 / RB} -580 -420 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} -640 -300 0 0 {name=MGK
w=160u
l=0.4u
ng=8
model=sg13_hv_pmos
spiceprefix=X}
T {8 x MGA, own well
at GS like the pair} -600 -230 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} -640 100 0 0 {name=MNG
w=8u
l=4u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} -620 100 0 1 {name=l45
sig_type=std_logic
lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -780 100 0 1 {name=MNM
w=8u
l=4u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} -800 100 0 0 {name=l46
sig_type=std_logic
lab=AVSS}
T {equal currents in
both branches; L 4 um
keeps their ratio hot} -760 150 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 100 0 0 {name=MNO
w=16u
l=4u
ng=2
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} -480 100 0 1 {name=l47
sig_type=std_logic
lab=AVSS}
T {2 x MNG into MPD} -460 150 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} -1140 -380 0 0 {name=MSK
w=40u
l=0.4u
ng=2
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} -1160 -380 0 0 {name=l48
sig_type=std_logic
lab=PG}
C {devices/lab_pin.sym} -1120 -380 0 1 {name=l49
sig_type=std_logic
lab=AVDD}
T {start-up: 2 x MGA outruns the
5 uA IBIAS sink once the cell
runs, so IBIAS rises near AVDD
and turns MSU off} -1200 -180 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} -1000 -380 0 0 {name=MSU
w=1u
l=2u
ng=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} -980 -380 0 1 {name=l50
sig_type=std_logic
lab=AVDD}
C {devices/lab_pin.sym} -980 -320 0 1 {name=l51
sig_type=std_logic
lab=GD}
T {feeds GD while the
cell is off} -960 -300 0 0 0.2 0.2 {layer=8}
C {devices/lab_wire.sym} -800 -300 0 0 {name=l52
sig_type=std_logic
lab=PG}
C {devices/lab_wire.sym} -590 -340 0 0 {name=l53
sig_type=std_logic
lab=GS}
C {devices/lab_wire.sym} -540 40 0 0 {name=l54
sig_type=std_logic
lab=GD}
C {devices/lab_wire.sym} -200 -310 0 0 {name=l55
sig_type=std_logic
lab=PB}
