* filter, extracted by Magic
.subckt filter A B C AVSS
X0 A G B AVSS sg13_hv_nmos ad=0.5p pd=3u as=0.4p ps=2u w=2u l=1u pre_layout=0
X1 B G A AVSS sg13_hv_nmos ad=0.4p pd=2u as=0.5p ps=3u w=2u l=1u pre_layout=0
X2 A G B AVSS sg13_hv_nmos ad=0.5p pd=3u as=0.4p ps=2u w=3u l=1u pre_layout=0
X3 A G B AVSS sg13_hv_nmos ad=0.5p pd=3u as=0.4p ps=2u w=2u l=2u pre_layout=0
X4 A B AVSS rppd l=20u w=1u
Cw0 A B 4e-15
Cw1 A C 2e-14
Cw2 B AVSS 3e-15
.ends filter
