v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {biasgen} 0 -120 0 0 0.6 0.6 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1
lab=IREF
sim_pinnumber=1}
C {devices/iopin.sym} 0 40 0 0 {name=p2
lab=TRIM0
sim_pinnumber=2}
C {devices/iopin.sym} 0 80 0 0 {name=p3
lab=TRIM1
sim_pinnumber=3}
C {devices/iopin.sym} 0 120 0 0 {name=p4
lab=TRIM2
sim_pinnumber=4}
C {devices/iopin.sym} 0 160 0 0 {name=p5
lab=T1
sim_pinnumber=5}
C {devices/iopin.sym} 0 200 0 0 {name=p6
lab=T1B
sim_pinnumber=6}
C {devices/iopin.sym} 0 240 0 0 {name=p7
lab=T2
sim_pinnumber=7}
C {devices/iopin.sym} 0 280 0 0 {name=p8
lab=T2B
sim_pinnumber=8}
C {devices/iopin.sym} 0 320 0 0 {name=p9
lab=VBP
sim_pinnumber=9}
C {devices/iopin.sym} 0 360 0 0 {name=p10
lab=VBN
sim_pinnumber=10}
C {devices/iopin.sym} 0 400 0 0 {name=p11
lab=VBPG
sim_pinnumber=11}
C {devices/iopin.sym} 0 440 0 0 {name=p12
lab=IBPRE
sim_pinnumber=12}
C {devices/iopin.sym} 0 480 0 0 {name=p13
lab=VCMF
sim_pinnumber=13}
C {devices/iopin.sym} 0 520 0 0 {name=p14
lab=AVDD
sim_pinnumber=14}
C {devices/iopin.sym} 0 560 0 0 {name=p15
lab=AVSS
sim_pinnumber=15}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 40 0 0 {name=MPF
w=13.2u
l=1u
ng=2
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 440 70 0 0 {name=l1
sig_type=std_logic
lab=VBP}
C {devices/lab_pin.sym} 400 40 0 0 {name=l2
sig_type=std_logic
lab=VBP}
C {devices/lab_pin.sym} 440 10 0 1 {name=l3
sig_type=std_logic
lab=AVDD}
C {devices/lab_pin.sym} 440 40 0 1 {name=l4
sig_type=std_logic
lab=AVDD}
T {diode at the gmcell PMOS tail density} 400 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 40 0 0 {name=MPG
w=13.2u
l=1u
ng=2
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 740 70 0 0 {name=l5
sig_type=std_logic
lab=VBN}
C {devices/lab_pin.sym} 700 40 0 0 {name=l6
sig_type=std_logic
lab=VBP}
C {devices/lab_pin.sym} 740 10 0 1 {name=l7
sig_type=std_logic
lab=AVDD}
C {devices/lab_pin.sym} 740 40 0 1 {name=l8
sig_type=std_logic
lab=AVDD}
T {copies the trimmed current} 700 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 40 0 0 {name=MPH
w=5.6u
l=1u
ng=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1040 70 0 0 {name=l9
sig_type=std_logic
lab=VBPG}
C {devices/lab_pin.sym} 1000 40 0 0 {name=l10
sig_type=std_logic
lab=VBPG}
C {devices/lab_pin.sym} 1040 10 0 1 {name=l11
sig_type=std_logic
lab=PHS}
C {devices/lab_pin.sym} 1040 40 0 1 {name=l12
sig_type=std_logic
lab=AVDD}
T {diode at 95 % of the Gilbert load
density} 1000 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 40 0 0 {name=I0P
w=2u
l=0.5u
ng=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1340 70 0 0 {name=l13
sig_type=std_logic
lab=T0B}
C {devices/lab_pin.sym} 1300 40 0 0 {name=l14
sig_type=std_logic
lab=TRIM0}
C {devices/lab_pin.sym} 1340 10 0 1 {name=l15
sig_type=std_logic
lab=AVDD}
C {devices/lab_pin.sym} 1340 40 0 1 {name=l16
sig_type=std_logic
lab=AVDD}
T {trim buffer} 1300 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 40 0 0 {name=J0P
w=2u
l=0.5u
ng=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1640 70 0 0 {name=l17
sig_type=std_logic
lab=T0}
C {devices/lab_pin.sym} 1600 40 0 0 {name=l18
sig_type=std_logic
lab=T0B}
C {devices/lab_pin.sym} 1640 10 0 1 {name=l19
sig_type=std_logic
lab=AVDD}
C {devices/lab_pin.sym} 1640 40 0 1 {name=l20
sig_type=std_logic
lab=AVDD}
T {trim buffer} 1600 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 40 0 0 {name=I1P
w=2u
l=0.5u
ng=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1940 70 0 0 {name=l21
sig_type=std_logic
lab=T1B}
C {devices/lab_pin.sym} 1900 40 0 0 {name=l22
sig_type=std_logic
lab=TRIM1}
C {devices/lab_pin.sym} 1940 10 0 1 {name=l23
sig_type=std_logic
lab=AVDD}
C {devices/lab_pin.sym} 1940 40 0 1 {name=l24
sig_type=std_logic
lab=AVDD}
T {trim buffer} 1900 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 200 0 0 {name=J1P
w=4u
l=0.5u
ng=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 440 230 0 0 {name=l25
sig_type=std_logic
lab=T1}
C {devices/lab_pin.sym} 400 200 0 0 {name=l26
sig_type=std_logic
lab=T1B}
C {devices/lab_pin.sym} 440 170 0 1 {name=l27
sig_type=std_logic
lab=AVDD}
C {devices/lab_pin.sym} 440 200 0 1 {name=l28
sig_type=std_logic
lab=AVDD}
T {drives 24 switch gates} 400 250 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 200 0 0 {name=I2P
w=4u
l=0.5u
ng=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 740 230 0 0 {name=l29
sig_type=std_logic
lab=T2B}
C {devices/lab_pin.sym} 700 200 0 0 {name=l30
sig_type=std_logic
lab=TRIM2}
C {devices/lab_pin.sym} 740 170 0 1 {name=l31
sig_type=std_logic
lab=AVDD}
C {devices/lab_pin.sym} 740 200 0 1 {name=l32
sig_type=std_logic
lab=AVDD}
T {trim buffer} 700 250 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 200 0 0 {name=J2P
w=4u
l=0.5u
ng=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1040 230 0 0 {name=l33
sig_type=std_logic
lab=T2}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l34
sig_type=std_logic
lab=T2B}
C {devices/lab_pin.sym} 1040 170 0 1 {name=l35
sig_type=std_logic
lab=AVDD}
C {devices/lab_pin.sym} 1040 200 0 1 {name=l36
sig_type=std_logic
lab=AVDD}
T {drives 24 switch gates} 1000 250 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 340 0 0 {name=MR
w=5u
l=2u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 440 310 0 1 {name=l37
sig_type=std_logic
lab=IREF}
C {devices/lab_pin.sym} 400 340 0 0 {name=l38
sig_type=std_logic
lab=IREF}
C {devices/lab_pin.sym} 440 370 0 0 {name=l39
sig_type=std_logic
lab=AVSS}
C {devices/lab_pin.sym} 440 340 0 1 {name=l40
sig_type=std_logic
lab=AVSS}
T {IREF diode, 10 uA, long for matching} 400 390 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 340 0 0 {name=MT0
w=5u
l=2u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 740 310 0 1 {name=l41
sig_type=std_logic
lab=VBP}
C {devices/lab_pin.sym} 700 340 0 0 {name=l42
sig_type=std_logic
lab=IREF}
C {devices/lab_pin.sym} 740 370 0 0 {name=l43
sig_type=std_logic
lab=AVSS}
C {devices/lab_pin.sym} 740 340 0 1 {name=l44
sig_type=std_logic
lab=AVSS}
T {trimmed current, unit} 700 390 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 340 0 0 {name=MT0X
w=1.12u
l=2u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1040 310 0 1 {name=l45
sig_type=std_logic
lab=TX}
C {devices/lab_pin.sym} 1000 340 0 0 {name=l46
sig_type=std_logic
lab=IREF}
C {devices/lab_pin.sym} 1040 370 0 0 {name=l47
sig_type=std_logic
lab=AVSS}
C {devices/lab_pin.sym} 1040 340 0 1 {name=l48
sig_type=std_logic
lab=AVSS}
T {0.223 extra leg for TRIM[0]} 1000 390 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 340 0 0 {name=MS0
w=2u
l=0.6u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1340 310 0 1 {name=l49
sig_type=std_logic
lab=VBP}
C {devices/lab_pin.sym} 1300 340 0 0 {name=l50
sig_type=std_logic
lab=T0}
C {devices/lab_pin.sym} 1340 370 0 0 {name=l51
sig_type=std_logic
lab=TX}
C {devices/lab_pin.sym} 1340 340 0 1 {name=l52
sig_type=std_logic
lab=AVSS}
T {TRIM[0] switch} 1300 390 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 340 0 0 {name=MS0B
w=2u
l=0.6u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1640 310 0 1 {name=l53
sig_type=std_logic
lab=AVDD}
C {devices/lab_pin.sym} 1600 340 0 0 {name=l54
sig_type=std_logic
lab=T0B}
C {devices/lab_pin.sym} 1640 370 0 0 {name=l55
sig_type=std_logic
lab=TX}
C {devices/lab_pin.sym} 1640 340 0 1 {name=l56
sig_type=std_logic
lab=AVSS}
T {dumps the idle leg to AVDD, so TX never
floats} 1600 390 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 340 0 0 {name=MNG
w=8.33u
l=1u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1940 310 0 1 {name=l57
sig_type=std_logic
lab=VBN}
C {devices/lab_pin.sym} 1900 340 0 0 {name=l58
sig_type=std_logic
lab=VBN}
C {devices/lab_pin.sym} 1940 370 0 0 {name=l59
sig_type=std_logic
lab=AVSS}
C {devices/lab_pin.sym} 1940 340 0 1 {name=l60
sig_type=std_logic
lab=AVSS}
T {diode at the Gilbert tail density} 1900 390 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 500 0 0 {name=MNH
w=8.33u
l=1u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 440 470 0 1 {name=l61
sig_type=std_logic
lab=VBPG}
C {devices/lab_pin.sym} 400 500 0 0 {name=l62
sig_type=std_logic
lab=VBN}
C {devices/lab_pin.sym} 440 530 0 0 {name=l63
sig_type=std_logic
lab=AVSS}
C {devices/lab_pin.sym} 440 500 0 1 {name=l64
sig_type=std_logic
lab=AVSS}
T {trimmed current for the load diode} 400 550 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 500 0 0 {name=MPP
w=10u
l=2u
ng=2
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 740 470 0 1 {name=l65
sig_type=std_logic
lab=IBPRE}
C {devices/lab_pin.sym} 700 500 0 0 {name=l66
sig_type=std_logic
lab=IREF}
C {devices/lab_pin.sym} 740 530 0 0 {name=l67
sig_type=std_logic
lab=AVSS}
C {devices/lab_pin.sym} 740 500 0 1 {name=l68
sig_type=std_logic
lab=AVSS}
T {20 uA untrimmed preamp bias} 700 550 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 500 0 0 {name=I0N
w=1u
l=0.6u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1040 470 0 1 {name=l69
sig_type=std_logic
lab=T0B}
C {devices/lab_pin.sym} 1000 500 0 0 {name=l70
sig_type=std_logic
lab=TRIM0}
C {devices/lab_pin.sym} 1040 530 0 0 {name=l71
sig_type=std_logic
lab=AVSS}
C {devices/lab_pin.sym} 1040 500 0 1 {name=l72
sig_type=std_logic
lab=AVSS}
T {trim buffer} 1000 550 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 500 0 0 {name=J0N
w=1u
l=0.6u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1340 470 0 1 {name=l73
sig_type=std_logic
lab=T0}
C {devices/lab_pin.sym} 1300 500 0 0 {name=l74
sig_type=std_logic
lab=T0B}
C {devices/lab_pin.sym} 1340 530 0 0 {name=l75
sig_type=std_logic
lab=AVSS}
C {devices/lab_pin.sym} 1340 500 0 1 {name=l76
sig_type=std_logic
lab=AVSS}
T {trim buffer} 1300 550 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 500 0 0 {name=I1N
w=1u
l=0.6u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1640 470 0 1 {name=l77
sig_type=std_logic
lab=T1B}
C {devices/lab_pin.sym} 1600 500 0 0 {name=l78
sig_type=std_logic
lab=TRIM1}
C {devices/lab_pin.sym} 1640 530 0 0 {name=l79
sig_type=std_logic
lab=AVSS}
C {devices/lab_pin.sym} 1640 500 0 1 {name=l80
sig_type=std_logic
lab=AVSS}
T {trim buffer} 1600 550 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 500 0 0 {name=J1N
w=2u
l=0.6u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1940 470 0 1 {name=l81
sig_type=std_logic
lab=T1}
C {devices/lab_pin.sym} 1900 500 0 0 {name=l82
sig_type=std_logic
lab=T1B}
C {devices/lab_pin.sym} 1940 530 0 0 {name=l83
sig_type=std_logic
lab=AVSS}
C {devices/lab_pin.sym} 1940 500 0 1 {name=l84
sig_type=std_logic
lab=AVSS}
T {drives 24 switch gates} 1900 550 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 640 0 0 {name=I2N
w=2u
l=0.6u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 440 610 0 1 {name=l85
sig_type=std_logic
lab=T2B}
C {devices/lab_pin.sym} 400 640 0 0 {name=l86
sig_type=std_logic
lab=TRIM2}
C {devices/lab_pin.sym} 440 670 0 0 {name=l87
sig_type=std_logic
lab=AVSS}
C {devices/lab_pin.sym} 440 640 0 1 {name=l88
sig_type=std_logic
lab=AVSS}
T {trim buffer} 400 690 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 640 0 0 {name=J2N
w=2u
l=0.6u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 740 610 0 1 {name=l89
sig_type=std_logic
lab=T2}
C {devices/lab_pin.sym} 700 640 0 0 {name=l90
sig_type=std_logic
lab=T2B}
C {devices/lab_pin.sym} 740 670 0 0 {name=l91
sig_type=std_logic
lab=AVSS}
C {devices/lab_pin.sym} 740 640 0 1 {name=l92
sig_type=std_logic
lab=AVSS}
T {drives 24 switch gates} 700 690 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 420 780 0 0 {name=RPH
w=2u
l=443u
b=0
model=rppd
body=AVSS
spiceprefix=X}
C {devices/lab_pin.sym} 420 750 0 0 {name=l93
sig_type=std_logic
lab=AVDD}
C {devices/lab_pin.sym} 420 810 0 0 {name=l94
sig_type=std_logic
lab=PHS}
T {60 kohm, same 0.6 V drop as the load
degeneration} 400 830 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rhigh.sym} 420 940 0 0 {name=RV1
w=1u
l=22u
b=0
model=rhigh
body=AVSS
spiceprefix=X}
C {devices/lab_pin.sym} 420 910 0 0 {name=l95
sig_type=std_logic
lab=AVDD}
C {devices/lab_pin.sym} 420 970 0 0 {name=l96
sig_type=std_logic
lab=VCMF}
T {30 kohm divider, recharges the idle
banks in a few us at start-up} 400 990 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rhigh.sym} 1160 940 0 0 {name=RV2
w=1u
l=22u
b=0
model=rhigh
body=AVSS
spiceprefix=X}
C {devices/lab_pin.sym} 1160 910 0 0 {name=l97
sig_type=std_logic
lab=VCMF}
C {devices/lab_pin.sym} 1160 970 0 0 {name=l98
sig_type=std_logic
lab=AVSS}
T {matches XRV1} 1140 990 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 420 1100 0 0 {name=CV
w=26u
l=26u
model=cap_cmim
spiceprefix=X}
C {devices/lab_pin.sym} 420 1070 0 0 {name=l99
sig_type=std_logic
lab=VCMF}
C {devices/lab_pin.sym} 420 1130 0 0 {name=l100
sig_type=std_logic
lab=AVSS}
T {1 pF decoupling} 400 1150 0 0 0.2 0.2 {layer=8}
