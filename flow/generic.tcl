# GENERIC SYNTHESIS
# Cell count before the kit's mapping, from the repository's root.
yosys read_slang {*}[lsort [glob rtl/*.sv]] --top gusedge_ctrl
yosys synth -flatten -top gusedge_ctrl
yosys tee -q -a /dev/stdout stat
