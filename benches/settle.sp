fda settling and slew of 0.8 V and 1.6 V differential output steps
* at x4, the specification's stage
.param gain = 4
.include $ROOT/benches/fixture.spice
.param step_limit = 0.2n
.param relative_tolerance = 1e-5
.csparam step_limit = {step_limit}
.csparam relative_tolerance = {relative_tolerance}

Vdd vdd 0 {vdd}
Iref vdd ibias 20u
Vocm vocmsrc 0 0.9
Vcm cm 0 0.9

* steps at the source with 1 ns edges, 0.5 us apart: 0.2 V differential up and back
* (0.8 V out, inverted), then 0.4 V up and back (1.6 V out) from -0.2 V
* The post line in signoff/fda.toml repeats the edge times, so change both together.
Vsp sp cm pwl(0 -0.05 0.5u -0.05 0.501u 0.05 1u 0.05 1.001u -0.05 1.5u -0.05 1.501u -0.1
+ 2u -0.1 2.001u 0.1 2.5u 0.1 2.501u -0.1)
Esn sn cm sp cm -1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 0.01% of 0.8 V is 80 uV, so the step and the tolerance are held well below the defaults
option reltol=$&relative_tolerance
save v(outp) v(outn) v(sp) v(sn)
tran 0.05n 3u 0 $&step_limit
let vout = v(outp)-v(outn)
let vsrc = v(sp)-v(sn)
wrdata settle.dat vout vsrc
.endc
.end
