* ==============================================================================
* kearam_write_rail.sp
* Bootstrapped write wordline supply
* ==============================================================================
* Between writes the switch holds vwr at the headed supply and charges the
* boost capacitor. The selected write wordline rises from vwr at vddwl; four
* gate delays later the switch opens, and two more later the capacitor's
* bottom plate is kicked to vdd, which lifts vwr and the wordline together
* by the capacitor ratio. The ratio is set for a 1.5 V peak at 1.32 V.

.subckt kearam_write_rail wr_en_d vwr vddwl vdd vss

* ------------------------------------------------------------------------------
* Delay past the wordline driver
* ------------------------------------------------------------------------------
* long channels for delay
xmp1  d1     wr_en_d vdd vdd  sg13_lv_pmos  w=0.30u l=0.50u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn1  d1     wr_en_d vss vss  sg13_lv_nmos  w=0.15u l=0.50u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp2  d2     d1      vdd vdd  sg13_lv_pmos  w=0.30u l=0.50u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn2  d2     d1      vss vss  sg13_lv_nmos  w=0.15u l=0.50u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp5  d3     d2      vdd vdd  sg13_lv_pmos  w=0.30u l=0.50u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn5  d3     d2      vss vss  sg13_lv_nmos  w=0.15u l=0.50u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp6  open   d3      vdd vdd  sg13_lv_pmos  w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn6  open   d3      vss vss  sg13_lv_nmos  w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ------------------------------------------------------------------------------
* Kick buffer
* ------------------------------------------------------------------------------
xmp3  kick_n open    vdd vdd  sg13_lv_pmos  w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmn3  kick_n open    vss vss  sg13_lv_nmos  w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmp4  kick   kick_n  vdd vdd  sg13_lv_pmos  w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xmn4  kick   kick_n  vss vss  sg13_lv_nmos  w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Rail switch and boost capacitor
* ------------------------------------------------------------------------------
* wide: refills the wordline charge before it opens; off while
* boosted, with the gate at vdd under the source at vwr; well on vwr
xmp7  vwr    open    vddwl vwr  sg13_lv_pmos  w=12.0u l=0.13u as=4.080p ad=4.080p ps=24.68u pd=24.68u
* MIM, top plate on vwr: 16 fF on about 160 fF of rail and wordline
* gives 1.10x, which leaves room for the creep of the floating rail
xcb   vwr    kick    cap_cmim  w=3.30u l=3.30u

.ends kearam_write_rail
