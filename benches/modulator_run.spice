* Transient and code record of the whole-circuit benches
* Control lines only. A deck includes this file inside its .control block
* after its save line, with clock_count, tclk, first_rise and dwa_mode passed
* by .csparam.

* run the transient
* XSPICE devices make ngspice lower trtol from 7 to 1 unless xtrtol is set.
* xtrtol = 7 restores it. With the d_cosim delay at 10 ns, longer than the
* 5 ns largest step, 120-clock DC runs at every corner took 175 to 192 points
* a clock instead of about 310, with the same codes and DC errors. A trial at
* xtrtol = 4, and one at 7 with chgtol at 0.1 pC, stopped on "timestep too
* small", and so did one of the nine runs at 7 in a sign-off run, so the
* bench command runs a deck that stops on a time step again with a first
* step of 0.1 ns, and if that stops too, without this line at trtol 1. The
* setting rests on every record's code, pointer and element checks at each
* corner and sample.
save v(xcore.therm0) v(xcore.therm1) v(xcore.therm2) v(xcore.therm3) v(xcore.therm4)
+ v(xcore.therm5) v(xcore.therm6) v(xcore.therm7) v(xcore.therm8) v(xcore.therm9)
+ v(xcore.therm10) v(xcore.therm11) v(xcore.therm12) v(xcore.therm13) v(xcore.therm14)
save v(xcore.p0) v(xcore.p1) v(xcore.p2) v(xcore.p3) v(xcore.p4) v(xcore.p5) v(xcore.p6) v(xcore.p7)
+ v(xcore.n0) v(xcore.n1) v(xcore.n2) v(xcore.n3) v(xcore.n4) v(xcore.n5) v(xcore.n6) v(xcore.n7)
+ v(xcore.z0) v(xcore.z1) v(xcore.z2) v(xcore.z3) v(xcore.z4) v(xcore.z5) v(xcore.z6) v(xcore.z7)
save v(xcore.chop) v(xcore.xint1.xchop.cs) v(xcore.xint1.xchop.cx)
let stop = first_rise + clock_count*tclk + 115e-9
set xtrtol=7
tran 1n $&stop 0 5n uic

* sample code and pointer 100 ns after each phase 1 rise
let vth = vecmax(v(vdd_src))/2
let codev = 8*(v(code3) gt vth) + 4*(v(code2) gt vth) + 2*(v(code1) gt vth) + (v(code0) gt vth)
let ptrv = 4*(v(ptr2) gt vth) + 2*(v(ptr1) gt vth) + (v(ptr0) gt vth)
let countv = (v(xcore.therm0) gt vth) + (v(xcore.therm1) gt vth) + (v(xcore.therm2) gt vth)
+ + (v(xcore.therm3) gt vth) + (v(xcore.therm4) gt vth) + (v(xcore.therm5) gt vth)
+ + (v(xcore.therm6) gt vth) + (v(xcore.therm7) gt vth) + (v(xcore.therm8) gt vth)
+ + (v(xcore.therm9) gt vth) + (v(xcore.therm10) gt vth) + (v(xcore.therm11) gt vth)
+ + (v(xcore.therm12) gt vth) + (v(xcore.therm13) gt vth) + (v(xcore.therm14) gt vth)
* element controls as one 8-bit word each, bit e for element e
let pwordv = (v(xcore.p0) gt vth) + 2*(v(xcore.p1) gt vth) + 4*(v(xcore.p2) gt vth)
+ + 8*(v(xcore.p3) gt vth) + 16*(v(xcore.p4) gt vth) + 32*(v(xcore.p5) gt vth)
+ + 64*(v(xcore.p6) gt vth) + 128*(v(xcore.p7) gt vth)
let nwordv = (v(xcore.n0) gt vth) + 2*(v(xcore.n1) gt vth) + 4*(v(xcore.n2) gt vth)
+ + 8*(v(xcore.n3) gt vth) + 16*(v(xcore.n4) gt vth) + 32*(v(xcore.n5) gt vth)
+ + 64*(v(xcore.n6) gt vth) + 128*(v(xcore.n7) gt vth)
let zwordv = (v(xcore.z0) gt vth) + 2*(v(xcore.z1) gt vth) + 4*(v(xcore.z2) gt vth)
+ + 8*(v(xcore.z3) gt vth) + 16*(v(xcore.z4) gt vth) + 32*(v(xcore.z5) gt vth)
+ + 64*(v(xcore.z6) gt vth) + 128*(v(xcore.z7) gt vth)
* chopper state 0 straight (cs high, cx low), 1 crossed (cx high, cs low),
* 2 or 3 with both enables at one level
let chopv = v(xcore.chop) gt vth
let statev = (v(xcore.xint1.xchop.cx) gt vth)
+ + 2*((v(xcore.xint1.xchop.cs) gt vth) eq (v(xcore.xint1.xchop.cx) gt vth))
let codes = 0*vector(clock_count)
let pointers = 0*vector(clock_count)
let counts = 0*vector(clock_count)
let pwords = 0*vector(clock_count)
let nwords = 0*vector(clock_count)
let zwords = 0*vector(clock_count)
let chops = 0*vector(clock_count)
let states = 0*vector(clock_count)
let n = 1
while n < clock_count
  let t = first_rise + n*tclk + 100e-9
  meas tran sample find codev at=$&t
  let codes[n] = sample
  meas tran sample find ptrv at=$&t
  let pointers[n] = sample
  meas tran sample find countv at=$&t
  let counts[n] = sample
  meas tran sample find pwordv at=$&t
  let pwords[n] = sample
  meas tran sample find nwordv at=$&t
  let nwords[n] = sample
  meas tran sample find zwordv at=$&t
  let zwords[n] = sample
  let sample = -1
  meas tran sample find chopv at=$&t
  let chops[n] = sample
  let sample = -1
  meas tran sample find statev at=$&t
  let states[n] = sample
  let n = n + 1
end
echo "clock codes: $&codes"
echo "clock pointers: $&pointers"
echo "clock p words: $&pwords"
echo "clock n words: $&nwords"
echo "clock z words: $&zwords"

* count clocks whose code is not the number of comparators set
* d_cosim cannot take back a time step that ngspice abandons. In a short run
* with a looser step control the logic once held a code that its comparator
* inputs did not give, so every record checks the code against therm.
* Sampled values are interpolated between time points, so they differ from
* whole numbers by rounding; a wrong value differs by at least 1.
let code_errors = 0
let n = 1
while n < clock_count
  if abs(codes[n] - counts[n]) gt 0.5
    let code_errors = code_errors + 1
  end
  let n = n + 1
end
echo "code_errors = $&code_errors"

* check pointers and element controls of barrel shifting
* In data-weighted rotation (dwa_mode 1) both pointers follow the code
* history, so the bench command rebuilds them from the codes and checks the
* pointer and the p, n and z words that this record prints.
if dwa_mode eq 0
  * count clocks off the release sequence
  * The pointer leaves reset at the second rise after rst_n rises, so it reads
  * 0 in clocks 1 and 2 and must then advance by exactly one every clock.
  let pointer_errors = 0
  if abs(pointers[1]) gt 0.5
    let pointer_errors = pointer_errors + 1
  end
  if abs(pointers[2]) gt 0.5
    let pointer_errors = pointer_errors + 1
  end
  let n = 3
  while n < clock_count
    let step = pointers[n] - pointers[n - 1]
    let off = (abs(step - 1) gt 0.5) * (abs(step + 7) gt 0.5)
    if off gt 0
      let pointer_errors = pointer_errors + 1
    end
    let n = n + 1
  end
  echo "pointer_errors = $&pointer_errors"

  * count clocks whose element controls are not those of their code and pointer
  * Element e takes three-level code m = (e + ptr) mod 8, counted from 0: +1
  * when m < code - 8, -1 when m + code < 8, and 0 otherwise, so each clock's
  * p, n and z words follow from its sampled code and pointer alone. A logic
  * output event that d_cosim loses on an element control shows here, though
  * code and ptr are right.
  let element_errors = 0
  let n = 1
  while n < clock_count
    let pword = 0
    let nword = 0
    let zword = 0
    let element = 0
    let weight = 1
    while element < 8
      let place = element + pointers[n]
      let place = place - 8*(place gt 7)
      let plus = (codes[n] gt 8) * ((place + 8) lt codes[n])
      let minus = (codes[n] lt 8) * ((place + codes[n]) lt 8)
      let pword = pword + weight*plus
      let nword = nword + weight*minus
      let zword = zword + weight*(1 - plus - minus)
      let weight = 2*weight
      let element = element + 1
    end
    * any wrong control moves a word by at least 1
    let wrong = (abs(pwords[n] - pword) gt 0.5) + (abs(nwords[n] - nword) gt 0.5)
    + + (abs(zwords[n] - zword) gt 0.5)
    if wrong gt 0
      let element_errors = element_errors + 1
    end
    let n = n + 1
  end
  echo "element_errors = $&element_errors"
else
  echo "data-weighted rotation: pointer and element checks are left to the bench command"
end

* count clocks whose chopper state is not chop of the clock before
* The state changes about 1 ns after phase 2 falls, so the sample 100 ns after
* the phase 1 rise of clock n reads the state that clock n runs in, which the
* slave took from chop of clock n - 1. Clock 1 runs in the state of chop of
* clock 0, which the record does not sample. A measure that fails leaves -1,
* so a chop sample off 0 and 1 is an error too.
let chopper_errors = 0
let n = 2
while n < clock_count
  let wrong = (abs(states[n] - chops[n - 1]) gt 0.5) + (abs(chops[n - 1] - 0.5) gt 0.6)
  if wrong gt 0
    let chopper_errors = chopper_errors + 1
  end
  let n = n + 1
end
echo "clock chopper states: $&states"
echo "chopper_errors = $&chopper_errors"

* report simulator cost
let points_per_clock = length(time)/(clock_count + 1)
echo "points_per_clock = $&points_per_clock"
rusage time totiter traniter tranpoints

* write code record, one clock and code a line
setplot new
let clock = vector(clock_count)
let code = tran1.codes
wrdata codes.txt code
setplot tran1
