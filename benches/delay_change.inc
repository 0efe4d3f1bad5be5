* group delay change from 0 dB boost to full boost
* Reads the shell variables delay_base_s (the delay at BOOST 0) and
* delay_boost_s (at BOOST 15), and leaves 100*|boost/base - 1| in the
* vector delay_change_pct. A base delay that is not above zero comes from a
* failed measure and stops the deck.
let delay_change_pct = 0
if $delay_base_s le 0
  echo Error: no group delay at BOOST 0 to compare with
  quit
end
let delay_change_pct = 100*abs($delay_boost_s/$delay_base_s - 1)
