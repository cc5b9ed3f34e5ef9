fda settling of 0.8 V differential output steps right after a gain change from x2 to x4
.include $ROOT/benches/stage.spice
.param step_limit = 1n
.param relative_tolerance = 1e-5
.csparam step_limit = {step_limit}
.csparam relative_tolerance = {relative_tolerance}

Vdd vdd 0 {vdd}
Iref vdd ibias 20u
Vocm vocmsrc 0 0.9
Vcm cm 0 0.9

* gain pins, driven as the control logic drives them through a standard cell
* x2 from the start, the x4 tap made at 1 us and the x2 tap broken 200 ns later,
* so the x2 tap's switches and Cf have just been released when the steps begin.
Vtap1 d1 0 pwl(0 0 1u 0 1.0001u {vdd})
Vtap0 d0 0 pwl(0 {vdd} 1.2u {vdd} 1.2001u 0)
RT2 0 tap_on2 1k
RT1 d1 tap_on1 1k
RT0 d0 tap_on0 1k
RC vdd cc_on 1k

* steps at the source with 1 ns edges, 100 ns after the release and then 2 us apart:
* 0.2 V differential up and back (0.8 V out, inverted)
* The post line in signoff/fda.toml repeats the edge times, so change both together.
Vsp sp cm pwl(0 -0.05 1.3u -0.05 1.301u 0.05 3.3u 0.05 3.301u -0.05)
Esn sn cm sp cm -1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=$&relative_tolerance
save v(outp) v(outn) v(sp) v(sn)
tran 0.05n 5.3u 0 $&step_limit
let vout = v(outp)-v(outn)
let vsrc = v(sp)-v(sn)
wrdata settle_change.dat vout vsrc
.endc
.end
