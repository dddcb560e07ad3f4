* ==============================================================================
* kearam_standby_control.sp
* Always-on standby flop, isolation delay and header drive
* ==============================================================================
* A rising clock edge that finds ce low sets sleep, which turns the headers
* off. ce high or rst_n low clears it at once, so the rails start up as soon
* as ce rises. iso is sleep through a slow inverter chain. It holds the
* clamps, the output latch isolation and the controller's reset until the
* headed rails are back. The chain is slower on wake than on entry (1.4 and
* 1.0 ns at tt), so a short sleep pulse, from a ce that rises soon after
* the edge, reaches iso about 0.4 ns wider; at ss_cold a 0.23 ns pulse dies
* in the chain (benches/early_ce.sp).
* Devices that are off in standby are long PMOS or narrow NMOS at 0.13 um.
* Devices that are on in standby carry no drain bias there, so the ones
* that set sleep are wide.

.subckt kearam_standby_control clk ce rst_n header_off iso iso_n vdd vss

* ------------------------------------------------------------------------------
* Clear: ce high or rst_n low
* ------------------------------------------------------------------------------
xmp1   rst_i    rst_n    vdd      vdd  sg13_lv_pmos  w=0.30u l=0.50u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn1   rst_i    rst_n    vss      vss  sg13_lv_nmos  w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

xmp2   c1       ce       vdd      vdd  sg13_lv_pmos  w=0.40u l=0.50u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmp3   clr_n    rst_i    c1       vdd  sg13_lv_pmos  w=0.40u l=0.50u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmn2   clr_n    ce       vss      vss  sg13_lv_nmos  w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn3   clr_n    rst_i    vss      vss  sg13_lv_nmos  w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

xmp4   clr      clr_n    vdd      vdd  sg13_lv_pmos  w=0.60u l=0.25u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn4   clr      clr_n    vss      vss  sg13_lv_nmos  w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ------------------------------------------------------------------------------
* Master: set while clk is low
* ------------------------------------------------------------------------------
* set_m = !(clk | clr)
xmp5   c2       clk      vdd      vdd  sg13_lv_pmos  w=0.40u l=0.50u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmp6   set_m    clr      c2       vdd  sg13_lv_pmos  w=0.40u l=0.50u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmn5   set_m    clk      vss      vss  sg13_lv_nmos  w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn6   set_m    clr      vss      vss  sg13_lv_nmos  w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* m = !(clr | m_n)
xmp7   c3       clr      vdd      vdd  sg13_lv_pmos  w=0.40u l=0.50u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmp8   m        m_n      c3       vdd  sg13_lv_pmos  w=0.40u l=0.50u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmn7   m        clr      vss      vss  sg13_lv_nmos  w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn8   m        m_n      vss      vss  sg13_lv_nmos  w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* m_n = !(set_m | m)
xmp9   c4       set_m    vdd      vdd  sg13_lv_pmos  w=0.40u l=0.50u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmp10  m_n      m        c4       vdd  sg13_lv_pmos  w=0.40u l=0.50u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmn9   m_n      set_m    vss      vss  sg13_lv_nmos  w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn10  m_n      m        vss      vss  sg13_lv_nmos  w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ------------------------------------------------------------------------------
* Slave: takes the master while clk is high
* ------------------------------------------------------------------------------
xmp11  clk_n    clk      vdd      vdd  sg13_lv_pmos  w=0.30u l=0.50u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn11  clk_n    clk      vss      vss  sg13_lv_nmos  w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* set_s = !(clk_n | m_n)
xmp12  c5       clk_n    vdd      vdd  sg13_lv_pmos  w=0.40u l=0.50u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmp13  set_s    m_n      c5       vdd  sg13_lv_pmos  w=0.40u l=0.50u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmn12  set_s    clk_n    vss      vss  sg13_lv_nmos  w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn13  set_s    m_n      vss      vss  sg13_lv_nmos  w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* sleep = !(clr | sleep_n)
xmp14  c6       clr      vdd      vdd  sg13_lv_pmos  w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xmp15  sleep    sleep_n  c6       vdd  sg13_lv_pmos  w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xmn14  sleep    clr      vss      vss  sg13_lv_nmos  w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn15  sleep    sleep_n  vss      vss  sg13_lv_nmos  w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* sleep_n = !(set_s | sleep)
xmp16  c7       set_s    vdd      vdd  sg13_lv_pmos  w=0.40u l=0.50u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmp17  sleep_n  sleep    c7       vdd  sg13_lv_pmos  w=0.40u l=0.50u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmn16  sleep_n  set_s    vss      vss  sg13_lv_nmos  w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn17  sleep_n  sleep    vss      vss  sg13_lv_nmos  w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ------------------------------------------------------------------------------
* Header drive
* ------------------------------------------------------------------------------
xmp18  header_n sleep    vdd      vdd  sg13_lv_pmos  w=0.60u l=0.25u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn18  header_n sleep    vss      vss  sg13_lv_nmos  w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* the pull-down turns every header on at wake; off through standby
xmp19  header_off header_n vdd    vdd  sg13_lv_pmos  w=1.00u l=0.50u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xmn19  header_off header_n vss    vss  sg13_lv_nmos  w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Isolation delay
* ------------------------------------------------------------------------------
* Each gate load (xmd1, xmd3) slows one rise through a long PMOS, so that
* iso falls about 1.6 ns after ce at tt and the delay follows the headers
* over corners. MIM loads here stopped the macro bench's trapezoidal steps
* (doc/notes/standby_wake.rst).
xmp20  d1       sleep    vdd      vdd  sg13_lv_pmos  w=0.30u l=0.50u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn20  d1       sleep    vss      vss  sg13_lv_nmos  w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmd1   vss      d1       vss      vss  sg13_lv_nmos  w=1.00u l=1.00u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xmp21  d2       d1       vdd      vdd  sg13_lv_pmos  w=0.30u l=0.50u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn21  d2       d1       vss      vss  sg13_lv_nmos  w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp22  d3       d2       vdd      vdd  sg13_lv_pmos  w=0.30u l=0.50u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn22  d3       d2       vss      vss  sg13_lv_nmos  w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmd3   vss      d3       vss      vss  sg13_lv_nmos  w=1.00u l=1.00u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xmp23  d4       d3       vdd      vdd  sg13_lv_pmos  w=0.30u l=0.50u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn23  d4       d3       vss      vss  sg13_lv_nmos  w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ------------------------------------------------------------------------------
* Isolation drive
* ------------------------------------------------------------------------------
xmp24  iso_d_n  d4       vdd      vdd  sg13_lv_pmos  w=0.60u l=0.25u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn24  iso_d_n  d4       vss      vss  sg13_lv_nmos  w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* 35 clamps, 32 latch inputs and the lines across the macro
xmp25  iso      iso_d_n  vdd      vdd  sg13_lv_pmos  w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xmn25  iso      iso_d_n  vss      vss  sg13_lv_nmos  w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xmp26  iso_n    iso      vdd      vdd  sg13_lv_pmos  w=0.60u l=0.25u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn26  iso_n    iso      vss      vss  sg13_lv_nmos  w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ends kearam_standby_control
