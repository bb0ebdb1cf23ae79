# Synthesis of the injection sequencer onto sg13g2_stdcell (typical Liberty), from the project's root:
#   TMPDIR=/tmp yosys -q -c flow/synth.tcl
# Reads rtl/nagtick_seq.sv, writes build/seq/nagtick_seq.v (gate netlist), build/seq/nagtick_seq.sp
# (SPICE subcircuit with VDD VSS and an .include of the kit's cell netlist, for ngspice and signoff)
# and build/seq/nagtick_seq.cells.txt (cells, flip-flop count, Liberty leakage).
# Tcl, not a .ys script, because the kit's paths come from $PDK_ROOT.

if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
if {![info exists ::env(TMPDIR)]} { set ::env(TMPDIR) /tmp }

set sc  $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set lib $sc/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set kit_v $sc/verilog/sg13g2_stdcell.v
set kit_sp $sc/spice/sg13g2_stdcell.spice
set out build/seq
foreach f [list $lib $kit_v $kit_sp rtl/nagtick_seq.sv] {
    if {![file exists $f]} { error "missing $f" }
}
file mkdir $out

# Blackboxes in the kit's pin order (outputs first), so that write_spice orders nodes as the kit's
# .subckt lines do; the Liberty's blackboxes put the pins in another order.
exec python3 flow/seq_spice.py stubs $kit_v $out/stdcell_stubs.v
yosys read_verilog -lib $out/stdcell_stubs.v
yosys read_slang rtl/nagtick_seq.sv
yosys hierarchy -check -top nagtick_seq

yosys synth -top nagtick_seq -flatten
yosys dfflibmap -liberty $lib
# dfflibmap inverts the ripple clocks with new inverters: merge them with the toggle inverters.
yosys opt
yosys abc -liberty $lib
yosys opt_clean -purge
yosys check -assert

# Stable names for the storage elements (whole-circuit decks set their state by .ic on inner nodes).
yosys rename -wire -suffix _reg t:sg13g2_dfrbpq_1
yosys rename -wire -suffix _inv t:sg13g2_inv_1
# bit 2's flop drives the CLK4K port, whose name rename -wire took: give it its count name back
yosys cd nagtick_seq
yosys rename CLK4K_reg q2_reg
yosys cd ..
yosys autoname
yosys stat -liberty $lib

# Written as a .subckt, not as a flat top level.
yosys setattr -mod -unset top nagtick_seq
yosys write_verilog -noattr -noexpr $out/nagtick_seq.v
yosys write_spice -pos VDD -neg VSS -nc_prefix NC_ $out/nagtick_seq.raw.sp

puts [exec python3 flow/seq_spice.py finish $out/nagtick_seq.raw.sp $out/nagtick_seq.v $kit_sp $lib \
          $out/nagtick_seq.sp $out/nagtick_seq.cells.txt]
