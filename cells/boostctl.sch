v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {boostctl} -200 -160 0 0 0.6 0.6 {}
T {VSTEER from a Gilbert input and steering replica at VCM; VC = VCP - VCN from unit current sources, 1:2:4:8;
a replica steering pair held at 98 % steer sets the unit current} -200 -100 0 0 0.25 0.25 {}
N 120 70 120 90 {lab=AVDD}
N 120 120 140 120 {lab=AVDD}
N 120 150 120 180 {lab=VBPD}
N 120 180 120 220 {lab=VBPD}
N 80 120 60 120 {lab=VBPD}
N 60 120 60 180 {lab=VBPD}
N 60 180 120 180 {lab=VBPD}
N 80 250 60 250 {lab=VBN}
N 120 250 140 250 {lab=AVSS}
N 120 280 120 300 {lab=AVSS}
N 260 70 260 90 {lab=AVDD}
N 260 120 280 120 {lab=AVDD}
N 200 120 220 120 {lab=VBU}
N 260 150 260 180 {lab=VNR}
N 260 180 260 220 {lab=VNR}
N 220 250 200 250 {lab=VNR}
N 200 250 200 180 {lab=VNR}
N 200 180 260 180 {lab=VNR}
N 260 250 280 250 {lab=AVSS}
N 260 280 260 300 {lab=AVSS}
N 500 70 500 90 {lab=AVDD}
N 500 120 520 120 {lab=AVDD}
N 460 120 440 120 {lab=VBPD}
N 500 150 500 200 {lab=VSTEER}
N 500 200 500 230 {lab=VSTEER}
N 460 260 440 260 {lab=VSTEER}
N 440 260 440 200 {lab=VSTEER}
N 440 200 500 200 {lab=VSTEER}
N 500 260 520 260 {lab=AVSS}
N 500 290 500 320 {lab=RZ}
N 500 380 500 430 {lab=STR}
N 500 430 500 470 {lab=STR}
N 500 430 580 430 {lab=STR}
N 580 370 580 340 {lab=RD}
N 580 280 580 260 {lab=AVDD}
N 620 310 640 310 {lab=VBPD}
N 580 310 560 310 {lab=AVSS}
N 580 400 560 400 {lab=AVSS}
N 620 400 640 400 {lab=VCM}
N 460 500 440 500 {lab=VBN}
N 500 500 520 500 {lab=AVSS}
N 500 530 500 550 {lab=AVSS}
N 500 200 760 200 {lab=VSTEER}
N 760 170 760 200 {lab=VSTEER}
N 760 200 760 230 {lab=VSTEER}
N 760 110 760 80 {lab=VCP}
N 760 80 2100 80 {lab=VCP}
N 2100 80 2100 780 {lab=VCP}
N 760 290 760 800 {lab=VCN}
N 780 780 1180 780 {lab=VCP}
N 1180 780 1580 780 {lab=VCP}
N 1580 780 1980 780 {lab=VCP}
N 1980 780 2100 780 {lab=VCP}
N 2100 780 2200 780 {lab=VCP}
N 680 800 760 800 {lab=VCN}
N 760 800 1080 800 {lab=VCN}
N 1080 800 1480 800 {lab=VCN}
N 1480 800 1880 800 {lab=VCN}
N 1880 800 2200 800 {lab=VCN}
N 540 1010 580 1010 {lab=BOOST0}
N 580 960 580 1010 {lab=BOOST0}
N 580 1010 580 1060 {lab=BOOST0}
N 620 990 620 1010 {lab=B0B}
N 620 1010 620 1030 {lab=B0B}
N 620 1010 680 1010 {lab=B0B}
N 680 1010 700 1010 {lab=B0B}
N 680 910 680 1010 {lab=B0B}
N 700 960 700 1010 {lab=B0B}
N 700 1010 700 1060 {lab=B0B}
N 740 990 740 1010 {lab=B0}
N 740 1010 740 1030 {lab=B0}
N 740 1010 780 1010 {lab=B0}
N 780 1010 780 910 {lab=B0}
N 680 850 680 800 {lab=VCN}
N 780 850 780 780 {lab=VCP}
N 620 910 620 930 {lab=AVDD}
N 620 960 640 960 {lab=AVDD}
N 620 1090 620 1110 {lab=AVSS}
N 620 1060 640 1060 {lab=AVSS}
N 740 910 740 930 {lab=AVDD}
N 740 960 760 960 {lab=AVDD}
N 740 1090 740 1110 {lab=AVSS}
N 740 1060 760 1060 {lab=AVSS}
N 680 880 700 880 {lab=AVSS}
N 620 880 640 880 {lab=VNR}
N 780 880 760 880 {lab=AVDD}
N 820 880 840 880 {lab=VBU}
N 940 1010 980 1010 {lab=BOOST1}
N 980 960 980 1010 {lab=BOOST1}
N 980 1010 980 1060 {lab=BOOST1}
N 1020 990 1020 1010 {lab=B1B}
N 1020 1010 1020 1030 {lab=B1B}
N 1020 1010 1080 1010 {lab=B1B}
N 1080 1010 1100 1010 {lab=B1B}
N 1080 910 1080 1010 {lab=B1B}
N 1100 960 1100 1010 {lab=B1B}
N 1100 1010 1100 1060 {lab=B1B}
N 1140 990 1140 1010 {lab=B1}
N 1140 1010 1140 1030 {lab=B1}
N 1140 1010 1180 1010 {lab=B1}
N 1180 1010 1180 910 {lab=B1}
N 1080 850 1080 800 {lab=VCN}
N 1180 850 1180 780 {lab=VCP}
N 1020 910 1020 930 {lab=AVDD}
N 1020 960 1040 960 {lab=AVDD}
N 1020 1090 1020 1110 {lab=AVSS}
N 1020 1060 1040 1060 {lab=AVSS}
N 1140 910 1140 930 {lab=AVDD}
N 1140 960 1160 960 {lab=AVDD}
N 1140 1090 1140 1110 {lab=AVSS}
N 1140 1060 1160 1060 {lab=AVSS}
N 1080 880 1100 880 {lab=AVSS}
N 1020 880 1040 880 {lab=VNR}
N 1180 880 1160 880 {lab=AVDD}
N 1220 880 1240 880 {lab=VBU}
N 1340 1010 1380 1010 {lab=BOOST2}
N 1380 960 1380 1010 {lab=BOOST2}
N 1380 1010 1380 1060 {lab=BOOST2}
N 1420 990 1420 1010 {lab=B2B}
N 1420 1010 1420 1030 {lab=B2B}
N 1420 1010 1480 1010 {lab=B2B}
N 1480 1010 1500 1010 {lab=B2B}
N 1480 910 1480 1010 {lab=B2B}
N 1500 960 1500 1010 {lab=B2B}
N 1500 1010 1500 1060 {lab=B2B}
N 1540 990 1540 1010 {lab=B2}
N 1540 1010 1540 1030 {lab=B2}
N 1540 1010 1580 1010 {lab=B2}
N 1580 1010 1580 910 {lab=B2}
N 1480 850 1480 800 {lab=VCN}
N 1580 850 1580 780 {lab=VCP}
N 1420 910 1420 930 {lab=AVDD}
N 1420 960 1440 960 {lab=AVDD}
N 1420 1090 1420 1110 {lab=AVSS}
N 1420 1060 1440 1060 {lab=AVSS}
N 1540 910 1540 930 {lab=AVDD}
N 1540 960 1560 960 {lab=AVDD}
N 1540 1090 1540 1110 {lab=AVSS}
N 1540 1060 1560 1060 {lab=AVSS}
N 1480 880 1500 880 {lab=AVSS}
N 1420 880 1440 880 {lab=VNR}
N 1580 880 1560 880 {lab=AVDD}
N 1620 880 1640 880 {lab=VBU}
N 1740 1010 1780 1010 {lab=BOOST3}
N 1780 960 1780 1010 {lab=BOOST3}
N 1780 1010 1780 1060 {lab=BOOST3}
N 1820 990 1820 1010 {lab=B3B}
N 1820 1010 1820 1030 {lab=B3B}
N 1820 1010 1880 1010 {lab=B3B}
N 1880 1010 1900 1010 {lab=B3B}
N 1880 910 1880 1010 {lab=B3B}
N 1900 960 1900 1010 {lab=B3B}
N 1900 1010 1900 1060 {lab=B3B}
N 1940 990 1940 1010 {lab=B3}
N 1940 1010 1940 1030 {lab=B3}
N 1940 1010 1980 1010 {lab=B3}
N 1980 1010 1980 910 {lab=B3}
N 1880 850 1880 800 {lab=VCN}
N 1980 850 1980 780 {lab=VCP}
N 1820 910 1820 930 {lab=AVDD}
N 1820 960 1840 960 {lab=AVDD}
N 1820 1090 1820 1110 {lab=AVSS}
N 1820 1060 1840 1060 {lab=AVSS}
N 1940 910 1940 930 {lab=AVDD}
N 1940 960 1960 960 {lab=AVDD}
N 1940 1090 1940 1110 {lab=AVSS}
N 1940 1060 1960 1060 {lab=AVSS}
N 1880 880 1900 880 {lab=AVSS}
N 1820 880 1840 880 {lab=VNR}
N 1980 880 1960 880 {lab=AVDD}
N 2020 880 2040 880 {lab=VBU}
N 1060 130 1060 150 {lab=AVDD}
N 1060 180 1080 180 {lab=AVDD}
N 1000 180 1020 180 {lab=VBU}
N 1060 210 1060 250 {lab=VRP}
N 1040 340 1060 340 {lab=VSTEER}
N 1060 310 1060 340 {lab=VSTEER}
N 1060 340 1060 370 {lab=VSTEER}
N 1060 430 1060 460 {lab=VRN}
N 1000 490 1020 490 {lab=VNR}
N 1060 490 1080 490 {lab=AVSS}
N 1060 520 1060 540 {lab=AVSS}
N 1260 250 1260 270 {lab=AVDD}
N 1200 300 1220 300 {lab=VRP}
N 1260 300 1280 300 {lab=AVSS}
N 1340 300 1360 300 {lab=AVSS}
N 1400 300 1420 300 {lab=VRN}
N 1260 330 1260 360 {lab=RQ}
N 1360 330 1360 360 {lab=RQ}
N 1260 360 1310 360 {lab=RQ}
N 1310 360 1360 360 {lab=RQ}
N 1310 360 1310 390 {lab=RQ}
N 1250 420 1270 420 {lab=VBN}
N 1310 420 1330 420 {lab=AVSS}
N 1310 450 1310 470 {lab=AVSS}
N 1360 150 1360 170 {lab=AVDD}
N 1300 200 1320 200 {lab=VBU}
N 1360 200 1380 200 {lab=AVDD}
N 1360 230 1360 250 {lab=VBU}
N 1360 250 1360 270 {lab=VBU}
N 1360 250 1480 250 {lab=VBU}
N 1480 170 1480 190 {lab=AVDD}
C {devices/iopin.sym} 540 1010 0 1 {name=p1 lab=BOOST0
sim_pinnumber=1}
C {devices/iopin.sym} 940 1010 0 1 {name=p2 lab=BOOST1
sim_pinnumber=2}
C {devices/iopin.sym} 1340 1010 0 1 {name=p3 lab=BOOST2
sim_pinnumber=3}
C {devices/iopin.sym} 1740 1010 0 1 {name=p4 lab=BOOST3
sim_pinnumber=4}
C {devices/iopin.sym} 640 400 0 0 {name=p5 lab=VCM
sim_pinnumber=5}
C {devices/iopin.sym} -200 80 0 1 {name=p6 lab=VBN
sim_pinnumber=6}
C {devices/iopin.sym} 2200 780 0 0 {name=p7 lab=VCP
sim_pinnumber=7}
C {devices/iopin.sym} 2200 800 0 0 {name=p8 lab=VCN
sim_pinnumber=8}
C {devices/iopin.sym} -200 0 0 1 {name=p9 lab=AVDD
sim_pinnumber=9}
C {devices/iopin.sym} -200 40 0 1 {name=p10 lab=AVSS
sim_pinnumber=10}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 120 0 0 {name=MPD
w=10u
l=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {PMOS reference, 5 uA;
L = 2 um like the units} -110 20 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 120 70 0 0 {name=l1 lab=AVDD}
C {devices/lab_pin.sym} 140 120 0 1 {name=l2 lab=AVDD}
C {devices/lab_wire.sym} 90 180 0 0 {name=l3 lab=VBPD}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 250 0 0 {name=MNP
w=4.165u
l=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {half the VBN diode: 5 uA} -110 320 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 60 250 0 0 {name=l4 lab=VBN}
C {devices/lab_pin.sym} 140 250 0 1 {name=l5 lab=AVSS}
C {devices/lab_pin.sym} 120 300 0 0 {name=l6 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 120 0 0 {name=MPN
w=1u
l=2u
ng=1
m=4
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 250 0 0 {name=MNR
w=1u
l=2u
ng=1
m=4
model=sg13_hv_nmos
spiceprefix=X}
T {four PMOS units into four NMOS units:
the NMOS units copy the PMOS unit current} 180 320 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 200 120 0 0 {name=l7 lab=VBU}
C {devices/lab_pin.sym} 260 70 0 0 {name=l8 lab=AVDD}
C {devices/lab_pin.sym} 280 120 0 1 {name=l9 lab=AVDD}
C {devices/lab_pin.sym} 280 250 0 1 {name=l10 lab=AVSS}
C {devices/lab_pin.sym} 260 300 0 0 {name=l11 lab=AVSS}
C {devices/lab_wire.sym} 230 180 0 0 {name=l12 lab=VNR}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 120 0 0 {name=MPY
w=20u
l=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {10 uA into the steering replica} 540 100 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 500 70 0 0 {name=l13 lab=AVDD}
C {devices/lab_pin.sym} 520 120 0 1 {name=l14 lab=AVDD}
C {devices/lab_pin.sym} 440 120 0 0 {name=l15 lab=VBPD}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 260 0 0 {name=MRS
w=3.5u
l=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {steering replica at 2.5 times the full-steer density:
its extra overdrive is the input pair's drain margin} 540 240 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 520 260 0 1 {name=l16 lab=AVSS}
C {devices/lab_wire.sym} 620 200 0 0 {name=l17 lab=VSTEER}
C {sg13g2_pr/rppd.sym} 500 350 0 0 {name=RX
w=1u
l=30u
b=0
model=rppd
body=AVSS
spiceprefix=X}
T {7.9 kohm: centres DA between the input and steering margins at the hot 3.0 V crossings} 300 340 0 1 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 1 {name=MRI
w=19.8u
l=0.5u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {Gilbert input device near its density, gate at VCM} 660 420 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 580 260 0 0 {name=l18 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 310 0 1 {name=MRC
w=6u
l=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {cascode from VBPD: keeps MRI below 1.2 V Vds} 660 290 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 640 310 0 1 {name=l81 lab=VBPD}
C {devices/lab_pin.sym} 560 310 0 0 {name=l82 lab=AVSS}
C {devices/lab_pin.sym} 560 400 0 0 {name=l19 lab=AVSS}
C {devices/lab_wire.sym} 540 430 0 0 {name=l20 lab=STR}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 500 0 0 {name=MRT
w=16.66u
l=1u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {replica tail: twice the VBN diode, 20 uA} 540 520 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 440 500 0 0 {name=l21 lab=VBN}
C {devices/lab_pin.sym} 520 500 0 1 {name=l22 lab=AVSS}
C {devices/lab_pin.sym} 500 550 0 0 {name=l23 lab=AVSS}
C {sg13g2_pr/rppd.sym} 760 140 0 0 {name=RHP
w=1u
l=53.5u
b=0
model=rppd
body=AVSS
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 760 260 0 0 {name=RHN
w=1u
l=160.5u
b=0
model=rppd
body=AVSS
spiceprefix=X}
T {14 and 42 kohm: VCP takes a quarter of VC and VCN the rest,
so the on device's source, DA, stays where it sits at BOOST 0} 800 220 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 960 0 0 {name=MA0P
w=8u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1060 0 0 {name=MA0N
w=4u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 960 0 0 {name=MB0P
w=8u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1060 0 0 {name=MB0N
w=4u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 880 0 0 {name=MU0N
w=1u
l=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 880 2 0 {name=MU0P
w=1u
l=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {bit 0: one unit a side} 560 1140 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 620 910 0 0 {name=l24 lab=AVDD}
C {devices/lab_pin.sym} 640 960 0 1 {name=l25 lab=AVDD}
C {devices/lab_pin.sym} 620 1110 0 0 {name=l26 lab=AVSS}
C {devices/lab_pin.sym} 640 1060 0 1 {name=l27 lab=AVSS}
C {devices/lab_pin.sym} 740 910 0 0 {name=l28 lab=AVDD}
C {devices/lab_pin.sym} 760 960 0 1 {name=l29 lab=AVDD}
C {devices/lab_pin.sym} 740 1110 0 0 {name=l30 lab=AVSS}
C {devices/lab_pin.sym} 760 1060 0 1 {name=l31 lab=AVSS}
C {devices/lab_pin.sym} 700 880 0 1 {name=l32 lab=AVSS}
C {devices/lab_pin.sym} 620 880 0 0 {name=l33 lab=VNR}
C {devices/lab_pin.sym} 760 880 0 0 {name=l34 lab=AVDD}
C {devices/lab_pin.sym} 840 880 0 1 {name=l35 lab=VBU}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 960 0 0 {name=MA1P
w=8u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1060 0 0 {name=MA1N
w=4u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 960 0 0 {name=MB1P
w=8u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 1060 0 0 {name=MB1N
w=4u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 880 0 0 {name=MU1N
w=1u
l=2u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 880 2 0 {name=MU1P
w=1u
l=2u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X}
T {bit 1: two units} 960 1140 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 1020 910 0 0 {name=l36 lab=AVDD}
C {devices/lab_pin.sym} 1040 960 0 1 {name=l37 lab=AVDD}
C {devices/lab_pin.sym} 1020 1110 0 0 {name=l38 lab=AVSS}
C {devices/lab_pin.sym} 1040 1060 0 1 {name=l39 lab=AVSS}
C {devices/lab_pin.sym} 1140 910 0 0 {name=l40 lab=AVDD}
C {devices/lab_pin.sym} 1160 960 0 1 {name=l41 lab=AVDD}
C {devices/lab_pin.sym} 1140 1110 0 0 {name=l42 lab=AVSS}
C {devices/lab_pin.sym} 1160 1060 0 1 {name=l43 lab=AVSS}
C {devices/lab_pin.sym} 1100 880 0 1 {name=l44 lab=AVSS}
C {devices/lab_pin.sym} 1020 880 0 0 {name=l45 lab=VNR}
C {devices/lab_pin.sym} 1160 880 0 0 {name=l46 lab=AVDD}
C {devices/lab_pin.sym} 1240 880 0 1 {name=l47 lab=VBU}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 960 0 0 {name=MA2P
w=8u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1060 0 0 {name=MA2N
w=4u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 960 0 0 {name=MB2P
w=8u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 1060 0 0 {name=MB2N
w=4u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 880 0 0 {name=MU2N
w=1u
l=2u
ng=1
m=4
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 880 2 0 {name=MU2P
w=1u
l=2u
ng=1
m=4
model=sg13_hv_pmos
spiceprefix=X}
T {bit 2: four units} 1360 1140 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 1420 910 0 0 {name=l48 lab=AVDD}
C {devices/lab_pin.sym} 1440 960 0 1 {name=l49 lab=AVDD}
C {devices/lab_pin.sym} 1420 1110 0 0 {name=l50 lab=AVSS}
C {devices/lab_pin.sym} 1440 1060 0 1 {name=l51 lab=AVSS}
C {devices/lab_pin.sym} 1540 910 0 0 {name=l52 lab=AVDD}
C {devices/lab_pin.sym} 1560 960 0 1 {name=l53 lab=AVDD}
C {devices/lab_pin.sym} 1540 1110 0 0 {name=l54 lab=AVSS}
C {devices/lab_pin.sym} 1560 1060 0 1 {name=l55 lab=AVSS}
C {devices/lab_pin.sym} 1500 880 0 1 {name=l56 lab=AVSS}
C {devices/lab_pin.sym} 1420 880 0 0 {name=l57 lab=VNR}
C {devices/lab_pin.sym} 1560 880 0 0 {name=l58 lab=AVDD}
C {devices/lab_pin.sym} 1640 880 0 1 {name=l59 lab=VBU}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 960 0 0 {name=MA3P
w=8u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1060 0 0 {name=MA3N
w=4u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 960 0 0 {name=MB3P
w=8u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1060 0 0 {name=MB3N
w=4u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 880 0 0 {name=MU3N
w=1u
l=2u
ng=1
m=8
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 880 2 0 {name=MU3P
w=1u
l=2u
ng=1
m=8
model=sg13_hv_pmos
spiceprefix=X}
T {bit 3: eight units} 1760 1140 0 0 0.2 0.2 {layer=8}
T {inverters sized for eight units on their outputs, 1 mV drop;
the units' sources sit on the bit lines, so an idle unit is cut off
by its own source and no analog switch touches VBU or VNR} 560 1180 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 1820 910 0 0 {name=l60 lab=AVDD}
C {devices/lab_pin.sym} 1840 960 0 1 {name=l61 lab=AVDD}
C {devices/lab_pin.sym} 1820 1110 0 0 {name=l62 lab=AVSS}
C {devices/lab_pin.sym} 1840 1060 0 1 {name=l63 lab=AVSS}
C {devices/lab_pin.sym} 1940 910 0 0 {name=l64 lab=AVDD}
C {devices/lab_pin.sym} 1960 960 0 1 {name=l65 lab=AVDD}
C {devices/lab_pin.sym} 1940 1110 0 0 {name=l66 lab=AVSS}
C {devices/lab_pin.sym} 1960 1060 0 1 {name=l67 lab=AVSS}
C {devices/lab_pin.sym} 1900 880 0 1 {name=l68 lab=AVSS}
C {devices/lab_pin.sym} 1820 880 0 0 {name=l69 lab=VNR}
C {devices/lab_pin.sym} 1960 880 0 0 {name=l70 lab=AVDD}
C {devices/lab_pin.sym} 2040 880 0 1 {name=l71 lab=VBU}
C {devices/lab_wire.sym} 650 1010 0 0 {name=l72 lab=B0B}
C {devices/lab_wire.sym} 760 1010 0 0 {name=l73 lab=B0}
C {devices/lab_wire.sym} 1050 1010 0 0 {name=l74 lab=B1B}
C {devices/lab_wire.sym} 1160 1010 0 0 {name=l75 lab=B1}
C {devices/lab_wire.sym} 1450 1010 0 0 {name=l76 lab=B2B}
C {devices/lab_wire.sym} 1560 1010 0 0 {name=l77 lab=B2}
C {devices/lab_wire.sym} 1850 1010 0 0 {name=l78 lab=B3B}
C {devices/lab_wire.sym} 1960 1010 0 0 {name=l79 lab=B3}
C {devices/lab_wire.sym} 500 305 0 0 {name=l80 lab=RZ}
T {steering loop} 1000 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 180 0 0 {name=MFP
w=1u
l=2u
ng=1
m=15
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1060 280 0 0 {name=RFP
w=1u
l=53.5u
b=0
model=rppd
body=AVSS
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1060 400 0 0 {name=RFN
w=1u
l=160.5u
b=0
model=rppd
body=AVSS
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 490 0 0 {name=MFN
w=1u
l=2u
ng=1
m=15
model=sg13_hv_nmos
spiceprefix=X}
T {a full-code side: 15 units
into copies of RHP and RHN} 860 560 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 1060 130 0 0 {name=l83 lab=AVDD}
C {devices/lab_pin.sym} 1080 180 0 1 {name=l84 lab=AVDD}
C {devices/lab_pin.sym} 1000 180 0 0 {name=l85 lab=VBU}
C {devices/lab_pin.sym} 1040 340 0 0 {name=l86 lab=VSTEER}
C {devices/lab_pin.sym} 1000 490 0 0 {name=l87 lab=VNR}
C {devices/lab_pin.sym} 1080 490 0 1 {name=l88 lab=AVSS}
C {devices/lab_pin.sym} 1060 540 0 0 {name=l89 lab=AVSS}
C {devices/lab_wire.sym} 1060 230 0 0 {name=l90 lab=VRP}
C {devices/lab_wire.sym} 1060 445 0 0 {name=l91 lab=VRN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 300 0 0 {name=MQP
w=38.9u
l=2u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 300 0 1 {name=MQN
w=38.9u
l=2u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {replica steering pair at the slices' density:
50 uA over 38.9 um as 86 uA over 70 um} 1440 320 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 1260 250 0 0 {name=l92 lab=AVDD}
C {devices/lab_pin.sym} 1200 300 0 0 {name=l93 lab=VRP}
C {devices/lab_pin.sym} 1280 300 0 1 {name=l94 lab=AVSS}
C {devices/lab_pin.sym} 1340 300 0 0 {name=l95 lab=AVSS}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l96 lab=VRN}
C {devices/lab_wire.sym} 1285 360 0 0 {name=l97 lab=RQ}
C {sg13g2_pr/sg13_hv_nmos.sym} 1290 420 0 0 {name=MQT
w=41.65u
l=1u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {tail: five times the VBN diode,
so it follows TRIM[0]} 1350 440 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 1250 420 0 0 {name=l100 lab=VBN}
C {devices/lab_pin.sym} 1330 420 0 1 {name=l101 lab=AVSS}
C {devices/lab_pin.sym} 1310 470 0 0 {name=l102 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 200 0 0 {name=MQR
w=1u
l=15u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {diode at 7.5 times a unit's length: the units copy about 7 times
the off side's current, so VC settles where the off side carries about
0.1 % of the tail. In weak inversion the off side has about four times
the on side's gm per current, so the slices keep 98 % of the full-steer gm} 1500 130 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 1360 150 0 0 {name=l103 lab=AVDD}
C {devices/lab_pin.sym} 1300 200 0 0 {name=l104 lab=VBU}
C {devices/lab_pin.sym} 1380 200 0 1 {name=l105 lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 1480 220 0 0 {name=CB
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
T {sets the loop's dominant pole} 1500 200 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 1480 170 0 0 {name=l106 lab=AVDD}
C {devices/lab_wire.sym} 1420 250 0 0 {name=l107 lab=VBU}
