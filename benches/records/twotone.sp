* records: two tones against level, up to clipping
.include model_card.inc
.include bridge.inc
.param f1=5meg f2=5.5meg amp1=0 amp2=0 settle=0.5u stop=20.5u
.csparam f_one={f1}
.csparam f_two={f2}
.csparam t_settle={settle}
.csparam t_stop={stop}

* each tone's differential amplitude is amp/2, split over both arms
VSIGP INP IPX dc 0 ac 0.5 sin(0 {amp1/4} {f1})
VSIGQ IPX BP dc 0 sin(0 {amp2/4} {f2})
VSIGN BN INX dc 0 ac 0.5 sin(0 {amp1/4} {f1})
VSIGM INX INN dc 0 sin(0 {amp2/4} {f2})

.control
* keep the settings before a reset evaluates them again
set f_one = $&f_one
set f_two = $&f_two
set t_settle = $&t_settle
set t_stop = $&t_stop

* each tone's gain, for its level at the output
ac lin 1 $f_one $f_one
let g_one = mag(v(outp) - v(outn))
set g_one = $&g_one
ac lin 1 $f_two $f_two
let g_two = mag(v(outp) - v(outn))
set g_two = $&g_two

* each tone from 50 to 600 mVpp at the output
foreach level 50 100 150 200 300 400 600
  let a_one = $level/1000/$g_one
  let a_two = $level/1000/$g_two
  alterparam amp1 = $&a_one
  alterparam amp2 = $&a_two
  let bridge_mvpp = 1000*(a_one + a_two)
  echo record twotone level $level bridge_mvpp $&bridge_mvpp
  reset
  destroy all
  tran 1n $t_stop 0 1n
  let vout = v(outp) - v(outn)
  wrdata twotone_$level vout

  * write the settings that im3.tcl judges the record by
  * The sweep runs into clipping, where the tones fall below their
  * small-signal levels, so they are held to 20 % here.
  echo f1 = $f_one > twotone_{$level}_tones.txt
  echo f2 = $f_two >> twotone_{$level}_tones.txt
  echo start = $t_settle >> twotone_{$level}_tones.txt
  echo stop = $t_stop >> twotone_{$level}_tones.txt
  echo tone1_mvpp = $level >> twotone_{$level}_tones.txt
  echo tone2_mvpp = $level >> twotone_{$level}_tones.txt
  echo tolerance_pct = 20 >> twotone_{$level}_tones.txt
end
.endc
.end
