* flash comparator
* The input pairs are PMOS because their threshold mismatch coefficient is 2.2 mV um
* against 3.9 mV um for NMOS, so the same offset needs less than a third of the gate
* area on the OTA2 outputs. A preamplifier was not used: its own four input devices
* would need the same area for the same offset, and its 7 devices a comparator would
* add 105 devices to the whole-circuit transient, against 4 for the kickback dummies.
* At tt the 15 comparators load each OTA2 output with about 0.67 pF while they
* evaluate and 0.46 pF in reset (1 MHz AC of the cell alone, schematic), which
* replaces the OTA2 output capacitor.
* Trip-point sigma over the 20 fixed-seed samples of comparator_trip at tt
* (schematic): 3.9 mV. Before the dummies were added it was 4.9 mV, of which the input
* pairs gave about 3.4 mV, the regenerative latch 2.2 mV and the SR latch 1.1 mV
* (samples with mismatch on one group of devices alone).
.subckt comparator ip in rp rn clkb q qb vdd vss

* tail switch
xm0 tail clkb vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u   $ wide so that the tail drop does not starve the pairs at ss_cold, 1.08 V

* input pairs
xm1 xa ip tail vdd sg13_lv_pmos w=8u l=0.4u ad=2.72p as=2.72p pd=16.68u ps=16.68u   $ 3.2 um2 for 1.2 mV threshold sigma, near 40 fF on each OTA2 output
xm2 xb in tail vdd sg13_lv_pmos w=8u l=0.4u ad=2.72p as=2.72p pd=16.68u ps=16.68u   $ matches xm1
xm3 xb rp tail vdd sg13_lv_pmos w=8u l=0.4u ad=2.72p as=2.72p pd=16.68u ps=16.68u   $ equal to the signal pair so the threshold gain is one at every corner
xm4 xa rn tail vdd sg13_lv_pmos w=8u l=0.4u ad=2.72p as=2.72p pd=16.68u ps=16.68u   $ matches xm3

* kickback compensation
* The input pairs take their channel charge from their gates when the tail rises,
* which pulled I2 by more than its own differential and the ladder taps by several
* mV. Every input carries a dummy with source and drain on clkb that gives the same
* charge back as clkb falls.
xm21 clkb ip clkb vdd sg13_lv_pmos w=3.8u l=0.4u ad=1.29p as=1.29p pd=8.28u ps=8.28u   $ sized by flash_kickback, 0.48 of xm1 left the in-circuit trip points within 3 mV
xm22 clkb in clkb vdd sg13_lv_pmos w=3.8u l=0.4u ad=1.29p as=1.29p pd=8.28u ps=8.28u   $ matches xm21
xm23 clkb rp clkb vdd sg13_lv_pmos w=3.8u l=0.4u ad=1.29p as=1.29p pd=8.28u ps=8.28u   $ matches xm21
xm24 clkb rn clkb vdd sg13_lv_pmos w=3.8u l=0.4u ad=1.29p as=1.29p pd=8.28u ps=8.28u   $ matches xm21

* regenerative latch
xm5 la lb xa vdd sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ 1 um2, longer devices here and in xm7 raised the offset and the decision time
xm6 lb la xb vdd sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ matches xm5
xm7 la lb vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ 2 um2 keeps the NMOS share of the latch offset near the PMOS share
xm8 lb la vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ matches xm7

* reset
xm9 la clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ small, clears a few fF well inside the 65 ns reset phase
xm10 lb clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ matches xm9
xm11 xa clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ clears the pair drains so no decision is remembered
xm12 xb clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ matches xm11

* SR latch, q side
* The latch outputs reset low, so the SR latch is built of NOR gates.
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
