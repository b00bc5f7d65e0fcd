OTA1 input offset with its chopper held straight
* OTA1 runs from its bias branch with the chopper held in its straight state,
* inputs around vcmi, and its switched-capacitor CMFB frozen in phase 1 with
* the control held through 1 GOhm at the level that centres the output common
* mode. Unity differential feedback through two controlled sources brings the
* input difference to the offset times A/(1 + A) in one operating point.

.include cells/bias.spice
.include cells/ota1.spice
.include cells/chopper.spice
.include cells/cmfb.spice

vdd vdd 0 {vdd}
vcm vcm 0 0.6
vbias_sup vbias_s 0 {vdd}
ibias_src vbias_s ibias 10u
rbias vbias_s ibias 10Meg
xbias ibias ib1 ib2 vdd 0 bias

* OTA1 between its choppers
einp inp vcmi aoutn aoutp 0.5
einn inn vcmi aoutp aoutn 0.5
vcmi vcmi 0 0.3
vchop chop 0 0
xchop inn inp ainp ainn aoutp aoutn outp outn chop 0 0 vdd vdd 0 chopper
* start the chopper's logic in its held-straight state, which spares the
* operating point the source stepping that its latches otherwise cost
.nodeset v(xchop.chopb)={vdd} v(xchop.held)=0 v(xchop.heldb)={vdd} v(xchop.heldf)=0 v(xchop.state)=0
.nodeset v(xchop.stateb)={vdd} v(xchop.statef)=0 v(xchop.ss)={vdd} v(xchop.csb)=0 v(xchop.cs)={vdd}
.nodeset v(xchop.sx)=0 v(xchop.cxb)={vdd} v(xchop.cx)=0 v(xchop.opens)={vdd} v(xchop.opensb)=0
.nodeset v(xchop.takes)=0 v(xchop.takesb)={vdd} v(xchop.phi2b_local)={vdd} v(xchop.phi2db_local)=0
xota ainp ainn aoutp aoutn cmfb vbcm ib1 vdd 0 ota1
xcmfb outp outn cmfb vcm vbcm vdd 0 0 vdd vdd 0 cmfb
vcf hold 0 dc 0.4
rcf hold cmfb 1g

.control
set noaskquit

* centre the output common mode by bisection on the held control
set lo = 0.05
set hi = 1.0
repeat 16
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alter vcf dc = $mid
  op
  if (v(outp) + v(outn))/2 > 0.6
    set lo = $mid
  else
    set hi = $mid
  end
end

* read the offset at the centred common mode
op
let offset_mv = (v(inp) - v(inn)) * 1000
print offset_mv

* simulator cost
rusage time totiter traniter tranpoints
.endc
