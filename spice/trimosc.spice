* trimosc, top level

.subckt trimosc VDD VSS trim6 trim5 trim4 trim3 trim2 trim1 trim0 clk_out
XBIAS VDD VSS ramp_in ramp vref i_comp i_dacref trimosc_bias
XDAC VDD VSS i_dacref trim6 trim5 trim4 trim3 trim2 trim1 trim0 ramp_in trimosc_dac
XCORE VDD VSS ramp vref i_comp sw_a sw_b st1 st2 rs1 rs2 comp_out trimosc_core
XPHASE VDD VSS comp_out sw_a sw_b st1 st2 rs1 rs2 clk_out trimosc_phase

* estimated wire loads between blocks
XCW1 ramp_in VSS cparasitic c=3f
XCW2 ramp VSS cparasitic c=5f
XCW3 vref VSS cparasitic c=5f
XCW4 i_comp VSS cparasitic c=3f
XCW5 i_dacref VSS cparasitic c=3f
XCW6 comp_out VSS cparasitic c=3f
XCW7 sw_a VSS cparasitic c=4f
XCW8 sw_b VSS cparasitic c=4f
XCW9 st1 VSS cparasitic c=4f
XCW10 st2 VSS cparasitic c=4f
XCW11 rs1 VSS cparasitic c=4f
XCW12 rs2 VSS cparasitic c=4f
XCW13 clk_out VSS cparasitic c=5f
.ends trimosc
