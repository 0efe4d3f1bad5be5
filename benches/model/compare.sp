* model compare: the Verilog-A channel fed by the bench's bridge
.include ../fixture.inc
.include model_card.inc
.param compare_hz=10meg
.csparam compare_hz={compare_hz}

* the model, loaded as the channel is
NCH INP INN OUTP OUTN cumgm_fit
CADCP OUTP 0 2p
CADCN OUTN 0 2p

.control
* the gain at the transistors' wide corner, at BOOST 0, 4, 8, 12 and 15
foreach code 0 4 8 12 15
  alterparam bst = $code
  reset
  destroy all
  ac lin 1 $&compare_hz $&compare_hz
  .include ../plot_check.inc
  let model_at = vdb(outp,outn)
  echo model_gain_db_c$code = $&model_at
end

* the model's own wide corner at BOOST 0
alterparam bst = 0
reset
destroy all
ac dec 40 100k 100meg
.include ../plot_check.inc
let model_gain = vdb(outp,outn)
meas ac model_low find model_gain at=100k
let model_level = model_low - 3
meas ac model_f3 when model_gain=model_level fall=1
echo model_f3_hz = $&model_f3
.endc
.end
