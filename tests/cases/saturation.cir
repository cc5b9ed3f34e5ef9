* Saturation survey of BSIM4 devices at fixed terminal voltages
vdd vdd 0 1.8
vin in 0 0.9
vtail tail 0 0.2
vout out 0 1.2
vbias bias 0 1.0
vpout pout 0 1.5
vfold fold 0 0.7
vnear near 0 0.001

* NMOS with Vds 1.0 V, and PMOS with Vsd 0.3 V, just in saturation
mn out in tail 0 nch w=10u l=1u
* the same NMOS with drain and source written the other way round, as Magic may extract it
mnr tail in out 0 nch w=10u l=1u
mp pout bias vdd vdd pch w=10u l=1u
* gate at ground, off
moff near 0 0 0 nch w=10u l=1u
* neutralizer with Vgs 0.2 V, and a dummy
mneut fold in fold 0 nch w=5u l=1u
mdummy 0 0 0 0 nch w=5u l=1u

.model nch nmos level=54 version=4.5 vth0=0.5
.model pch pmos level=54 version=4.5 vth0=-0.5

.control
op
listing e > listing.txt
set altshow
show m : vdsat vth > show.txt
print all > voltages.txt
.endc
.end
