v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb} 160 -300 0 0 0.6 0.6 {}
T {The error amplifier acts on both halves of the node: CTN sets the NMOS tails of the
cells on the node, and CTP sets the up-current of MIP and MIN (and, at V3, the Gilbert
load share). A node that starts far below VCM is pulled up, so no low state latches.} 160 -260 0 0 0.2 0.2 {layer=8}
N 160 -200 200 -200 {lab=AVDD}
N 200 -200 260 -200 {lab=AVDD}
N 260 -200 380 -200 {lab=AVDD}
N 380 -200 480 -200 {lab=AVDD}
N 480 -200 670 -200 {lab=AVDD}
N 260 -200 260 -170 {lab=AVDD}
N 380 -200 380 -170 {lab=AVDD}
N 480 -200 480 -170 {lab=AVDD}
N 670 -200 670 -170 {lab=AVDD}
N 260 -110 260 40 {lab=P}
N 380 -110 380 40 {lab=N}
N 160 40 200 40 {lab=P}
N 200 40 260 40 {lab=P}
N 200 40 200 70 {lab=P}
N 260 40 260 70 {lab=P}
N 340 40 380 40 {lab=N}
N 380 40 400 40 {lab=N}
N 400 40 440 40 {lab=N}
N 340 40 340 70 {lab=N}
N 400 40 400 70 {lab=N}
N 200 130 200 160 {lab=SNS}
N 260 130 260 160 {lab=SNS}
N 340 130 340 160 {lab=SNS}
N 400 130 400 160 {lab=SNS}
N 200 160 260 160 {lab=SNS}
N 260 160 340 160 {lab=SNS}
N 340 160 400 160 {lab=SNS}
N 400 160 530 160 {lab=SNS}
N 530 160 530 -40 {lab=SNS}
N 530 -40 560 -40 {lab=SNS}
N 440 -140 420 -140 {lab=CTP}
N 420 -140 420 -90 {lab=CTP}
N 420 -90 480 -90 {lab=CTP}
N 400 -90 420 -90 {lab=CTP}
N 480 -110 480 -90 {lab=CTP}
N 480 -90 480 50 {lab=CTP}
N 480 110 480 220 {lab=AVSS}
N 520 80 540 80 {lab=XA}
N 560 80 540 80 {lab=XA}
N 540 80 540 30 {lab=XA}
N 540 30 600 30 {lab=XA}
N 600 -10 600 30 {lab=XA}
N 600 30 600 50 {lab=XA}
N 600 110 600 220 {lab=AVSS}
N 600 -140 630 -140 {lab=VBP}
N 670 -110 670 -90 {lab=CT}
N 600 -90 670 -90 {lab=CT}
N 670 -90 740 -90 {lab=CT}
N 600 -90 600 -70 {lab=CT}
N 740 -90 740 -70 {lab=CT}
N 780 -40 820 -40 {lab=VCM}
N 740 -10 740 30 {lab=CTN}
N 740 30 740 50 {lab=CTN}
N 740 30 800 30 {lab=CTN}
N 800 30 800 80 {lab=CTN}
N 800 80 780 80 {lab=CTN}
N 800 30 840 30 {lab=CTN}
N 740 110 740 220 {lab=AVSS}
N 480 220 600 220 {lab=AVSS}
N 600 220 740 220 {lab=AVSS}
N 740 220 840 220 {lab=AVSS}
C {devices/iopin.sym} 160 40 0 1 {name=p1
lab=P
sim_pinnumber=1}
C {devices/iopin.sym} 440 40 0 0 {name=p2
lab=N
sim_pinnumber=2}
C {devices/iopin.sym} 820 -40 0 0 {name=p3
lab=VCM
sim_pinnumber=3}
C {devices/iopin.sym} 840 30 0 0 {name=p4
lab=CTN
sim_pinnumber=4}
C {devices/iopin.sym} 400 -90 0 1 {name=p5
lab=CTP
sim_pinnumber=5}
C {devices/iopin.sym} 600 -140 0 1 {name=p6
lab=VBP
sim_pinnumber=6}
C {devices/iopin.sym} 160 -200 0 1 {name=p7
lab=AVDD
sim_pinnumber=7}
C {devices/iopin.sym} 840 220 0 0 {name=p8
lab=AVSS
sim_pinnumber=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -140 0 0 {name=MIP
w=3u
l=1u
ng=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 220 -140 0 0 {name=l1
sig_type=std_logic
lab=CTP}
C {devices/lab_pin.sym} 260 -140 0 1 {name=l2
sig_type=std_logic
lab=AVDD}
T {4 uA up-current,
copies MPC} 100 -120 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -140 0 0 {name=MIN
w=3u
l=1u
ng=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 340 -140 0 0 {name=l3
sig_type=std_logic
lab=CTP}
C {devices/lab_pin.sym} 380 -140 0 1 {name=l4
sig_type=std_logic
lab=AVDD}
C {sg13g2_pr/rhigh.sym} 200 100 0 0 {name=RS1
w=0.5u
l=368u
b=0
model=rhigh
body=AVSS
spiceprefix=X}
T {1 Mohm, 0.1 % of Gm
across the node} 60 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 260 100 0 0 {name=CS1
w=8u
l=8u
model=cap_cmim
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 340 100 0 0 {name=CS2
w=8u
l=8u
model=cap_cmim
spiceprefix=X}
T {96 fF: bypass the
rhigh sense above
its own RC} 270 170 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rhigh.sym} 400 100 0 0 {name=RS2
w=0.5u
l=368u
b=0
model=rhigh
body=AVSS
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -140 0 0 {name=MPC
w=3u
l=1u
ng=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 480 -140 0 1 {name=l5
sig_type=std_logic
lab=AVDD}
T {CTP reference
for every up-current} 490 -130 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 80 0 1 {name=MNC
w=3u
l=1u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 480 80 0 0 {name=l6
sig_type=std_logic
lab=AVSS}
T {0.4 of XA: 4 uA} 380 110 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 80 0 0 {name=MNA
w=7.5u
l=1u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 600 80 0 1 {name=l7
sig_type=std_logic
lab=AVSS}
T {matches MNB} 610 120 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -40 0 0 {name=MA
w=6u
l=0.5u
ng=2
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 600 -40 0 1 {name=l8
sig_type=std_logic
lab=CT}
T {short pair, own well:
its small gate load on SNS
keeps 50 deg in the V1 loop
at TRIM 7, hot, passives bcs} 450 -30 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -40 0 1 {name=MB
w=6u
l=0.5u
ng=2
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 740 -40 0 0 {name=l9
sig_type=std_logic
lab=CT}
C {sg13g2_pr/sg13_hv_pmos.sym} 650 -140 0 0 {name=MT
w=26u
l=1u
ng=4
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 670 -140 0 1 {name=l10
sig_type=std_logic
lab=AVDD}
T {20 uA from the trimmed
line, follows the node
current} 690 -150 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 80 0 1 {name=MNB
w=7.5u
l=1u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 740 80 0 0 {name=l11
sig_type=std_logic
lab=AVSS}
T {10 uA, the gmcell
NMOS tails copy it} 810 90 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 740 -90 0 1 {name=l12
sig_type=std_logic
lab=CT}
C {devices/lab_pin.sym} 530 160 0 1 {name=l13
sig_type=std_logic
lab=SNS}
C {devices/lab_pin.sym} 540 30 0 0 {name=l14
sig_type=std_logic
lab=XA}
T {matches MIP} 390 -120 0 0 0.2 0.2 {layer=8}
T {matches RS1} 410 90 0 0 0.2 0.2 {layer=8}
T {matches MA} 790 -20 0 0 0.2 0.2 {layer=8}
