* filter, extracted by Magic
.subckt filter A B AVSS
X0 A G B AVSS sg13_hv_nmos ad=0.5p w=2x l=1u
.ends filter
