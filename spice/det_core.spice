* det_core: one detector's drawn pair with what sits beside it at the level above;
* the RF traps (det_trap) come from the configuration's SPICE includes

.subckt det_core RF DREF VRET IBIAS OUT REF VDD VSS
* sense and reference diodes with their followers, drawn (det_pair)
Xpair rf_pin DREF VRET IBIAS OUT REF anode_pin ANODE_R VDD VSS det_pair

* Series resistance and inductance of the pair's RF routes, which the extraction does not
* carry. These are estimates from the drawn geometry (typical sheet and via resistance),
* with their basis in the design notes (Drawn core, det_pair).
* RF: pad stack from TopMetal1 to Metal2, the two stubs, the emitter chains of both S rows
Rroute_rf RF rf_mid 0.50
Lroute_rf rf_mid rf_pin 5p
* ANODE_S: the anode bus under both S rows, pad stack from Metal1 to TopMetal1
Rroute_anode anode_pin anode_mid 0.37
Lroute_anode anode_mid ANODE_S 4p

* an RF trap on each anode, so each diode sees its RF across it alone
Xtrap_s ANODE_S VSS det_trap
Xtrap_r ANODE_R VSS det_trap

* routes from the pair's outputs to the divider and the comparator
XCw_out OUT VSS cparasitic C=10f
XCw_ref REF VSS cparasitic C=10f
.ends det_core
