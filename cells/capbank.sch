v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {capbank} 0 -120 0 0 0.6 0.6 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1
lab=P
sim_pinnumber=1}
C {devices/iopin.sym} 0 40 0 0 {name=p2
lab=N
sim_pinnumber=2}
C {devices/iopin.sym} 0 80 0 0 {name=p3
lab=XP
sim_pinnumber=3}
C {devices/iopin.sym} 0 120 0 0 {name=p4
lab=XN
sim_pinnumber=4}
C {devices/iopin.sym} 0 160 0 0 {name=p5
lab=VCMF
sim_pinnumber=5}
C {devices/iopin.sym} 0 200 0 0 {name=p6
lab=RANGE
sim_pinnumber=6}
C {devices/iopin.sym} 0 240 0 0 {name=p7
lab=AVDD
sim_pinnumber=7}
C {devices/iopin.sym} 0 280 0 0 {name=p8
lab=AVSS
sim_pinnumber=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 40 0 0 {name=MSPP
w=400u
l=0.5u
ng=40
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 440 70 0 0 {name=l1
sig_type=std_logic
lab=P}
C {devices/lab_pin.sym} 400 40 0 0 {name=l2
sig_type=std_logic
lab=RANGEB}
C {devices/lab_pin.sym} 440 10 0 1 {name=l3
sig_type=std_logic
lab=BP}
C {devices/lab_pin.sym} 440 40 0 1 {name=l4
sig_type=std_logic
lab=AVDD}
T {PMOS half of the series switch} 400 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 40 0 0 {name=MSNP
w=400u
l=0.5u
ng=40
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 760 70 0 0 {name=l5
sig_type=std_logic
lab=N}
C {devices/lab_pin.sym} 720 40 0 0 {name=l6
sig_type=std_logic
lab=RANGEB}
C {devices/lab_pin.sym} 760 10 0 1 {name=l7
sig_type=std_logic
lab=BN}
C {devices/lab_pin.sym} 760 40 0 1 {name=l8
sig_type=std_logic
lab=AVDD}
T {matches XMSPP} 720 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 40 0 0 {name=MIP
w=2u
l=0.5u
ng=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1080 70 0 0 {name=l9
sig_type=std_logic
lab=RANGEB}
C {devices/lab_pin.sym} 1040 40 0 0 {name=l10
sig_type=std_logic
lab=RANGE}
C {devices/lab_pin.sym} 1080 10 0 1 {name=l11
sig_type=std_logic
lab=AVDD}
C {devices/lab_pin.sym} 1080 40 0 1 {name=l12
sig_type=std_logic
lab=AVDD}
T {range inverter} 1040 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 180 0 0 {name=MSP
w=400u
l=0.6u
ng=40
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 440 150 0 1 {name=l13
sig_type=std_logic
lab=P}
C {devices/lab_pin.sym} 400 180 0 0 {name=l14
sig_type=std_logic
lab=RANGE}
C {devices/lab_pin.sym} 440 210 0 0 {name=l15
sig_type=std_logic
lab=BP}
C {devices/lab_pin.sym} 440 180 0 1 {name=l16
sig_type=std_logic
lab=AVSS}
T {series switch, 12 ohm with MSPP against
24 pF} 400 230 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 180 0 0 {name=MSN
w=400u
l=0.6u
ng=40
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 760 150 0 1 {name=l17
sig_type=std_logic
lab=N}
C {devices/lab_pin.sym} 720 180 0 0 {name=l18
sig_type=std_logic
lab=RANGE}
C {devices/lab_pin.sym} 760 210 0 0 {name=l19
sig_type=std_logic
lab=BN}
C {devices/lab_pin.sym} 760 180 0 1 {name=l20
sig_type=std_logic
lab=AVSS}
T {matches XMSP} 720 230 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 180 0 0 {name=MHP
w=2u
l=0.6u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1080 150 0 1 {name=l21
sig_type=std_logic
lab=BP}
C {devices/lab_pin.sym} 1040 180 0 0 {name=l22
sig_type=std_logic
lab=RANGEB}
C {devices/lab_pin.sym} 1080 210 0 0 {name=l23
sig_type=std_logic
lab=VCMF}
C {devices/lab_pin.sym} 1080 180 0 1 {name=l24
sig_type=std_logic
lab=AVSS}
T {holds the idle bank at VCMF} 1040 230 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 180 0 0 {name=MHN
w=2u
l=0.6u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1400 150 0 1 {name=l25
sig_type=std_logic
lab=BN}
C {devices/lab_pin.sym} 1360 180 0 0 {name=l26
sig_type=std_logic
lab=RANGEB}
C {devices/lab_pin.sym} 1400 210 0 0 {name=l27
sig_type=std_logic
lab=VCMF}
C {devices/lab_pin.sym} 1400 180 0 1 {name=l28
sig_type=std_logic
lab=AVSS}
T {matches XMHP} 1360 230 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 180 0 0 {name=MIN
w=1u
l=0.6u
ng=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1720 150 0 1 {name=l29
sig_type=std_logic
lab=RANGEB}
C {devices/lab_pin.sym} 1680 180 0 0 {name=l30
sig_type=std_logic
lab=RANGE}
C {devices/lab_pin.sym} 1720 210 0 0 {name=l31
sig_type=std_logic
lab=AVSS}
C {devices/lab_pin.sym} 1720 180 0 1 {name=l32
sig_type=std_logic
lab=AVSS}
T {range inverter} 1680 230 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 420 340 0 0 {name=CP1
w=60u
l=60u
model=cap_cmim
spiceprefix=X}
C {devices/lab_pin.sym} 420 310 0 0 {name=l33
sig_type=std_logic
lab=P}
C {devices/lab_pin.sym} 420 370 0 0 {name=l34
sig_type=std_logic
lab=AVSS}
T {base, 5.4 pF with the node parasitics
and 2 pF load} 400 390 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 960 340 0 0 {name=CN1
w=60u
l=60u
model=cap_cmim
spiceprefix=X}
C {devices/lab_pin.sym} 960 310 0 0 {name=l35
sig_type=std_logic
lab=N}
C {devices/lab_pin.sym} 960 370 0 0 {name=l36
sig_type=std_logic
lab=AVSS}
T {matches XCP1} 940 390 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1500 340 0 0 {name=CP2
w=36.5u
l=36.5u
model=cap_cmim
spiceprefix=X}
C {devices/lab_pin.sym} 1500 310 0 0 {name=l37
sig_type=std_logic
lab=XP}
C {devices/lab_pin.sym} 1500 370 0 0 {name=l38
sig_type=std_logic
lab=AVSS}
T {2 pF stands for the ADC load on V1 and
V2} 1480 390 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2040 340 0 0 {name=CN2
w=36.5u
l=36.5u
model=cap_cmim
spiceprefix=X}
C {devices/lab_pin.sym} 2040 310 0 0 {name=l39
sig_type=std_logic
lab=XN}
C {devices/lab_pin.sym} 2040 370 0 0 {name=l40
sig_type=std_logic
lab=AVSS}
T {matches XCP2} 2020 390 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2580 340 0 0 {name=CP3
w=63u
l=63u
model=cap_cmim
spiceprefix=X}
C {devices/lab_pin.sym} 2580 310 0 0 {name=l41
sig_type=std_logic
lab=BP}
C {devices/lab_pin.sym} 2580 370 0 0 {name=l42
sig_type=std_logic
lab=AVSS}
T {bank quarter, 6 pF} 2560 390 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 3120 340 0 0 {name=CP4
w=63u
l=63u
model=cap_cmim
spiceprefix=X}
C {devices/lab_pin.sym} 3120 310 0 0 {name=l43
sig_type=std_logic
lab=BP}
C {devices/lab_pin.sym} 3120 370 0 0 {name=l44
sig_type=std_logic
lab=AVSS}
T {bank quarter} 3100 390 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 420 500 0 0 {name=CP5
w=63u
l=63u
model=cap_cmim
spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 0 {name=l45
sig_type=std_logic
lab=BP}
C {devices/lab_pin.sym} 420 530 0 0 {name=l46
sig_type=std_logic
lab=AVSS}
T {bank quarter} 400 550 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 960 500 0 0 {name=CP6
w=63u
l=63u
model=cap_cmim
spiceprefix=X}
C {devices/lab_pin.sym} 960 470 0 0 {name=l47
sig_type=std_logic
lab=BP}
C {devices/lab_pin.sym} 960 530 0 0 {name=l48
sig_type=std_logic
lab=AVSS}
T {bank quarter} 940 550 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1500 500 0 0 {name=CN3
w=63u
l=63u
model=cap_cmim
spiceprefix=X}
C {devices/lab_pin.sym} 1500 470 0 0 {name=l49
sig_type=std_logic
lab=BN}
C {devices/lab_pin.sym} 1500 530 0 0 {name=l50
sig_type=std_logic
lab=AVSS}
T {bank quarter} 1480 550 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2040 500 0 0 {name=CN4
w=63u
l=63u
model=cap_cmim
spiceprefix=X}
C {devices/lab_pin.sym} 2040 470 0 0 {name=l51
sig_type=std_logic
lab=BN}
C {devices/lab_pin.sym} 2040 530 0 0 {name=l52
sig_type=std_logic
lab=AVSS}
T {bank quarter} 2020 550 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2580 500 0 0 {name=CN5
w=63u
l=63u
model=cap_cmim
spiceprefix=X}
C {devices/lab_pin.sym} 2580 470 0 0 {name=l53
sig_type=std_logic
lab=BN}
C {devices/lab_pin.sym} 2580 530 0 0 {name=l54
sig_type=std_logic
lab=AVSS}
T {bank quarter} 2560 550 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 3120 500 0 0 {name=CN6
w=63u
l=63u
model=cap_cmim
spiceprefix=X}
C {devices/lab_pin.sym} 3120 470 0 0 {name=l55
sig_type=std_logic
lab=BN}
C {devices/lab_pin.sym} 3120 530 0 0 {name=l56
sig_type=std_logic
lab=AVSS}
T {bank quarter} 3100 550 0 0 0.2 0.2 {layer=8}
