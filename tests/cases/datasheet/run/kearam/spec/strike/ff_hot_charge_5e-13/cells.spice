* The cells of bench strike
* kearam_core, extracted by Magic
.subckt kearam_core rbl wbl vss
.ends
