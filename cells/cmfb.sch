v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb} 0 -120 0 0 0.6 0.6 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1
lab=P
sim_pinnumber=1}
C {devices/iopin.sym} 0 40 0 0 {name=p2
lab=N
sim_pinnumber=2}
C {devices/iopin.sym} 0 80 0 0 {name=p3
lab=VCMF
sim_pinnumber=3}
C {devices/iopin.sym} 0 120 0 0 {name=p4
lab=CTN
sim_pinnumber=4}
C {devices/iopin.sym} 0 160 0 0 {name=p5
lab=CTP
sim_pinnumber=5}
C {devices/iopin.sym} 0 200 0 0 {name=p6
lab=VBP
sim_pinnumber=6}
C {devices/iopin.sym} 0 240 0 0 {name=p7
lab=AVDD
sim_pinnumber=7}
C {devices/iopin.sym} 0 280 0 0 {name=p8
lab=AVSS
sim_pinnumber=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 40 0 0 {name=MT
w=26u
l=1u
ng=4
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 440 70 0 0 {name=l1
sig_type=std_logic
lab=CT}
C {devices/lab_pin.sym} 400 40 0 0 {name=l2
sig_type=std_logic
lab=VBP}
C {devices/lab_pin.sym} 440 10 0 1 {name=l3
sig_type=std_logic
lab=AVDD}
C {devices/lab_pin.sym} 440 40 0 1 {name=l4
sig_type=std_logic
lab=AVDD}
T {20 uA tail from the trimmed line, tracks
the node current} 400 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 40 0 0 {name=MA
w=40u
l=1u
ng=4
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 740 70 0 0 {name=l5
sig_type=std_logic
lab=XA}
C {devices/lab_pin.sym} 700 40 0 0 {name=l6
sig_type=std_logic
lab=SNS}
C {devices/lab_pin.sym} 740 10 0 1 {name=l7
sig_type=std_logic
lab=CT}
C {devices/lab_pin.sym} 740 40 0 1 {name=l8
sig_type=std_logic
lab=AVDD}
T {error pair, sense side, wide for
headroom at 3.0 V} 700 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 40 0 0 {name=MB
w=40u
l=1u
ng=4
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1040 70 0 0 {name=l9
sig_type=std_logic
lab=CTN}
C {devices/lab_pin.sym} 1000 40 0 0 {name=l10
sig_type=std_logic
lab=VCMF}
C {devices/lab_pin.sym} 1040 10 0 1 {name=l11
sig_type=std_logic
lab=CT}
C {devices/lab_pin.sym} 1040 40 0 1 {name=l12
sig_type=std_logic
lab=AVDD}
T {error pair, reference side} 1000 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 40 0 0 {name=MPC
w=3u
l=1u
ng=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1340 70 0 0 {name=l13
sig_type=std_logic
lab=CTP}
C {devices/lab_pin.sym} 1300 40 0 0 {name=l14
sig_type=std_logic
lab=CTP}
C {devices/lab_pin.sym} 1340 10 0 1 {name=l15
sig_type=std_logic
lab=AVDD}
C {devices/lab_pin.sym} 1340 40 0 1 {name=l16
sig_type=std_logic
lab=AVDD}
T {CTP diode, drives the Gilbert trim share} 1300 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 200 0 0 {name=MNA
w=7.5u
l=1u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 440 170 0 1 {name=l17
sig_type=std_logic
lab=XA}
C {devices/lab_pin.sym} 400 200 0 0 {name=l18
sig_type=std_logic
lab=XA}
C {devices/lab_pin.sym} 440 230 0 0 {name=l19
sig_type=std_logic
lab=AVSS}
C {devices/lab_pin.sym} 440 200 0 1 {name=l20
sig_type=std_logic
lab=AVSS}
T {diode for the CTP branch} 400 250 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 200 0 0 {name=MNB
w=7.5u
l=1u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 1 {name=l21
sig_type=std_logic
lab=CTN}
C {devices/lab_pin.sym} 700 200 0 0 {name=l22
sig_type=std_logic
lab=CTN}
C {devices/lab_pin.sym} 740 230 0 0 {name=l23
sig_type=std_logic
lab=AVSS}
C {devices/lab_pin.sym} 740 200 0 1 {name=l24
sig_type=std_logic
lab=AVSS}
T {diode at the gmcell NMOS tail density} 700 250 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 200 0 0 {name=MNC
w=7.5u
l=1u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1040 170 0 1 {name=l25
sig_type=std_logic
lab=CTP}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l26
sig_type=std_logic
lab=XA}
C {devices/lab_pin.sym} 1040 230 0 0 {name=l27
sig_type=std_logic
lab=AVSS}
C {devices/lab_pin.sym} 1040 200 0 1 {name=l28
sig_type=std_logic
lab=AVSS}
T {10 uA into the CTP diode} 1000 250 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rhigh.sym} 420 340 0 0 {name=RS1
w=0.5u
l=368u
b=0
model=rhigh
body=AVSS
spiceprefix=X}
C {devices/lab_pin.sym} 420 310 0 0 {name=l29
sig_type=std_logic
lab=P}
C {devices/lab_pin.sym} 420 370 0 0 {name=l30
sig_type=std_logic
lab=SNS}
T {1 Mohm sense, 2 % loss budget} 400 390 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rhigh.sym} 1140 340 0 0 {name=RS2
w=0.5u
l=368u
b=0
model=rhigh
body=AVSS
spiceprefix=X}
C {devices/lab_pin.sym} 1140 310 0 0 {name=l31
sig_type=std_logic
lab=N}
C {devices/lab_pin.sym} 1140 370 0 0 {name=l32
sig_type=std_logic
lab=SNS}
T {matches XRS1} 1120 390 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 420 480 0 0 {name=CS1
w=6u
l=6u
model=cap_cmim
spiceprefix=X}
C {devices/lab_pin.sym} 420 450 0 0 {name=l33
sig_type=std_logic
lab=P}
C {devices/lab_pin.sym} 420 510 0 0 {name=l34
sig_type=std_logic
lab=SNS}
T {55 fF across the sense resistor, keeps
the sense pole high} 400 530 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 960 480 0 0 {name=CS2
w=6u
l=6u
model=cap_cmim
spiceprefix=X}
C {devices/lab_pin.sym} 960 450 0 0 {name=l35
sig_type=std_logic
lab=N}
C {devices/lab_pin.sym} 960 510 0 0 {name=l36
sig_type=std_logic
lab=SNS}
T {matches XCS1} 940 530 0 0 0.2 0.2 {layer=8}
