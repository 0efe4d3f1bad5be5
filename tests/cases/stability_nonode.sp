* stability: the loop stand-in reading a node that it lacks
* Node X has r1 = 1 kohm and 159.15 pF to ground, a pole at 1 MHz; a
* buffer and 1 kohm with c2 to ground give C a lag at f2; GFB takes
* gm*v(C) out of X. The loop gain is gm*r1/((1 + jf/1 MHz)(1 + jf/f2)),
* and CHOLD at C, set to 1 F, holds the loop.
.param gm=0.1 c2=1.5915p
IINJ 0 X dc 0 ac 1
R1 X 0 1k
C1 X 0 159.15p
EBUF XB 0 X 0 1
R2 XB C 1k
C2 C 0 {c2}
GFB X 0 C 0 {gm}
CHOLD C 0 1e-18

.control
set pm_least = 180
set pm_code = 180
set node_p = x
set node_n = y
ac dec 50 10k 10g
let zloop = (v($node_p) + v($node_n))/4
set plot_loop = $curplot
alter chold = 1
ac dec 50 10k 10g
.include ../../benches/stability_margin.inc
echo ugf_found = $&ugf
echo pm_found = $&pm
.endc
.end
