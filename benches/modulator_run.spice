* Transient and code record of the whole-circuit benches
* Control lines only. A deck includes this file inside its .control block
* after its save line, with clock_count, tclk and first_rise passed by .csparam.

* run the transient
* XSPICE devices make ngspice lower trtol from 7 to 1 unless xtrtol is set.
* xtrtol = 2 gave the same 16 codes as trtol = 1 at tt with I1 within 0.01 mV
* and I2 within 0.06 mV, with 19 % fewer time points.
set xtrtol=2
let stop = first_rise + clock_count*tclk + 115e-9
tran 1n $&stop 0 5n uic

* sample code and pointer 100 ns after each phase 1 rise
let vth = vecmax(v(vdd_src))/2
let codev = 8*(v(code3) gt vth) + 4*(v(code2) gt vth) + 2*(v(code1) gt vth) + (v(code0) gt vth)
let ptrv = 4*(v(ptr2) gt vth) + 2*(v(ptr1) gt vth) + (v(ptr0) gt vth)
let codes = 0*vector(clock_count)
let pointers = 0*vector(clock_count)
let n = 1
while n < clock_count
  let t = first_rise + n*tclk + 100e-9
  meas tran sample find codev at=$&t
  let codes[n] = sample
  meas tran sample find ptrv at=$&t
  let pointers[n] = sample
  let n = n + 1
end
echo "clock codes: $&codes"
echo "clock pointers: $&pointers"

* count clocks off the release sequence
* The pointer leaves reset at the second rise after rst_n rises, so it reads
* 0 in clocks 1 and 2 and must then advance by exactly one every clock.
let pointer_errors = 0
if pointers[1] ne 0
  let pointer_errors = pointer_errors + 1
end
if pointers[2] ne 0
  let pointer_errors = pointer_errors + 1
end
let n = 3
while n < clock_count
  let step = pointers[n] - pointers[n - 1]
  if (step ne 1) and (step ne -7)
    let pointer_errors = pointer_errors + 1
  end
  let n = n + 1
end
echo "pointer_errors = $&pointer_errors"

* report simulator cost
let points_per_clock = length(time)/(clock_count + 1)
echo "points_per_clock = $&points_per_clock"
rusage time
rusage tranpoints

* write code record, one clock and code a line
setplot new
let clock = vector(clock_count)
let code = tran1.codes
wrdata codes.txt code
setplot tran1
