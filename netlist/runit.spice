* SUBCIA resistor units (res_high_po). Every resistor of the signal path is a whole number of these
* units, so that gains are unit-count ratios and R1a, R2, R1b can be interdigitated with dummies.
* One unit: W = 0.69 um (wide enough for ~0.3 % matching a unit, narrow enough to keep 100 kOhm
* in ~200 um of body), L = 20 um: 9.95 kOhm at tt (ss_cold +10.6 %), heads included.

.subckt runit P M B
xr P M B sky130_fd_pr__res_high_po w=0.69 l=20
.ends runit

* Ten units in series: 99.5 kOhm at tt.
.subckt runit10 P M B
xu1  P  n1 B runit
xu2  n1 n2 B runit
xu3  n2 n3 B runit
xu4  n3 n4 B runit
xu5  n4 n5 B runit
xu6  n5 n6 B runit
xu7  n6 n7 B runit
xu8  n7 n8 B runit
xu9  n8 n9 B runit
xu10 n9 M  B runit
.ends runit10
