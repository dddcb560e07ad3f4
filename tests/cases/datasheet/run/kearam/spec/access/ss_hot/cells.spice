* The cells of bench access
* kearam_core, extracted by Magic
.subckt kearam_core rbl wbl vss
.ends
