fda_stage1 differential transconductance into the stage-2 load
.include $ROOT/circuits/fda_bias.spice
.include $ROOT/circuits/fda_stage2.spice

Vdd vdd 0 {vdd}
Iref vdd ibias 20u
Xbias ibias nb nbias pbias vdd 0 fda_bias
Xdut inp inn o1p o1n nbias cmc pbias vdd 0 fda_stage1

* inputs at 0.9 V common mode through the source's 50 Ohm
Vcm cm 0 0.9
Vsp sp cm dc 0 ac 0.5
Esn sn cm sp cm -1
Rsp sp inp 50
Rsn sn inn 50

* cmc from a diode at the CMFB diodes' 1 uA/um and L
XMCD cmc cmc vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.35 nf=6 ad=8.7 as=8.7 pd=64 ps=64
Icmc cmc 0 60u

* fda_stage2 at x4 on the outputs, its own outputs held at the 0.9 V output common mode
* Every node of it that stage 1 reaches is held, so it adds no AC to the ammeters.
Voutp outp 0 0.9
Voutn outn 0 0.9
Vocm vocm 0 0.9
Xload o1p o1n outp outn vocm nb vdd vdd 0 fda_stage2

* stage-1 outputs held at the level of a stage-2 device carrying its 400 uA
* The 0 V sources are the ammeters of the short-circuit output current.
XG2 g2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.2 nf=10 ad=14.5 as=14.5 pd=104 ps=104
Ig2 g2 0 400u
Ehold hold 0 g2 0 1
Vmp o1p hold 0
Vmn o1n hold 0

.control
set num_threads=1
op
let level = v(g2)
let tail = v(xdut.tail)
echo "operating point: outputs held at $&level tail $&tail"
ac lin 1 1meg 1meg
let gm = (i(vmp)-i(vmn))/(v(inp)-v(inn))
let gm_ms = mag(gm)*1e3
echo "gm_ms = $&gm_ms"
.endc
.end
