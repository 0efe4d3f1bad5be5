v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gilbert} 0 -120 0 0 0.6 0.6 {}
T {slices switch with TRIM[2:1] like the gmcell; the load bias is a 1/18 replica of a half slice} 0 -60 0 0 0.25 0.25 {}
N 500 460 640 460 {lab=INP}
N 640 460 1040 460 {lab=INP}
N 1040 460 1440 460 {lab=INP}
N 1440 460 1840 460 {lab=INP}
N 500 480 620 480 {lab=INN}
N 620 480 1020 480 {lab=INN}
N 1020 480 1420 480 {lab=INN}
N 1420 480 1820 480 {lab=INN}
N 680 580 640 580 {lab=INP}
N 640 580 640 460 {lab=INP}
N 680 600 620 600 {lab=INN}
N 620 600 620 480 {lab=INN}
N 1080 580 1040 580 {lab=INP}
N 1040 580 1040 460 {lab=INP}
N 1080 600 1020 600 {lab=INN}
N 1020 600 1020 480 {lab=INN}
N 1480 580 1440 580 {lab=INP}
N 1440 580 1440 460 {lab=INP}
N 1480 600 1420 600 {lab=INN}
N 1420 600 1420 480 {lab=INN}
N 1880 580 1840 580 {lab=INP}
N 1840 580 1840 460 {lab=INP}
N 1880 600 1820 600 {lab=INN}
N 1820 600 1820 480 {lab=INN}
N 920 640 940 640 {lab=OUTP}
N 940 640 940 940 {lab=OUTP}
N 920 660 960 660 {lab=OUTN}
N 960 660 960 960 {lab=OUTN}
N 1320 640 1340 640 {lab=OUTP}
N 1340 640 1340 940 {lab=OUTP}
N 1320 660 1360 660 {lab=OUTN}
N 1360 660 1360 960 {lab=OUTN}
N 1720 640 1740 640 {lab=OUTP}
N 1740 640 1740 940 {lab=OUTP}
N 1720 660 1760 660 {lab=OUTN}
N 1760 660 1760 960 {lab=OUTN}
N 2120 640 2140 640 {lab=OUTP}
N 2140 640 2140 940 {lab=OUTP}
N 2120 660 2160 660 {lab=OUTN}
N 2160 660 2160 960 {lab=OUTN}
N 940 940 1340 940 {lab=OUTP}
N 1340 940 1740 940 {lab=OUTP}
N 1740 940 2140 940 {lab=OUTP}
N 2140 940 2260 940 {lab=OUTP}
N 2260 940 2440 940 {lab=OUTP}
N 960 960 1360 960 {lab=OUTN}
N 1360 960 1760 960 {lab=OUTN}
N 1760 960 2160 960 {lab=OUTN}
N 2160 960 2320 960 {lab=OUTN}
N 2320 960 2440 960 {lab=OUTN}
N 2260 890 2260 940 {lab=OUTP}
N 2320 890 2320 960 {lab=OUTN}
N 2260 810 2260 830 {lab=AVDD}
N 2320 810 2320 830 {lab=AVDD}
N 2260 860 2280 860 {lab=AVDD}
N 2320 860 2300 860 {lab=AVDD}
N 220 530 220 550 {lab=AVDD}
N 220 610 220 640 {lab=BM}
N 220 700 220 730 {lab=BQ}
N 220 790 220 820 {lab=BR}
N 180 580 160 580 {lab=AVSS}
N 180 670 160 670 {lab=AVSS}
N 220 580 240 580 {lab=AVDD}
N 220 670 240 670 {lab=AVDD}
N 220 850 240 850 {lab=AVDD}
N 220 880 220 920 {lab=VBPL}
N 180 850 160 850 {lab=VBPL}
N 160 850 160 920 {lab=VBPL}
N 160 920 220 920 {lab=VBPL}
N 220 920 220 940 {lab=VBPL}
N 220 940 220 970 {lab=VBPL}
N 220 940 300 940 {lab=VBPL}
N 300 940 300 970 {lab=VBPL}
N 180 1000 160 1000 {lab=INP}
N 340 1000 360 1000 {lab=INN}
N 220 1000 240 1000 {lab=AVSS}
N 300 1000 280 1000 {lab=AVSS}
N 220 1030 220 1060 {lab=BS}
N 300 1030 300 1060 {lab=BS}
N 220 1060 260 1060 {lab=BS}
N 260 1060 300 1060 {lab=BS}
N 260 1060 260 1100 {lab=BS}
N 220 1130 200 1130 {lab=VBN}
N 260 1130 280 1130 {lab=AVSS}
N 260 1160 260 1180 {lab=AVSS}
C {devices/iopin.sym} 500 460 0 1 {name=p1 lab=INP
sim_pinnumber=1}
C {devices/iopin.sym} 500 480 0 1 {name=p2 lab=INN
sim_pinnumber=2}
C {devices/iopin.sym} 2440 940 0 0 {name=p3 lab=OUTP
sim_pinnumber=3}
C {devices/iopin.sym} 2440 960 0 0 {name=p4 lab=OUTN
sim_pinnumber=4}
C {devices/iopin.sym} 40 100 0 1 {name=p5 lab=VCP
sim_pinnumber=5}
C {devices/iopin.sym} 40 140 0 1 {name=p6 lab=VCN
sim_pinnumber=6}
C {devices/iopin.sym} 40 180 0 1 {name=p7 lab=VBN
sim_pinnumber=7}
C {devices/iopin.sym} 40 220 0 1 {name=p8 lab=CTP
sim_pinnumber=8}
C {devices/iopin.sym} 40 260 0 1 {name=p9 lab=T1
sim_pinnumber=9}
C {devices/iopin.sym} 40 300 0 1 {name=p10 lab=T1B
sim_pinnumber=10}
C {devices/iopin.sym} 40 340 0 1 {name=p11 lab=T2
sim_pinnumber=11}
C {devices/iopin.sym} 40 380 0 1 {name=p12 lab=T2B
sim_pinnumber=12}
C {devices/iopin.sym} 40 20 0 1 {name=p13 lab=AVDD
sim_pinnumber=13}
C {devices/iopin.sym} 40 60 0 1 {name=p14 lab=AVSS
sim_pinnumber=14}
C {cells/gilslice.sym} 800 700 0 0 {name=xbase scale=1}
T {base slice} 760 900 0 0 0.25 0.25 {layer=8}
C {cells/gilslice.sym} 1200 700 0 0 {name=xtrim1 scale=0.223}
T {TRIM[1] slice, x0.223} 1140 900 0 0 0.25 0.25 {layer=8}
C {cells/gilslice.sym} 1600 700 0 0 {name=xtrim2 scale=0.512}
T {TRIM[2] slice, x0.512: as the gmcell's, so k holds over the codes} 1540 900 0 0 0.25 0.25 {layer=8}
C {cells/gilslice.sym} 2000 700 0 0 {name=xcross scale=0.106}
T {cross term x0.106, on only with T1 and T2, as the gmcell's} 1940 900 0 0 0.25 0.25 {layer=8}
C {devices/lab_pin.sym} 680 640 0 0 {name=l1 lab=VCP}
C {devices/lab_pin.sym} 680 660 0 0 {name=l2 lab=VCN}
C {devices/lab_pin.sym} 680 700 0 0 {name=l3 lab=VBN}
C {devices/lab_pin.sym} 680 720 0 0 {name=l4 lab=VBPL}
C {devices/lab_pin.sym} 680 760 0 0 {name=l5 lab=AVDD}
C {devices/lab_pin.sym} 680 780 0 0 {name=l6 lab=AVSS}
C {devices/lab_pin.sym} 680 800 0 0 {name=l7 lab=AVDD}
C {devices/lab_pin.sym} 680 820 0 0 {name=l8 lab=AVSS}
C {devices/lab_pin.sym} 800 540 3 0 {name=l9 lab=AVDD}
C {devices/lab_pin.sym} 800 860 1 0 {name=l10 lab=AVSS}
C {devices/lab_pin.sym} 1080 640 0 0 {name=l11 lab=VCP}
C {devices/lab_pin.sym} 1080 660 0 0 {name=l12 lab=VCN}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l13 lab=VBN}
C {devices/lab_pin.sym} 1080 720 0 0 {name=l14 lab=VBPL}
C {devices/lab_pin.sym} 1080 760 0 0 {name=l15 lab=T1}
C {devices/lab_pin.sym} 1080 780 0 0 {name=l16 lab=T1B}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l17 lab=AVDD}
C {devices/lab_pin.sym} 1080 820 0 0 {name=l18 lab=AVSS}
C {devices/lab_pin.sym} 1200 540 3 0 {name=l19 lab=AVDD}
C {devices/lab_pin.sym} 1200 860 1 0 {name=l20 lab=AVSS}
C {devices/lab_pin.sym} 1480 640 0 0 {name=l21 lab=VCP}
C {devices/lab_pin.sym} 1480 660 0 0 {name=l22 lab=VCN}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l23 lab=VBN}
C {devices/lab_pin.sym} 1480 720 0 0 {name=l24 lab=VBPL}
C {devices/lab_pin.sym} 1480 760 0 0 {name=l25 lab=T2}
C {devices/lab_pin.sym} 1480 780 0 0 {name=l26 lab=T2B}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l27 lab=AVDD}
C {devices/lab_pin.sym} 1480 820 0 0 {name=l28 lab=AVSS}
C {devices/lab_pin.sym} 1600 540 3 0 {name=l29 lab=AVDD}
C {devices/lab_pin.sym} 1600 860 1 0 {name=l30 lab=AVSS}
C {devices/lab_pin.sym} 1880 640 0 0 {name=l31 lab=VCP}
C {devices/lab_pin.sym} 1880 660 0 0 {name=l32 lab=VCN}
C {devices/lab_pin.sym} 1880 700 0 0 {name=l33 lab=VBN}
C {devices/lab_pin.sym} 1880 720 0 0 {name=l34 lab=VBPL}
C {devices/lab_pin.sym} 1880 760 0 0 {name=l35 lab=T1}
C {devices/lab_pin.sym} 1880 780 0 0 {name=l36 lab=T1B}
C {devices/lab_pin.sym} 1880 800 0 0 {name=l37 lab=T2}
C {devices/lab_pin.sym} 1880 820 0 0 {name=l38 lab=T2B}
C {devices/lab_pin.sym} 2000 540 3 0 {name=l39 lab=AVDD}
C {devices/lab_pin.sym} 2000 860 1 0 {name=l40 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 860 0 0 {name=MC1
w=3u
l=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 860 0 1 {name=MC2
w=3u
l=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {CMFB3 share: copies of the 3u/1u CTP diode,
4 uA a side at its nominal current} 2200 720 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 2220 860 0 0 {name=l41 lab=CTP}
C {devices/lab_pin.sym} 2360 860 0 1 {name=l42 lab=CTP}
C {devices/lab_pin.sym} 2260 810 0 0 {name=l43 lab=AVDD}
C {devices/lab_pin.sym} 2320 810 0 1 {name=l44 lab=AVDD}
C {devices/lab_pin.sym} 2280 860 0 1 {name=l45 lab=AVDD}
C {devices/lab_pin.sym} 2300 860 0 0 {name=l46 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 580 0 0 {name=MBS1
w=1.6u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 670 0 0 {name=MBS2
w=1.6u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {always on: match the two load enables
at the diode's current density} 260 590 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 220 530 0 0 {name=l47 lab=AVDD}
C {devices/lab_pin.sym} 160 580 0 0 {name=l48 lab=AVSS}
C {devices/lab_pin.sym} 160 670 0 0 {name=l49 lab=AVSS}
C {devices/lab_pin.sym} 240 580 0 1 {name=l50 lab=AVDD}
C {devices/lab_pin.sym} 240 670 0 1 {name=l51 lab=AVDD}
C {sg13g2_pr/rppd.sym} 220 760 0 0 {name=RBL
w=1u
l=166.25u
b=0
model=rppd
body=AVSS
spiceprefix=X}
T {8.75 times the slice resistor} 260 750 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 850 0 0 {name=MBL
w=6.86u
l=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {load diode: base load / 8.75, so the loads
return 97 % of the tail and CTP the rest} 260 840 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 240 850 0 1 {name=l52 lab=AVDD}
C {devices/lab_wire.sym} 190 920 0 0 {name=l53 lab=VBPL}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1000 0 0 {name=MBI1
w=9.44u
l=0.5u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1000 0 1 {name=MBI2
w=9.44u
l=0.5u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {input pair at 1/18: holds the replica tail
at the Vds of the slice tails; the 13 mV
across their degeneration is left out} 380 980 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 160 1000 0 0 {name=l54 lab=INP}
C {devices/lab_pin.sym} 360 1000 0 1 {name=l55 lab=INN}
C {devices/lab_pin.sym} 240 1000 0 1 {name=l56 lab=AVSS}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l57 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1130 0 0 {name=MBT
w=8.33u
l=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {tail at 1/18: equal to the VBN diode} 300 1140 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 200 1130 0 0 {name=l58 lab=VBN}
C {devices/lab_pin.sym} 280 1130 0 1 {name=l59 lab=AVSS}
C {devices/lab_pin.sym} 260 1180 0 0 {name=l60 lab=AVSS}
