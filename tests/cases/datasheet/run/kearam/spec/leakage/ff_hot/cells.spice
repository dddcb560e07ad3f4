* The cells of bench leakage
* kearam_core, extracted by Magic
.subckt kearam_core rbl wbl vss
.ends
