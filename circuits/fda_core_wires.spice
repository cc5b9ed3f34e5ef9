* fda_core_wires: estimated wire loads outside the drawn cells
* fda_stage1's extraction covers only the wiring inside the cell. The routes are
* lengths from the floorplan at about 0.1 fF/um, the kit's area and fringe
* capacitance to substrate of a 1 um wire (met2 17.5 aF/um2 and 2 x 37.8 aF/um,
* met3 12.4 aF/um2 and 2 x 41.0 aF/um, from the kit's Magic technology).
.subckt fda_core_wires cmc outp outn vss
* cmc from the CMFB diode to the stage-1 loads
CWCMC cmc vss 15f
* outputs, routed to the CMFB and the feedback resistors
CWOUTP outp vss 50f
CWOUTN outn vss 50f
.ends fda_core_wires

* routes into and out of fda_stage1
* A subcircuit of its own, so the benches that wire fda_core out to break the
* CM loop (stb_cm, the model's cm_loop) place it beside fda_core_wires.
.subckt fda_core_routes inp inn o1p o1n vss
* fda_feedback beside fda_stage1: R1 head, R2 head and Cf plate of a side
* joined to the end of the pair's gate bus, about 100 um of met2
CWINP inp vss 10f
CWINN inn vss 10f
* from the load row at the top edge of fda_stage1 into fda_stage2 above it,
* about 20 um to the PMOS gate and 40 um on to Rz at the inner corner of Cc, met3
CWO1P o1p vss 6f
CWO1N o1n vss 6f
.ends fda_core_routes
