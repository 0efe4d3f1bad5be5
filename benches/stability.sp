* stability: phase margin of every feedback loop, both ranges
* Each loop's return ratio follows from Blackman's formula at its node:
* T = Zdead/Zloop - 1, where Zdead is the common-mode impedance with the
* loop's control node held by a 1 F capacitor and Zloop the normal one.
* The boost control's loop holds its replica steering pair at 98 % steer.
.include cells.inc
.include channel.inc
.option method=gear reltol=1e-4 itl1=100 klu

* common-mode current injection, off until a loop is measured
IV1P 0 xdut.xcore.v1p dc 0 ac 0
IV1N 0 xdut.xcore.v1n dc 0 ac 0
IV2P 0 xdut.xcore.v2p dc 0 ac 0
IV2N 0 xdut.xcore.v2n dc 0 ac 0
IV3P 0 outp dc 0 ac 0
IV3N 0 outn dc 0 ac 0
IPAP 0 xdut.vinp dc 0 ac 0
IPAN 0 xdut.vinn dc 0 ac 0
IVBU 0 xdut.xboostctl.vbu dc 0 ac 0

* loop holders, open until a loop is measured
* Each CMFB acts through CTN on the NMOS tails and through CTP on its
* up-currents, so both are held to open its loop.
CHOLD1 xdut.xcore.ctn1 0 1e-18
CHOLD1P xdut.xcore.ctp1 0 1e-18
CHOLD2 xdut.xcore.ctn2 0 1e-18
CHOLD2P xdut.xcore.ctp2 0 1e-18
CHOLD3 xdut.xcore.ctn3 0 1e-18
CHOLD4 xdut.xcore.ctp3 0 1e-18
CHOLD5 xdut.xpreamp.cmo 0 1e-18
CHOLD6 xdut.xboostctl.vrp 0 1e-18
CHOLD7 xdut.xboostctl.vrn 0 1e-18

.control
.include trim_search.inc
set trim_chosen = $trim_best
set pm_least = 180

* judge TRIM 0, 7 and the chosen code
set codes = ( 0 7 )
if $trim_chosen > 0
  if $trim_chosen < 7
    set codes = ( 0 $trim_chosen 7 )
  end
end
foreach code $codes

  * apply the code
  * The reset also drops every alter, so the bridge's AC drive is taken
  * off again at each code.
  let trim_code = $code
  .include trim_apply.inc
  alter vsigp acmag = 0
  alter vsign acmag = 0
  set pm_code = 180

  foreach range 0 1
    let range_volts = vsup*$range
    alter vrg dc = $&range_volts

    * loops: CMFB at V1, V2 and V3, the preamp's CM loop, the steer loop
    * The steer loop is single-ended, so its node is named twice; the scale
    * of Zloop and Zdead cancels in the ratio.
    foreach loop 1 2 3 4 5

      * pick the injection and the holders
      if $loop = 1
        set inject = ( iv1p iv1n )
        set holders = ( chold1 chold1p )
        set node_p = xdut.xcore.v1p
        set node_n = xdut.xcore.v1n
      end
      if $loop = 2
        set inject = ( iv2p iv2n )
        set holders = ( chold2 chold2p )
        set node_p = xdut.xcore.v2p
        set node_n = xdut.xcore.v2n
      end
      if $loop = 3
        set inject = ( iv3p iv3n )
        set holders = ( chold3 chold4 )
        set node_p = outp
        set node_n = outn
      end
      if $loop = 4
        set inject = ( ipap ipan )
        set holders = ( chold5 )
        set node_p = xdut.vinp
        set node_n = xdut.vinn
      end
      if $loop = 5
        set inject = ( ivbu )
        set holders = ( chold6 chold7 )
        set node_p = xdut.xboostctl.vbu
        set node_n = xdut.xboostctl.vbu
      end
      foreach source $inject
        alter $source acmag = 1
      end

      * impedance with the loop working
      destroy all
      ac dec 20 10k 1g
      .include plot_check.inc
      let zloop = (v($node_p) + v($node_n))/4
      set plot_loop = $curplot

      * impedance with the loop held
      foreach holder $holders
        alter $holder = 1
      end
      ac dec 20 10k 1g
      strcmp check_dead $curplot $plot_loop
      if $check_dead = 0
        echo Error: the held-loop analysis found no operating point
        quit
      end
      .include stability_margin.inc
      echo loop $loop code $code range $range ugf $&ugf margin $&pm

      * restore
      foreach holder $holders
        alter $holder = 1e-18
      end
      foreach source $inject
        alter $source acmag = 0
      end
    end
  end
  echo pm_code$code = $pm_code
end
echo trim_chosen = $trim_chosen
echo pm_min_deg = $pm_least
.endc
.end
