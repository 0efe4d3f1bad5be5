* boost law: the peak at every BOOST code in the wide range
* Reads the bst parameter and the RANGE source vrg. Prints the peak at each
* code, the peak and the DC gain change at BOOST 15 against BOOST 0, and
* k_monotonic, which is 1 only when every code peaks higher than the one
* below it. Leaves BOOST 15 applied.
* BOOST moves through its parameter and a reset, which sets all four pins
* and keeps the chosen trim code.
set peak_low = 100e3
set peak_from = 1e6
set peak_to = 40e6
setplot const
let boost_code = 0
let boost_peaks = vector(16)*0
let boost_monotonic = 1
while boost_code < 16
  alterparam bst = $&boost_code
  reset
  alter vrg dc = 0
  destroy all
  ac dec 40 100k 100meg
  .include plot_check.inc
  .include peak.inc
  setplot const
  let boost_peaks[$&boost_code] = $peak_db
  echo peak_wide_c$&boost_code = $peak_db
  if boost_code = 0
    set dc_off = $peak_base_db
  else
    let boost_previous = boost_code - 1
    if boost_peaks[$&boost_code] le boost_peaks[$&boost_previous]
      let boost_monotonic = 0
    end
  end
  let boost_code = boost_code + 1
end

* report full boost in the wide range
let peak_wide_db = $peak_db
let dc_shift_db = $peak_base_db - $dc_off
echo peak_wide_db = $&peak_wide_db
echo dc_shift_db = $&dc_shift_db
echo k_monotonic = $&boost_monotonic
