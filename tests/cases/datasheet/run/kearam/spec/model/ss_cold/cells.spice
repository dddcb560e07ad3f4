* The cells of bench model
* kearam_core, extracted by Magic
.subckt kearam_core rbl wbl vss
.ends
