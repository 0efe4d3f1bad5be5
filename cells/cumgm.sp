* cumgm channel
.subckt cumgm INP INN OUTP OUTN IREF TRIM0 TRIM1 TRIM2 RANGE BOOST0 BOOST1 BOOST2 BOOST3 AVDD AVSS
Xpreamp INP INN VINP VINN IBPRE VCM AVDD AVSS preamp
Xbias IREF TRIM0 TRIM1 TRIM2 T1 T1B T2 T2B VBP VBN IBPRE VCM AVDD AVSS biasgen
Xboostctl BOOST0 BOOST1 BOOST2 BOOST3 VCM VBN VCP VCN AVDD AVSS boostctl
Xcore VINP VINN OUTP OUTN VCP VCN VBP VBN T1 T1B T2 T2B RANGE VCM AVDD AVSS filter

* estimated wire loads (cparasitic: dropped from the LVS netlist)
XwINP VINP AVSS cparasitic c=80f
XwINN VINN AVSS cparasitic c=80f
XwVBP VBP AVSS cparasitic c=100f
XwVBN VBN AVSS cparasitic c=100f
XwVCM VCM AVSS cparasitic c=100f
.ends cumgm
