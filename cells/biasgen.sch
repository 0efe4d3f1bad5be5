v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {biasgen} 100 -820 0 0 0.6 0.6 {}
N 100 -700 1500 -700 {lab=AVDD}
N 100 400 1620 400 {lab=AVSS}
N 100 240 220 240 {lab=IREF}
N 220 240 220 270 {lab=IREF}
N 160 240 160 360 {lab=IREF}
N 160 360 860 360 {lab=IREF}
N 180 300 180 360 {lab=IREF}
N 220 330 220 400 {lab=AVSS}
N 220 300 250 300 {lab=AVSS}
N 380 300 380 360 {lab=IREF}
N 420 330 420 400 {lab=AVSS}
N 420 300 450 300 {lab=AVSS}
N 540 300 540 360 {lab=IREF}
N 580 330 580 400 {lab=AVSS}
N 580 300 610 300 {lab=AVSS}
N 860 300 860 360 {lab=IREF}
N 900 330 900 400 {lab=AVSS}
N 900 300 930 300 {lab=AVSS}
N 900 270 900 200 {lab=IBPRE}
N 100 -520 1280 -520 {lab=VBP}
N 420 -630 420 -700 {lab=AVDD}
N 420 -600 450 -600 {lab=AVDD}
N 450 -600 450 -700 {lab=AVDD}
N 420 -570 420 -520 {lab=VBP}
N 380 -600 360 -600 {lab=VBP}
N 360 -600 360 -520 {lab=VBP}
N 420 -520 420 270 {lab=VBP}
N 580 -430 580 -700 {lab=AVDD}
N 580 -400 610 -400 {lab=AVDD}
N 580 -370 580 270 {lab=TX}
N 480 -130 420 -130 {lab=VBP}
N 480 -70 580 -70 {lab=TX}
N 480 -100 450 -100 {lab=AVDD}
N 720 -630 720 -700 {lab=AVDD}
N 720 -600 750 -600 {lab=AVDD}
N 750 -600 750 -700 {lab=AVDD}
N 680 -600 680 -520 {lab=VBP}
N 720 -570 720 70 {lab=VBN}
N 680 100 680 40 {lab=VBN}
N 680 40 720 40 {lab=VBN}
N 720 130 720 400 {lab=AVSS}
N 720 100 750 100 {lab=AVSS}
N 720 0 790 0 {lab=VBN}
N 1020 -630 1020 -700 {lab=AVDD}
N 1020 -600 1050 -600 {lab=AVDD}
N 1050 -600 1050 -700 {lab=AVDD}
N 980 -600 980 -520 {lab=VBP}
N 1020 -570 1020 -480 {lab=VGO}
N 980 -450 960 -450 {lab=VGO}
N 960 -450 960 -500 {lab=VGO}
N 960 -500 1020 -500 {lab=VGO}
N 1020 -450 1050 -450 {lab=AVSS}
N 1020 -420 1020 -360 {lab=VGI}
N 980 -330 960 -330 {lab=VGI}
N 960 -330 960 -390 {lab=VGI}
N 960 -390 1020 -390 {lab=VGI}
N 1020 -330 1050 -330 {lab=AVSS}
N 1020 -300 1020 -285 {lab=VR}
N 1020 -285 1020 -270 {lab=VR}
N 1020 -285 1060 -285 {lab=VR}
N 1020 -210 1020 -110 {lab=SF}
N 1020 -110 1020 -60 {lab=SF}
N 1020 -60 1100 -60 {lab=SF}
N 1100 -60 1200 -60 {lab=SF}
N 1020 -60 1020 -10 {lab=SF}
N 1020 20 1050 20 {lab=AVSS}
N 1020 50 1020 400 {lab=AVSS}
N 1200 -150 1200 -700 {lab=AVDD}
N 1200 -90 1200 -60 {lab=SF}
N 1200 -120 1230 -120 {lab=AVSS}
N 1320 -400 1140 -400 {lab=G1}
N 1140 -400 1140 -120 {lab=G1}
N 1140 -120 1160 -120 {lab=G1}
N 1320 -630 1320 -700 {lab=AVDD}
N 1320 -600 1350 -600 {lab=AVDD}
N 1350 -600 1350 -700 {lab=AVDD}
N 1280 -600 1280 -520 {lab=VBP}
N 1320 -570 1320 -330 {lab=G1}
N 1280 -300 1260 -300 {lab=G1}
N 1260 -300 1260 -360 {lab=G1}
N 1260 -360 1320 -360 {lab=G1}
N 1320 -270 1320 400 {lab=AVSS}
N 1320 -300 1350 -300 {lab=AVSS}
N 1020 -540 1440 -540 {lab=VGO}
N 1440 -540 1440 -300 {lab=VGO}
N 1440 -300 1460 -300 {lab=VGO}
N 1500 -330 1500 -700 {lab=AVDD}
N 1500 -300 1530 -300 {lab=AVSS}
N 1500 -270 1500 -150 {lab=VCM}
N 1500 -150 1500 -90 {lab=VCM}
N 1500 -30 1500 400 {lab=AVSS}
N 1500 -60 1530 -60 {lab=AVSS}
N 1500 -150 1620 -150 {lab=VCM}
N 1620 -150 1620 -110 {lab=VCM}
N 1620 -50 1620 400 {lab=AVSS}
N 1620 -150 1720 -150 {lab=VCM}
N 1920 -220 1920 -190 {lab=T0B}
N 1920 -190 1920 -160 {lab=T0B}
N 1880 -250 1860 -250 {lab=TRIM0}
N 1860 -250 1860 -130 {lab=TRIM0}
N 1860 -130 1880 -130 {lab=TRIM0}
N 1800 -190 1860 -190 {lab=TRIM0}
N 1920 -280 1920 -310 {lab=AVDD}
N 1920 -100 1920 -70 {lab=AVSS}
N 1920 -250 1950 -250 {lab=AVDD}
N 1950 -250 1950 -310 {lab=AVDD}
N 1920 -130 1950 -130 {lab=AVSS}
N 1950 -130 1950 -70 {lab=AVSS}
N 1920 -190 2080 -190 {lab=T0B}
N 2000 -190 2000 -150 {lab=T0B}
N 2100 -250 2080 -250 {lab=T0B}
N 2080 -250 2080 -130 {lab=T0B}
N 2080 -130 2100 -130 {lab=T0B}
N 2140 -220 2140 -190 {lab=T0}
N 2140 -190 2140 -160 {lab=T0}
N 2140 -190 2240 -190 {lab=T0}
N 2140 -280 2140 -310 {lab=AVDD}
N 2140 -100 2140 -70 {lab=AVSS}
N 2140 -250 2170 -250 {lab=AVDD}
N 2170 -250 2170 -310 {lab=AVDD}
N 2140 -130 2170 -130 {lab=AVSS}
N 2170 -130 2170 -70 {lab=AVSS}
N 1880 -310 2170 -310 {lab=AVDD}
N 1880 -70 2170 -70 {lab=AVSS}
N 1920 140 1920 170 {lab=T1B}
N 1920 170 1920 200 {lab=T1B}
N 1880 110 1860 110 {lab=TRIM1}
N 1860 110 1860 230 {lab=TRIM1}
N 1860 230 1880 230 {lab=TRIM1}
N 1800 170 1860 170 {lab=TRIM1}
N 1920 80 1920 50 {lab=AVDD}
N 1920 260 1920 290 {lab=AVSS}
N 1920 110 1950 110 {lab=AVDD}
N 1950 110 1950 50 {lab=AVDD}
N 1920 230 1950 230 {lab=AVSS}
N 1950 230 1950 290 {lab=AVSS}
N 1920 170 2080 170 {lab=T1B}
N 2000 170 2000 210 {lab=T1B}
N 2100 110 2080 110 {lab=T1B}
N 2080 110 2080 230 {lab=T1B}
N 2080 230 2100 230 {lab=T1B}
N 2140 140 2140 170 {lab=T1}
N 2140 170 2140 200 {lab=T1}
N 2140 170 2240 170 {lab=T1}
N 2140 80 2140 50 {lab=AVDD}
N 2140 260 2140 290 {lab=AVSS}
N 2140 110 2170 110 {lab=AVDD}
N 2170 110 2170 50 {lab=AVDD}
N 2140 230 2170 230 {lab=AVSS}
N 2170 230 2170 290 {lab=AVSS}
N 1880 50 2170 50 {lab=AVDD}
N 1880 290 2170 290 {lab=AVSS}
N 1920 500 1920 530 {lab=T2B}
N 1920 530 1920 560 {lab=T2B}
N 1880 470 1860 470 {lab=TRIM2}
N 1860 470 1860 590 {lab=TRIM2}
N 1860 590 1880 590 {lab=TRIM2}
N 1800 530 1860 530 {lab=TRIM2}
N 1920 440 1920 410 {lab=AVDD}
N 1920 620 1920 650 {lab=AVSS}
N 1920 470 1950 470 {lab=AVDD}
N 1950 470 1950 410 {lab=AVDD}
N 1920 590 1950 590 {lab=AVSS}
N 1950 590 1950 650 {lab=AVSS}
N 1920 530 2080 530 {lab=T2B}
N 2000 530 2000 570 {lab=T2B}
N 2100 470 2080 470 {lab=T2B}
N 2080 470 2080 590 {lab=T2B}
N 2080 590 2100 590 {lab=T2B}
N 2140 500 2140 530 {lab=T2}
N 2140 530 2140 560 {lab=T2}
N 2140 530 2240 530 {lab=T2}
N 2140 440 2140 410 {lab=AVDD}
N 2140 620 2140 650 {lab=AVSS}
N 2140 470 2170 470 {lab=AVDD}
N 2170 470 2170 410 {lab=AVDD}
N 2140 590 2170 590 {lab=AVSS}
N 2170 590 2170 650 {lab=AVSS}
N 1880 410 2170 410 {lab=AVDD}
N 1880 650 2170 650 {lab=AVSS}
C {devices/iopin.sym} 100 240 0 1 {name=p1 lab=IREF sim_pinnumber=1}
C {devices/iopin.sym} 1800 -190 0 1 {name=p2 lab=TRIM0 sim_pinnumber=2}
C {devices/iopin.sym} 1800 170 0 1 {name=p3 lab=TRIM1 sim_pinnumber=3}
C {devices/iopin.sym} 1800 530 0 1 {name=p4 lab=TRIM2 sim_pinnumber=4}
C {devices/iopin.sym} 2240 170 0 0 {name=p5 lab=T1 sim_pinnumber=5}
C {devices/iopin.sym} 2000 210 0 0 {name=p6 lab=T1B sim_pinnumber=6}
C {devices/iopin.sym} 2240 530 0 0 {name=p7 lab=T2 sim_pinnumber=7}
C {devices/iopin.sym} 2000 570 0 0 {name=p8 lab=T2B sim_pinnumber=8}
C {devices/iopin.sym} 100 -520 0 1 {name=p9 lab=VBP sim_pinnumber=9}
C {devices/iopin.sym} 790 0 0 0 {name=p10 lab=VBN sim_pinnumber=10}
C {devices/iopin.sym} 900 200 0 0 {name=p11 lab=IBPRE sim_pinnumber=11}
C {devices/iopin.sym} 1720 -150 0 0 {name=p12 lab=VCM sim_pinnumber=12}
C {devices/iopin.sym} 100 -700 0 1 {name=p13 lab=AVDD sim_pinnumber=13}
C {devices/iopin.sym} 100 400 0 1 {name=p14 lab=AVSS sim_pinnumber=14}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=MR
w=8u
l=4u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 250 300 0 1 {name=l1 sig_type=std_logic lab=AVSS}
T {IREF diode, L 4 um for mirror accuracy} 120 440 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MT
w=8u
l=4u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 450 300 0 1 {name=l2 sig_type=std_logic lab=AVSS}
T {I_T = 10 uA} 360 440 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 300 0 0 {name=MTX
w=1.84u
l=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 610 300 0 1 {name=l3 sig_type=std_logic lab=AVSS}
T {0.23 of MT: s0 = 1.23
steps the gmcell Gm by 1.106} 520 440 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 300 0 0 {name=MPRE
w=4u
l=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 930 300 0 1 {name=l4 sig_type=std_logic lab=AVSS}
T {5 uA start-up sink of the
preamp's constant-gm cell} 820 440 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -600 0 0 {name=MBP
w=13.2u
l=1u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {VBP diode of the bias interface} 200 -670 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -400 0 0 {name=MSD
w=2u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 -400 0 0 {name=l5 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 610 -400 0 1 {name=l6 sig_type=std_logic lab=AVDD}
T {TRIM0 low: the leg runs to AVDD,
so TX never floats} 620 -450 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -100 0 1 {name=MST
w=2u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l7 sig_type=std_logic lab=T0B}
C {devices/lab_pin.sym} 450 -100 0 0 {name=l8 sig_type=std_logic lab=AVDD}
T {TRIM0 high: into VBP, by a PMOS
because VBP is above AVDD - 1.4 V} 600 -130 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -600 0 0 {name=MPN
w=13.2u
l=1u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {I_T into VBN} 760 -650 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 100 0 0 {name=MBN
w=8.33u
l=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 750 100 0 1 {name=l9 sig_type=std_logic lab=AVSS}
T {VBN diode of the bias interface} 760 130 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -600 0 0 {name=MPR
w=13.2u
l=1u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {I_T into the replica} 860 -660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -450 0 0 {name=MOD
w=20u
l=1u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1050 -450 0 1 {name=l10 sig_type=std_logic lab=AVSS}
T {copy of MO, so VCM = VGI} 820 -480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -330 0 0 {name=MVI
w=5.56u
l=1.25u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1050 -330 0 1 {name=l11 sig_type=std_logic lab=AVSS}
T {gmcell input device at its density} 800 -360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1020 -240 0 0 {name=RR
w=1.74u
l=20u
model=rppd
body=SF
spiceprefix=X
b=0
m=1}
T {RN1 at the same density} 840 -250 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 1100 -60 0 0 {name=l13 sig_type=std_logic lab=SF}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 20 0 0 {name=MK
w=16.66u
l=1u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 980 20 0 0 {name=l32 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1050 20 0 1 {name=l33 sig_type=std_logic lab=AVSS}
T {2 x MBN: takes the string's
I_T, so MF runs at I_T} 790 -40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 -120 0 0 {name=MF
w=8.34u
l=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1230 -120 0 1 {name=l14 sig_type=std_logic lab=AVSS}
T {gmcell tail density at I_T:
SF = G1 - Vgs = Vdsat,tail + margin} 1240 -20 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -600 0 0 {name=MPD
w=13.2u
l=1u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -300 0 0 {name=MD1
w=1u
l=1.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1350 -300 0 1 {name=l15 sig_type=std_logic lab=AVSS}
T {1/13 of MF's density: a Vgs
step sets the tail margin, 0.14 V
at 27 C, 0.12 V cold, 0.20 V hot} 1360 -260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 -300 0 0 {name=MO
w=20u
l=1u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1530 -300 0 1 {name=l16 sig_type=std_logic lab=AVSS}
T {follower: sources mA into the
idle banks at start-up} 1540 -360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 -60 0 0 {name=MOK
w=8.33u
l=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1460 -60 0 0 {name=l17 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1530 -60 0 1 {name=l18 sig_type=std_logic lab=AVSS}
C {sg13g2_pr/cap_cmim.sym} 1620 -80 0 0 {name=CV
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
T {1.35 pF against bank switching kicks} 1640 -40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -250 0 0 {name=MI0P
w=2u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -130 0 0 {name=MI0N
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 -250 0 0 {name=MJ0P
w=2u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 -130 0 0 {name=MJ0N
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2000 -150 0 0 {name=l19 sig_type=std_logic lab=T0B}
C {devices/lab_pin.sym} 2240 -190 0 1 {name=l20 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 1880 -310 0 0 {name=l21 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1880 -70 0 0 {name=l22 sig_type=std_logic lab=AVSS}
T {static inverters on AVDD, L 0.5/0.6 um
because the gates see all of AVDD} 1800 -400 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 110 0 0 {name=MI1P
w=2u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 230 0 0 {name=MI1N
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 110 0 0 {name=MJ1P
w=2u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 230 0 0 {name=MJ1N
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1880 50 0 0 {name=l23 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1880 290 0 0 {name=l24 sig_type=std_logic lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 470 0 0 {name=MI2P
w=2u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 590 0 0 {name=MI2N
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 470 0 0 {name=MJ2P
w=2u
l=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 590 0 0 {name=MJ2N
w=1u
l=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1880 410 0 0 {name=l25 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1880 650 0 0 {name=l26 sig_type=std_logic lab=AVSS}
C {devices/lab_pin.sym} 1440 -540 0 1 {name=l27 sig_type=std_logic lab=VGO}
C {devices/lab_pin.sym} 1140 -400 0 0 {name=l28 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 580 -70 0 1 {name=l29 sig_type=std_logic lab=TX}
C {devices/lab_pin.sym} 960 -390 0 0 {name=l30 sig_type=std_logic lab=VGI}
C {devices/lab_pin.sym} 1060 -285 0 1 {name=l31 sig_type=std_logic lab=VR}
