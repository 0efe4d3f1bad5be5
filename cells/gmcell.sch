v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gmcell} 100 -640 0 0 0.6 0.6 {}
N 100 -520 1450 -520 {lab=AVDD}
N 100 200 1450 200 {lab=AVSS}
N 100 -460 1760 -460 {lab=OUTP}
N 100 -420 1910 -420 {lab=OUTN}
N 100 -380 1700 -380 {lab=INP}
N 100 -340 1850 -340 {lab=INN}
N 100 -300 1310 -300 {lab=VBP}
N 100 -260 1290 -260 {lab=CTN}
N 300 -380 300 -100 {lab=INP}
N 280 -340 280 -60 {lab=INN}
N 280 -60 300 -60 {lab=INN}
N 260 -300 260 -20 {lab=VBP}
N 260 -20 300 -20 {lab=VBP}
N 240 -260 240 20 {lab=CTN}
N 240 20 300 20 {lab=CTN}
N 500 -100 500 -460 {lab=OUTP}
N 500 -60 520 -60 {lab=OUTN}
N 520 -60 520 -420 {lab=OUTN}
N 400 -140 400 -520 {lab=AVDD}
N 400 140 400 200 {lab=AVSS}
N 650 -380 650 -100 {lab=INP}
N 630 -340 630 -60 {lab=INN}
N 630 -60 650 -60 {lab=INN}
N 610 -300 610 -20 {lab=VBP}
N 610 -20 650 -20 {lab=VBP}
N 590 -260 590 20 {lab=CTN}
N 590 20 650 20 {lab=CTN}
N 850 -100 850 -460 {lab=OUTP}
N 850 -60 870 -60 {lab=OUTN}
N 870 -60 870 -420 {lab=OUTN}
N 750 -140 750 -520 {lab=AVDD}
N 750 140 750 200 {lab=AVSS}
N 1000 -380 1000 -100 {lab=INP}
N 980 -340 980 -60 {lab=INN}
N 980 -60 1000 -60 {lab=INN}
N 960 -300 960 -20 {lab=VBP}
N 960 -20 1000 -20 {lab=VBP}
N 940 -260 940 20 {lab=CTN}
N 940 20 1000 20 {lab=CTN}
N 1200 -100 1200 -460 {lab=OUTP}
N 1200 -60 1220 -60 {lab=OUTN}
N 1220 -60 1220 -420 {lab=OUTN}
N 1100 -140 1100 -520 {lab=AVDD}
N 1100 140 1100 200 {lab=AVSS}
N 1350 -380 1350 -100 {lab=INP}
N 1330 -340 1330 -60 {lab=INN}
N 1330 -60 1350 -60 {lab=INN}
N 1310 -300 1310 -20 {lab=VBP}
N 1310 -20 1350 -20 {lab=VBP}
N 1290 -260 1290 20 {lab=CTN}
N 1290 20 1350 20 {lab=CTN}
N 1550 -100 1550 -460 {lab=OUTP}
N 1550 -60 1570 -60 {lab=OUTN}
N 1570 -60 1570 -420 {lab=OUTN}
N 1450 -140 1450 -520 {lab=AVDD}
N 1450 140 1450 200 {lab=AVSS}
N 1700 -380 1700 -230 {lab=INP}
N 1700 -170 1760 -170 {lab=OUTP}
N 1760 -170 1760 -460 {lab=OUTP}
N 1850 -340 1850 -230 {lab=INN}
N 1850 -170 1910 -170 {lab=OUTN}
N 1910 -170 1910 -420 {lab=OUTN}
C {devices/iopin.sym} 100 -380 0 1 {name=p1 lab=INP sim_pinnumber=1}
C {devices/iopin.sym} 100 -340 0 1 {name=p2 lab=INN sim_pinnumber=2}
C {devices/iopin.sym} 100 -460 0 1 {name=p3 lab=OUTP sim_pinnumber=3}
C {devices/iopin.sym} 100 -420 0 1 {name=p4 lab=OUTN sim_pinnumber=4}
C {devices/iopin.sym} 100 -300 0 1 {name=p5 lab=VBP sim_pinnumber=5}
C {devices/iopin.sym} 100 -260 0 1 {name=p6 lab=CTN sim_pinnumber=6}
C {devices/iopin.sym} 100 300 0 1 {name=p7 lab=T1 sim_pinnumber=7}
C {devices/iopin.sym} 100 340 0 1 {name=p8 lab=T1B sim_pinnumber=8}
C {devices/iopin.sym} 100 380 0 1 {name=p9 lab=T2 sim_pinnumber=9}
C {devices/iopin.sym} 100 420 0 1 {name=p10 lab=T2B sim_pinnumber=10}
C {devices/iopin.sym} 100 -520 0 1 {name=p11 lab=AVDD sim_pinnumber=11}
C {devices/iopin.sym} 100 200 0 1 {name=p12 lab=AVSS sim_pinnumber=12}
C {cells/gmslice.sym} 400 0 0 0 {name=X0 scale=1}
C {devices/lab_pin.sym} 300 60 0 0 {name=l1 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 300 100 0 0 {name=l2 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 500 60 0 1 {name=l3 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 500 100 0 1 {name=l4 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 500 20 0 1 {name=l17 sig_type=std_logic lab=OUTN}
T {base slice, always on} 320 160 0 0 0.2 0.2 {layer=8}
C {cells/gmslice.sym} 750 0 0 0 {name=XA scale=0.223}
C {devices/lab_pin.sym} 650 60 0 0 {name=l5 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 650 100 0 0 {name=l6 sig_type=std_logic lab=T1B}
C {devices/lab_pin.sym} 850 60 0 1 {name=l7 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 850 100 0 1 {name=l8 sig_type=std_logic lab=T1B}
C {devices/lab_pin.sym} 850 20 0 1 {name=l18 sig_type=std_logic lab=OUTP}
T {TRIM1: 1.223 = 1.106^2} 670 160 0 0 0.2 0.2 {layer=8}
C {cells/gmslice.sym} 1100 0 0 0 {name=XB scale=0.512}
C {devices/lab_pin.sym} 1000 60 0 0 {name=l9 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 1000 100 0 0 {name=l10 sig_type=std_logic lab=T2B}
C {devices/lab_pin.sym} 1200 60 0 1 {name=l11 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 1200 100 0 1 {name=l12 sig_type=std_logic lab=T2B}
C {devices/lab_pin.sym} 1200 20 0 1 {name=l19 sig_type=std_logic lab=OUTN}
T {TRIM2: 0.512, set on the extracted core for 1.496 = 1.106^4} 1020 160 0 0 0.2 0.2 {layer=8}
C {cells/gmslice.sym} 1450 0 0 0 {name=XC scale=0.106}
C {devices/lab_pin.sym} 1350 60 0 0 {name=l13 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 1350 100 0 0 {name=l14 sig_type=std_logic lab=T1B}
C {devices/lab_pin.sym} 1550 60 0 1 {name=l15 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 1550 100 0 1 {name=l16 sig_type=std_logic lab=T2B}
C {devices/lab_pin.sym} 1550 20 0 1 {name=l20 sig_type=std_logic lab=OUTP}
T {idle slices hold their SP at alternate outputs to share the load}  1020 240 0 0 0.2 0.2 {layer=8}
T {cross term: on only when T1 and T2,
0.106 for 1.829 = 1.106^6 with all three} 1370 160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1700 -200 0 0 {name=CC1
model=cap_cmim
w=5.8e-6
l=5.8e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1850 -200 0 0 {name=CC2
model=cap_cmim
w=5.8e-6
l=5.8e-6
m=1
spiceprefix=X}
T {51 fF across each side cancels the
pairs' gate-to-drain lag at the trimmed Gm} 1640 -120 0 0 0.2 0.2 {layer=8}
