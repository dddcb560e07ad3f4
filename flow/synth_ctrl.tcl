# =============================================================================
# synth_ctrl.tcl
# Yosys synthesis of the cycle controller
# =============================================================================

if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}

set root    [file dirname [file dirname [file normalize [info script]]]]
set cells   $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out_dir $root/build/ctrl

file mkdir $out_dir

# abc writes its scratch files under TMPDIR
set ::env(TMPDIR) /tmp

# -----------------------------------------------------------------------------
# Elaboration
# -----------------------------------------------------------------------------

yosys read_liberty -lib $liberty
yosys read_slang $root/rtl/kearam_ctrl.sv
yosys hierarchy -check -top kearam_ctrl
yosys synth -top kearam_ctrl -flatten

# -----------------------------------------------------------------------------
# Flops and clock buffer
# -----------------------------------------------------------------------------

# The library has no negative-edge flop: dfflibmap maps the falling-edge
# t_neg flop to sg13g2_dfrbpq_1 behind an inverter on its clock.
yosys dfflibmap -liberty $liberty -dont_use sg13g2_sdf*

# One sg13g2_buf_8 drives every flop and the clock inverter, so the macro's
# clock input sees a single load. clkbufmap only finds sinks whose library
# port carries clkbuf_sink, and the liberty reader does not set it.
yosys setattr -set clkbuf_sink 1 =sg13g2_df*/w:CLK
yosys clkbufmap -buf sg13g2_buf_8 X:A kearam_ctrl/w:clk

# -----------------------------------------------------------------------------
# Logic mapping
# -----------------------------------------------------------------------------

yosys abc -liberty $liberty
yosys hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys check -assert
yosys select -assert-count 1 kearam_ctrl/t:sg13g2_buf_8
yosys select -assert-none kearam_ctrl/t:sg13g2_sdf*

# -----------------------------------------------------------------------------
# Reports and netlist
# -----------------------------------------------------------------------------

yosys stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec $out_dir/kearam_ctrl.v
yosys write_json $out_dir/kearam_ctrl.json
