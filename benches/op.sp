fda operating point and saturation margins
.param gain = 4
.include $ROOT/benches/fixture.spice

Vdd vdd 0 {vdd}
Iref vdd ibias 20u
Vocm vocmsrc 0 0.9
Vcm cm 0 0.9
Vsp sp cm 0
Vsn sn cm 0

.control
set num_threads=1
op

* device reports for measure.saturation
* Written to files, because signoff would judge every 'name = value' line of the log.
listing e > op_listing.txt
set altshow
show m : vdsat vth > op_show.txt
print all > op_voltages.txt
.endc
.end
