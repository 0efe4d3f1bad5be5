* trim bisect: the bisection search on a stand-in
.include trim_standin.inc

.control
.include ../../benches/trim_search.inc
.include trim_report.inc
.endc
.end
