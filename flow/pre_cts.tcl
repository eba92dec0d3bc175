# The SDC again, for its word_clock_gate
source $::env(PAVDRIVE_SDC)

# Keep the gate that carries the word clock, because repair_clock_inverters would clone and delete
# it together with the clock created on it.
set_dont_touch [get_cells -of_objects [word_clock_gate]]

# The port buffer on clk_word is marked NETLIST so that the tree builder does not skip the net.
foreach iterm [[[[ord::get_db_block] findBTerm clk_word] getNet] getITerms] {
  if {[$iterm isOutputSignal]} { [$iterm getInst] setSourceType NETLIST }
}
