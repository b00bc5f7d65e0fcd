* flash comparator
.subckt comparator ip in rp rn clk q qb vdd vss

* tail switch
xm0 tail clk vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ short and wide so the tail is not what limits the decision time at ss_cold

* input pairs
* The 5 fF gate budget per input limits the pairs to 0.4 um2, which leaves an offset
* sigma near 16 mV at tt. Trip points for the model must come from mismatch runs.
xm1 xa ip tail vss sg13_lv_nmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ 0.4 um2 keeps about 5 fF on each OTA output
xm2 xb in tail vss sg13_lv_nmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ matches xm1
xm3 xb rp tail vss sg13_lv_nmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ equal to the signal pair so the threshold gain is one at every corner
xm4 xa rn tail vss sg13_lv_nmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ matches xm3

* regenerative latch
xm5 la lb xa vss sg13_lv_nmos w=1u l=0.26u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ longer than minimum to keep its offset small against the input pairs
xm6 lb la xb vss sg13_lv_nmos w=1u l=0.26u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ matches xm5
xm7 la lb vdd vdd sg13_lv_pmos w=1u l=0.26u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ pulls the winning side to vdd for the SR latch
xm8 lb la vdd vdd sg13_lv_pmos w=1u l=0.26u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ matches xm7

* precharge
xm9 la clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ small, resets 3 fF well inside the 65 ns reset phase
xm10 lb clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ matches xm9
xm11 xa clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ clears the pair drains so no decision is remembered
xm12 xb clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ matches xm11

* SR latch, q side
xm13 q la vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u   $ minimum gate, since its coupling back into la sets the hysteresis
xm14 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ feedback side carries the 12 fF output load
xm15 q qb sq vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ feedback at the top of the stack
xm16 sq la vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ la at the bottom so its load does not follow the stored state, width trimmed for least hysteresis

* SR latch, qb side
xm17 qb lb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u   $ mirror of xm13
xm18 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ mirror of xm14
xm19 qb q sqb vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ mirror of xm15
xm20 sqb lb vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ mirror of xm16

.ends comparator
