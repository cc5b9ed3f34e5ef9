fda settling and slew of 0.8 V and 1.6 V differential output steps
* at x4, the specification's stage
.param gain = 4
.include $ROOT/benches/fixture.spice
.param step_limit = 1n
.param relative_tolerance = 1e-5
.csparam step_limit = {step_limit}
.csparam relative_tolerance = {relative_tolerance}

Vdd vdd 0 {vdd}
Iref vdd ibias 20u
Vocm vocmsrc 0 0.9
Vcm cm 0 0.9

* steps at the source with 1 ns edges, scaled by the gain code: 0.8 V / gain
* differential up and back (0.8 V out, inverted), then down and 1.6 V / gain up and
* back (1.6 V out)
* Holds of 2 us show a tail of microseconds that holds of 0.5 us would hide.
* The post line in signoff/fda.toml repeats the edge times, so change both together.
.param settle_step = {0.2/gain}
.param slew_step = {0.4/gain}
Vsp sp cm pwl(0 {-settle_step} 2u {-settle_step} 2.001u {settle_step} 4u {settle_step}
+ 4.001u {-settle_step} 6u {-settle_step} 6.001u {-slew_step} 6.5u {-slew_step}
+ 6.501u {slew_step} 8.5u {slew_step} 8.501u {-slew_step})
Esn sn cm sp cm -1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 0.01% of 0.8 V is 80 uV, so the step and the tolerance are held well below the defaults
option reltol=$&relative_tolerance
save v(outp) v(outn) v(sp) v(sn)
tran 0.05n 10.5u 0 $&step_limit
let vout = v(outp)-v(outn)
let vsrc = v(sp)-v(sn)
wrdata settle.dat vout vsrc
.endc
.end
