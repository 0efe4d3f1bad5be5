* levels: saturation margins at the chosen code, BOOST 0 and 15
.include ../cells.inc
.include ../channel.inc
.option method=gear reltol=1e-4 itl1=100 klu

.control
.include ../trim_search.inc

foreach setting 0 15
  alterparam bst = $setting
  reset
  destroy all
  op
  .include ../plot_check.inc

  * print the levels that set the stacks
  let vcm_mv = 1000*v(xdut.vcm)
  let vc_mv = 1000*(v(xdut.vcp) - v(xdut.vcn))
  let vsteer_mv = 1000*(v(xdut.vcp) + v(xdut.vcn))/2
  let cm_pre_mv = 1000*((v(xdut.vinp) + v(xdut.vinn))/2 - v(xdut.vcm))
  let cm_v1_mv = 1000*((v(xdut.xcore.v1p) + v(xdut.xcore.v1n))/2 - v(xdut.vcm))
  let cm_v2_mv = 1000*((v(xdut.xcore.v2p) + v(xdut.xcore.v2n))/2 - v(xdut.vcm))
  let cm_v3_mv = 1000*((v(outp) + v(outn))/2 - v(xdut.vcm))
  echo levels boost $setting code $trim_best vcm_mv $&vcm_mv vc_mv $&vc_mv vsteer_mv $&vsteer_mv
  echo levels boost $setting cm_error_mv preamp $&cm_pre_mv v1 $&cm_v1_mv v2 $&cm_v2_mv v3 $&cm_v3_mv

  * print every device for levels.tcl
  * The list is written by scripts/devices.tcl (make levels), because show
  * cuts device names to 21 characters.
  echo levels table boost $setting begin
  .include ../../build/levels_devices.inc
  echo levels table boost $setting end
end
.endc
.end
