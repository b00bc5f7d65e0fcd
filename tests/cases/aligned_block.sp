back and middle blocks of the short circuit
* The blocks stand in another order than the circuit's and the front block is
* left out, with a kit device of the deck's own ahead of them.

vdd vdd 0 {vdd}
vin in 0 0.6
xown in 0 cap_cmim w=3u l=3u
xb vdd in out 0 back
xm in 0 middle

.control
op
print v(out)
.endc
