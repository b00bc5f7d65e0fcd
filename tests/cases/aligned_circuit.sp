short circuit for the aligned decks
* A core of three blocks, as the modulator's whole circuit places them, with a
* continued instance line and a control block whose lines are no instances.

vdd vdd 0 {vdd}
xcore vdd in out
+ 0 core

.control
xcore is not an instance here
op
.endc
