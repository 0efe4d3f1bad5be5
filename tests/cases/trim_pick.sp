* trim pick: the full sweep on a stand-in
.include trim_standin.inc

.control
.include ../../benches/trim_sweep.inc
.include trim_report.inc
.endc
.end
