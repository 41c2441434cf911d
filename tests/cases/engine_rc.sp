* engine test: rc step response
* ------------------------------------------------------------------------------

* 1 us time constant, driven by a 1 ps step at 1 ns
vin    in   0    pwl(0 0 1n 0 1.001n 1 1m 1)
r1     in   out  1k
c1     out  0    1n

.option noinit
.end
