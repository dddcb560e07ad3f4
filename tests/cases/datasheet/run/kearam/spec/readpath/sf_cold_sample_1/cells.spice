* The cells of bench readpath
* kearam_core, extracted by Magic
.subckt kearam_core rbl wbl vss
.ends
