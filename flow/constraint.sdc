# ------------------------------------------------------------------
# constraint.sdc  timing constraints of annex_fsm
# ------------------------------------------------------------------
# Times in ns, loads in pF (the kit's Liberty units).
current_design annex_fsm

# 1 MHz reference clock, buffered by dio's sg13g2_buf_2
set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports clk]

# receivers of dio drive every input
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {en por_n vok cmp hi}]

# Asynchronous inputs, untimed. bias_ok and the radio drive them with
# no relation to clk. en, vok and hi clear the first stage of their
# two-flop synchronizers and are read only behind the second; en also
# clears done at once. por_n clears every register, and its release is
# safe with no timing: the synchronizers hold the sequencer two edges,
# while every other register reloads its reset value. The zero delay
# only gives them a clock for the tools' checks.
set_input_delay -clock clk 0.0 [get_ports {en por_n vok hi}]
set_false_path -from [get_ports {en por_n vok hi}]

# Comparator output. It latches on the rise of cmp_clk, a register
# output, and decides within 400 ns (cmp_decision row); the sequencer
# reads it only at the next edge, as cmp_clk falls and the latch holds.
# The least delay of 1 ns (register, dio buffer, regeneration) is
# conservative: the edge that raises cmp_clk does not read cmp.
set_input_delay -clock clk -max 500.0 [get_ports cmp]
set_input_delay -clock clk -min 1.0 [get_ports cmp]

# Outputs to dio, settled within a fifth of the cycle: the strings
# settle for two cycles after each trial bit
set_output_delay -clock clk -max 200.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# loads: dio's cell inputs plus about 3 fF of wire
# code drives a buf_4 (pin) and an inv_1 (main string)
set_load 0.0096 [get_ports {code[*]}]
# trial and legs_on an inv_1 each
set_load 0.0059 [get_ports {trial[*] legs_on}]
# done a buf_4, cmp_clk a buf_2
set_load 0.0067 [get_ports done]
set_load 0.0056 [get_ports cmp_clk]
# hs a buf_2 (hs) and an inv_1 (hsb)
set_load 0.0085 [get_ports hs]
