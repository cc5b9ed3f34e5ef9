* fda_core: the op amp, blocks wired together
.include fda_core_wires.spice

.subckt fda_core inp inn outp outn vocm ibias cc_on vdd vss
Xbias ibias nb nbias pbias vdd vss fda_bias
Xstage1 inp inn o1p o1n nbias cmc pbias vdd vss fda_stage1
Xstage2 o1p o1n outp outn vocm nb cc_on vdd vss fda_stage2
Xcmfb outp outn vocm cmc nbias cc_on vdd vss fda_cmfb
Xwires cmc outp outn vss fda_core_wires
Xroutes inp inn o1p o1n vss fda_core_routes
.ends fda_core
