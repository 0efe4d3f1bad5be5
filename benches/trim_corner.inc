* -3 dB corner at the applied code
* Reads trim_range (0 wide, 1 narrow) and leaves the corner in Hz in
* trim_found_hz. Every earlier plot is dropped first, so a failed operating
* point leaves the const plot current and stops the deck.
let trim_range_volts = vsup*$trim_range
alter vrg dc = $&trim_range_volts
destroy all
ac dec 30 100k 100meg
strcmp trim_plot $curplot const
if $trim_plot = 0
  echo Error: no operating point at trim code $&trim_code, range $trim_range
  quit
end
let trim_gain = vdb(outp,outn)
meas ac trim_low find trim_gain at=100k
let trim_level = trim_low - 3
let trim_at = 0
meas ac trim_at when trim_gain=trim_level fall=1
if trim_at = 0
  if $trim_range = 0
    echo Error: trim search found no wide corner at code $&trim_code
  else
    echo Error: trim search found no narrow corner at code $&trim_code
  end
  quit
end
set trim_found_hz = $&trim_at
setplot const
