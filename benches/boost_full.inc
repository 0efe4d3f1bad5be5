* full boost
* Steps BOOST to 15 one bit at a time, with an operating point after each,
* so that Newton starts near the fully steered state; a direct jump from 0
* falls back to ngspice's slow transient operating point.
alter vb0 dc = $&vsup
op
alter vb1 dc = $&vsup
op
alter vb2 dc = $&vsup
op
alter vb3 dc = $&vsup
op
