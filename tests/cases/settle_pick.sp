* settle pick: watched nodes with known settling times
.param with_c=0 reverse=0 with_missing=0 again=0
.csparam with_c={with_c}
.csparam reverse={reverse}
.csparam with_missing={with_missing}
.csparam again={again}

* A enters the band at 3 us and stays
VA A 0 dc 1 pwl(0 0 2u 0.98 4u 1)
* B enters at 1 us, leaves at 4.1 us and is back at 5.8 us
VB B 0 dc 2 pwl(0 0 1u 2 4u 2 4.5u 2.05 5u 2.05 6u 2)
* C leaves the band at 8.2 us and ends 0.1 V away
VC C 0 dc 1 pwl(0 0 1u 1 8u 1 10u 1.1)
RA A 0 1k
RB B 0 1k
RC C 0 1k

.control
set settle_worst = 0
if reverse = 1
  set watched = ( b a )
else
  set watched = ( a b )
end
if with_c = 1
  set watched = ( $watched c )
end
if with_missing = 1
  set watched = ( $watched nosuch )
end
op
set plot_op = $curplot
tran 10n 10u
set settle_from = 1e-6

* with again=1, A alone before the full list; with again=2, after it
set watched_all = ( $watched )
if again = 1
  set watched = ( a )
  .include ../../benches/settle.inc
  echo settle_first_us = $&settle_us
  set watched = ( $watched_all )
end
.include ../../benches/settle.inc
echo settle_us = $&settle_us
if again = 2
  set watched = ( a )
  .include ../../benches/settle.inc
  echo settle_second_us = $&settle_us
end
echo settle_worst_us = $settle_worst
.endc
.end
