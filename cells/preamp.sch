v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {preamp} 0 -120 0 0 0.6 0.6 {}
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
lab=IBIAS
sim_pinnumber=5}
C {devices/iopin.sym} 0 200 0 0 {name=p6
lab=AVDD
sim_pinnumber=6}
C {devices/iopin.sym} 0 240 0 0 {name=p7
lab=AVSS
sim_pinnumber=7}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 40 0 0 {name=MPD
w=10u
l=1u
ng=2
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 440 70 0 0 {name=l1
sig_type=std_logic
lab=IBIAS}
C {devices/lab_pin.sym} 400 40 0 0 {name=l2
sig_type=std_logic
lab=IBIAS}
C {devices/lab_pin.sym} 440 10 0 1 {name=l3
sig_type=std_logic
lab=AVDD}
C {devices/lab_pin.sym} 440 40 0 1 {name=l4
sig_type=std_logic
lab=AVDD}
T {bias diode, 20 uA from biasgen} 400 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 40 0 0 {name=MPT
w=400u
l=1u
ng=40
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 740 70 0 0 {name=l5
sig_type=std_logic
lab=TAIL}
C {devices/lab_pin.sym} 700 40 0 0 {name=l6
sig_type=std_logic
lab=IBIAS}
C {devices/lab_pin.sym} 740 10 0 1 {name=l7
sig_type=std_logic
lab=AVDD}
C {devices/lab_pin.sym} 740 40 0 1 {name=l8
sig_type=std_logic
lab=AVDD}
T {0.8 mA tail, 40 times the diode} 700 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 40 0 0 {name=M1
w=576u
l=0.5u
ng=16
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1040 70 0 0 {name=l9
sig_type=std_logic
lab=OUTN}
C {devices/lab_pin.sym} 1000 40 0 0 {name=l10
sig_type=std_logic
lab=INP}
C {devices/lab_pin.sym} 1040 10 0 1 {name=l11
sig_type=std_logic
lab=S1}
C {devices/lab_pin.sym} 1040 40 0 1 {name=l12
sig_type=std_logic
lab=AVDD}
T {0.4 mA, width traded between 1/gm and
drain capacitance} 1000 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 40 0 0 {name=M2
w=576u
l=0.5u
ng=16
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1340 70 0 0 {name=l13
sig_type=std_logic
lab=OUTP}
C {devices/lab_pin.sym} 1300 40 0 0 {name=l14
sig_type=std_logic
lab=INN}
C {devices/lab_pin.sym} 1340 10 0 1 {name=l15
sig_type=std_logic
lab=S2}
C {devices/lab_pin.sym} 1340 40 0 1 {name=l16
sig_type=std_logic
lab=AVDD}
T {matches XM1} 1300 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 40 0 0 {name=MPB
w=10u
l=1u
ng=2
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1640 70 0 0 {name=l17
sig_type=std_logic
lab=BLD}
C {devices/lab_pin.sym} 1600 40 0 0 {name=l18
sig_type=std_logic
lab=IBIAS}
C {devices/lab_pin.sym} 1640 10 0 1 {name=l19
sig_type=std_logic
lab=AVDD}
C {devices/lab_pin.sym} 1640 40 0 1 {name=l20
sig_type=std_logic
lab=AVDD}
T {20 uA into the bleed diode} 1600 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 40 0 0 {name=MPR
w=5u
l=1u
ng=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1940 70 0 0 {name=l21
sig_type=std_logic
lab=REF}
C {devices/lab_pin.sym} 1900 40 0 0 {name=l22
sig_type=std_logic
lab=IBIAS}
C {devices/lab_pin.sym} 1940 10 0 1 {name=l23
sig_type=std_logic
lab=AVDD}
C {devices/lab_pin.sym} 1940 40 0 1 {name=l24
sig_type=std_logic
lab=AVDD}
T {10 uA reference branch} 1900 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 200 0 0 {name=MPC
w=10u
l=1u
ng=2
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 440 230 0 0 {name=l25
sig_type=std_logic
lab=CT}
C {devices/lab_pin.sym} 400 200 0 0 {name=l26
sig_type=std_logic
lab=IBIAS}
C {devices/lab_pin.sym} 440 170 0 1 {name=l27
sig_type=std_logic
lab=AVDD}
C {devices/lab_pin.sym} 440 200 0 1 {name=l28
sig_type=std_logic
lab=AVDD}
T {20 uA CM amplifier tail} 400 250 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 200 0 0 {name=MA
w=10u
l=1u
ng=2
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 740 230 0 0 {name=l29
sig_type=std_logic
lab=NA}
C {devices/lab_pin.sym} 700 200 0 0 {name=l30
sig_type=std_logic
lab=SNS}
C {devices/lab_pin.sym} 740 170 0 1 {name=l31
sig_type=std_logic
lab=CT}
C {devices/lab_pin.sym} 740 200 0 1 {name=l32
sig_type=std_logic
lab=AVDD}
T {CM amplifier pair} 700 250 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 200 0 0 {name=MB
w=10u
l=1u
ng=2
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1040 230 0 0 {name=l33
sig_type=std_logic
lab=CMO}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l34
sig_type=std_logic
lab=REF}
C {devices/lab_pin.sym} 1040 170 0 1 {name=l35
sig_type=std_logic
lab=CT}
C {devices/lab_pin.sym} 1040 200 0 1 {name=l36
sig_type=std_logic
lab=AVDD}
T {matches XMA} 1000 250 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 340 0 0 {name=MB1
w=55.2u
l=1u
ng=4
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 440 310 0 1 {name=l37
sig_type=std_logic
lab=OUTN}
C {devices/lab_pin.sym} 400 340 0 0 {name=l38
sig_type=std_logic
lab=BLD}
C {devices/lab_pin.sym} 440 370 0 0 {name=l39
sig_type=std_logic
lab=BS1}
C {devices/lab_pin.sym} 440 340 0 1 {name=l40
sig_type=std_logic
lab=AVSS}
T {bleeds 60 % of the branch current so RL
drops 0.83 V} 400 390 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 340 0 0 {name=MB2
w=55.2u
l=1u
ng=4
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 740 310 0 1 {name=l41
sig_type=std_logic
lab=OUTP}
C {devices/lab_pin.sym} 700 340 0 0 {name=l42
sig_type=std_logic
lab=BLD}
C {devices/lab_pin.sym} 740 370 0 0 {name=l43
sig_type=std_logic
lab=BS2}
C {devices/lab_pin.sym} 740 340 0 1 {name=l44
sig_type=std_logic
lab=AVSS}
T {matches XMB1} 700 390 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 340 0 0 {name=MBD
w=4.6u
l=1u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1040 310 0 1 {name=l45
sig_type=std_logic
lab=BLD}
C {devices/lab_pin.sym} 1000 340 0 0 {name=l46
sig_type=std_logic
lab=BLD}
C {devices/lab_pin.sym} 1040 370 0 0 {name=l47
sig_type=std_logic
lab=BDS}
C {devices/lab_pin.sym} 1040 340 0 1 {name=l48
sig_type=std_logic
lab=AVSS}
T {bleed diode, 1/12 of a bleed device} 1000 390 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 340 0 0 {name=MRET
w=200u
l=0.6u
ng=20
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1340 310 0 1 {name=l49
sig_type=std_logic
lab=RET}
C {devices/lab_pin.sym} 1300 340 0 0 {name=l50
sig_type=std_logic
lab=CMO}
C {devices/lab_pin.sym} 1340 370 0 0 {name=l51
sig_type=std_logic
lab=AVSS}
C {devices/lab_pin.sym} 1340 340 0 1 {name=l52
sig_type=std_logic
lab=AVSS}
T {load return driven by the CM loop, 0.48
mA near 0.2 V} 1300 390 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 340 0 0 {name=MNR
w=3.75u
l=1.6u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1640 310 0 1 {name=l53
sig_type=std_logic
lab=REFD}
C {devices/lab_pin.sym} 1600 340 0 0 {name=l54
sig_type=std_logic
lab=REFD}
C {devices/lab_pin.sym} 1640 370 0 0 {name=l55
sig_type=std_logic
lab=AVSS}
C {devices/lab_pin.sym} 1640 340 0 1 {name=l56
sig_type=std_logic
lab=AVSS}
T {replica of the gm1 NMOS at its density} 1600 390 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 340 0 0 {name=MNA
w=5u
l=1u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1940 310 0 1 {name=l57
sig_type=std_logic
lab=NA}
C {devices/lab_pin.sym} 1900 340 0 0 {name=l58
sig_type=std_logic
lab=NA}
C {devices/lab_pin.sym} 1940 370 0 0 {name=l59
sig_type=std_logic
lab=AVSS}
C {devices/lab_pin.sym} 1940 340 0 1 {name=l60
sig_type=std_logic
lab=AVSS}
T {mirror load} 1900 390 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 500 0 0 {name=MNB
w=5u
l=1u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 440 470 0 1 {name=l61
sig_type=std_logic
lab=CMO}
C {devices/lab_pin.sym} 400 500 0 0 {name=l62
sig_type=std_logic
lab=NA}
C {devices/lab_pin.sym} 440 530 0 0 {name=l63
sig_type=std_logic
lab=AVSS}
C {devices/lab_pin.sym} 440 500 0 1 {name=l64
sig_type=std_logic
lab=AVSS}
T {mirror load, output side} 400 550 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 420 640 0 0 {name=RS1
w=4u
l=10u
b=0
model=rppd
body=AVSS
spiceprefix=X}
C {devices/lab_pin.sym} 420 610 0 0 {name=l65
sig_type=std_logic
lab=S1}
C {devices/lab_pin.sym} 420 670 0 0 {name=l66
sig_type=std_logic
lab=TAIL}
T {660 ohm half degeneration, sets gain
with RL} 400 690 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1160 640 0 0 {name=RS2
w=4u
l=10u
b=0
model=rppd
body=AVSS
spiceprefix=X}
C {devices/lab_pin.sym} 1160 610 0 0 {name=l67
sig_type=std_logic
lab=S2}
C {devices/lab_pin.sym} 1160 670 0 0 {name=l68
sig_type=std_logic
lab=TAIL}
T {matches XRS1, tail noise stays common
mode} 1140 690 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1900 640 0 0 {name=RL1
w=2u
l=40u
b=0
model=rppd
body=AVSS
spiceprefix=X}
C {devices/lab_pin.sym} 1900 610 0 0 {name=l69
sig_type=std_logic
lab=OUTN}
C {devices/lab_pin.sym} 1900 670 0 0 {name=l70
sig_type=std_logic
lab=RET}
T {5.2 kohm load, also makes up the
filter's 1 dB node loss} 1880 690 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 2640 640 0 0 {name=RL2
w=2u
l=40u
b=0
model=rppd
body=AVSS
spiceprefix=X}
C {devices/lab_pin.sym} 2640 610 0 0 {name=l71
sig_type=std_logic
lab=OUTP}
C {devices/lab_pin.sym} 2640 670 0 0 {name=l72
sig_type=std_logic
lab=RET}
T {matches XRL1} 2620 690 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 3380 640 0 0 {name=RB1
w=2u
l=15.4u
b=0
model=rppd
body=AVSS
spiceprefix=X}
C {devices/lab_pin.sym} 3380 610 0 0 {name=l73
sig_type=std_logic
lab=BS1}
C {devices/lab_pin.sym} 3380 670 0 0 {name=l74
sig_type=std_logic
lab=AVSS}
T {2 kohm degeneration keeps bleed noise
low} 3360 690 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 4120 640 0 0 {name=RB2
w=2u
l=15.4u
b=0
model=rppd
body=AVSS
spiceprefix=X}
C {devices/lab_pin.sym} 4120 610 0 0 {name=l75
sig_type=std_logic
lab=BS2}
C {devices/lab_pin.sym} 4120 670 0 0 {name=l76
sig_type=std_logic
lab=AVSS}
T {matches XRB1} 4100 690 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 420 800 0 0 {name=RBD
w=1u
l=92u
b=0
model=rppd
body=AVSS
spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l77
sig_type=std_logic
lab=BDS}
C {devices/lab_pin.sym} 420 830 0 0 {name=l78
sig_type=std_logic
lab=AVSS}
T {24 kohm, same drop as the bleed
degeneration} 400 850 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1160 800 0 0 {name=RR
w=1u
l=77u
b=0
model=rppd
body=AVSS
spiceprefix=X}
C {devices/lab_pin.sym} 1160 770 0 0 {name=l79
sig_type=std_logic
lab=REF}
C {devices/lab_pin.sym} 1160 830 0 0 {name=l80
sig_type=std_logic
lab=REFD}
T {20 kohm gives the 0.2 V above Vgs} 1140 850 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rhigh.sym} 420 960 0 0 {name=RC1
w=0.5u
l=73u
b=0
model=rhigh
body=AVSS
spiceprefix=X}
C {devices/lab_pin.sym} 420 930 0 0 {name=l81
sig_type=std_logic
lab=OUTP}
C {devices/lab_pin.sym} 420 990 0 0 {name=l82
sig_type=std_logic
lab=SNS}
T {200 kohm CM sense} 400 1010 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rhigh.sym} 1160 960 0 0 {name=RC2
w=0.5u
l=73u
b=0
model=rhigh
body=AVSS
spiceprefix=X}
C {devices/lab_pin.sym} 1160 930 0 0 {name=l83
sig_type=std_logic
lab=OUTN}
C {devices/lab_pin.sym} 1160 990 0 0 {name=l84
sig_type=std_logic
lab=SNS}
T {matches XRC1} 1140 1010 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 420 1100 0 0 {name=CF1
w=8u
l=8u
model=cap_cmim
spiceprefix=X}
C {devices/lab_pin.sym} 420 1070 0 0 {name=l85
sig_type=std_logic
lab=OUTP}
C {devices/lab_pin.sym} 420 1130 0 0 {name=l86
sig_type=std_logic
lab=SNS}
T {100 fF across the sense resistor, lifts
the sense pole out of the loop} 400 1150 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 960 1100 0 0 {name=CF2
w=8u
l=8u
model=cap_cmim
spiceprefix=X}
C {devices/lab_pin.sym} 960 1070 0 0 {name=l87
sig_type=std_logic
lab=OUTN}
C {devices/lab_pin.sym} 960 1130 0 0 {name=l88
sig_type=std_logic
lab=SNS}
T {matches XCF1} 940 1150 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1500 1100 0 0 {name=CC
w=36.5u
l=36.5u
model=cap_cmim
spiceprefix=X}
C {devices/lab_pin.sym} 1500 1070 0 0 {name=l89
sig_type=std_logic
lab=CMO}
C {devices/lab_pin.sym} 1500 1130 0 0 {name=l90
sig_type=std_logic
lab=RET}
T {2 pF Miller capacitor around MRET splits
the CMO and RET poles} 1480 1150 0 0 0.2 0.2 {layer=8}
