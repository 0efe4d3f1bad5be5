* records: the bridge and the model
* Four noiseless 2 kohm arms from 1.2 V, so that noise figures leave the
* bridge out; the field signal enters as series sources
* that a deck defines between INP and BP and between BN and INN.
.param vdd=3.3 bst=0 rng=0
VEX EXC 0 1.2
RA1 EXC BP 2k noisy=0
RA2 BP 0 2k noisy=0
RA3 EXC BN 2k noisy=0
RA4 BN 0 2k noisy=0

* the fitted model with its 2 pF ADC load
NCH INP INN OUTP OUTN cumgm_fit
CADCP OUTP 0 2p
CADCN OUTN 0 2p
