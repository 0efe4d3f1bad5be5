* channel fixture
.include fixture.inc

* channel and its ADC load
XDUT INP INN OUTP OUTN IREF TRIM0 TRIM1 TRIM2 RANGE BOOST0 BOOST1 BOOST2 BOOST3 AVDD 0 cumgm
CADCP OUTP 0 2p
CADCN OUTN 0 2p

.include nodeset.inc
