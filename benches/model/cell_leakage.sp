kearam model cell leakage bench: one storage cell holding 0 and one holding 1
* ==============================================================================
* cell_leakage.sp
* Settled hold current of one storage cell
* ==============================================================================
* Two storage cells from the schematic, one holding 0 and one holding 1, each
* with its own supply and bitline sources at vdd and its wordlines on vss, as
* in standby. The operating point is the settled hold state, with a and b at
* their leakage levels, which a transient would take up to 1.5 ms to reach.
* The stored value is steered by .nodeset and checked on q.

* ------------------------------------------------------------------------------
* Cell holding 0
* ------------------------------------------------------------------------------
vsup0   sup0   0 {vdd}
vrbl0   rbl0   0 {vdd}
vwbl0   wbl0   0 {vdd}
xcell0  rbl0 wbl0 0 0 sup0 0 kearam_bitcell

* ------------------------------------------------------------------------------
* Cell holding 1
* ------------------------------------------------------------------------------
vsup1   sup1   0 {vdd}
vrbl1   rbl1   0 {vdd}
vwbl1   wbl1   0 {vdd}
xcell1  rbl1 wbl1 0 0 sup1 0 kearam_bitcell

.nodeset v(xcell0.q)=0 v(xcell0.qb1)={vdd} v(xcell0.qb2)={vdd}
.nodeset v(xcell1.q)={vdd} v(xcell1.qb1)=0 v(xcell1.qb2)=0

* ------------------------------------------------------------------------------
* Current drawn from the supply and both bitlines
* ------------------------------------------------------------------------------
.control
* the plain Newton start, which the configuration skips, is what takes
* the .nodeset state
option noopiter=0
op
let leak0_na = -1e9*(i(vsup0) + i(vrbl0) + i(vwbl0))
let leak1_na = -1e9*(i(vsup1) + i(vrbl1) + i(vwbl1))
let hold0_v  = v(xcell0.q)
let hold1_v  = v(xcell1.q)
let supply_v = v(sup0)
print leak0_na leak1_na hold0_v hold1_v supply_v
.endc
.end
