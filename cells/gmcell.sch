v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gmcell} 0 -120 0 0 0.6 0.6 {}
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
lab=VBP
sim_pinnumber=5}
C {devices/iopin.sym} 0 200 0 0 {name=p6
lab=CTN
sim_pinnumber=6}
C {devices/iopin.sym} 0 240 0 0 {name=p7
lab=T1
sim_pinnumber=7}
C {devices/iopin.sym} 0 280 0 0 {name=p8
lab=T1B
sim_pinnumber=8}
C {devices/iopin.sym} 0 320 0 0 {name=p9
lab=T2
sim_pinnumber=9}
C {devices/iopin.sym} 0 360 0 0 {name=p10
lab=T2B
sim_pinnumber=10}
C {devices/iopin.sym} 0 400 0 0 {name=p11
lab=AVDD
sim_pinnumber=11}
C {devices/iopin.sym} 0 440 0 0 {name=p12
lab=AVSS
sim_pinnumber=12}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 40 0 0 {name=MP1
w=25.00u
l=1u
ng=4
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 180 70 0 0 {name=l1
sig_type=std_logic
lab=OUTN}
C {devices/lab_pin.sym} 140 40 0 0 {name=l2
sig_type=std_logic
lab=INP}
C {devices/lab_pin.sym} 180 10 0 1 {name=l3
sig_type=std_logic
lab=SP}
C {devices/lab_pin.sym} 180 40 0 1 {name=l4
sig_type=std_logic
lab=AVDD}
T {base slice: gmp equal to gmn, Vov near
0.3 V} 140 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 40 0 0 {name=MP2
w=25.00u
l=1u
ng=4
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 480 70 0 0 {name=l5
sig_type=std_logic
lab=OUTP}
C {devices/lab_pin.sym} 440 40 0 0 {name=l6
sig_type=std_logic
lab=INN}
C {devices/lab_pin.sym} 480 10 0 1 {name=l7
sig_type=std_logic
lab=SP}
C {devices/lab_pin.sym} 480 40 0 1 {name=l8
sig_type=std_logic
lab=AVDD}
T {base slice: matches MP1} 440 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 40 0 0 {name=MPT
w=70.00u
l=1u
ng=8
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 780 70 0 0 {name=l9
sig_type=std_logic
lab=SP}
C {devices/lab_pin.sym} 740 40 0 0 {name=l10
sig_type=std_logic
lab=VBP}
C {devices/lab_pin.sym} 780 10 0 1 {name=l11
sig_type=std_logic
lab=AVDD}
C {devices/lab_pin.sym} 780 40 0 1 {name=l12
sig_type=std_logic
lab=AVDD}
T {base slice: 53 uA tail from the trimmed
mirror} 740 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 40 0 0 {name=MP1A
w=5.58u
l=1u
ng=4
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1080 70 0 0 {name=l13
sig_type=std_logic
lab=OUTN}
C {devices/lab_pin.sym} 1040 40 0 0 {name=l14
sig_type=std_logic
lab=INP}
C {devices/lab_pin.sym} 1080 10 0 1 {name=l15
sig_type=std_logic
lab=SPA}
C {devices/lab_pin.sym} 1080 40 0 1 {name=l16
sig_type=std_logic
lab=AVDD}
T {slice x0.223: gmp equal to gmn, Vov near
0.3 V} 1040 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 40 0 0 {name=MP2A
w=5.58u
l=1u
ng=4
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1380 70 0 0 {name=l17
sig_type=std_logic
lab=OUTP}
C {devices/lab_pin.sym} 1340 40 0 0 {name=l18
sig_type=std_logic
lab=INN}
C {devices/lab_pin.sym} 1380 10 0 1 {name=l19
sig_type=std_logic
lab=SPA}
C {devices/lab_pin.sym} 1380 40 0 1 {name=l20
sig_type=std_logic
lab=AVDD}
T {slice x0.223: matches MP1A} 1340 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 40 0 0 {name=MPTA
w=15.61u
l=1u
ng=8
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1680 70 0 0 {name=l21
sig_type=std_logic
lab=SPA}
C {devices/lab_pin.sym} 1640 40 0 0 {name=l22
sig_type=std_logic
lab=GPA}
C {devices/lab_pin.sym} 1680 10 0 1 {name=l23
sig_type=std_logic
lab=AVDD}
C {devices/lab_pin.sym} 1680 40 0 1 {name=l24
sig_type=std_logic
lab=AVDD}
T {slice x0.223: 53 uA tail from the
trimmed mirror} 1640 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 200 0 0 {name=MSPA
w=2.00u
l=0.5u
ng=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 180 230 0 0 {name=l25
sig_type=std_logic
lab=VBP}
C {devices/lab_pin.sym} 140 200 0 0 {name=l26
sig_type=std_logic
lab=T1B}
C {devices/lab_pin.sym} 180 170 0 1 {name=l27
sig_type=std_logic
lab=GPA}
C {devices/lab_pin.sym} 180 200 0 1 {name=l28
sig_type=std_logic
lab=AVDD}
T {pass switch, gate sees AVDD} 140 250 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 200 0 0 {name=MQPA
w=1.00u
l=0.5u
ng=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 480 230 0 0 {name=l29
sig_type=std_logic
lab=GPA}
C {devices/lab_pin.sym} 440 200 0 0 {name=l30
sig_type=std_logic
lab=T1}
C {devices/lab_pin.sym} 480 170 0 1 {name=l31
sig_type=std_logic
lab=AVDD}
C {devices/lab_pin.sym} 480 200 0 1 {name=l32
sig_type=std_logic
lab=AVDD}
T {holds the idle source off} 440 250 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 200 0 0 {name=MP1B
w=12.40u
l=1u
ng=4
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 780 230 0 0 {name=l33
sig_type=std_logic
lab=OUTN}
C {devices/lab_pin.sym} 740 200 0 0 {name=l34
sig_type=std_logic
lab=INP}
C {devices/lab_pin.sym} 780 170 0 1 {name=l35
sig_type=std_logic
lab=SPB}
C {devices/lab_pin.sym} 780 200 0 1 {name=l36
sig_type=std_logic
lab=AVDD}
T {slice x0.496: gmp equal to gmn, Vov near
0.3 V} 740 250 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 200 0 0 {name=MP2B
w=12.40u
l=1u
ng=4
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1080 230 0 0 {name=l37
sig_type=std_logic
lab=OUTP}
C {devices/lab_pin.sym} 1040 200 0 0 {name=l38
sig_type=std_logic
lab=INN}
C {devices/lab_pin.sym} 1080 170 0 1 {name=l39
sig_type=std_logic
lab=SPB}
C {devices/lab_pin.sym} 1080 200 0 1 {name=l40
sig_type=std_logic
lab=AVDD}
T {slice x0.496: matches MP1B} 1040 250 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 200 0 0 {name=MPTB
w=34.72u
l=1u
ng=8
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1380 230 0 0 {name=l41
sig_type=std_logic
lab=SPB}
C {devices/lab_pin.sym} 1340 200 0 0 {name=l42
sig_type=std_logic
lab=GPB}
C {devices/lab_pin.sym} 1380 170 0 1 {name=l43
sig_type=std_logic
lab=AVDD}
C {devices/lab_pin.sym} 1380 200 0 1 {name=l44
sig_type=std_logic
lab=AVDD}
T {slice x0.496: 53 uA tail from the
trimmed mirror} 1340 250 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 200 0 0 {name=MSPB
w=2.00u
l=0.5u
ng=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1680 230 0 0 {name=l45
sig_type=std_logic
lab=VBP}
C {devices/lab_pin.sym} 1640 200 0 0 {name=l46
sig_type=std_logic
lab=T2B}
C {devices/lab_pin.sym} 1680 170 0 1 {name=l47
sig_type=std_logic
lab=GPB}
C {devices/lab_pin.sym} 1680 200 0 1 {name=l48
sig_type=std_logic
lab=AVDD}
T {pass switch, gate sees AVDD} 1640 250 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 360 0 0 {name=MQPB
w=1.00u
l=0.5u
ng=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 180 390 0 0 {name=l49
sig_type=std_logic
lab=GPB}
C {devices/lab_pin.sym} 140 360 0 0 {name=l50
sig_type=std_logic
lab=T2}
C {devices/lab_pin.sym} 180 330 0 1 {name=l51
sig_type=std_logic
lab=AVDD}
C {devices/lab_pin.sym} 180 360 0 1 {name=l52
sig_type=std_logic
lab=AVDD}
T {holds the idle source off} 140 410 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 360 0 0 {name=MP1C
w=2.75u
l=1u
ng=4
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 480 390 0 0 {name=l53
sig_type=std_logic
lab=OUTN}
C {devices/lab_pin.sym} 440 360 0 0 {name=l54
sig_type=std_logic
lab=INP}
C {devices/lab_pin.sym} 480 330 0 1 {name=l55
sig_type=std_logic
lab=SPC}
C {devices/lab_pin.sym} 480 360 0 1 {name=l56
sig_type=std_logic
lab=AVDD}
T {slice x0.11: gmp equal to gmn, Vov near
0.3 V} 440 410 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 360 0 0 {name=MP2C
w=2.75u
l=1u
ng=4
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 780 390 0 0 {name=l57
sig_type=std_logic
lab=OUTP}
C {devices/lab_pin.sym} 740 360 0 0 {name=l58
sig_type=std_logic
lab=INN}
C {devices/lab_pin.sym} 780 330 0 1 {name=l59
sig_type=std_logic
lab=SPC}
C {devices/lab_pin.sym} 780 360 0 1 {name=l60
sig_type=std_logic
lab=AVDD}
T {slice x0.11: matches MP1C} 740 410 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 360 0 0 {name=MPTC
w=7.70u
l=1u
ng=8
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1080 390 0 0 {name=l61
sig_type=std_logic
lab=SPC}
C {devices/lab_pin.sym} 1040 360 0 0 {name=l62
sig_type=std_logic
lab=GPC}
C {devices/lab_pin.sym} 1080 330 0 1 {name=l63
sig_type=std_logic
lab=AVDD}
C {devices/lab_pin.sym} 1080 360 0 1 {name=l64
sig_type=std_logic
lab=AVDD}
T {slice x0.11: 53 uA tail from the trimmed
mirror} 1040 410 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 360 0 0 {name=MSPC1
w=2.00u
l=0.5u
ng=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1380 390 0 0 {name=l65
sig_type=std_logic
lab=VBP}
C {devices/lab_pin.sym} 1340 360 0 0 {name=l66
sig_type=std_logic
lab=T1B}
C {devices/lab_pin.sym} 1380 330 0 1 {name=l67
sig_type=std_logic
lab=XPC}
C {devices/lab_pin.sym} 1380 360 0 1 {name=l68
sig_type=std_logic
lab=AVDD}
T {cross term, first series switch} 1340 410 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 360 0 0 {name=MSPC2
w=2.00u
l=0.5u
ng=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1680 390 0 0 {name=l69
sig_type=std_logic
lab=XPC}
C {devices/lab_pin.sym} 1640 360 0 0 {name=l70
sig_type=std_logic
lab=T2B}
C {devices/lab_pin.sym} 1680 330 0 1 {name=l71
sig_type=std_logic
lab=GPC}
C {devices/lab_pin.sym} 1680 360 0 1 {name=l72
sig_type=std_logic
lab=AVDD}
T {cross term, second series switch} 1640 410 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 520 0 0 {name=MQPC1
w=1.00u
l=0.5u
ng=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 180 550 0 0 {name=l73
sig_type=std_logic
lab=GPC}
C {devices/lab_pin.sym} 140 520 0 0 {name=l74
sig_type=std_logic
lab=T1}
C {devices/lab_pin.sym} 180 490 0 1 {name=l75
sig_type=std_logic
lab=AVDD}
C {devices/lab_pin.sym} 180 520 0 1 {name=l76
sig_type=std_logic
lab=AVDD}
T {holds the idle source off} 140 570 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 520 0 0 {name=MQPC2
w=1.00u
l=0.5u
ng=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 480 550 0 0 {name=l77
sig_type=std_logic
lab=GPC}
C {devices/lab_pin.sym} 440 520 0 0 {name=l78
sig_type=std_logic
lab=T2}
C {devices/lab_pin.sym} 480 490 0 1 {name=l79
sig_type=std_logic
lab=AVDD}
C {devices/lab_pin.sym} 480 520 0 1 {name=l80
sig_type=std_logic
lab=AVDD}
T {holds the idle source off} 440 570 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 660 0 0 {name=MN1
w=10.00u
l=1.6u
ng=2
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 180 630 0 1 {name=l81
sig_type=std_logic
lab=OUTN}
C {devices/lab_pin.sym} 140 660 0 0 {name=l82
sig_type=std_logic
lab=INP}
C {devices/lab_pin.sym} 180 690 0 0 {name=l83
sig_type=std_logic
lab=SN}
C {devices/lab_pin.sym} 180 660 0 1 {name=l84
sig_type=std_logic
lab=AVSS}
T {base slice: gmn 0.175 mS at 26.7 uA, 16
um2 gate for 1/f} 140 710 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 660 0 0 {name=MN2
w=10.00u
l=1.6u
ng=2
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 480 630 0 1 {name=l85
sig_type=std_logic
lab=OUTP}
C {devices/lab_pin.sym} 440 660 0 0 {name=l86
sig_type=std_logic
lab=INN}
C {devices/lab_pin.sym} 480 690 0 0 {name=l87
sig_type=std_logic
lab=SN}
C {devices/lab_pin.sym} 480 660 0 1 {name=l88
sig_type=std_logic
lab=AVSS}
T {base slice: matches MN1} 440 710 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 660 0 0 {name=MNT
w=40.00u
l=1u
ng=4
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 780 630 0 1 {name=l89
sig_type=std_logic
lab=SN}
C {devices/lab_pin.sym} 740 660 0 0 {name=l90
sig_type=std_logic
lab=CTN}
C {devices/lab_pin.sym} 780 690 0 0 {name=l91
sig_type=std_logic
lab=AVSS}
C {devices/lab_pin.sym} 780 660 0 1 {name=l92
sig_type=std_logic
lab=AVSS}
T {base slice: 53 uA tail, Vdsat near 0.12
V} 740 710 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 660 0 0 {name=MN1A
w=2.23u
l=1.6u
ng=2
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1080 630 0 1 {name=l93
sig_type=std_logic
lab=OUTN}
C {devices/lab_pin.sym} 1040 660 0 0 {name=l94
sig_type=std_logic
lab=INP}
C {devices/lab_pin.sym} 1080 690 0 0 {name=l95
sig_type=std_logic
lab=SNA}
C {devices/lab_pin.sym} 1080 660 0 1 {name=l96
sig_type=std_logic
lab=AVSS}
T {slice x0.223: gmn 0.175 mS at 26.7 uA,
16 um2 gate for 1/f} 1040 710 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 660 0 0 {name=MN2A
w=2.23u
l=1.6u
ng=2
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1380 630 0 1 {name=l97
sig_type=std_logic
lab=OUTP}
C {devices/lab_pin.sym} 1340 660 0 0 {name=l98
sig_type=std_logic
lab=INN}
C {devices/lab_pin.sym} 1380 690 0 0 {name=l99
sig_type=std_logic
lab=SNA}
C {devices/lab_pin.sym} 1380 660 0 1 {name=l100
sig_type=std_logic
lab=AVSS}
T {slice x0.223: matches MN1A} 1340 710 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 660 0 0 {name=MNTA
w=8.92u
l=1u
ng=4
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1680 630 0 1 {name=l101
sig_type=std_logic
lab=SNA}
C {devices/lab_pin.sym} 1640 660 0 0 {name=l102
sig_type=std_logic
lab=GNA}
C {devices/lab_pin.sym} 1680 690 0 0 {name=l103
sig_type=std_logic
lab=AVSS}
C {devices/lab_pin.sym} 1680 660 0 1 {name=l104
sig_type=std_logic
lab=AVSS}
T {slice x0.223: 53 uA tail, Vdsat near
0.12 V} 1640 710 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 820 0 0 {name=MSNA
w=1.00u
l=0.6u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 180 790 0 1 {name=l105
sig_type=std_logic
lab=CTN}
C {devices/lab_pin.sym} 140 820 0 0 {name=l106
sig_type=std_logic
lab=T1}
C {devices/lab_pin.sym} 180 850 0 0 {name=l107
sig_type=std_logic
lab=GNA}
C {devices/lab_pin.sym} 180 820 0 1 {name=l108
sig_type=std_logic
lab=AVSS}
T {pass switch, gate sees AVDD} 140 870 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 820 0 0 {name=MQNA
w=1.00u
l=0.6u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 480 790 0 1 {name=l109
sig_type=std_logic
lab=GNA}
C {devices/lab_pin.sym} 440 820 0 0 {name=l110
sig_type=std_logic
lab=T1B}
C {devices/lab_pin.sym} 480 850 0 0 {name=l111
sig_type=std_logic
lab=AVSS}
C {devices/lab_pin.sym} 480 820 0 1 {name=l112
sig_type=std_logic
lab=AVSS}
T {holds the idle tail off} 440 870 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 820 0 0 {name=MN1B
w=4.96u
l=1.6u
ng=2
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 780 790 0 1 {name=l113
sig_type=std_logic
lab=OUTN}
C {devices/lab_pin.sym} 740 820 0 0 {name=l114
sig_type=std_logic
lab=INP}
C {devices/lab_pin.sym} 780 850 0 0 {name=l115
sig_type=std_logic
lab=SNB}
C {devices/lab_pin.sym} 780 820 0 1 {name=l116
sig_type=std_logic
lab=AVSS}
T {slice x0.496: gmn 0.175 mS at 26.7 uA,
16 um2 gate for 1/f} 740 870 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 820 0 0 {name=MN2B
w=4.96u
l=1.6u
ng=2
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1080 790 0 1 {name=l117
sig_type=std_logic
lab=OUTP}
C {devices/lab_pin.sym} 1040 820 0 0 {name=l118
sig_type=std_logic
lab=INN}
C {devices/lab_pin.sym} 1080 850 0 0 {name=l119
sig_type=std_logic
lab=SNB}
C {devices/lab_pin.sym} 1080 820 0 1 {name=l120
sig_type=std_logic
lab=AVSS}
T {slice x0.496: matches MN1B} 1040 870 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 820 0 0 {name=MNTB
w=19.84u
l=1u
ng=4
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1380 790 0 1 {name=l121
sig_type=std_logic
lab=SNB}
C {devices/lab_pin.sym} 1340 820 0 0 {name=l122
sig_type=std_logic
lab=GNB}
C {devices/lab_pin.sym} 1380 850 0 0 {name=l123
sig_type=std_logic
lab=AVSS}
C {devices/lab_pin.sym} 1380 820 0 1 {name=l124
sig_type=std_logic
lab=AVSS}
T {slice x0.496: 53 uA tail, Vdsat near
0.12 V} 1340 870 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 820 0 0 {name=MSNB
w=1.00u
l=0.6u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1680 790 0 1 {name=l125
sig_type=std_logic
lab=CTN}
C {devices/lab_pin.sym} 1640 820 0 0 {name=l126
sig_type=std_logic
lab=T2}
C {devices/lab_pin.sym} 1680 850 0 0 {name=l127
sig_type=std_logic
lab=GNB}
C {devices/lab_pin.sym} 1680 820 0 1 {name=l128
sig_type=std_logic
lab=AVSS}
T {pass switch, gate sees AVDD} 1640 870 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 980 0 0 {name=MQNB
w=1.00u
l=0.6u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 180 950 0 1 {name=l129
sig_type=std_logic
lab=GNB}
C {devices/lab_pin.sym} 140 980 0 0 {name=l130
sig_type=std_logic
lab=T2B}
C {devices/lab_pin.sym} 180 1010 0 0 {name=l131
sig_type=std_logic
lab=AVSS}
C {devices/lab_pin.sym} 180 980 0 1 {name=l132
sig_type=std_logic
lab=AVSS}
T {holds the idle tail off} 140 1030 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 980 0 0 {name=MN1C
w=1.10u
l=1.6u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 480 950 0 1 {name=l133
sig_type=std_logic
lab=OUTN}
C {devices/lab_pin.sym} 440 980 0 0 {name=l134
sig_type=std_logic
lab=INP}
C {devices/lab_pin.sym} 480 1010 0 0 {name=l135
sig_type=std_logic
lab=SNC}
C {devices/lab_pin.sym} 480 980 0 1 {name=l136
sig_type=std_logic
lab=AVSS}
T {slice x0.11: gmn 0.175 mS at 26.7 uA, 16
um2 gate for 1/f} 440 1030 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 980 0 0 {name=MN2C
w=1.10u
l=1.6u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 780 950 0 1 {name=l137
sig_type=std_logic
lab=OUTP}
C {devices/lab_pin.sym} 740 980 0 0 {name=l138
sig_type=std_logic
lab=INN}
C {devices/lab_pin.sym} 780 1010 0 0 {name=l139
sig_type=std_logic
lab=SNC}
C {devices/lab_pin.sym} 780 980 0 1 {name=l140
sig_type=std_logic
lab=AVSS}
T {slice x0.11: matches MN1C} 740 1030 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 980 0 0 {name=MNTC
w=4.40u
l=1u
ng=4
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1080 950 0 1 {name=l141
sig_type=std_logic
lab=SNC}
C {devices/lab_pin.sym} 1040 980 0 0 {name=l142
sig_type=std_logic
lab=GNC}
C {devices/lab_pin.sym} 1080 1010 0 0 {name=l143
sig_type=std_logic
lab=AVSS}
C {devices/lab_pin.sym} 1080 980 0 1 {name=l144
sig_type=std_logic
lab=AVSS}
T {slice x0.11: 53 uA tail, Vdsat near 0.12
V} 1040 1030 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 980 0 0 {name=MSNC1
w=1.00u
l=0.6u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1380 950 0 1 {name=l145
sig_type=std_logic
lab=CTN}
C {devices/lab_pin.sym} 1340 980 0 0 {name=l146
sig_type=std_logic
lab=T1}
C {devices/lab_pin.sym} 1380 1010 0 0 {name=l147
sig_type=std_logic
lab=XNC}
C {devices/lab_pin.sym} 1380 980 0 1 {name=l148
sig_type=std_logic
lab=AVSS}
T {cross term, first series switch} 1340 1030 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 980 0 0 {name=MSNC2
w=1.00u
l=0.6u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1680 950 0 1 {name=l149
sig_type=std_logic
lab=XNC}
C {devices/lab_pin.sym} 1640 980 0 0 {name=l150
sig_type=std_logic
lab=T2}
C {devices/lab_pin.sym} 1680 1010 0 0 {name=l151
sig_type=std_logic
lab=GNC}
C {devices/lab_pin.sym} 1680 980 0 1 {name=l152
sig_type=std_logic
lab=AVSS}
T {cross term, second series switch} 1640 1030 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 1140 0 0 {name=MQNC1
w=1.00u
l=0.6u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 180 1110 0 1 {name=l153
sig_type=std_logic
lab=GNC}
C {devices/lab_pin.sym} 140 1140 0 0 {name=l154
sig_type=std_logic
lab=T1B}
C {devices/lab_pin.sym} 180 1170 0 0 {name=l155
sig_type=std_logic
lab=AVSS}
C {devices/lab_pin.sym} 180 1140 0 1 {name=l156
sig_type=std_logic
lab=AVSS}
T {holds the idle tail off} 140 1190 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 1140 0 0 {name=MQNC2
w=1.00u
l=0.6u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 480 1110 0 1 {name=l157
sig_type=std_logic
lab=GNC}
C {devices/lab_pin.sym} 440 1140 0 0 {name=l158
sig_type=std_logic
lab=T2B}
C {devices/lab_pin.sym} 480 1170 0 0 {name=l159
sig_type=std_logic
lab=AVSS}
C {devices/lab_pin.sym} 480 1140 0 1 {name=l160
sig_type=std_logic
lab=AVSS}
T {holds the idle tail off} 440 1190 0 0 0.2 0.2 {layer=8}
