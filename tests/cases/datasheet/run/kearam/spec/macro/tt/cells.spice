* The cells of bench macro
* kearam_core, extracted by Magic
.subckt kearam_core rbl wbl vss
.ends
