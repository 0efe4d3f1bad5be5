* Gilbert capacitance sweep
* Works on a deck with the sources VINP, VINN and VOUTP on the cell's pins,
* VB0 to VB3 on the BOOST pins, the parameter code and the const vector
* vsup. Prints cin_change_pct and cout_change_pct, the worst change of the
* capacitance at 10 MHz from BOOST 0 to 15 over TRIM 0 and 7 and the pins.
* at TRIM 0 and 7, BOOST 0 and 15: the capacitance into each input pin and
* into OUTP at 10 MHz. In the filter the V1 cell takes its node on INP and
* INN, and the cross-wired Vin and V2 cells take V2 on one input pin and
* the preamp output on the other, so both pins are driven in turn. Each
* change is BOOST 15 against BOOST 0 at one code and pin; the worst is
* printed.
optran 1 1 0 0 0 0
let omega = 2*pi*10e6
set cin_worst = 0
set cout_worst = 0
foreach code 0 7
  alterparam code = $code
  reset
  foreach pin vinp vinn voutp
    alter vinp acmag = 0
    alter vinn acmag = 0
    alter voutp acmag = 0
    alter $pin acmag = 1
    foreach setting 0 15
      let bit_volts = vsup*$setting/15
      alter vb0 dc = $&bit_volts
      alter vb1 dc = $&bit_volts
      alter vb2 dc = $&bit_volts
      alter vb3 dc = $&bit_volts
      destroy all
      ac lin 1 10meg 10meg
      .include plot_check.inc
      let gcap_ff = 1e15*abs(imag(i($pin)))/omega
      echo gcap code $code boost $setting pin $pin ff $&gcap_ff
      if $setting = 0
        set gcap_zero = $&gcap_ff
      else
        set gcap_full = $&gcap_ff
      end
    end
    let gcap_change = 100*abs($gcap_full/$gcap_zero - 1)
    echo gcap code $code pin $pin change_pct $&gcap_change
    strcmp gcap_other $pin voutp
    if $gcap_other = 0
      if gcap_change > $cout_worst
        set cout_worst = $&gcap_change
      end
    else
      if gcap_change > $cin_worst
        set cin_worst = $&gcap_change
      end
    end
  end
end
echo cin_change_pct = $cin_worst
echo cout_change_pct = $cout_worst
