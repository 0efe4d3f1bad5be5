v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gilslice} -100 -200 0 0 0.6 0.6 {}
T {one trim slice of the Gilbert cell, widths times scale} -100 -130 0 0 0.25 0.25 {}
N 820 -40 820 -20 {lab=AVDD}
N 820 40 820 60 {lab=MIDP}
N 820 60 820 90 {lab=MIDP}
N 820 60 920 60 {lab=MIDP}
N 820 150 820 160 {lab=Q}
N 820 10 840 10 {lab=AVDD}
N 780 10 760 10 {lab=EAB}
N 820 120 840 120 {lab=AVDD}
N 780 120 760 120 {lab=EBB}
N 880 90 860 90 {lab=EAB}
N 920 90 940 90 {lab=AVSS}
N 920 120 920 140 {lab=AVSS}
N 300 160 400 160 {lab=Q}
N 400 160 460 160 {lab=Q}
N 460 160 820 160 {lab=Q}
N 820 160 1200 160 {lab=Q}
N 260 190 240 190 {lab=EAB}
N 300 190 320 190 {lab=AVSS}
N 300 220 300 240 {lab=AVSS}
N 400 190 420 190 {lab=AVSS}
N 400 220 400 240 {lab=AVSS}
N 460 200 460 160 {lab=Q}
N 1200 200 1200 160 {lab=Q}
N 460 260 460 290 {lab=RN}
N 1200 260 1200 290 {lab=RP}
N 380 320 420 320 {lab=VBPL}
N 1240 320 1280 320 {lab=VBPL}
N 460 320 480 320 {lab=AVDD}
N 1200 320 1180 320 {lab=AVDD}
N 460 350 460 440 {lab=OUTN}
N 1200 350 1200 480 {lab=OUTP}
N 400 440 460 440 {lab=OUTN}
N 460 440 580 440 {lab=OUTN}
N 580 440 1000 440 {lab=OUTN}
N 660 480 1080 480 {lab=OUTP}
N 1080 480 1200 480 {lab=OUTP}
N 1200 480 1260 480 {lab=OUTP}
N 580 590 580 440 {lab=OUTN}
N 660 590 660 480 {lab=OUTP}
N 1000 590 1000 440 {lab=OUTN}
N 1080 590 1080 480 {lab=OUTP}
N 520 620 540 620 {lab=VCP}
N 700 620 830 620 {lab=VCN}
N 830 620 960 620 {lab=VCN}
N 830 620 830 580 {lab=VCN}
N 1120 620 1140 620 {lab=VCP}
N 580 620 600 620 {lab=AVSS}
N 660 620 640 620 {lab=AVSS}
N 1000 620 1020 620 {lab=AVSS}
N 1080 620 1060 620 {lab=AVSS}
N 580 650 620 650 {lab=DA}
N 620 650 660 650 {lab=DA}
N 620 650 620 690 {lab=DA}
N 620 690 620 730 {lab=DA}
N 1000 650 1020 650 {lab=DB}
N 1020 650 1080 650 {lab=DB}
N 1020 650 1020 690 {lab=DB}
N 1020 690 1020 730 {lab=DB}
N 620 690 500 690 {lab=DA}
N 500 690 380 690 {lab=DA}
N 500 610 500 630 {lab=AVDD}
N 380 610 380 630 {lab=AVDD}
N 500 660 520 660 {lab=AVDD}
N 380 660 400 660 {lab=AVDD}
N 1020 690 1180 690 {lab=DB}
N 1180 690 1300 690 {lab=DB}
N 1180 610 1180 630 {lab=AVDD}
N 1300 610 1300 630 {lab=AVDD}
N 1180 660 1160 660 {lab=AVDD}
N 1300 660 1280 660 {lab=AVDD}
N 540 760 580 760 {lab=INP}
N 1060 760 1100 760 {lab=INN}
N 620 760 640 760 {lab=AVSS}
N 1020 760 1000 760 {lab=AVSS}
N 620 790 620 800 {lab=SA}
N 1020 790 1020 800 {lab=SB}
N 620 860 700 860 {lab=ST}
N 700 860 800 860 {lab=ST}
N 800 860 820 860 {lab=ST}
N 820 860 1020 860 {lab=ST}
N 700 790 700 860 {lab=ST}
N 800 790 800 860 {lab=ST}
N 700 710 700 730 {lab=AVDD}
N 800 710 800 730 {lab=AVDD}
N 700 760 720 760 {lab=AVDD}
N 800 760 820 760 {lab=AVDD}
N 820 860 820 890 {lab=ST}
N 820 920 840 920 {lab=AVSS}
N 820 950 820 980 {lab=AVSS}
N 200 640 200 670 {lab=VBN}
N 140 700 160 700 {lab=EA}
N 200 700 220 700 {lab=AVSS}
N 200 730 200 750 {lab=MIDN}
N 200 750 200 770 {lab=MIDN}
N 200 750 300 750 {lab=MIDN}
N 140 800 160 800 {lab=EB}
N 200 800 220 800 {lab=AVSS}
N 240 780 260 780 {lab=EAB}
N 300 780 320 780 {lab=AVSS}
N 300 810 300 830 {lab=AVSS}
N 200 830 200 880 {lab=GN}
N 200 880 400 880 {lab=GN}
N 400 880 580 880 {lab=GN}
N 580 880 780 880 {lab=GN}
N 780 880 780 920 {lab=GN}
N 340 910 360 910 {lab=EAB}
N 400 910 420 910 {lab=AVSS}
N 400 940 400 960 {lab=AVSS}
N 520 910 540 910 {lab=EBB}
N 580 910 600 910 {lab=AVSS}
N 580 940 580 960 {lab=AVSS}
N 1520 860 1540 860 {lab=AVSS}
N 1660 860 1680 860 {lab=AVSS}
N 1520 1200 1540 1200 {lab=AVSS}
N 1660 1200 1680 1200 {lab=AVSS}
N 1520 1230 1520 1260 {lab=YA}
N 1680 1230 1680 1260 {lab=YB}
C {devices/iopin.sym} -100 -40 0 0 {name=p1 lab=AVDD}
C {devices/iopin.sym} -100 1000 0 0 {name=p2 lab=AVSS}
C {devices/iopin.sym} -100 1040 0 0 {name=p3 lab=EA}
C {devices/iopin.sym} -100 1080 0 0 {name=p4 lab=EAB}
C {devices/iopin.sym} -100 1120 0 0 {name=p5 lab=EB}
C {devices/iopin.sym} -100 1160 0 0 {name=p6 lab=EBB}
C {devices/iopin.sym} 540 760 0 1 {name=p7 lab=INP}
C {devices/iopin.sym} 1100 760 0 0 {name=p8 lab=INN}
C {devices/iopin.sym} 400 440 0 1 {name=p9 lab=OUTN}
C {devices/iopin.sym} 1260 480 0 0 {name=p10 lab=OUTP}
C {devices/iopin.sym} 520 620 0 1 {name=p11 lab=VCP}
C {devices/iopin.sym} 830 580 3 0 {name=p12 lab=VCN}
C {devices/iopin.sym} 200 640 3 0 {name=p13 lab=VBN}
C {devices/iopin.sym} 380 320 0 1 {name=p14 lab=VBPL}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 10 0 0 {name=MSP1
w="\{28u*scale\}"
l=0.5u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {enables the loads: 40 mV at 0.18 mA,
matched by MBS1 in gilbert} 860 -20 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 120 0 0 {name=MSP2
w="\{28u*scale\}"
l=0.5u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {second enable, cross slice} 700 140 0 1 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 90 0 0 {name=MKP
w=0.5u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {holds the midpoint when EA is low, sees AVDD} 960 70 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 820 -40 0 0 {name=l1 lab=AVDD}
C {devices/lab_pin.sym} 840 10 0 1 {name=l2 lab=AVDD}
C {devices/lab_pin.sym} 760 10 0 0 {name=l3 lab=EAB}
C {devices/lab_pin.sym} 840 120 0 1 {name=l4 lab=AVDD}
C {devices/lab_pin.sym} 760 120 0 0 {name=l5 lab=EBB}
C {devices/lab_pin.sym} 860 90 0 0 {name=l6 lab=EAB}
C {devices/lab_pin.sym} 940 90 0 1 {name=l7 lab=AVSS}
C {devices/lab_pin.sym} 920 140 0 0 {name=l8 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 190 0 0 {name=MKQ1
w=0.5u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 190 0 0 {name=MKQ2
w=0.5u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {ground the resistor tops of an idle slice,
so the load sources have a DC path} 120 250 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 240 190 0 0 {name=l9 lab=EAB}
C {devices/lab_pin.sym} 320 190 0 1 {name=l10 lab=AVSS}
C {devices/lab_pin.sym} 300 240 0 0 {name=l11 lab=AVSS}
C {devices/lab_pin.sym} 360 190 0 0 {name=l12 lab=EBB}
C {devices/lab_pin.sym} 420 190 0 1 {name=l13 lab=AVSS}
C {devices/lab_pin.sym} 400 240 0 0 {name=l14 lab=AVSS}
C {sg13g2_pr/rppd.sym} 460 230 0 0 {name=RL2
w=1u
l="\{19u/scale\}"
b=0
model=rppd
body=AVSS
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1200 230 0 0 {name=RL1
w=1u
l="\{19u/scale\}"
b=0
model=rppd
body=AVSS
spiceprefix=X}
T {5 kohm, 0.43 V at 87 uA: sets the load noise} 1230 210 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 320 0 0 {name=ML2
w="\{60u*scale\}"
l=1u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 320 0 1 {name=ML1
w="\{60u*scale\}"
l=1u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {returns 97 % of I/2 into the output;
wide so VBPL stays above 1 V at 3.0 V} 1300 300 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 480 320 0 1 {name=l15 lab=AVDD}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l16 lab=AVDD}
C {devices/lab_pin.sym} 1280 320 0 1 {name=l17 lab=VBPL}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 620 0 0 {name=MS1
w="\{70u*scale\}"
l=2u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 620 0 1 {name=MS2
w="\{70u*scale\}"
l=2u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 620 0 0 {name=MS3
w="\{70u*scale\}"
l=2u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 620 0 1 {name=MS4
w="\{70u*scale\}"
l=2u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {steering quad: Vov 0.24 V fully steered at tt;
L = 2 um for output conductance, pole still above 200 MHz} 700 520 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 600 620 0 1 {name=l18 lab=AVSS}
C {devices/lab_pin.sym} 640 620 0 0 {name=l19 lab=AVSS}
C {devices/lab_pin.sym} 1020 620 0 1 {name=l20 lab=AVSS}
C {devices/lab_pin.sym} 1060 620 0 0 {name=l21 lab=AVSS}
C {devices/lab_pin.sym} 1140 620 0 1 {name=l22 lab=VCP}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 660 0 0 {name=MCA1
w=0.5u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 660 0 0 {name=MCA2
w=0.5u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 660 0 1 {name=MCB1
w=0.5u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 660 0 1 {name=MCB2
w=0.5u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {pull DA and DB to AVDD in an idle slice;
minimum size, they only hold the nodes} 280 560 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 500 610 0 0 {name=l23 lab=AVDD}
C {devices/lab_pin.sym} 380 610 0 0 {name=l24 lab=AVDD}
C {devices/lab_pin.sym} 520 660 0 1 {name=l25 lab=AVDD}
C {devices/lab_pin.sym} 400 660 0 1 {name=l26 lab=AVDD}
C {devices/lab_pin.sym} 460 660 0 0 {name=l27 lab=EA}
C {devices/lab_pin.sym} 340 660 0 0 {name=l28 lab=EB}
C {devices/lab_pin.sym} 1180 610 0 0 {name=l29 lab=AVDD}
C {devices/lab_pin.sym} 1300 610 0 0 {name=l30 lab=AVDD}
C {devices/lab_pin.sym} 1160 660 0 0 {name=l31 lab=AVDD}
C {devices/lab_pin.sym} 1280 660 0 0 {name=l32 lab=AVDD}
C {devices/lab_pin.sym} 1220 660 0 1 {name=l33 lab=EA}
C {devices/lab_pin.sym} 1340 660 0 1 {name=l34 lab=EB}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 760 0 0 {name=MI1
w="\{194u*scale\}"
l=0.5u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 760 0 1 {name=MI2
w="\{194u*scale\}"
l=0.5u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {input pair: gm 1.8 mS at 86 uA, 1.45 mS degenerated;
the width buys the gm, so the current and its noise stay} 1120 760 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 640 760 0 1 {name=l35 lab=AVSS}
C {devices/lab_pin.sym} 1000 760 0 0 {name=l36 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 760 0 0 {name=MCS1
w=0.5u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 760 0 0 {name=MCS2
w=0.5u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {hold ST at AVDD when idle} 840 720 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 660 760 0 0 {name=l37 lab=EA}
C {devices/lab_pin.sym} 760 760 0 0 {name=l38 lab=EB}
C {devices/lab_pin.sym} 700 710 0 0 {name=l39 lab=AVDD}
C {devices/lab_pin.sym} 800 710 0 0 {name=l40 lab=AVDD}
C {devices/lab_pin.sym} 720 760 0 1 {name=l41 lab=AVDD}
C {devices/lab_pin.sym} 820 760 0 1 {name=l42 lab=AVDD}
C {sg13g2_pr/rppd.sym} 620 830 0 0 {name=RS1
w="\{17.5u*scale\}"
l=9.35u
b=0
model=rppd
body=ST
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1020 830 0 0 {name=RS2
w="\{17.5u*scale\}"
l=9.35u
b=0
model=rppd
body=ST
spiceprefix=X}
T {142 ohm: 1/gm is 3.9 times the degeneration,
near the gmcell's 3.8, so k is a ratio of like transconductors} 1060 820 0 0 0.2 0.2 {layer=8}
C {devices/lab_wire.sym} 620 800 0 1 {name=l65 lab=SA}
C {devices/lab_wire.sym} 1020 800 0 0 {name=l66 lab=SB}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 920 0 0 {name=MT
w="\{150u*scale\}"
l=1u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {tail: 18 times the VBN diode, 172 uA at 10 uA} 860 940 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 840 920 0 1 {name=l43 lab=AVSS}
C {devices/lab_pin.sym} 820 980 0 0 {name=l44 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 700 0 0 {name=MSW1
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 800 0 0 {name=MSW2
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {NMOS pass switches: VBN is below 0.9 V} -20 740 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 140 700 0 0 {name=l45 lab=EA}
C {devices/lab_pin.sym} 220 700 0 1 {name=l46 lab=AVSS}
C {devices/lab_pin.sym} 140 800 0 0 {name=l47 lab=EB}
C {devices/lab_pin.sym} 220 800 0 1 {name=l48 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 780 0 0 {name=MKM
w=0.5u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {grounds the midpoint when EA is low} 340 760 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 240 780 0 0 {name=l49 lab=EAB}
C {devices/lab_pin.sym} 320 780 0 1 {name=l50 lab=AVSS}
C {devices/lab_pin.sym} 300 830 0 0 {name=l51 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 910 0 0 {name=MKG1
w=0.5u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 910 0 0 {name=MKG2
w=0.5u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {ground the tail gate of an idle slice} 340 980 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 340 910 0 0 {name=l52 lab=EAB}
C {devices/lab_pin.sym} 420 910 0 1 {name=l53 lab=AVSS}
C {devices/lab_pin.sym} 400 960 0 0 {name=l54 lab=AVSS}
C {devices/lab_pin.sym} 520 910 0 0 {name=l55 lab=EBB}
C {devices/lab_pin.sym} 600 910 0 1 {name=l56 lab=AVSS}
C {devices/lab_pin.sym} 580 960 0 0 {name=l57 lab=AVSS}
C {devices/lab_wire.sym} 620 710 0 0 {name=l58 lab=DA}
C {devices/lab_wire.sym} 1020 710 0 1 {name=l59 lab=DB}
C {devices/lab_wire.sym} 900 860 0 0 {name=l60 lab=ST}
C {devices/lab_wire.sym} 680 880 0 0 {name=l61 lab=GN}
C {devices/lab_wire.sym} 1000 160 0 0 {name=l62 lab=Q}
C {devices/lab_wire.sym} 820 75 0 0 {name=l63 lab=MIDP}
C {devices/lab_wire.sym} 250 750 0 0 {name=l64 lab=MIDN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 860 0 0 {name=MX1
w="\{max(1u, 1.89u*scale)\}"
l="\{max(1u, 1.89u*scale)/(1.89*scale)\}"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 860 0 1 {name=MX2
w="\{max(1u, 1.89u*scale)\}"
l="\{max(1u, 1.89u*scale)/(1.89*scale)\}"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {output feedback beside the input pair, about 0.5 % of its gm,
at least 1 um wide (longer in the small slices),
sized so that the DC shift is centred between ss_cold
and ff, 3.0 V, 125 C:
steered with it, it loads the outputs with k times a small
conductance that stands in for the quad's, which the steer
removes, so the DC gain holds over BOOST} 1420 940 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 1480 860 0 0 {name=l67 lab=OUTN}
C {devices/lab_pin.sym} 1520 830 0 0 {name=l68 lab=DA}
C {devices/lab_pin.sym} 1520 890 0 0 {name=l69 lab=SA}
C {devices/lab_pin.sym} 1540 860 0 1 {name=l70 lab=AVSS}
C {devices/lab_pin.sym} 1720 860 0 1 {name=l71 lab=OUTP}
C {devices/lab_pin.sym} 1680 830 0 1 {name=l72 lab=DB}
C {devices/lab_pin.sym} 1680 890 0 1 {name=l73 lab=SB}
C {devices/lab_pin.sym} 1660 860 0 0 {name=l74 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1200 0 0 {name=MY1
w="\{15u*scale\}"
l=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 1200 0 1 {name=MY2
w="\{15u*scale\}"
l=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1520 1290 0 0 {name=RY1
w=0.5u
l="\{32u/scale\}"
b=0
model=rhigh
body=AVSS
spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1680 1290 0 1 {name=RY2
w=0.5u
l="\{32u/scale\}"
b=0
model=rhigh
body=AVSS
spiceprefix=X}
T {cross-coupled pair on the tail: a negative conductance of
about 0.6 of the quad's at BOOST 0 (tt), far below gm5.
Each side is degenerated by 87 kohm of rhigh, so it is near 1/R
and grows hot and at res bcs, where the node loses most.
More would take the boost peak below 9.5 dB, since the peak
is read against the DC gain. MX1/MX2 carry the steered part} 1780 1180 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l75 lab=OUTN}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=l76 lab=OUTP}
C {devices/lab_pin.sym} 1520 1320 0 0 {name=l77 lab=ST}
C {devices/lab_pin.sym} 1540 1200 0 1 {name=l78 lab=AVSS}
C {devices/lab_pin.sym} 1720 1200 0 1 {name=l79 lab=OUTP}
C {devices/lab_pin.sym} 1680 1170 0 1 {name=l80 lab=OUTN}
C {devices/lab_pin.sym} 1680 1320 0 1 {name=l81 lab=ST}
C {devices/lab_pin.sym} 1660 1200 0 0 {name=l82 lab=AVSS}
C {devices/lab_wire.sym} 1520 1245 0 1 {name=l83 lab=YA}
C {devices/lab_wire.sym} 1680 1245 0 0 {name=l84 lab=YB}
