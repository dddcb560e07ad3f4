* The cells of bench energy
* kearam_core, extracted by Magic
.subckt kearam_core rbl wbl vss
.ends
