* fda_core_wires: estimated wire loads of the nets that no drawn block carries yet
* fda_stage1 is drawn, so its extraction carries inp, inn, o1p and o1n.
.subckt fda_core_wires cmc outp outn vss
* cmc from the CMFB diode to the stage-1 loads
CWCMC cmc vss 15f
* outputs, routed to the CMFB and the feedback resistors
CWOUTP outp vss 50f
CWOUTN outn vss 50f
.ends fda_core_wires
