* run at tt
.param charge=5e-13
.include cells.spice
.param case=0
.param state={case < 5 ? 1 : 0}
.param sq={case == 0 ? -1 : case == 5 ? 1 : 0}
.param sqb1={case == 1 ? 1 : case == 6 ? -1 : 0}
.param sqb2={case == 2 ? 1 : case == 7 ? -1 : 0}
.param sa={case == 3 ? -1 : case == 8 ? 1 : 0}
.param sb={case == 4 ? -1 : 0}
.param tread=10.4n
istq   0 xcore.xr15_q   exp(0 {sq*peak}   5n {rise} 5n {fall})
istqb1 0 xcore.xr15_qb1 exp(0 {sqb1*peak} 5n {rise} 5n {fall})
istqb2 0 xcore.xr15_qb2 exp(0 {sqb2*peak} 5n {rise} 5n {fall})
ista   0 xcore.xr15_a   exp(0 {sa*peak}   5n {rise} 5n {fall})
istb   0 xcore.xr15_b   exp(0 {sb*peak}   5n {rise} 5n {fall})
