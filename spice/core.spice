* hawsegsar core: residue amplifier and comparator, drawn together as one cell

.subckt core amp_inp amp_inn amp_outp amp_outn ibias comp_inp comp_inn clk decision decision_b vdd vss
xamp amp_inp amp_inn amp_outp amp_outn ibias vdd vss residue_amp
xcomparator comp_inp comp_inn clk decision decision_b vdd vss comparator
.ends core
