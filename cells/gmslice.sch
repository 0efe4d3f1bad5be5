v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gmslice} 200 -820 0 0 0.6 0.6 {}
N 200 -700 800 -700 {lab=AVDD}
N 200 500 800 500 {lab=AVSS}
N 750 -630 750 -700 {lab=AVDD}
N 750 -600 790 -600 {lab=AVDD}
N 790 -600 790 -700 {lab=AVDD}
N 750 -570 750 -500 {lab=SP}
N 600 -500 900 -500 {lab=SP}
N 900 -500 1620 -500 {lab=SP}
N 600 -450 600 -500 {lab=SP}
N 600 -420 640 -420 {lab=SP}
N 640 -420 640 -500 {lab=SP}
N 900 -450 900 -500 {lab=SP}
N 900 -420 860 -420 {lab=SP}
N 860 -420 860 -500 {lab=SP}
N 600 -390 600 -280 {lab=OUTN}
N 600 -280 600 -170 {lab=OUTN}
N 600 -280 660 -280 {lab=OUTN}
N 900 -390 900 -280 {lab=OUTP}
N 900 -280 900 -170 {lab=OUTP}
N 900 -280 840 -280 {lab=OUTP}
N 600 -140 640 -140 {lab=AVSS}
N 900 -140 860 -140 {lab=AVSS}
N 600 -110 600 -70 {lab=SN1}
N 600 -10 600 40 {lab=SN}
N 900 -110 900 -70 {lab=SN2}
N 900 -10 900 40 {lab=SN}
N 600 40 900 40 {lab=SN}
N 900 40 1340 40 {lab=SN}
N 750 40 750 100 {lab=SN}
N 750 160 750 500 {lab=AVSS}
N 750 130 790 130 {lab=AVSS}
N 790 130 790 500 {lab=AVSS}
N 560 -420 520 -420 {lab=INP}
N 520 -420 520 -140 {lab=INP}
N 520 -140 560 -140 {lab=INP}
N 520 -280 470 -280 {lab=INP}
N 940 -420 1000 -420 {lab=INN}
N 1000 -420 1000 -140 {lab=INN}
N 1000 -140 940 -140 {lab=INN}
N 1000 -280 1100 -280 {lab=INN}
N 710 -600 450 -600 {lab=GP}
N 450 -690 450 -700 {lab=AVDD}
N 450 -630 450 -600 {lab=GP}
N 450 -660 490 -660 {lab=AVDD}
N 490 -660 490 -700 {lab=AVDD}
N 450 -600 450 -570 {lab=GP}
N 450 -540 490 -540 {lab=AVDD}
N 450 -510 450 -480 {lab=GM}
N 450 -480 450 -450 {lab=GM}
N 450 -480 290 -480 {lab=GM}
N 290 -510 290 -480 {lab=GM}
N 290 -570 290 -700 {lab=AVDD}
N 290 -540 330 -540 {lab=AVDD}
N 330 -540 330 -700 {lab=AVDD}
N 450 -420 480 -420 {lab=AVDD}
N 450 -390 450 -360 {lab=VBP}
N 450 -360 200 -360 {lab=VBP}
N 710 130 450 130 {lab=GN}
N 450 130 450 160 {lab=GN}
N 450 220 450 500 {lab=AVSS}
N 450 190 490 190 {lab=AVSS}
N 490 190 490 500 {lab=AVSS}
N 450 100 450 130 {lab=GN}
N 450 70 490 70 {lab=AVSS}
N 450 40 450 10 {lab=GNM}
N 450 10 450 -20 {lab=GNM}
N 450 10 290 10 {lab=GNM}
N 290 10 290 40 {lab=GNM}
N 290 100 290 500 {lab=AVSS}
N 290 70 330 70 {lab=AVSS}
N 330 70 330 500 {lab=AVSS}
N 450 -50 480 -50 {lab=AVSS}
N 450 -80 450 -110 {lab=CTN}
N 450 -110 200 -110 {lab=CTN}
N 1200 -470 1200 -500 {lab=SP}
N 1200 -410 1200 -380 {lab=HOLD}
N 1200 -440 1230 -440 {lab=AVDD}
N 1340 -470 1340 -500 {lab=SP}
N 1340 -410 1340 -380 {lab=HOLD}
N 1340 -440 1370 -440 {lab=AVSS}
N 1480 -470 1480 -500 {lab=SP}
N 1480 -410 1480 -380 {lab=HOLD}
N 1480 -440 1510 -440 {lab=AVDD}
N 1620 -470 1620 -500 {lab=SP}
N 1620 -410 1620 -380 {lab=HOLD}
N 1620 -440 1650 -440 {lab=AVSS}
N 1200 -380 1620 -380 {lab=HOLD}
N 1200 10 1200 40 {lab=SN}
N 1200 -50 1200 -80 {lab=AVDD}
N 1200 -20 1230 -20 {lab=AVDD}
N 1340 10 1340 40 {lab=SN}
N 1340 -50 1340 -80 {lab=AVDD}
N 1340 -20 1370 -20 {lab=AVDD}
C {devices/iopin.sym} 470 -280 0 1 {name=p1 lab=INP}
C {devices/iopin.sym} 1100 -280 0 0 {name=p2 lab=INN}
C {devices/iopin.sym} 840 -280 0 1 {name=p3 lab=OUTP}
C {devices/iopin.sym} 660 -280 0 0 {name=p4 lab=OUTN}
C {devices/iopin.sym} 200 -360 0 1 {name=p5 lab=VBP}
C {devices/iopin.sym} 200 -110 0 1 {name=p6 lab=CTN}
C {devices/iopin.sym} 100 250 0 1 {name=p7 lab=EN}
C {devices/iopin.sym} 100 290 0 1 {name=p8 lab=ENB}
C {devices/iopin.sym} 100 330 0 1 {name=p9 lab=EX}
C {devices/iopin.sym} 100 370 0 1 {name=p10 lab=EXB}
C {devices/iopin.sym} 200 -700 0 1 {name=p11 lab=AVDD}
C {devices/iopin.sym} 200 500 0 1 {name=p12 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 730 -600 0 0 {name=MPT
w='76u*scale'
l=1u
ng='max(1,nint(8*scale))'
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {5.76x the VBP diode: 59 uA a unit} 810 -640 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -420 0 0 {name=MP1
w='19u*scale'
l=1u
ng='max(1,nint(4*scale))'
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {well on SP, 19/1 keeps the
excess phase small} 420 -470 0 1 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -420 0 1 {name=MP2
w='19u*scale'
l=1u
ng='max(1,nint(4*scale))'
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {matches MP1} 1020 -470 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 -140 0 0 {name=MN1
w='16u*scale'
l=1.25u
ng='max(1,nint(4*scale))'
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {20 um2 gate for 1/f noise} 360 -200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 -140 0 1 {name=MN2
w='16u*scale'
l=1.25u
ng='max(1,nint(4*scale))'
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {matches MN1} 1020 -200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 600 -40 0 0 {name=RN1
w='5u*scale'
l=20u
model=rppd
body=SN
spiceprefix=X
b=0
m=1}
T {1.05 kohm a unit lifts IM3 to -40 dBc
at ff_cold, well on SN} 360 -60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 900 -40 0 0 {name=RN2
w='5u*scale'
l=20u
model=rppd
body=SN
spiceprefix=X
b=0
m=1}
T {matches RN1} 940 -20 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 730 130 0 0 {name=MNT
w='48u*scale'
l=1u
ng='max(1,nint(4*scale))'
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {VBN density, so CTN sits near VBN} 810 150 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 430 -660 0 0 {name=MCP2
w=1u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 410 -660 0 0 {name=l1 sig_type=std_logic lab=EN}
T {holds GP at AVDD} 500 -690 0 0 0.2 0.2 {layer=8}
T {Gate switches and clamps are 1/0.5 PMOS and 1/0.6 NMOS:
they carry no current and see all of AVDD.} 700 -800 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 430 -540 0 0 {name=MSP2
w=1u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 410 -540 0 0 {name=l2 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 490 -540 0 1 {name=l3 sig_type=std_logic lab=AVDD}
T {VBP is above AVDD - 1.4 V} 500 -560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 270 -540 0 0 {name=MCP1
w=1u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 250 -540 0 0 {name=l4 sig_type=std_logic lab=EX}
T {holds GM when EX is low} 120 -590 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 430 -420 0 0 {name=MSP1
w=1u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 410 -420 0 0 {name=l5 sig_type=std_logic lab=EXB}
C {devices/lab_pin.sym} 480 -420 0 1 {name=l6 sig_type=std_logic lab=AVDD}
T {second series switch} 230 -430 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 430 190 0 0 {name=MCN2
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 410 190 0 0 {name=l7 sig_type=std_logic lab=ENB}
T {holds GN at AVSS} 500 220 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 430 70 0 0 {name=MSN2
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 410 70 0 0 {name=l8 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 490 70 0 1 {name=l9 sig_type=std_logic lab=AVSS}
T {CTN is below 1.4 V} 500 50 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 270 70 0 0 {name=MCN1
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 250 70 0 0 {name=l10 sig_type=std_logic lab=EXB}
T {holds GNM when EX is low} 120 120 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 430 -50 0 0 {name=MSN1
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 410 -50 0 0 {name=l11 sig_type=std_logic lab=EX}
C {devices/lab_pin.sym} 480 -50 0 1 {name=l12 sig_type=std_logic lab=AVSS}
T {second series switch} 230 -60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -440 0 0 {name=MHP1
w=1u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1160 -440 0 0 {name=l13 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1230 -440 0 1 {name=l14 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 -440 0 0 {name=MHN1
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1300 -440 0 0 {name=l15 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1370 -440 0 1 {name=l16 sig_type=std_logic lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 -440 0 0 {name=MHP2
w=1u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1440 -440 0 0 {name=l17 sig_type=std_logic lab=EX}
C {devices/lab_pin.sym} 1510 -440 0 1 {name=l18 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -440 0 0 {name=MHN2
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 -440 0 0 {name=l19 sig_type=std_logic lab=EXB}
C {devices/lab_pin.sym} 1650 -440 0 1 {name=l20 sig_type=std_logic lab=AVSS}
C {devices/iopin.sym} 1620 -380 0 0 {name=p13 lab=HOLD}
T {transmission gates hold an idle SP at an output (HOLD), near VCM:
the well is tied to SP, so SP must stay near the drains} 1150 -560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -20 0 0 {name=MHS1
w=1u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1160 -20 0 0 {name=l22 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1200 -80 0 1 {name=l23 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1230 -20 0 1 {name=l24 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 -20 0 0 {name=MHS2
w=1u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1300 -20 0 0 {name=l25 sig_type=std_logic lab=EX}
C {devices/lab_pin.sym} 1340 -80 0 1 {name=l26 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1370 -20 0 1 {name=l27 sig_type=std_logic lab=AVDD}
T {idle SN goes to AVDD, which turns the NMOS pair off} 1150 70 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 640 -140 0 1 {name=l28 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 860 -140 0 0 {name=l29 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 1340 40 0 1 {name=l30 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1620 -500 0 1 {name=l31 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 450 -600 0 0 {name=l32 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 290 -480 0 0 {name=l33 sig_type=std_logic lab=GM}
C {devices/lab_pin.sym} 450 130 0 0 {name=l34 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 290 10 0 0 {name=l35 sig_type=std_logic lab=GNM}
