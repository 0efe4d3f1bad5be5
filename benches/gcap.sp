* gcap: Gilbert input and output capacitance at BOOST 0 and 15, TRIM 0 and 7
.include cells.inc
.param code=4
.param vcm={vdd > 3.45 ? 1.2 : (vdd < 3.15 ? 1.46 : 1.35)}
.param itrim={10u*(1 + 0.2*(code - 2*floor(code/2)))}
.csparam vsup={vdd}
.option method=gear reltol=1e-4 itl1=100 klu

* set up the supply
VDD AVDD 0 {vdd}

* make the stand-in bias
* biasgen and cmfb are left out on purpose: I_T into the biasgen diode size,
* 12 uA when TRIM0 is set, the CMFB3 up-current into the cmfb diode size,
* and VCM from a source.
IT AVDD VBN {itrim}
XDN VBN VBN 0 0 sg13_hv_nmos w=8.33u l=1u ng=1
ICT CTP 0 4u
XDP CTP CTP AVDD AVDD sg13_hv_pmos w=3u l=1u ng=1
VCMS VCM 0 {vcm}

* hold the trim and boost pins
VT1 T1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT1B T1B 0 {vdd*(1-floor(code/2)+2*floor(code/4))}
VT2 T2 0 {vdd*floor(code/4)}
VT2B T2B 0 {vdd*(1-floor(code/4))}
VB0 BOOST0 0 0
VB1 BOOST1 0 0
VB2 BOOST2 0 0
VB3 BOOST3 0 0
XCTL BOOST0 BOOST1 BOOST2 BOOST3 VCM VBN VCP VCN AVDD 0 boostctl

* hold the Gilbert cell at its filter levels
VINP INP 0 dc {vcm} ac 0
VINN INN 0 dc {vcm} ac 0
VOUTP OUTP 0 dc {vcm} ac 0
VOUTN OUTN 0 dc {vcm} ac 0
XG INP INN OUTP OUTN VCP VCN VBN CTP T1 T1B T2 T2B AVDD 0 gilbert

* start the bias nodes near their levels
.nodeset v(vbn)=0.8 v(ctp)={vdd-1.2} v(vcp)={vdd/2} v(vcn)={vdd/2}

.control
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
.endc
.end
