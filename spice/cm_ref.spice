* cm_ref: Rbias from the replica diode's VCM to the BB node

.subckt cm_ref BB VCM VSS
* 2 kohm: holds BB near VCM and sets the BB impedance
XRbias VCM BB VSS rppd w=1e-6 l=7.4e-6 m=1 b=0

* route from the bias mirror
XCwv VCM VSS cparasitic C=5f
.ends cm_ref
