* Transmission line with Q of 12

* one pi section, z0 and electrical length theta (degrees) at f0
.subckt line_q12 a b gnd z0=50 theta=30 f0=82g
.param omega={6.283185307*f0}
.param rad={theta*3.141592654/180}
c1 a gnd {rad/(z0*omega)/2}
l1 a mid {z0*rad/omega}
r1 mid b {z0*rad/12}
c2 b gnd {rad/(z0*omega)/2}
.ends line_q12
