* boost: peak gain above DC gain at full boost, both ranges
.include cells.inc
.include channel.inc
.option method=gear reltol=1e-4 itl1=100 klu

.control
.include trim_search.inc

* sweep the boost law in the wide range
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
    if boost_peaks[$&boost_code] <= boost_peaks[$&boost_previous]
      let boost_monotonic = 0
    end
  end
  let boost_code = boost_code + 1
end

* read the steer at full boost from the replica steering pair in boostctl
* The pair shares its source, so a change of tail current divides as
* gm + gmb; the steer is the on side's share less the off side's.
let share_on = @n.xdut.xboostctl.xmqp.nsg13_hv_nmos[gm] + @n.xdut.xboostctl.xmqp.nsg13_hv_nmos[gmb]
let share_off = @n.xdut.xboostctl.xmqn.nsg13_hv_nmos[gm] + @n.xdut.xboostctl.xmqn.nsg13_hv_nmos[gmb]
let steer_pct = 100*(share_on - share_off)/(share_on + share_off)

* report full boost in the wide range
let peak_wide_db = $peak_db
let dc_shift_db = $peak_base_db - $dc_off
echo peak_wide_db = $&peak_wide_db
echo dc_shift_db = $&dc_shift_db
echo k_monotonic = $&boost_monotonic
echo steer_pct = $&steer_pct

* measure the narrow range
alter vrg dc = $&vsup
set peak_from = 250e3
set peak_to = 10e6
destroy all
ac dec 40 100k 100meg
.include plot_check.inc
.include peak.inc
echo peak_narrow_db = $peak_db

* repeat the wide range with the bridge held at +37.5 mV
alter vrg dc = 0
alter vsigp dc = 0.01875
alter vsign dc = 0.01875
set peak_from = 1e6
set peak_to = 40e6
destroy all
ac dec 40 100k 100meg
.include plot_check.inc
.include peak.inc
echo peak_wide_held_db = $peak_db
.endc
.end
