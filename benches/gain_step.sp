fda gain changes with the gain control logic acting, codes x4, x8, x2, x4
.include $ROOT/benches/stage.spice
.param step_limit = 1n
.csparam step_limit = {step_limit}

Vdd vdd 0 {vdd}
Iref vdd ibias 20u
Vocm vocmsrc 0 0.9
Vcm cm 0 0.9

* 50 mV differential at the source
Vsp sp cm 0.025
Esn sn cm sp cm -1

* 20 MHz clock, rising edges 1.5 ns after each 50 ns mark
Vclk clk 0 pulse(0 {vdd} 1.5n 1n 1n 24n 50n)
Vrst rst_n 0 pwl(0 0 0.2u 0 0.201u {vdd})

* gain_code pins: x4 (01) from reset, x8 (11) at 1 us, x2 (00) at 4 us, x4 (01) at 7 us
* At 4 us bit 0 falls 4 ns before bit 1, so the pins pass through the refused code 10 and
* the clock edge at 4.002 us samples it once. The synchroniser must not act on it.
* The post line in signoff/fda.toml repeats the change times, so change both together.
Vcode1 code1 0 pwl(0 0 1u 0 1.001u {vdd} 4.004u {vdd} 4.005u 0)
Vcode0 code0 0 pwl(0 {vdd} 4u {vdd} 4.001u 0 7u 0 7.001u {vdd})

* gain control logic in Icarus
.model gc d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/fda_gain_control.vvp"] delay=1p
Alogic [dclk drst_n dcode1 dcode0] [dtap_on2 dtap_on1 dtap_on0 dcc_on dcode_error dbusy] gc

* one threshold at mid-supply, so the bridges never pass an unknown level to the logic
.model pin_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
Apins_in [clk rst_n code1 code0] [dclk drst_n dcode1 dcode0] pin_in

* Output edges of sky130_fd_sc_hd__buf_1 in sky130_fd_sc_hd__tt_025C_1v80.lib at 3.2 fF and
* 23 ps input transition: 50 ps rising and 30 ps falling from 20 to 80%, so full-swing ramps
* of 83 ps and 49 ps.
.model pin_out dac_bridge out_low=0 out_high={vdd} t_rise=83p t_fall=49p
Apins_out [dtap_on2 dheld_on1 dtap_on0 dheld_cc dcode_error dbusy]
+ [tap_on2 tap_on1 tap_on0 cc_on code_error busy] pin_out

* d_cosim drives every output low until the logic's first event, which would leave every tap
* open in the operating point. In silicon rst_n is held low at power-up and the asynchronous
* reset holds x4 from the start, so x4's pins are held through the operating point here and
* let go at 0.5 us, long after the logic drives them itself.
Vpower_up power_up 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
Apower_up [power_up] [dpower_up] pin_in
.model hold_x4 d_or rise_delay=1p fall_delay=1p
Ahold_tap [dtap_on1 dpower_up] dheld_on1 hold_x4
Ahold_cc [dcc_on dpower_up] dheld_cc hold_x4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(vocm) v(code1) v(code0) v(tap_on2) v(tap_on1) v(tap_on0) v(cc_on) v(code_error) v(busy)
tran 0.1n 10u 0 $&step_limit
let vout = v(outp)-v(outn)
let vcm = (v(outp)+v(outn))/2
wrdata gain_step.dat vout v(outp) v(outn) vcm v(vocm) v(code1) v(code0) v(tap_on2) v(tap_on1) v(tap_on0)
+ v(cc_on) v(busy) v(code_error)
.endc
.end
