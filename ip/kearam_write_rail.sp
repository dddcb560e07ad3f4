* ==============================================================================
* kearam_write_rail.sp
* Bootstrapped write wordline supply
* ==============================================================================
* Between writes the switch holds vwr at the headed supply and charges the
* boost capacitor. The selected write wordline rises from vwr at vddwl; four
* gate delays later the switch opens, and two more later the capacitor's
* bottom plate is kicked to vdd, which lifts vwr and the wordline together
* by the capacitor ratio, which is set for 1.08 V.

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
xmp3  kick_n open    vdd vdd  sg13_lv_pmos  w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xmn3  kick_n open    vss vss  sg13_lv_nmos  w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
xmp4  kick   kick_n  vdd vdd  sg13_lv_pmos  w=4.00u l=0.13u as=1.360p ad=1.360p ps=8.68u pd=8.68u
xmn4  kick   kick_n  vss vss  sg13_lv_nmos  w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Rail switch and boost capacitor
* ------------------------------------------------------------------------------
* wide: refills the wordline charge before it opens; off while
* boosted, with the gate at vdd under the source at vwr; well on vwr
xmp7  vwr    open    vddwl vwr  sg13_lv_pmos  w=12.0u l=0.13u as=4.080p ad=4.080p ps=24.68u pd=24.68u
* MIM, top plate on vwr: about 70 fF on 160 fF of rail and wordline
* lifts the rail by 0.3 vdd, for a 1.4 V wordline at 1.08 V
xcb   vwr    kick    cap_cmim  w=6.80u l=6.80u

* ------------------------------------------------------------------------------
* Clamp reference start-up
* ------------------------------------------------------------------------------
* The headed rails fall in standby and vclamp with them, and the clamp's
* bias needs 0.1 us to recharge it, so a copy of the bias stack, eight
* times wider on four times the bias, watches vclamp. While vclamp is
* below its level the copy lets sense rise, and the PMOS below charges
* vclamp from vddwl in a few ns; at the level sense falls and the PMOS
* turns off, so the operating point is the bias stack's own.
xmp10 sense  vss     vddwl vddwl  sg13_lv_pmos  w=0.15u l=2.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn11 sense  vclamp  vsmid vss    sg13_lv_nmos  w=2.40u l=1.00u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmn12 vsmid  vsmid   vss   vss    sg13_lv_nmos  w=2.40u l=1.00u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmp11 start  sense   vddwl vddwl  sg13_lv_pmos  w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn13 start  sense   vss   vss    sg13_lv_nmos  w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmp12 vclamp start   vddwl vddwl  sg13_lv_pmos  w=0.30u l=0.50u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ------------------------------------------------------------------------------
* Peak clamp
* ------------------------------------------------------------------------------
* At 1.32 V the same lift would take the rail to 1.7 V. The clamp PMOS
* returns the excess to vdd once vwr passes its gate by a threshold; the
* gate sits two NMOS thresholds up, so the clamp stays off at 1.08 V and
* -40 C. It never pulls vwr below vdd.
xmp8  vclamp vss     vddwl vddwl  sg13_lv_pmos  w=0.15u l=8.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn8  vclamp vclamp  vmid  vss    sg13_lv_nmos  w=0.30u l=1.00u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn9  vmid   vmid    vss   vss    sg13_lv_nmos  w=0.30u l=1.00u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* gate capacitor keeps the kick from lifting vclamp through the clamp's gate
xmc1  vss    vclamp  vss   vss    sg13_lv_nmos  w=3.00u l=3.00u as=1.020p ad=1.020p ps=6.68u pd=6.68u
xmp9  vdd    vclamp  vwr   vwr    sg13_lv_pmos  w=8.00u l=0.13u as=2.720p ad=2.720p ps=16.68u pd=16.68u

.ends kearam_write_rail
