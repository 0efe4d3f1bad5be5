v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {capbank} 100 -700 0 0 0.6 0.6 {}
N 100 -560 380 -560 {lab=XP}
N 380 -560 380 -530 {lab=XP}
N 380 -470 380 -450 {lab=AVSS}
N 100 -400 620 -400 {lab=P}
N 200 -400 200 -360 {lab=P}
N 200 -300 200 -150 {lab=AVSS}
N 500 -400 500 -370 {lab=P}
N 500 -310 500 -280 {lab=BP}
N 500 -340 530 -340 {lab=AVSS}
N 620 -400 620 -370 {lab=P}
N 620 -310 620 -280 {lab=BP}
N 620 -340 650 -340 {lab=AVDD}
N 500 -280 1420 -280 {lab=BP}
N 700 -280 700 -250 {lab=BP}
N 800 -280 800 -250 {lab=BP}
N 900 -280 900 -250 {lab=BP}
N 1000 -280 1000 -250 {lab=BP}
N 1100 -280 1100 -250 {lab=BP}
N 700 -190 700 -150 {lab=AVSS}
N 800 -190 800 -150 {lab=AVSS}
N 900 -190 900 -150 {lab=AVSS}
N 1000 -190 1000 -150 {lab=AVSS}
N 1100 -190 1100 -150 {lab=AVSS}
N 200 -150 1160 -150 {lab=AVSS}
N 1300 -310 1300 -280 {lab=BP}
N 1300 -370 1300 -420 {lab=VCM}
N 1300 -340 1330 -340 {lab=AVSS}
N 1420 -310 1420 -280 {lab=BP}
N 1420 -370 1420 -420 {lab=VCM}
N 1420 -340 1450 -340 {lab=AVDD}
N 1300 -420 1500 -420 {lab=VCM}
N 100 0 380 0 {lab=XN}
N 380 0 380 30 {lab=XN}
N 380 90 380 110 {lab=AVSS}
N 100 160 620 160 {lab=N}
N 200 160 200 200 {lab=N}
N 200 260 200 410 {lab=AVSS}
N 500 160 500 190 {lab=N}
N 500 250 500 280 {lab=BN}
N 500 220 530 220 {lab=AVSS}
N 620 160 620 190 {lab=N}
N 620 250 620 280 {lab=BN}
N 620 220 650 220 {lab=AVDD}
N 500 280 1420 280 {lab=BN}
N 700 280 700 310 {lab=BN}
N 800 280 800 310 {lab=BN}
N 900 280 900 310 {lab=BN}
N 1000 280 1000 310 {lab=BN}
N 1100 280 1100 310 {lab=BN}
N 700 370 700 410 {lab=AVSS}
N 800 370 800 410 {lab=AVSS}
N 900 370 900 410 {lab=AVSS}
N 1000 370 1000 410 {lab=AVSS}
N 1100 370 1100 410 {lab=AVSS}
N 200 410 1160 410 {lab=AVSS}
N 1300 250 1300 280 {lab=BN}
N 1300 190 1300 140 {lab=VCM}
N 1300 220 1330 220 {lab=AVSS}
N 1420 250 1420 280 {lab=BN}
N 1420 190 1420 140 {lab=VCM}
N 1420 220 1450 220 {lab=AVDD}
N 1300 140 1500 140 {lab=VCM}
N 1720 -130 1720 -100 {lab=RANGEB}
N 1720 -100 1720 -70 {lab=RANGEB}
N 1720 -100 1800 -100 {lab=RANGEB}
N 1680 -160 1660 -160 {lab=RANGE}
N 1660 -160 1660 -40 {lab=RANGE}
N 1660 -40 1680 -40 {lab=RANGE}
N 1600 -100 1660 -100 {lab=RANGE}
N 1720 -190 1720 -220 {lab=AVDD}
N 1720 -10 1720 20 {lab=AVSS}
N 1720 -160 1750 -160 {lab=AVDD}
N 1720 -40 1750 -40 {lab=AVSS}
C {devices/iopin.sym} 100 -400 0 1 {name=p1 lab=P sim_pinnumber=1}
C {devices/iopin.sym} 100 160 0 1 {name=p2 lab=N sim_pinnumber=2}
C {devices/iopin.sym} 100 -560 0 1 {name=p3 lab=XP sim_pinnumber=3}
C {devices/iopin.sym} 100 0 0 1 {name=p4 lab=XN sim_pinnumber=4}
C {devices/iopin.sym} 1500 -420 0 0 {name=p5 lab=VCM sim_pinnumber=5}
C {devices/iopin.sym} 1600 -100 0 1 {name=p6 lab=RANGE sim_pinnumber=6}
C {devices/iopin.sym} 1600 -300 0 1 {name=p7 lab=AVDD sim_pinnumber=7}
C {devices/iopin.sym} 1600 100 0 1 {name=p8 lab=AVSS sim_pinnumber=8}
C {sg13g2_pr/cap_cmim.sym} 380 -500 0 0 {name=CXP
model=cap_cmim
w=21.46e-6
l=21.46e-6
m=3
spiceprefix=X}
C {devices/lab_pin.sym} 380 -450 0 1 {name=l1 sig_type=std_logic lab=AVSS}
T {base unit on XP: the 2 pF ADC load
takes its place on V3} 420 -560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 200 -330 0 0 {name=CP1
model=cap_cmim
w=21.46e-6
l=21.46e-6
m=3
spiceprefix=X}
T {2 x 3 unit MIMs of 21.46 um (4.15 pF):
with about 2.3 pF of wiring on the node} 130 -120 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -340 0 0 {name=MSNP
w=1200u
l=0.6u
ng=120
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 460 -340 0 0 {name=l2 sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 530 -340 0 1 {name=l3 sig_type=std_logic lab=AVSS}
T {series switch: 8.5 ohm at ss_hot with
VCM at 1.45 V, L 0.6 um for AVDD} 430 -510 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -340 0 0 {name=MSPP
w=40u
l=0.5u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 580 -340 0 0 {name=l4 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} 650 -340 0 1 {name=l5 sig_type=std_logic lab=AVDD}
T {small: its channel capacitance
moves with VCM} 670 -380 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 700 -220 0 0 {name=CBP1
model=cap_cmim
w=21.46e-6
l=21.46e-6
m=6
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 -220 0 0 {name=CBP2
model=cap_cmim
w=21.46e-6
l=21.46e-6
m=6
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 900 -220 0 0 {name=CBP3
model=cap_cmim
w=21.46e-6
l=21.46e-6
m=6
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1000 -220 0 0 {name=CBP4
model=cap_cmim
w=21.46e-6
l=21.46e-6
m=6
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1100 -220 0 0 {name=CBP5
model=cap_cmim
w=21.46e-6
l=21.46e-6
m=7
spiceprefix=X}
T {31 unit MIMs of 21.46 um (21.4 pF):
narrow/wide = 4.00 with the switch's
own capacitance and the Gilbert inputs
and wiring that are on the node in both ranges} 700 -130 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 1160 -150 0 1 {name=l6 sig_type=std_logic lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -340 0 0 {name=MHNP
w=2u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1260 -340 0 0 {name=l7 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} 1330 -340 0 1 {name=l8 sig_type=std_logic lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -340 0 0 {name=MHPP
w=2u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1380 -340 0 0 {name=l9 sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 1450 -340 0 1 {name=l10 sig_type=std_logic lab=AVDD}
T {shunt gate holds the idle bank at VCM,
which sits between the NMOS and PMOS ranges} 1240 -500 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 380 60 0 0 {name=CXN
model=cap_cmim
w=21.46e-6
l=21.46e-6
m=3
spiceprefix=X}
C {devices/lab_pin.sym} 380 110 0 1 {name=l11 sig_type=std_logic lab=AVSS}
C {sg13g2_pr/cap_cmim.sym} 200 230 0 0 {name=CN1
model=cap_cmim
w=21.46e-6
l=21.46e-6
m=3
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 220 0 0 {name=MSNN
w=1200u
l=0.6u
ng=120
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 460 220 0 0 {name=l12 sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 530 220 0 1 {name=l13 sig_type=std_logic lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 220 0 0 {name=MSPN
w=40u
l=0.5u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 580 220 0 0 {name=l14 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} 650 220 0 1 {name=l15 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 700 340 0 0 {name=CBN1
model=cap_cmim
w=21.46e-6
l=21.46e-6
m=6
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 340 0 0 {name=CBN2
model=cap_cmim
w=21.46e-6
l=21.46e-6
m=6
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 900 340 0 0 {name=CBN3
model=cap_cmim
w=21.46e-6
l=21.46e-6
m=6
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1000 340 0 0 {name=CBN4
model=cap_cmim
w=21.46e-6
l=21.46e-6
m=6
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1100 340 0 0 {name=CBN5
model=cap_cmim
w=21.46e-6
l=21.46e-6
m=7
spiceprefix=X}
C {devices/lab_pin.sym} 1160 410 0 1 {name=l16 sig_type=std_logic lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 220 0 0 {name=MHNN
w=2u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1260 220 0 0 {name=l17 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} 1330 220 0 1 {name=l18 sig_type=std_logic lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 220 0 0 {name=MHPN
w=2u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1380 220 0 0 {name=l19 sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 1450 220 0 1 {name=l20 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1500 140 0 1 {name=l21 sig_type=std_logic lab=VCM}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -160 0 0 {name=MIP
w=4u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -40 0 0 {name=MIN
w=2u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1800 -100 0 1 {name=l22 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} 1720 -220 0 1 {name=l23 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1720 20 0 1 {name=l24 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 1750 -160 0 1 {name=l25 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1750 -40 0 1 {name=l26 sig_type=std_logic lab=AVSS}
T {RANGEB for the PMOS switch gates} 1620 60 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 1420 -280 0 1 {name=l27 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 1420 280 0 1 {name=l28 sig_type=std_logic lab=BN}
