* core fixture
.include fixture.inc

* the channel with the drawn core driven apart from the preamp
* The preamp stays as the load on IBPRE, and its outputs drive nothing. The
* core is driven as the preamp drives it, from 2.15 kohm around VCM.
.subckt corefix INP INN OUTP OUTN IREF TRIM0 TRIM1 TRIM2 RANGE BOOST0 BOOST1 BOOST2 BOOST3 AVDD AVSS
Xpreamp INP INN PVOP PVON IBPRE VCM AVDD AVSS preamp
Xbias IREF TRIM0 TRIM1 TRIM2 T1 T1B T2 T2B VBP VBN IBPRE VCM AVDD AVSS biasgen
Xboostctl BOOST0 BOOST1 BOOST2 BOOST3 VCM VBN VCP VCN AVDD AVSS boostctl
Xcore VINP VINN OUTP OUTN VCP VCN VBP VBN T1 T1B T2 T2B RANGE VCM AVDD AVSS filter
VDP VINPS VCM dc 0 ac 0.5
VDN VINNS VCM dc 0 ac 0.5 180
RDP VINPS VINP 2.15k
RDN VINNS VINN 2.15k
XwINP VINP AVSS cparasitic c=80f
XwINN VINN AVSS cparasitic c=80f
XwVBP VBP AVSS cparasitic c=100f
XwVBN VBN AVSS cparasitic c=100f
XwVCM VCM AVSS cparasitic c=100f
.ends corefix

* core and its ADC load
XDUT INP INN OUTP OUTN IREF TRIM0 TRIM1 TRIM2 RANGE BOOST0 BOOST1 BOOST2 BOOST3 AVDD 0 corefix
CADCP OUTP 0 2p
CADCN OUTN 0 2p

.include nodeset.inc
