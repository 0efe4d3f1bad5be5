v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {boostctl} 0 -120 0 0 0.6 0.6 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1
lab=BOOST0
sim_pinnumber=1}
C {devices/iopin.sym} 0 40 0 0 {name=p2
lab=BOOST1
sim_pinnumber=2}
C {devices/iopin.sym} 0 80 0 0 {name=p3
lab=BOOST2
sim_pinnumber=3}
C {devices/iopin.sym} 0 120 0 0 {name=p4
lab=BOOST3
sim_pinnumber=4}
C {devices/iopin.sym} 0 160 0 0 {name=p5
lab=VCMF
sim_pinnumber=5}
C {devices/iopin.sym} 0 200 0 0 {name=p6
lab=VBP
sim_pinnumber=6}
C {devices/iopin.sym} 0 240 0 0 {name=p7
lab=VBN
sim_pinnumber=7}
C {devices/iopin.sym} 0 280 0 0 {name=p8
lab=VCP
sim_pinnumber=8}
C {devices/iopin.sym} 0 320 0 0 {name=p9
lab=VCN
sim_pinnumber=9}
C {devices/iopin.sym} 0 360 0 0 {name=p10
lab=AVDD
sim_pinnumber=10}
C {devices/iopin.sym} 0 400 0 0 {name=p11
lab=AVSS
sim_pinnumber=11}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 40 0 0 {name=MP
w=33u
l=1u
ng=4
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 460 70 0 0 {name=l1
sig_type=std_logic
lab=VCP}
C {devices/lab_pin.sym} 420 40 0 0 {name=l2
sig_type=std_logic
lab=VBP}
C {devices/lab_pin.sym} 460 10 0 1 {name=l3
sig_type=std_logic
lab=AVDD}
C {devices/lab_pin.sym} 460 40 0 1 {name=l4
sig_type=std_logic
lab=AVDD}
T {25 uA, replica plus the DAC's 15 uA} 420 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 40 0 0 {name=I0P
w=2u
l=0.5u
ng=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 780 70 0 0 {name=l5
sig_type=std_logic
lab=B0B}
C {devices/lab_pin.sym} 740 40 0 0 {name=l6
sig_type=std_logic
lab=BOOST0}
C {devices/lab_pin.sym} 780 10 0 1 {name=l7
sig_type=std_logic
lab=AVDD}
C {devices/lab_pin.sym} 780 40 0 1 {name=l8
sig_type=std_logic
lab=AVDD}
T {bit inverter} 740 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 40 0 0 {name=I1P
w=2u
l=0.5u
ng=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1100 70 0 0 {name=l9
sig_type=std_logic
lab=B1B}
C {devices/lab_pin.sym} 1060 40 0 0 {name=l10
sig_type=std_logic
lab=BOOST1}
C {devices/lab_pin.sym} 1100 10 0 1 {name=l11
sig_type=std_logic
lab=AVDD}
C {devices/lab_pin.sym} 1100 40 0 1 {name=l12
sig_type=std_logic
lab=AVDD}
T {bit inverter} 1060 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 40 0 0 {name=I2P
w=2u
l=0.5u
ng=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l13
sig_type=std_logic
lab=B2B}
C {devices/lab_pin.sym} 1380 40 0 0 {name=l14
sig_type=std_logic
lab=BOOST2}
C {devices/lab_pin.sym} 1420 10 0 1 {name=l15
sig_type=std_logic
lab=AVDD}
C {devices/lab_pin.sym} 1420 40 0 1 {name=l16
sig_type=std_logic
lab=AVDD}
T {bit inverter} 1380 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 40 0 0 {name=I3P
w=2u
l=0.5u
ng=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1740 70 0 0 {name=l17
sig_type=std_logic
lab=B3B}
C {devices/lab_pin.sym} 1700 40 0 0 {name=l18
sig_type=std_logic
lab=BOOST3}
C {devices/lab_pin.sym} 1740 10 0 1 {name=l19
sig_type=std_logic
lab=AVDD}
C {devices/lab_pin.sym} 1740 40 0 1 {name=l20
sig_type=std_logic
lab=AVDD}
T {bit inverter} 1700 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 180 0 0 {name=MX
w=7.8u
l=0.5u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 460 150 0 1 {name=l21
sig_type=std_logic
lab=AVDD}
C {devices/lab_pin.sym} 420 180 0 0 {name=l22
sig_type=std_logic
lab=VCMF}
C {devices/lab_pin.sym} 460 210 0 0 {name=l23
sig_type=std_logic
lab=S}
C {devices/lab_pin.sym} 460 180 0 1 {name=l24
sig_type=std_logic
lab=AVSS}
T {replica of a Gilbert input device at its
density} 420 230 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 180 0 0 {name=MK
w=16.66u
l=1u
ng=2
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 780 150 0 1 {name=l25
sig_type=std_logic
lab=S}
C {devices/lab_pin.sym} 740 180 0 0 {name=l26
sig_type=std_logic
lab=VBN}
C {devices/lab_pin.sym} 780 210 0 0 {name=l27
sig_type=std_logic
lab=AVSS}
C {devices/lab_pin.sym} 780 180 0 1 {name=l28
sig_type=std_logic
lab=AVSS}
T {20 uA, twice the trimmed current} 740 230 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 180 0 0 {name=MS
w=2.56u
l=0.5u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1100 150 0 1 {name=l29
sig_type=std_logic
lab=VCP}
C {devices/lab_pin.sym} 1060 180 0 0 {name=l30
sig_type=std_logic
lab=VCP}
C {devices/lab_pin.sym} 1100 210 0 0 {name=l31
sig_type=std_logic
lab=S2}
C {devices/lab_pin.sym} 1100 180 0 1 {name=l32
sig_type=std_logic
lab=AVSS}
T {replica steering device at full-steer
density} 1060 230 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 180 0 0 {name=D0
w=0.83u
l=1u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l33
sig_type=std_logic
lab=DS0}
C {devices/lab_pin.sym} 1380 180 0 0 {name=l34
sig_type=std_logic
lab=VBN}
C {devices/lab_pin.sym} 1420 210 0 0 {name=l35
sig_type=std_logic
lab=AVSS}
C {devices/lab_pin.sym} 1420 180 0 1 {name=l36
sig_type=std_logic
lab=AVSS}
T {1 uA unit} 1380 230 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 180 0 0 {name=D1
w=1.67u
l=1u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1740 150 0 1 {name=l37
sig_type=std_logic
lab=DS1}
C {devices/lab_pin.sym} 1700 180 0 0 {name=l38
sig_type=std_logic
lab=VBN}
C {devices/lab_pin.sym} 1740 210 0 0 {name=l39
sig_type=std_logic
lab=AVSS}
C {devices/lab_pin.sym} 1740 180 0 1 {name=l40
sig_type=std_logic
lab=AVSS}
T {2 uA} 1700 230 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 180 0 0 {name=D2
w=3.33u
l=1u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2060 150 0 1 {name=l41
sig_type=std_logic
lab=DS2}
C {devices/lab_pin.sym} 2020 180 0 0 {name=l42
sig_type=std_logic
lab=VBN}
C {devices/lab_pin.sym} 2060 210 0 0 {name=l43
sig_type=std_logic
lab=AVSS}
C {devices/lab_pin.sym} 2060 180 0 1 {name=l44
sig_type=std_logic
lab=AVSS}
T {4 uA} 2020 230 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 340 0 0 {name=D3
w=6.66u
l=1u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 460 310 0 1 {name=l45
sig_type=std_logic
lab=DS3}
C {devices/lab_pin.sym} 420 340 0 0 {name=l46
sig_type=std_logic
lab=VBN}
C {devices/lab_pin.sym} 460 370 0 0 {name=l47
sig_type=std_logic
lab=AVSS}
C {devices/lab_pin.sym} 460 340 0 1 {name=l48
sig_type=std_logic
lab=AVSS}
T {8 uA} 420 390 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 340 0 0 {name=W0
w=1u
l=0.6u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 780 310 0 1 {name=l49
sig_type=std_logic
lab=VCN}
C {devices/lab_pin.sym} 740 340 0 0 {name=l50
sig_type=std_logic
lab=BOOST0}
C {devices/lab_pin.sym} 780 370 0 0 {name=l51
sig_type=std_logic
lab=DS0}
C {devices/lab_pin.sym} 780 340 0 1 {name=l52
sig_type=std_logic
lab=AVSS}
T {bit on, current through RD} 740 390 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 340 0 0 {name=V0
w=1u
l=0.6u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1100 310 0 1 {name=l53
sig_type=std_logic
lab=VCP}
C {devices/lab_pin.sym} 1060 340 0 0 {name=l54
sig_type=std_logic
lab=B0B}
C {devices/lab_pin.sym} 1100 370 0 0 {name=l55
sig_type=std_logic
lab=DS0}
C {devices/lab_pin.sym} 1100 340 0 1 {name=l56
sig_type=std_logic
lab=AVSS}
T {bit off, current bypasses RD} 1060 390 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 340 0 0 {name=W1
w=1u
l=0.6u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1420 310 0 1 {name=l57
sig_type=std_logic
lab=VCN}
C {devices/lab_pin.sym} 1380 340 0 0 {name=l58
sig_type=std_logic
lab=BOOST1}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l59
sig_type=std_logic
lab=DS1}
C {devices/lab_pin.sym} 1420 340 0 1 {name=l60
sig_type=std_logic
lab=AVSS}
T {bit switch} 1380 390 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 340 0 0 {name=V1
w=1u
l=0.6u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1740 310 0 1 {name=l61
sig_type=std_logic
lab=VCP}
C {devices/lab_pin.sym} 1700 340 0 0 {name=l62
sig_type=std_logic
lab=B1B}
C {devices/lab_pin.sym} 1740 370 0 0 {name=l63
sig_type=std_logic
lab=DS1}
C {devices/lab_pin.sym} 1740 340 0 1 {name=l64
sig_type=std_logic
lab=AVSS}
T {bit switch} 1700 390 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 340 0 0 {name=W2
w=1u
l=0.6u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2060 310 0 1 {name=l65
sig_type=std_logic
lab=VCN}
C {devices/lab_pin.sym} 2020 340 0 0 {name=l66
sig_type=std_logic
lab=BOOST2}
C {devices/lab_pin.sym} 2060 370 0 0 {name=l67
sig_type=std_logic
lab=DS2}
C {devices/lab_pin.sym} 2060 340 0 1 {name=l68
sig_type=std_logic
lab=AVSS}
T {bit switch} 2020 390 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 480 0 0 {name=V2
w=1u
l=0.6u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 460 450 0 1 {name=l69
sig_type=std_logic
lab=VCP}
C {devices/lab_pin.sym} 420 480 0 0 {name=l70
sig_type=std_logic
lab=B2B}
C {devices/lab_pin.sym} 460 510 0 0 {name=l71
sig_type=std_logic
lab=DS2}
C {devices/lab_pin.sym} 460 480 0 1 {name=l72
sig_type=std_logic
lab=AVSS}
T {bit switch} 420 530 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 480 0 0 {name=W3
w=2u
l=0.6u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 780 450 0 1 {name=l73
sig_type=std_logic
lab=VCN}
C {devices/lab_pin.sym} 740 480 0 0 {name=l74
sig_type=std_logic
lab=BOOST3}
C {devices/lab_pin.sym} 780 510 0 0 {name=l75
sig_type=std_logic
lab=DS3}
C {devices/lab_pin.sym} 780 480 0 1 {name=l76
sig_type=std_logic
lab=AVSS}
T {bit switch} 740 530 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 480 0 0 {name=V3
w=2u
l=0.6u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1100 450 0 1 {name=l77
sig_type=std_logic
lab=VCP}
C {devices/lab_pin.sym} 1060 480 0 0 {name=l78
sig_type=std_logic
lab=B3B}
C {devices/lab_pin.sym} 1100 510 0 0 {name=l79
sig_type=std_logic
lab=DS3}
C {devices/lab_pin.sym} 1100 480 0 1 {name=l80
sig_type=std_logic
lab=AVSS}
T {bit switch} 1060 530 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 480 0 0 {name=I0N
w=1u
l=0.6u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l81
sig_type=std_logic
lab=B0B}
C {devices/lab_pin.sym} 1380 480 0 0 {name=l82
sig_type=std_logic
lab=BOOST0}
C {devices/lab_pin.sym} 1420 510 0 0 {name=l83
sig_type=std_logic
lab=AVSS}
C {devices/lab_pin.sym} 1420 480 0 1 {name=l84
sig_type=std_logic
lab=AVSS}
T {bit inverter} 1380 530 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 480 0 0 {name=I1N
w=1u
l=0.6u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1740 450 0 1 {name=l85
sig_type=std_logic
lab=B1B}
C {devices/lab_pin.sym} 1700 480 0 0 {name=l86
sig_type=std_logic
lab=BOOST1}
C {devices/lab_pin.sym} 1740 510 0 0 {name=l87
sig_type=std_logic
lab=AVSS}
C {devices/lab_pin.sym} 1740 480 0 1 {name=l88
sig_type=std_logic
lab=AVSS}
T {bit inverter} 1700 530 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 480 0 0 {name=I2N
w=1u
l=0.6u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2060 450 0 1 {name=l89
sig_type=std_logic
lab=B2B}
C {devices/lab_pin.sym} 2020 480 0 0 {name=l90
sig_type=std_logic
lab=BOOST2}
C {devices/lab_pin.sym} 2060 510 0 0 {name=l91
sig_type=std_logic
lab=AVSS}
C {devices/lab_pin.sym} 2060 480 0 1 {name=l92
sig_type=std_logic
lab=AVSS}
T {bit inverter} 2020 530 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 620 0 0 {name=I3N
w=1u
l=0.6u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 460 590 0 1 {name=l93
sig_type=std_logic
lab=B3B}
C {devices/lab_pin.sym} 420 620 0 0 {name=l94
sig_type=std_logic
lab=BOOST3}
C {devices/lab_pin.sym} 460 650 0 0 {name=l95
sig_type=std_logic
lab=AVSS}
C {devices/lab_pin.sym} 460 620 0 1 {name=l96
sig_type=std_logic
lab=AVSS}
T {bit inverter} 420 670 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rhigh.sym} 440 760 0 0 {name=RO
w=0.5u
l=9.2u
b=0
model=rhigh
body=AVSS
spiceprefix=X}
C {devices/lab_pin.sym} 440 730 0 0 {name=l97
sig_type=std_logic
lab=S}
C {devices/lab_pin.sym} 440 790 0 0 {name=l98
sig_type=std_logic
lab=S2}
T {25 kohm, 0.25 V for Vdsat plus margin} 420 810 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rhigh.sym} 1160 760 0 0 {name=RD
w=0.5u
l=14.7u
b=0
model=rhigh
body=AVSS
spiceprefix=X}
C {devices/lab_pin.sym} 1160 730 0 0 {name=l99
sig_type=std_logic
lab=VCP}
C {devices/lab_pin.sym} 1160 790 0 0 {name=l100
sig_type=std_logic
lab=VCN}
T {40 kohm, VC full scale 0.6 V} 1140 810 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 440 900 0 0 {name=CP
w=36.5u
l=36.5u
model=cap_cmim
spiceprefix=X}
C {devices/lab_pin.sym} 440 870 0 0 {name=l101
sig_type=std_logic
lab=VCP}
C {devices/lab_pin.sym} 440 930 0 0 {name=l102
sig_type=std_logic
lab=AVSS}
T {2 pF holds the steering gates still} 420 950 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 980 900 0 0 {name=CN
w=36.5u
l=36.5u
model=cap_cmim
spiceprefix=X}
C {devices/lab_pin.sym} 980 870 0 0 {name=l103
sig_type=std_logic
lab=VCN}
C {devices/lab_pin.sym} 980 930 0 0 {name=l104
sig_type=std_logic
lab=AVSS}
T {matches XCP} 960 950 0 0 0.2 0.2 {layer=8}
