* flash comparator
.subckt comparator ip in rp rn clkb q qb vdd vss

* tail switch
xm0 tail clkb vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u   $ wide so that the tail drop does not starve the pairs at ss_cold, 1.08 V

* input pairs
* The pairs are PMOS because their threshold mismatch is 2.2 mV um against
* 3.9 mV um for NMOS, so the same offset takes under a third of the gate area on
* the OTA2 outputs. Their kickback dummies sit in the flash, one per flash node.
xm1 xa ip tail vdd sg13_lv_pmos w=8u l=0.4u ad=2.72p as=2.72p pd=16.68u ps=16.68u   $ 3.2 um2 for 1.2 mV threshold sigma
xm2 xb in tail vdd sg13_lv_pmos w=8u l=0.4u ad=2.72p as=2.72p pd=16.68u ps=16.68u   $ matches xm1
xm3 xb rp tail vdd sg13_lv_pmos w=8u l=0.4u ad=2.72p as=2.72p pd=16.68u ps=16.68u   $ equal to the signal pair so the threshold gain is one at every corner
xm4 xa rn tail vdd sg13_lv_pmos w=8u l=0.4u ad=2.72p as=2.72p pd=16.68u ps=16.68u   $ matches xm3

* regenerative latch
xm5 la lb xa vdd sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ 1 um2, longer devices here and in xm7 raised the offset and the decision time
xm6 lb la xb vdd sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ matches xm5
xm7 la lb vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ 2 um2 keeps the NMOS share of the latch offset near the PMOS share
xm8 lb la vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ matches xm7

* reset
xm9 la clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ small, clears a few fF well inside the 60 ns reset phase
xm10 lb clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ matches xm9
xm11 xa clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ clears the pair drains so no decision is remembered
xm12 xb clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ matches xm11

* SR latch, q side
* The latch nodes reset low, so the SR latch is built of NOR gates. The cell
* holds 21 devices.
xm13 q la vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u   $ small gate on la, since its coupling back sets the hysteresis
xm14 q qb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ feedback side carries the 12 fF output load
xm15 q qb sq vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ feedback at the output end of the stack
xm16 sq la vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ la at the supply end so its load does not follow the stored state

* SR latch, qb side
xm17 qb lb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u   $ mirror of xm13
xm18 qb q vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ mirror of xm14
xm19 qb q sqb vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ mirror of xm15
xm20 sqb lb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ mirror of xm16

.ends comparator
