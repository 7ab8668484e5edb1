* inductor of q 10 at 2.4 ghz for testbenches only, never placed in a signed-off cell
.subckt inductor_q10 a b l=1n
lseries a mid {l}
rseries mid b {2*3.141592653589793*2.4e9*l/10}
.ends inductor_q10
