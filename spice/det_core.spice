* det_core: one detector's drawn pair with what sits beside it at the level above;
* the RF traps (det_trap) come from the configuration's SPICE includes

.subckt det_core RF DREF VRET IBIAS OUT REF VDD VSS
* sense and reference diodes with their followers, drawn (det_pair)
Xpair RF DREF VRET IBIAS OUT REF ANODE_S ANODE_R VDD VSS det_pair

* an RF trap on each anode, so each diode sees its RF across it alone
Xtrap_s ANODE_S VSS det_trap
Xtrap_r ANODE_R VSS det_trap

* routes from the pair's outputs to the divider and the comparator
XCw_out OUT VSS cparasitic C=10f
XCw_ref REF VSS cparasitic C=10f
.ends det_core
