* channel fixture: supply, bridge, reference and controls

* defaults, a deck overrides them after this file
.param code=0 rng=0 rng2=0 bst=0 acp=0.5 amp1=0 amp2=0 f1=1meg f2=1meg ttoggle=1 supply_start=1 ramp=1u
.csparam vsup={vdd}

* supply
VDD AVDD 0 dc {vdd} pwl(0 {vdd*supply_start} {ramp} {vdd})

* bridge: four 2 kohm arms from 1.2 V, imbalance as series sources
* The arms are noiseless, so that noise figures leave the bridge out.
VEX EXC 0 1.2
RA1 EXC BP 2k noisy=0
RA2 BP 0 2k noisy=0
RA3 EXC BN 2k noisy=0
RA4 BN 0 2k noisy=0
VSIGP INP IPX dc 0 ac {acp} sin(0 {amp1/4} {f1})
VSIGQ IPX BP dc 0 sin(0 {amp2/4} {f2})
VSIGN BN INX dc 0 ac {acp} sin(0 {amp1/4} {f1})
VSIGM INX INN dc 0 sin(0 {amp2/4} {f2})

* reference current with the output resistance of a cascode mirror
IREF 0 IRIN 10u
RIREF IRIN 0 100meg
RIRS IRIN IREF 1k

* static controls through 1 kohm
VT0 TRIM0S 0 {vdd*(code-2*floor(code/2))}
VT1 TRIM1S 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT2 TRIM2S 0 {vdd*floor(code/4)}
RT0 TRIM0S TRIM0 1k
RT1 TRIM1S TRIM1 1k
RT2 TRIM2S TRIM2 1k
VRG RANGES 0 dc {vdd*rng} pulse({vdd*rng} {vdd*rng2} {ttoggle} 10n 10n 1 2)
RRG RANGES RANGE 1k
VB0 BOOST0S 0 {vdd*(bst-2*floor(bst/2))}
VB1 BOOST1S 0 {vdd*(floor(bst/2)-2*floor(bst/4))}
VB2 BOOST2S 0 {vdd*(floor(bst/4)-2*floor(bst/8))}
VB3 BOOST3S 0 {vdd*floor(bst/8)}
RB0 BOOST0S BOOST0 1k
RB1 BOOST1S BOOST1 1k
RB2 BOOST2S BOOST2 1k
RB3 BOOST3S BOOST3 1k
