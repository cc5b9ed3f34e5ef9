fda operating point at gmin 1e-12 and 1e-15 S
.param gain = 4
.include $ROOT/benches/fixture.spice

Vdd vdd 0 {vdd}
Iref vdd ibias 20u
Vocm vocmsrc 0 0.9
Vcm cm 0 0.9
Vsp sp cm 0
Vsn sn cm 0

* A node that only leakage holds sits where the gmin conductances divide the
* supply, so it moves between the two operating points.
* gmin steps by 2.5 rather than 10 to help the 1e-15 point converge. A run that still
* falls back to ngspice's transient operating point takes the end of a 10 us
* transient, which a node held only by leakage does not reach.
.control
set num_threads=1
option gminfactor=2.5
option gmin=1e-12
op
print all > op_gmin_12.txt
option gmin=1e-15
op
print all > op_gmin_15.txt
.endc
.end
