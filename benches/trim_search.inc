* trim search
* Sweeps TRIM over its eight codes in both ranges at 0 dB boost and keeps
* the code whose worse corner error is least, then leaves it applied.
* The pins are moved with alter, not alterparam and reset, which saves a
* parse for each code; results go into shell variables, because each
* analysis opens a new plot.

* stop at once on an operating point that does not converge
* Gmin and source stepping are allowed at 3.3 V, where they take seconds;
* at 3.6 V gmin stepping takes a minute for each of a bench's twenty
* operating points, so there a failed direct solution stops the deck. The
* transient fallback stays off, because it leaves the idle banks and VCMF
* unsettled.
optran 1 0 0 0 0 0
if vsup > 3.25
  if vsup < 3.35
    optran 1 1 1 0 0 0
  end
end
set op_level = 0
op
let op_probe = v(outp)
set op_level = $&op_probe
if $op_level = 0
  echo Error: the operating point of the channel does not converge at this corner
  quit
end

* keep the loop counter in the const plot, which every plot can see
setplot const
set trim_best = 0
set trim_least = 1e9
let trim_code = 0
while trim_code < 8

  * apply the code
  let trim_bit = trim_code - 2*floor(trim_code/2)
  let trim_volts = vsup*trim_bit
  alter vt0 dc = $&trim_volts
  let trim_bit = floor(trim_code/2) - 2*floor(trim_code/4)
  let trim_volts = vsup*trim_bit
  alter vt1 dc = $&trim_volts
  let trim_bit = floor(trim_code/4)
  let trim_volts = vsup*trim_bit
  alter vt2 dc = $&trim_volts

  * measure the wide corner
  alter vrg dc = 0
  ac dec 30 100k 100meg
  let trim_gain = vdb(outp,outn)
  meas ac trim_low find trim_gain at=200k
  let trim_level = trim_low - 3
  let trim_wide = 0
  meas ac trim_wide when trim_gain=$&trim_level fall=1
  if trim_wide = 0
    echo Error: trim search found no wide corner at code $&trim_code
  end
  set trim_wide_hz = $&trim_wide

  * measure the narrow corner
  alter vrg dc = $&vsup
  ac dec 30 100k 100meg
  let trim_gain = vdb(outp,outn)
  meas ac trim_low find trim_gain at=100k
  let trim_level = trim_low - 3
  let trim_narrow = 0
  meas ac trim_narrow when trim_gain=$&trim_level fall=1
  if trim_narrow = 0
    echo Error: trim search found no narrow corner at code $&trim_code
  end

  * keep the best code
  let trim_error_wide = 100*($trim_wide_hz/10e6 - 1)
  let trim_error_narrow = 100*(trim_narrow/2.5e6 - 1)
  let trim_worse = abs(trim_error_wide)
  if abs(trim_error_narrow) > trim_worse
    let trim_worse = abs(trim_error_narrow)
  end
  echo trim code $&trim_code wide $trim_wide_hz narrow $&trim_narrow
  if trim_worse < $trim_least
    set trim_least = $&trim_worse
    set trim_best = $&trim_code
    set trim_best_wide = $&trim_error_wide
    set trim_best_narrow = $&trim_error_narrow
  end
  let trim_code = trim_code + 1
end

* apply the chosen code in the wide range
let trim_code = $trim_best
let trim_bit = trim_code - 2*floor(trim_code/2)
let trim_volts = vsup*trim_bit
alter vt0 dc = $&trim_volts
let trim_bit = floor(trim_code/2) - 2*floor(trim_code/4)
let trim_volts = vsup*trim_bit
alter vt1 dc = $&trim_volts
let trim_bit = floor(trim_code/4)
let trim_volts = vsup*trim_bit
alter vt2 dc = $&trim_volts
alter vrg dc = 0
alterparam code = $trim_best
echo trim chosen code $trim_best
