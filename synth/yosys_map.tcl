# Run by make yosysmap as yosys -c, with the IXSAT_ variables set.
set top $env(IXSAT_TOP)
set liberty $env(IXSAT_LIBERTY)
set design $env(IXSAT_DESIGN)
set netlist $env(IXSAT_NETLIST)

# Gate types of the map
# abc -g gets exactly the types that the generated map has a module for. abc adds NOT by itself.
set gates {}
set file [open $env(IXSAT_MAP)]
foreach line [split [read $file] "\n"] {
  if {[regexp {^module \\\$_([A-Z0-9]+)_ } $line -> gate] && $gate ne "NOT"} { lappend gates $gate }
}
close $file
if {$gates eq ""} { error "$env(IXSAT_MAP) maps no gate type" }
puts "yosysmap: abc -g [join $gates ,]"

# Synthesis and mapping
yosys read_liberty -lib $liberty
yosys read_verilog $design
yosys synth -flatten -top $top
yosys abc -g [join $gates ,]
yosys techmap -map $env(IXSAT_MAP)
yosys opt_clean -purge

# No internal cell may be left, and hierarchy -check refuses a cell that the library does not define.
yosys select -assert-none {t:$*}
yosys hierarchy -check -top $top
yosys tee -o $env(IXSAT_STAT) stat -liberty $liberty
yosys write_verilog -noattr $netlist

# Proof
# read_liberty without -lib builds each cell's logic from its Liberty function. The design is read
# again as written, so the proof does not rest on the synthesis above. sat -verify stops the script
# on a counterexample, and make yosysmap also requires the SUCCESS line, so a proof that ends any
# other way fails.
yosys design -reset
yosys read_liberty $liberty
yosys read_verilog $netlist
yosys rename $top mapped
yosys read_verilog $design
yosys rename $top design
yosys proc
yosys miter -equiv -flatten -make_assert design mapped miter
yosys hierarchy -top miter
yosys sat -verify -prove-asserts -show-ports miter
