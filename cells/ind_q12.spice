* Inductor with Q of 12

* series loss set for Q = 12 at f0
.subckt ind_q12 a b l=100p f0=82g
l1 a mid {l}
r1 mid b {6.283185307*f0*l/12}
.ends ind_q12
