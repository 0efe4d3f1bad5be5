v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gilbert} 0 -120 0 0 0.6 0.6 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1
lab=INP
sim_pinnumber=1}
C {devices/iopin.sym} 0 40 0 0 {name=p2
lab=INN
sim_pinnumber=2}
C {devices/iopin.sym} 0 80 0 0 {name=p3
lab=OUTP
sim_pinnumber=3}
C {devices/iopin.sym} 0 120 0 0 {name=p4
lab=OUTN
sim_pinnumber=4}
C {devices/iopin.sym} 0 160 0 0 {name=p5
lab=VCP
sim_pinnumber=5}
C {devices/iopin.sym} 0 200 0 0 {name=p6
lab=VCN
sim_pinnumber=6}
C {devices/iopin.sym} 0 240 0 0 {name=p7
lab=VBN
sim_pinnumber=7}
C {devices/iopin.sym} 0 280 0 0 {name=p8
lab=VBPG
sim_pinnumber=8}
C {devices/iopin.sym} 0 320 0 0 {name=p9
lab=CTP
sim_pinnumber=9}
C {devices/iopin.sym} 0 360 0 0 {name=p10
lab=T1
sim_pinnumber=10}
C {devices/iopin.sym} 0 400 0 0 {name=p11
lab=T1B
sim_pinnumber=11}
C {devices/iopin.sym} 0 440 0 0 {name=p12
lab=T2
sim_pinnumber=12}
C {devices/iopin.sym} 0 480 0 0 {name=p13
lab=T2B
sim_pinnumber=13}
C {devices/iopin.sym} 0 520 0 0 {name=p14
lab=AVDD
sim_pinnumber=14}
C {devices/iopin.sym} 0 560 0 0 {name=p15
lab=AVSS
sim_pinnumber=15}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 40 0 0 {name=ML1
w=45.00u
l=1u
ng=6
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 180 70 0 0 {name=l1
sig_type=std_logic
lab=OUTP}
C {devices/lab_pin.sym} 140 40 0 0 {name=l2
sig_type=std_logic
lab=VBPG}
C {devices/lab_pin.sym} 180 10 0 1 {name=l3
sig_type=std_logic
lab=RL1}
C {devices/lab_pin.sym} 180 40 0 1 {name=l4
sig_type=std_logic
lab=AVDD}
T {base slice: returns 95 % of the DC
current} 140 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 40 0 0 {name=ML2
w=45.00u
l=1u
ng=6
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 480 70 0 0 {name=l5
sig_type=std_logic
lab=OUTN}
C {devices/lab_pin.sym} 440 40 0 0 {name=l6
sig_type=std_logic
lab=VBPG}
C {devices/lab_pin.sym} 480 10 0 1 {name=l7
sig_type=std_logic
lab=RL2}
C {devices/lab_pin.sym} 480 40 0 1 {name=l8
sig_type=std_logic
lab=AVDD}
T {base slice: matches ML1} 440 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 40 0 0 {name=ML1A
w=10.04u
l=1u
ng=6
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 780 70 0 0 {name=l9
sig_type=std_logic
lab=OUTP}
C {devices/lab_pin.sym} 740 40 0 0 {name=l10
sig_type=std_logic
lab=GPA}
C {devices/lab_pin.sym} 780 10 0 1 {name=l11
sig_type=std_logic
lab=RL1A}
C {devices/lab_pin.sym} 780 40 0 1 {name=l12
sig_type=std_logic
lab=AVDD}
T {slice x0.223: returns 95 % of the DC
current} 740 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 40 0 0 {name=ML2A
w=10.04u
l=1u
ng=6
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1080 70 0 0 {name=l13
sig_type=std_logic
lab=OUTN}
C {devices/lab_pin.sym} 1040 40 0 0 {name=l14
sig_type=std_logic
lab=GPA}
C {devices/lab_pin.sym} 1080 10 0 1 {name=l15
sig_type=std_logic
lab=RL2A}
C {devices/lab_pin.sym} 1080 40 0 1 {name=l16
sig_type=std_logic
lab=AVDD}
T {slice x0.223: matches ML1A} 1040 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 40 0 0 {name=MSPA
w=2.00u
l=0.5u
ng=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1380 70 0 0 {name=l17
sig_type=std_logic
lab=VBPG}
C {devices/lab_pin.sym} 1340 40 0 0 {name=l18
sig_type=std_logic
lab=T1B}
C {devices/lab_pin.sym} 1380 10 0 1 {name=l19
sig_type=std_logic
lab=GPA}
C {devices/lab_pin.sym} 1380 40 0 1 {name=l20
sig_type=std_logic
lab=AVDD}
T {pass switch, gate sees AVDD} 1340 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 40 0 0 {name=MQPA
w=1.00u
l=0.5u
ng=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1680 70 0 0 {name=l21
sig_type=std_logic
lab=GPA}
C {devices/lab_pin.sym} 1640 40 0 0 {name=l22
sig_type=std_logic
lab=T1}
C {devices/lab_pin.sym} 1680 10 0 1 {name=l23
sig_type=std_logic
lab=AVDD}
C {devices/lab_pin.sym} 1680 40 0 1 {name=l24
sig_type=std_logic
lab=AVDD}
T {holds the idle source off} 1640 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 200 0 0 {name=ML1B
w=22.32u
l=1u
ng=6
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 180 230 0 0 {name=l25
sig_type=std_logic
lab=OUTP}
C {devices/lab_pin.sym} 140 200 0 0 {name=l26
sig_type=std_logic
lab=GPB}
C {devices/lab_pin.sym} 180 170 0 1 {name=l27
sig_type=std_logic
lab=RL1B}
C {devices/lab_pin.sym} 180 200 0 1 {name=l28
sig_type=std_logic
lab=AVDD}
T {slice x0.496: returns 95 % of the DC
current} 140 250 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 200 0 0 {name=ML2B
w=22.32u
l=1u
ng=6
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 480 230 0 0 {name=l29
sig_type=std_logic
lab=OUTN}
C {devices/lab_pin.sym} 440 200 0 0 {name=l30
sig_type=std_logic
lab=GPB}
C {devices/lab_pin.sym} 480 170 0 1 {name=l31
sig_type=std_logic
lab=RL2B}
C {devices/lab_pin.sym} 480 200 0 1 {name=l32
sig_type=std_logic
lab=AVDD}
T {slice x0.496: matches ML1B} 440 250 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 200 0 0 {name=MSPB
w=2.00u
l=0.5u
ng=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 780 230 0 0 {name=l33
sig_type=std_logic
lab=VBPG}
C {devices/lab_pin.sym} 740 200 0 0 {name=l34
sig_type=std_logic
lab=T2B}
C {devices/lab_pin.sym} 780 170 0 1 {name=l35
sig_type=std_logic
lab=GPB}
C {devices/lab_pin.sym} 780 200 0 1 {name=l36
sig_type=std_logic
lab=AVDD}
T {pass switch, gate sees AVDD} 740 250 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 200 0 0 {name=MQPB
w=1.00u
l=0.5u
ng=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1080 230 0 0 {name=l37
sig_type=std_logic
lab=GPB}
C {devices/lab_pin.sym} 1040 200 0 0 {name=l38
sig_type=std_logic
lab=T2}
C {devices/lab_pin.sym} 1080 170 0 1 {name=l39
sig_type=std_logic
lab=AVDD}
C {devices/lab_pin.sym} 1080 200 0 1 {name=l40
sig_type=std_logic
lab=AVDD}
T {holds the idle source off} 1040 250 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 200 0 0 {name=ML1C
w=4.95u
l=1u
ng=6
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1380 230 0 0 {name=l41
sig_type=std_logic
lab=OUTP}
C {devices/lab_pin.sym} 1340 200 0 0 {name=l42
sig_type=std_logic
lab=GPC}
C {devices/lab_pin.sym} 1380 170 0 1 {name=l43
sig_type=std_logic
lab=RL1C}
C {devices/lab_pin.sym} 1380 200 0 1 {name=l44
sig_type=std_logic
lab=AVDD}
T {slice x0.11: returns 95 % of the DC
current} 1340 250 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 200 0 0 {name=ML2C
w=4.95u
l=1u
ng=6
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1680 230 0 0 {name=l45
sig_type=std_logic
lab=OUTN}
C {devices/lab_pin.sym} 1640 200 0 0 {name=l46
sig_type=std_logic
lab=GPC}
C {devices/lab_pin.sym} 1680 170 0 1 {name=l47
sig_type=std_logic
lab=RL2C}
C {devices/lab_pin.sym} 1680 200 0 1 {name=l48
sig_type=std_logic
lab=AVDD}
T {slice x0.11: matches ML1C} 1640 250 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 360 0 0 {name=MSPC1
w=2.00u
l=0.5u
ng=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 180 390 0 0 {name=l49
sig_type=std_logic
lab=VBPG}
C {devices/lab_pin.sym} 140 360 0 0 {name=l50
sig_type=std_logic
lab=T1B}
C {devices/lab_pin.sym} 180 330 0 1 {name=l51
sig_type=std_logic
lab=XPC}
C {devices/lab_pin.sym} 180 360 0 1 {name=l52
sig_type=std_logic
lab=AVDD}
T {cross term, first series switch} 140 410 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 360 0 0 {name=MSPC2
w=2.00u
l=0.5u
ng=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 480 390 0 0 {name=l53
sig_type=std_logic
lab=XPC}
C {devices/lab_pin.sym} 440 360 0 0 {name=l54
sig_type=std_logic
lab=T2B}
C {devices/lab_pin.sym} 480 330 0 1 {name=l55
sig_type=std_logic
lab=GPC}
C {devices/lab_pin.sym} 480 360 0 1 {name=l56
sig_type=std_logic
lab=AVDD}
T {cross term, second series switch} 440 410 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 360 0 0 {name=MQPC1
w=1.00u
l=0.5u
ng=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 780 390 0 0 {name=l57
sig_type=std_logic
lab=GPC}
C {devices/lab_pin.sym} 740 360 0 0 {name=l58
sig_type=std_logic
lab=T1}
C {devices/lab_pin.sym} 780 330 0 1 {name=l59
sig_type=std_logic
lab=AVDD}
C {devices/lab_pin.sym} 780 360 0 1 {name=l60
sig_type=std_logic
lab=AVDD}
T {holds the idle source off} 740 410 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 360 0 0 {name=MQPC2
w=1.00u
l=0.5u
ng=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1080 390 0 0 {name=l61
sig_type=std_logic
lab=GPC}
C {devices/lab_pin.sym} 1040 360 0 0 {name=l62
sig_type=std_logic
lab=T2}
C {devices/lab_pin.sym} 1080 330 0 1 {name=l63
sig_type=std_logic
lab=AVDD}
C {devices/lab_pin.sym} 1080 360 0 1 {name=l64
sig_type=std_logic
lab=AVDD}
T {holds the idle source off} 1040 410 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 360 0 0 {name=MC1
w=1.20u
l=1u
ng=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1380 390 0 0 {name=l65
sig_type=std_logic
lab=OUTP}
C {devices/lab_pin.sym} 1340 360 0 0 {name=l66
sig_type=std_logic
lab=CTP}
C {devices/lab_pin.sym} 1380 330 0 1 {name=l67
sig_type=std_logic
lab=AVDD}
C {devices/lab_pin.sym} 1380 360 0 1 {name=l68
sig_type=std_logic
lab=AVDD}
T {CMFB share, 4 uA, tops the fixed loads
up to the tail current} 1340 410 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 360 0 0 {name=MC2
w=1.20u
l=1u
ng=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1680 390 0 0 {name=l69
sig_type=std_logic
lab=OUTN}
C {devices/lab_pin.sym} 1640 360 0 0 {name=l70
sig_type=std_logic
lab=CTP}
C {devices/lab_pin.sym} 1680 330 0 1 {name=l71
sig_type=std_logic
lab=AVDD}
C {devices/lab_pin.sym} 1680 360 0 1 {name=l72
sig_type=std_logic
lab=AVDD}
T {matches MC1} 1640 410 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 520 0 0 {name=MI1
w=70.00u
l=0.5u
ng=8
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 180 490 0 1 {name=l73
sig_type=std_logic
lab=DA}
C {devices/lab_pin.sym} 140 520 0 0 {name=l74
sig_type=std_logic
lab=INP}
C {devices/lab_pin.sym} 180 550 0 0 {name=l75
sig_type=std_logic
lab=ST}
C {devices/lab_pin.sym} 180 520 0 1 {name=l76
sig_type=std_logic
lab=AVSS}
T {base slice: input Vov 0.15 V, gm 1.2 mS
at 90 uA} 140 570 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 520 0 0 {name=MI2
w=70.00u
l=0.5u
ng=8
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 480 490 0 1 {name=l77
sig_type=std_logic
lab=DB}
C {devices/lab_pin.sym} 440 520 0 0 {name=l78
sig_type=std_logic
lab=INN}
C {devices/lab_pin.sym} 480 550 0 0 {name=l79
sig_type=std_logic
lab=ST}
C {devices/lab_pin.sym} 480 520 0 1 {name=l80
sig_type=std_logic
lab=AVSS}
T {base slice: matches MI1} 440 570 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 520 0 0 {name=MS1
w=69.00u
l=1.5u
ng=6
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 780 490 0 1 {name=l81
sig_type=std_logic
lab=OUTN}
C {devices/lab_pin.sym} 740 520 0 0 {name=l82
sig_type=std_logic
lab=VCP}
C {devices/lab_pin.sym} 780 550 0 0 {name=l83
sig_type=std_logic
lab=DA}
C {devices/lab_pin.sym} 780 520 0 1 {name=l84
sig_type=std_logic
lab=AVSS}
T {base slice: steering Vov 0.22 V at full
steer, long for output resistance at 0
dB boost} 740 570 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 520 0 0 {name=MS2
w=69.00u
l=1.5u
ng=6
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1080 490 0 1 {name=l85
sig_type=std_logic
lab=OUTP}
C {devices/lab_pin.sym} 1040 520 0 0 {name=l86
sig_type=std_logic
lab=VCN}
C {devices/lab_pin.sym} 1080 550 0 0 {name=l87
sig_type=std_logic
lab=DA}
C {devices/lab_pin.sym} 1080 520 0 1 {name=l88
sig_type=std_logic
lab=AVSS}
T {base slice: steering quad} 1040 570 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 520 0 0 {name=MS3
w=69.00u
l=1.5u
ng=6
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1380 490 0 1 {name=l89
sig_type=std_logic
lab=OUTN}
C {devices/lab_pin.sym} 1340 520 0 0 {name=l90
sig_type=std_logic
lab=VCN}
C {devices/lab_pin.sym} 1380 550 0 0 {name=l91
sig_type=std_logic
lab=DB}
C {devices/lab_pin.sym} 1380 520 0 1 {name=l92
sig_type=std_logic
lab=AVSS}
T {base slice: steering quad} 1340 570 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 520 0 0 {name=MS4
w=69.00u
l=1.5u
ng=6
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1680 490 0 1 {name=l93
sig_type=std_logic
lab=OUTP}
C {devices/lab_pin.sym} 1640 520 0 0 {name=l94
sig_type=std_logic
lab=VCP}
C {devices/lab_pin.sym} 1680 550 0 0 {name=l95
sig_type=std_logic
lab=DB}
C {devices/lab_pin.sym} 1680 520 0 1 {name=l96
sig_type=std_logic
lab=AVSS}
T {base slice: steering quad} 1640 570 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 680 0 0 {name=MT
w=150.00u
l=1u
ng=16
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 180 650 0 1 {name=l97
sig_type=std_logic
lab=ST}
C {devices/lab_pin.sym} 140 680 0 0 {name=l98
sig_type=std_logic
lab=VBN}
C {devices/lab_pin.sym} 180 710 0 0 {name=l99
sig_type=std_logic
lab=AVSS}
C {devices/lab_pin.sym} 180 680 0 1 {name=l100
sig_type=std_logic
lab=AVSS}
T {base slice: 180 uA tail, Vdsat near 0.15
V} 140 730 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 680 0 0 {name=MI1A
w=15.61u
l=0.5u
ng=8
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 480 650 0 1 {name=l101
sig_type=std_logic
lab=DAA}
C {devices/lab_pin.sym} 440 680 0 0 {name=l102
sig_type=std_logic
lab=INP}
C {devices/lab_pin.sym} 480 710 0 0 {name=l103
sig_type=std_logic
lab=STA}
C {devices/lab_pin.sym} 480 680 0 1 {name=l104
sig_type=std_logic
lab=AVSS}
T {slice x0.223: input Vov 0.15 V, gm 1.2
mS at 90 uA} 440 730 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 680 0 0 {name=MI2A
w=15.61u
l=0.5u
ng=8
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 780 650 0 1 {name=l105
sig_type=std_logic
lab=DBA}
C {devices/lab_pin.sym} 740 680 0 0 {name=l106
sig_type=std_logic
lab=INN}
C {devices/lab_pin.sym} 780 710 0 0 {name=l107
sig_type=std_logic
lab=STA}
C {devices/lab_pin.sym} 780 680 0 1 {name=l108
sig_type=std_logic
lab=AVSS}
T {slice x0.223: matches MI1A} 740 730 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 680 0 0 {name=MS1A
w=15.39u
l=1.5u
ng=6
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1080 650 0 1 {name=l109
sig_type=std_logic
lab=OUTN}
C {devices/lab_pin.sym} 1040 680 0 0 {name=l110
sig_type=std_logic
lab=VCP}
C {devices/lab_pin.sym} 1080 710 0 0 {name=l111
sig_type=std_logic
lab=DAA}
C {devices/lab_pin.sym} 1080 680 0 1 {name=l112
sig_type=std_logic
lab=AVSS}
T {slice x0.223: steering Vov 0.22 V at
full steer, long for output resistance
at 0 dB boost} 1040 730 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 680 0 0 {name=MS2A
w=15.39u
l=1.5u
ng=6
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1380 650 0 1 {name=l113
sig_type=std_logic
lab=OUTP}
C {devices/lab_pin.sym} 1340 680 0 0 {name=l114
sig_type=std_logic
lab=VCN}
C {devices/lab_pin.sym} 1380 710 0 0 {name=l115
sig_type=std_logic
lab=DAA}
C {devices/lab_pin.sym} 1380 680 0 1 {name=l116
sig_type=std_logic
lab=AVSS}
T {slice x0.223: steering quad} 1340 730 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 680 0 0 {name=MS3A
w=15.39u
l=1.5u
ng=6
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1680 650 0 1 {name=l117
sig_type=std_logic
lab=OUTN}
C {devices/lab_pin.sym} 1640 680 0 0 {name=l118
sig_type=std_logic
lab=VCN}
C {devices/lab_pin.sym} 1680 710 0 0 {name=l119
sig_type=std_logic
lab=DBA}
C {devices/lab_pin.sym} 1680 680 0 1 {name=l120
sig_type=std_logic
lab=AVSS}
T {slice x0.223: steering quad} 1640 730 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 840 0 0 {name=MS4A
w=15.39u
l=1.5u
ng=6
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 180 810 0 1 {name=l121
sig_type=std_logic
lab=OUTP}
C {devices/lab_pin.sym} 140 840 0 0 {name=l122
sig_type=std_logic
lab=VCP}
C {devices/lab_pin.sym} 180 870 0 0 {name=l123
sig_type=std_logic
lab=DBA}
C {devices/lab_pin.sym} 180 840 0 1 {name=l124
sig_type=std_logic
lab=AVSS}
T {slice x0.223: steering quad} 140 890 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 840 0 0 {name=MTA
w=33.45u
l=1u
ng=16
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 480 810 0 1 {name=l125
sig_type=std_logic
lab=STA}
C {devices/lab_pin.sym} 440 840 0 0 {name=l126
sig_type=std_logic
lab=GNA}
C {devices/lab_pin.sym} 480 870 0 0 {name=l127
sig_type=std_logic
lab=AVSS}
C {devices/lab_pin.sym} 480 840 0 1 {name=l128
sig_type=std_logic
lab=AVSS}
T {slice x0.223: 180 uA tail, Vdsat near
0.15 V} 440 890 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 840 0 0 {name=MSNA
w=1.00u
l=0.6u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 780 810 0 1 {name=l129
sig_type=std_logic
lab=VBN}
C {devices/lab_pin.sym} 740 840 0 0 {name=l130
sig_type=std_logic
lab=T1}
C {devices/lab_pin.sym} 780 870 0 0 {name=l131
sig_type=std_logic
lab=GNA}
C {devices/lab_pin.sym} 780 840 0 1 {name=l132
sig_type=std_logic
lab=AVSS}
T {pass switch, gate sees AVDD} 740 890 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 840 0 0 {name=MQNA
w=1.00u
l=0.6u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1080 810 0 1 {name=l133
sig_type=std_logic
lab=GNA}
C {devices/lab_pin.sym} 1040 840 0 0 {name=l134
sig_type=std_logic
lab=T1B}
C {devices/lab_pin.sym} 1080 870 0 0 {name=l135
sig_type=std_logic
lab=AVSS}
C {devices/lab_pin.sym} 1080 840 0 1 {name=l136
sig_type=std_logic
lab=AVSS}
T {holds the idle tail off} 1040 890 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 840 0 0 {name=MI1B
w=34.72u
l=0.5u
ng=8
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1380 810 0 1 {name=l137
sig_type=std_logic
lab=DAB}
C {devices/lab_pin.sym} 1340 840 0 0 {name=l138
sig_type=std_logic
lab=INP}
C {devices/lab_pin.sym} 1380 870 0 0 {name=l139
sig_type=std_logic
lab=STB}
C {devices/lab_pin.sym} 1380 840 0 1 {name=l140
sig_type=std_logic
lab=AVSS}
T {slice x0.496: input Vov 0.15 V, gm 1.2
mS at 90 uA} 1340 890 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 840 0 0 {name=MI2B
w=34.72u
l=0.5u
ng=8
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1680 810 0 1 {name=l141
sig_type=std_logic
lab=DBB}
C {devices/lab_pin.sym} 1640 840 0 0 {name=l142
sig_type=std_logic
lab=INN}
C {devices/lab_pin.sym} 1680 870 0 0 {name=l143
sig_type=std_logic
lab=STB}
C {devices/lab_pin.sym} 1680 840 0 1 {name=l144
sig_type=std_logic
lab=AVSS}
T {slice x0.496: matches MI1B} 1640 890 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 1000 0 0 {name=MS1B
w=34.22u
l=1.5u
ng=6
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 180 970 0 1 {name=l145
sig_type=std_logic
lab=OUTN}
C {devices/lab_pin.sym} 140 1000 0 0 {name=l146
sig_type=std_logic
lab=VCP}
C {devices/lab_pin.sym} 180 1030 0 0 {name=l147
sig_type=std_logic
lab=DAB}
C {devices/lab_pin.sym} 180 1000 0 1 {name=l148
sig_type=std_logic
lab=AVSS}
T {slice x0.496: steering Vov 0.22 V at
full steer, long for output resistance
at 0 dB boost} 140 1050 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 1000 0 0 {name=MS2B
w=34.22u
l=1.5u
ng=6
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 480 970 0 1 {name=l149
sig_type=std_logic
lab=OUTP}
C {devices/lab_pin.sym} 440 1000 0 0 {name=l150
sig_type=std_logic
lab=VCN}
C {devices/lab_pin.sym} 480 1030 0 0 {name=l151
sig_type=std_logic
lab=DAB}
C {devices/lab_pin.sym} 480 1000 0 1 {name=l152
sig_type=std_logic
lab=AVSS}
T {slice x0.496: steering quad} 440 1050 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 1000 0 0 {name=MS3B
w=34.22u
l=1.5u
ng=6
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 780 970 0 1 {name=l153
sig_type=std_logic
lab=OUTN}
C {devices/lab_pin.sym} 740 1000 0 0 {name=l154
sig_type=std_logic
lab=VCN}
C {devices/lab_pin.sym} 780 1030 0 0 {name=l155
sig_type=std_logic
lab=DBB}
C {devices/lab_pin.sym} 780 1000 0 1 {name=l156
sig_type=std_logic
lab=AVSS}
T {slice x0.496: steering quad} 740 1050 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 1000 0 0 {name=MS4B
w=34.22u
l=1.5u
ng=6
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1080 970 0 1 {name=l157
sig_type=std_logic
lab=OUTP}
C {devices/lab_pin.sym} 1040 1000 0 0 {name=l158
sig_type=std_logic
lab=VCP}
C {devices/lab_pin.sym} 1080 1030 0 0 {name=l159
sig_type=std_logic
lab=DBB}
C {devices/lab_pin.sym} 1080 1000 0 1 {name=l160
sig_type=std_logic
lab=AVSS}
T {slice x0.496: steering quad} 1040 1050 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 1000 0 0 {name=MTB
w=74.40u
l=1u
ng=16
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1380 970 0 1 {name=l161
sig_type=std_logic
lab=STB}
C {devices/lab_pin.sym} 1340 1000 0 0 {name=l162
sig_type=std_logic
lab=GNB}
C {devices/lab_pin.sym} 1380 1030 0 0 {name=l163
sig_type=std_logic
lab=AVSS}
C {devices/lab_pin.sym} 1380 1000 0 1 {name=l164
sig_type=std_logic
lab=AVSS}
T {slice x0.496: 180 uA tail, Vdsat near
0.15 V} 1340 1050 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 1000 0 0 {name=MSNB
w=1.00u
l=0.6u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1680 970 0 1 {name=l165
sig_type=std_logic
lab=VBN}
C {devices/lab_pin.sym} 1640 1000 0 0 {name=l166
sig_type=std_logic
lab=T2}
C {devices/lab_pin.sym} 1680 1030 0 0 {name=l167
sig_type=std_logic
lab=GNB}
C {devices/lab_pin.sym} 1680 1000 0 1 {name=l168
sig_type=std_logic
lab=AVSS}
T {pass switch, gate sees AVDD} 1640 1050 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 1160 0 0 {name=MQNB
w=1.00u
l=0.6u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 180 1130 0 1 {name=l169
sig_type=std_logic
lab=GNB}
C {devices/lab_pin.sym} 140 1160 0 0 {name=l170
sig_type=std_logic
lab=T2B}
C {devices/lab_pin.sym} 180 1190 0 0 {name=l171
sig_type=std_logic
lab=AVSS}
C {devices/lab_pin.sym} 180 1160 0 1 {name=l172
sig_type=std_logic
lab=AVSS}
T {holds the idle tail off} 140 1210 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 1160 0 0 {name=MI1C
w=7.70u
l=0.5u
ng=8
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 480 1130 0 1 {name=l173
sig_type=std_logic
lab=DAC}
C {devices/lab_pin.sym} 440 1160 0 0 {name=l174
sig_type=std_logic
lab=INP}
C {devices/lab_pin.sym} 480 1190 0 0 {name=l175
sig_type=std_logic
lab=STC}
C {devices/lab_pin.sym} 480 1160 0 1 {name=l176
sig_type=std_logic
lab=AVSS}
T {slice x0.11: input Vov 0.15 V, gm 1.2 mS
at 90 uA} 440 1210 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 1160 0 0 {name=MI2C
w=7.70u
l=0.5u
ng=8
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 780 1130 0 1 {name=l177
sig_type=std_logic
lab=DBC}
C {devices/lab_pin.sym} 740 1160 0 0 {name=l178
sig_type=std_logic
lab=INN}
C {devices/lab_pin.sym} 780 1190 0 0 {name=l179
sig_type=std_logic
lab=STC}
C {devices/lab_pin.sym} 780 1160 0 1 {name=l180
sig_type=std_logic
lab=AVSS}
T {slice x0.11: matches MI1C} 740 1210 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 1160 0 0 {name=MS1C
w=7.59u
l=1.5u
ng=6
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1080 1130 0 1 {name=l181
sig_type=std_logic
lab=OUTN}
C {devices/lab_pin.sym} 1040 1160 0 0 {name=l182
sig_type=std_logic
lab=VCP}
C {devices/lab_pin.sym} 1080 1190 0 0 {name=l183
sig_type=std_logic
lab=DAC}
C {devices/lab_pin.sym} 1080 1160 0 1 {name=l184
sig_type=std_logic
lab=AVSS}
T {slice x0.11: steering Vov 0.22 V at full
steer, long for output resistance at 0
dB boost} 1040 1210 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 1160 0 0 {name=MS2C
w=7.59u
l=1.5u
ng=6
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1380 1130 0 1 {name=l185
sig_type=std_logic
lab=OUTP}
C {devices/lab_pin.sym} 1340 1160 0 0 {name=l186
sig_type=std_logic
lab=VCN}
C {devices/lab_pin.sym} 1380 1190 0 0 {name=l187
sig_type=std_logic
lab=DAC}
C {devices/lab_pin.sym} 1380 1160 0 1 {name=l188
sig_type=std_logic
lab=AVSS}
T {slice x0.11: steering quad} 1340 1210 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 1160 0 0 {name=MS3C
w=7.59u
l=1.5u
ng=6
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1680 1130 0 1 {name=l189
sig_type=std_logic
lab=OUTN}
C {devices/lab_pin.sym} 1640 1160 0 0 {name=l190
sig_type=std_logic
lab=VCN}
C {devices/lab_pin.sym} 1680 1190 0 0 {name=l191
sig_type=std_logic
lab=DBC}
C {devices/lab_pin.sym} 1680 1160 0 1 {name=l192
sig_type=std_logic
lab=AVSS}
T {slice x0.11: steering quad} 1640 1210 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 1320 0 0 {name=MS4C
w=7.59u
l=1.5u
ng=6
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 180 1290 0 1 {name=l193
sig_type=std_logic
lab=OUTP}
C {devices/lab_pin.sym} 140 1320 0 0 {name=l194
sig_type=std_logic
lab=VCP}
C {devices/lab_pin.sym} 180 1350 0 0 {name=l195
sig_type=std_logic
lab=DBC}
C {devices/lab_pin.sym} 180 1320 0 1 {name=l196
sig_type=std_logic
lab=AVSS}
T {slice x0.11: steering quad} 140 1370 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 1320 0 0 {name=MTC
w=16.50u
l=1u
ng=16
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 480 1290 0 1 {name=l197
sig_type=std_logic
lab=STC}
C {devices/lab_pin.sym} 440 1320 0 0 {name=l198
sig_type=std_logic
lab=GNC}
C {devices/lab_pin.sym} 480 1350 0 0 {name=l199
sig_type=std_logic
lab=AVSS}
C {devices/lab_pin.sym} 480 1320 0 1 {name=l200
sig_type=std_logic
lab=AVSS}
T {slice x0.11: 180 uA tail, Vdsat near
0.15 V} 440 1370 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 1320 0 0 {name=MSNC1
w=1.00u
l=0.6u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 780 1290 0 1 {name=l201
sig_type=std_logic
lab=VBN}
C {devices/lab_pin.sym} 740 1320 0 0 {name=l202
sig_type=std_logic
lab=T1}
C {devices/lab_pin.sym} 780 1350 0 0 {name=l203
sig_type=std_logic
lab=XNC}
C {devices/lab_pin.sym} 780 1320 0 1 {name=l204
sig_type=std_logic
lab=AVSS}
T {cross term, first series switch} 740 1370 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 1320 0 0 {name=MSNC2
w=1.00u
l=0.6u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1080 1290 0 1 {name=l205
sig_type=std_logic
lab=XNC}
C {devices/lab_pin.sym} 1040 1320 0 0 {name=l206
sig_type=std_logic
lab=T2}
C {devices/lab_pin.sym} 1080 1350 0 0 {name=l207
sig_type=std_logic
lab=GNC}
C {devices/lab_pin.sym} 1080 1320 0 1 {name=l208
sig_type=std_logic
lab=AVSS}
T {cross term, second series switch} 1040 1370 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 1320 0 0 {name=MQNC1
w=1.00u
l=0.6u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1380 1290 0 1 {name=l209
sig_type=std_logic
lab=GNC}
C {devices/lab_pin.sym} 1340 1320 0 0 {name=l210
sig_type=std_logic
lab=T1B}
C {devices/lab_pin.sym} 1380 1350 0 0 {name=l211
sig_type=std_logic
lab=AVSS}
C {devices/lab_pin.sym} 1380 1320 0 1 {name=l212
sig_type=std_logic
lab=AVSS}
T {holds the idle tail off} 1340 1370 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 1320 0 0 {name=MQNC2
w=1.00u
l=0.6u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1680 1290 0 1 {name=l213
sig_type=std_logic
lab=GNC}
C {devices/lab_pin.sym} 1640 1320 0 0 {name=l214
sig_type=std_logic
lab=T2B}
C {devices/lab_pin.sym} 1680 1350 0 0 {name=l215
sig_type=std_logic
lab=AVSS}
C {devices/lab_pin.sym} 1680 1320 0 1 {name=l216
sig_type=std_logic
lab=AVSS}
T {holds the idle tail off} 1640 1370 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 160 1480 0 0 {name=RD1
w=2u
l=52.8u
b=0
model=rppd
body=AVSS
spiceprefix=X}
C {devices/lab_pin.sym} 160 1450 0 0 {name=l217
sig_type=std_logic
lab=AVDD}
C {devices/lab_pin.sym} 160 1510 0 0 {name=l218
sig_type=std_logic
lab=RL1}
T {base slice: 7.0 kohm degeneration, 0.6
V, cuts load noise} 140 1530 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 900 1480 0 0 {name=RD2
w=2u
l=52.8u
b=0
model=rppd
body=AVSS
spiceprefix=X}
C {devices/lab_pin.sym} 900 1450 0 0 {name=l219
sig_type=std_logic
lab=AVDD}
C {devices/lab_pin.sym} 900 1510 0 0 {name=l220
sig_type=std_logic
lab=RL2}
T {base slice: matches RD1} 880 1530 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1640 1480 0 0 {name=RD1A
w=2u
l=236.6u
b=0
model=rppd
body=AVSS
spiceprefix=X}
C {devices/lab_pin.sym} 1640 1450 0 0 {name=l221
sig_type=std_logic
lab=AVDD}
C {devices/lab_pin.sym} 1640 1510 0 0 {name=l222
sig_type=std_logic
lab=RL1A}
T {slice x0.223: 31.4 kohm degeneration,
0.6 V, cuts load noise} 1620 1530 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 2380 1480 0 0 {name=RD2A
w=2u
l=236.6u
b=0
model=rppd
body=AVSS
spiceprefix=X}
C {devices/lab_pin.sym} 2380 1450 0 0 {name=l223
sig_type=std_logic
lab=AVDD}
C {devices/lab_pin.sym} 2380 1510 0 0 {name=l224
sig_type=std_logic
lab=RL2A}
T {slice x0.223: matches RD1A} 2360 1530 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 3120 1480 0 0 {name=RD1B
w=2u
l=106.4u
b=0
model=rppd
body=AVSS
spiceprefix=X}
C {devices/lab_pin.sym} 3120 1450 0 0 {name=l225
sig_type=std_logic
lab=AVDD}
C {devices/lab_pin.sym} 3120 1510 0 0 {name=l226
sig_type=std_logic
lab=RL1B}
T {slice x0.496: 14.1 kohm degeneration,
0.6 V, cuts load noise} 3100 1530 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 3860 1480 0 0 {name=RD2B
w=2u
l=106.4u
b=0
model=rppd
body=AVSS
spiceprefix=X}
C {devices/lab_pin.sym} 3860 1450 0 0 {name=l227
sig_type=std_logic
lab=AVDD}
C {devices/lab_pin.sym} 3860 1510 0 0 {name=l228
sig_type=std_logic
lab=RL2B}
T {slice x0.496: matches RD1B} 3840 1530 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 160 1640 0 0 {name=RD1C
w=2u
l=479.7u
b=0
model=rppd
body=AVSS
spiceprefix=X}
C {devices/lab_pin.sym} 160 1610 0 0 {name=l229
sig_type=std_logic
lab=AVDD}
C {devices/lab_pin.sym} 160 1670 0 0 {name=l230
sig_type=std_logic
lab=RL1C}
T {slice x0.11: 63.6 kohm degeneration, 0.6
V, cuts load noise} 140 1690 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 900 1640 0 0 {name=RD2C
w=2u
l=479.7u
b=0
model=rppd
body=AVSS
spiceprefix=X}
C {devices/lab_pin.sym} 900 1610 0 0 {name=l231
sig_type=std_logic
lab=AVDD}
C {devices/lab_pin.sym} 900 1670 0 0 {name=l232
sig_type=std_logic
lab=RL2C}
T {slice x0.11: matches RD1C} 880 1690 0 0 0.2 0.2 {layer=8}
